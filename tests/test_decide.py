"""Known-answer tests of the decision check (sharne.decide) on synthetic comparator waveforms."""
import numpy as np
import pytest

from sharne import decide
from sharne.wave import BadData

VDD = 1.8
T = 500e-9


def record(inputs, decisions, strobe_at=270e-9, strobe_len=200e-9, flip=None):
    """One strobe a clock; D and DB follow each decision 1 ns after the strobe, both low outside it.

    flip: (clock, delay) makes that clock's decision change sign 'delay' after its strobe.
    """
    n = len(inputs)
    time = np.arange(0, n * T, 0.1e-9)
    vsum = np.zeros_like(time)
    d = np.zeros_like(time)
    db = np.zeros_like(time)
    stb = np.zeros_like(time)
    for k, (x, s) in enumerate(zip(inputs, decisions)):
        t_s = k * T + strobe_at
        vsum[(time >= k * T) & (time < (k + 1) * T)] = x
        on = (time >= t_s) & (time < t_s + strobe_len)
        stb[on] = VDD
        dec = (time >= t_s + 1e-9) & (time < t_s + strobe_len)
        d[dec] = VDD if s > 0 else 0.0
        db[dec] = 0.0 if s > 0 else VDD
        if flip and flip[0] == k:
            late = (time >= t_s + flip[1]) & (time < t_s + strobe_len)
            d[late], db[late] = db[late].copy(), d[late].copy()
    return time, vsum, d, db, stb


def test_right_decisions_are_sound():
    inputs = [5e-3, -3e-3, 0.2, -0.2]
    r = decide.check(*record(inputs, np.sign(inputs)), VDD, 1e-3)
    assert r.strobes == 4 and r.sound
    assert list(r.d) == [1, -1, 1, -1]
    assert np.allclose(r.vsum, inputs)
    assert np.allclose(r.times, 270e-9 + T * np.arange(4), atol=0.1e-9)


def test_a_wrong_decision_is_found_above_the_threshold_only():
    inputs = [5e-3, -0.5e-3, 2e-3, -3e-3]
    decisions = [1, 1, -1, -1]          # clock 1 wrong at 0.5 mV (below), clock 2 wrong at 2 mV (above)
    r = decide.check(*record(inputs, decisions), VDD, 1e-3)
    assert r.wrong == [2] and not r.unsettled


def test_swapped_d_and_db_make_every_decision_wrong():
    inputs = [5e-3, -3e-3, 0.2, -0.2]
    time, vsum, d, db, stb = record(inputs, np.sign(inputs))
    r = decide.check(time, vsum, db, d, stb, VDD, 1e-3)
    assert r.wrong == [0, 1, 2, 3]


def test_a_late_flip_is_unsettled():
    inputs = [5e-3, -3e-3, 0.2]
    r = decide.check(*record(inputs, np.sign(inputs), flip=(1, 80e-9)), VDD, 1e-3)
    assert r.unsettled == [1] and not r.wrong


def test_a_flip_before_the_reading_starts_counts_as_the_decision():
    # the latch settles within SETTLE: a change 3 ns after the strobe is the decision itself
    inputs = [5e-3, -3e-3]
    r = decide.check(*record(inputs, np.sign(inputs), flip=(0, 3e-9)), VDD, 1e-3)
    assert r.wrong == [0] and not r.unsettled


def test_the_span_selects_strobes():
    inputs = [5e-3, -3e-3, 0.2, -0.2]
    r = decide.check(*record(inputs, [1, -1, -1, -1]), VDD, 1e-3, start=3 * T)
    assert r.strobes == 1 and r.sound


@pytest.mark.parametrize("damage", ["short", "nan", "no strobe", "vdd", "unfinished"])
def test_garbled_records_are_refused(damage):
    time, vsum, d, db, stb = record([5e-3, -3e-3], [1, -1])
    vdd = VDD
    if damage == "short":
        d = d[:-5]
    elif damage == "nan":
        vsum = vsum.copy()
        vsum[10] = np.nan
    elif damage == "no strobe":
        stb = np.zeros_like(stb)
    elif damage == "vdd":
        vdd = 0.0
    elif damage == "unfinished":
        time, vsum, d, db, stb = (a[time < T + 300e-9] for a in (time, vsum, d, db, stb))
    with pytest.raises(BadData):
        decide.check(time, vsum, d, db, stb, vdd, 1e-3)
