"""The drawn ratios, read from a netlist: every cap_mim_m3_1 of the resonator, summed by the nodes it joins.

The node names are those of the schematics cells/tune_array, cells/sc1 and cells/sc2 (P side):
    Cf1  VGP-V1P     Cr1  TOP1P-BR1P   Cx21  TOP1P-BXN    bank group g    TOP1P-BP (g = 0), TOP1P-G<g>P
    Cin  TOP1P-BIP   Cdac TOP1P-BDP    Cyq   SUMP-YQP     y bank group g  SUMP-YBP (g = 0), SUMP-YG<g>P
    Cf2  VG2P-V2P    Cr2  TOP2P-BR2P   Cx12  TOP2P-BXP (in sc2)
Each unit is its own instance; xschem writes a vectored instance C[23:0] as XC[23] .. XC[0], so a name
carries its index. A unit's capacitance is taken as W*L: every one is the same 5 x 5 um unit, so the
model's edge terms cancel in the ratios. A different unit, a multiplier other than 1 (m, MF) and a name
given twice in one cell are refused: each would make the count of units differ from the drawn one.
"""
import re

from .wave import BadData

UNIT = (5.0, 5.0)


def _number(word):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)", word, re.I)
    if not match:
        raise BadData(f"not a plain number: {word}")
    return float(match[1])


def subcircuits(text):
    """{name: [(instance, nodes, model, params)]} for every .subckt of a SPICE text."""
    found, current = {}, None
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            model_at = next((i for i, w in enumerate(words) if "sky130_fd_pr__" in w.lower()), None)
            if model_at is None:
                continue
            params = {}
            for word in words[model_at + 1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
            current.append((words[0], [w.upper() for w in words[1:model_at]], words[model_at].lower(), params))
    return found


def capacitors(text, cell):
    """{(top, bottom): total W*L} of the MIM units of one cell."""
    cells = subcircuits(text)
    if cell not in cells:
        raise BadData(f"no .subckt {cell} in the netlist")
    total, names = {}, set()
    for name, nodes, model, params in cells[cell]:
        if name.lower() in names:
            raise BadData(f"{cell}.{name}: the instance name is given twice")
        names.add(name.lower())
        if "cap_mim_m3_1" not in model:
            continue
        try:
            w, l = _number(params["w"]), _number(params["l"])
        except KeyError as err:
            raise BadData(f"{cell}.{name}: no {err}") from err
        if (w, l) != UNIT:
            raise BadData(f"{cell}.{name}: a {w} x {l} unit, not the array's {UNIT[0]} x {UNIT[1]}")
        for key in ("m", "mf"):
            if key in params and _number(params[key]) != 1:
                raise BadData(f"{cell}.{name}: {key}={params[key]}: each unit must be its own instance")
        total[tuple(nodes[:2])] = total.get(tuple(nodes[:2]), 0.0) + w * l
    return total


def ratios(text):
    """The drawn capacitances of the P side (in um2), by role; a missing role is an error."""
    arr, sc1, sc2 = (capacitors(text, c) for c in ("tune_array", "sc1", "sc2"))

    def get(table, top, bottom, role):
        if (top, bottom) not in table:
            raise BadData(f"no {role} ({top}-{bottom}) in the netlist")
        return table[(top, bottom)]

    drawn = {
        "cf1": get(arr, "VGP", "V1P", "Cf1"), "cr1": get(arr, "TOP1P", "BR1P", "Cr1"),
        "cx21": get(arr, "TOP1P", "BXN", "Cx21"), "cyq": get(arr, "SUMP", "YQP", "Cyq"),
        "cin": get(sc1, "TOP1P", "BIP", "Cin"), "cdac": get(sc1, "TOP1P", "BDP", "Cdac"),
        "cf2": get(sc2, "VG2P", "V2P", "Cf2"), "cr2": get(sc2, "TOP2P", "BR2P", "Cr2"),
        "cx12": get(sc2, "TOP2P", "BXP", "Cx12"),
        "bank": [get(arr, "TOP1P", "BP", "bank group 0")] + [get(arr, "TOP1P", f"G{g}P", f"bank group {g}") for g in range(1, 5)],
        "ybank": [get(arr, "SUMP", "YBP", "y bank group 0")] + [get(arr, "SUMP", f"YG{g}P", f"y bank group {g}") for g in range(1, 5)],
    }
    return drawn
