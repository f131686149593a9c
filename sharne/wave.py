"""Reading what the benches write: ngspice wrdata tables, checked line by line."""
import numpy as np


class BadData(Exception):
    """A missing, short or garbled input: never a pass, never a zero."""


def read_wrdata(path, columns):
    """ngspice wrdata writes 'x y' pairs side by side, one pair a vector. Returns time and the columns.

    Every line must hold 2*columns numbers, the x of each pair must agree, time must never fall (a
    simulator may repeat a breakpoint's time).
    """
    try:
        text = open(path).read()
    except OSError as err:
        raise BadData(f"{path}: {err}") from err
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise BadData(f"{path}:{number}: {len(words)} fields, expected {2 * columns}")
        try:
            values = [float(w) for w in words]
        except ValueError as err:
            raise BadData(f"{path}:{number}: {err}") from err
        if not all(np.isfinite(values)):
            raise BadData(f"{path}:{number}: not a finite number")
        xs = values[0::2]
        if max(xs) - min(xs) > 1e-15 + 1e-9 * abs(xs[0]):
            raise BadData(f"{path}:{number}: the vectors' times disagree")
        rows.append([xs[0], *values[1::2]])
    if len(rows) < 2:
        raise BadData(f"{path}: no data")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] <= data[0, 0]:
        raise BadData(f"{path}: time does not rise")
    return data[:, 0], [data[:, i + 1] for i in range(columns)]


def sample(time, values, at):
    """Values at the instants 'at', linearly interpolated; instants outside the record are an error."""
    at = np.asarray(at, dtype=float)
    if at.size == 0 or at.min() < time[0] or at.max() > time[-1]:
        raise BadData(f"sampling instants {at.min() if at.size else None}..{at.max() if at.size else None} "
                      f"outside the record {time[0]}..{time[-1]}")
    return np.interp(at, time, values)
