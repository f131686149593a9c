"""Known-answer tests of the measurements the benches use: each catches a factor of 2, a swapped sign or
edge, a worst picked in the wrong order, and a missing or garbled input."""
import math
import os

import numpy as np
import pytest

from sharne import design, drawn, ntf, ringdown, settle, tone, wave

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---- design ----
def test_drawn_coefficients():
    assert [design.bank_units(c) for c in design.CODES] == [39, 31, 22, 11, 1, 11, 22, 31, 39]
    assert design.a_drawn(0) == pytest.approx(-39 / 48) and design.a_drawn(8) == pytest.approx(39 / 48)
    assert design.a_drawn(4) == pytest.approx(1 / 48)          # no code draws a = 0 (F2)
    assert design.centre(0.0) == pytest.approx(0.25)
    assert design.centre(-math.cos(2 * math.pi * 0.1)) == pytest.approx(0.1)
    for bad in (-1, 9, 15, 4.0, "4", True):
        with pytest.raises(ValueError):
            design.check_code(bad)


# ---- ring-down fit ----
def damped(r, f0, n=128, c0=0.0):
    i = np.arange(n)
    return 0.2 * r ** i * np.cos(2 * np.pi * f0 * i + 0.3) + c0 / (1 - 2 * r * math.cos(2 * math.pi * f0) + r * r)


@pytest.mark.parametrize("r, f0", [(0.999, 0.0991), (0.995, 0.4009), (0.98, 0.2533), (1.0, 0.1742)])
def test_ringdown_known_answer(r, f0):
    got_r, got_f0, _ = ringdown.fit(damped(r, f0, c0=0.01))
    assert got_r == pytest.approx(r, abs=1e-9)
    assert got_f0 == pytest.approx(f0, abs=1e-9)


def test_ringdown_does_not_mirror_the_centre():
    # a flipped a moves the centre to 0.5 - f0: the fit must tell the two apart
    assert ringdown.fit(damped(0.999, 0.1))[1] == pytest.approx(0.1, abs=1e-9)
    assert ringdown.fit(damped(0.999, 0.4))[1] == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("bad", [[], [1.0] * 5, [0.0] * 50, [1.0, float("nan")] * 10, np.ones(40) * 3])
def test_ringdown_refuses_bad_records(bad):
    with pytest.raises(wave.BadData):
        ringdown.fit(bad)


# ---- tone fit and band power ----
def test_tone_fit_known_answer():
    i = np.arange(256)
    a, p, c, residual = tone.fit(0.5 * np.cos(2 * np.pi * 0.2533 * i + 1.0) + 0.1, 0.2533)
    assert (a, p, c) == pytest.approx((0.5, 1.0, 0.1), abs=1e-9)
    assert np.abs(residual).max() < 1e-9
    # a tone at twice the amplitude reads 6 dB more, not the same
    assert tone.fit(1.0 * np.cos(2 * np.pi * 0.2533 * i), 0.2533)[0] == pytest.approx(1.0)


def test_band_power_is_the_mean_square():
    i = np.arange(1024)
    x = 0.3 * np.cos(2 * np.pi * 0.1234 * i)
    assert tone.band_power(x, 0.1234, 1 / 32) == pytest.approx(0.045, rel=1e-3)
    assert tone.band_power(x, 0.3, 1 / 32) < 1e-6       # the tone outside the band is not counted


@pytest.mark.parametrize("f", [0.0, 0.5, -0.1, 0.7])
def test_tone_refuses_frequencies_outside(f):
    with pytest.raises(wave.BadData):
        tone.fit(np.ones(64), f)


# ---- settling ----
def test_settle_known_answer():
    t = np.linspace(0, 240e-9, 4801)
    v = 1.0 - np.exp(-t / 10e-9)                       # 0.05% after ln(2000) tau = 76.0 ns
    seconds, step = settle.settle_time(t, v, 0.0, 240e-9, 5e-4)
    assert seconds == pytest.approx(10e-9 * math.log(2000 * (1 - math.exp(-24))), abs=0.1e-9)
    assert step == pytest.approx(1.0, abs=1e-9)
    down, step = settle.settle_time(t, -v, 0.0, 240e-9, 5e-4)   # a falling step settles the same
    assert down == pytest.approx(seconds) and step < 0
    slower, _ = settle.settle_time(t, 1.0 - np.exp(-t / 20e-9), 0.0, 240e-9, 5e-4)
    assert slower == pytest.approx(2 * seconds, rel=0.01)


def test_settle_refuses_short_or_flat_records():
    t = np.linspace(0, 1e-7, 10)
    with pytest.raises(wave.BadData):
        settle.settle_time(t, t, 0, 1e-7, 5e-4)
    t = np.linspace(0, 1e-7, 100)
    with pytest.raises(wave.BadData):
        settle.settle_time(t, np.zeros(100), 0, 1e-7, 5e-4)


# ---- wrdata files ----
def test_wrdata_reads_pairs(tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    time, (a, b) = wave.read_wrdata(path, 2)
    assert list(time) == [0.0, 1e-9] and list(a) == [1.0, 1.5] and list(b) == [2.0, 2.5]


@pytest.mark.parametrize("text", ["", " 0 1 0\n 1 2 1\n", " 0 1 0 x\n 1 2 1 3\n", " 0 1 0 2\n -1 1 -1 2\n",
                                  " 0 1 5 2\n 1 2 6 3\n", " 0 nan 0 2\n 1 1 1 2\n"])
def test_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(wave.BadData):
        wave.read_wrdata(path, 2)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(wave.BadData):
        wave.read_wrdata(tmp_path / "none.txt", 2)


def test_sample_refuses_instants_outside():
    with pytest.raises(wave.BadData):
        wave.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


# ---- NTF at the drawn ratios ----
def ideal_ratios(ybank_scale=1.0):
    unit = 25.0
    return {"cf1": 24 * unit, "cr1": 24 * unit, "cx21": 24 * unit, "cyq": 48 * unit, "cin": 2 * unit,
            "cdac": 2 * unit, "cf2": 24 * unit, "cr2": 24 * unit, "cx12": 24 * unit,
            "bank": [g * unit for g in design.GROUPS], "ybank": [g * unit * ybank_scale for g in design.GROUPS]}


def test_ntf_matches_the_closed_form():
    freqs = np.linspace(0.01, 0.49, 97)
    for code in design.CODES:
        a = design.a_drawn(code)
        z = np.exp(2j * np.pi * freqs)
        expected = np.abs((z * z + 2 * a * z + 1) / (z * (z + a)))
        assert ntf.gain(ideal_ratios(), code, freqs) == pytest.approx(expected, rel=1e-9)
        assert ntf.gain(ideal_ratios(), code, [0.0, 0.5]) == pytest.approx([2.0, 2.0], rel=1e-12)
        assert ntf.gain(ideal_ratios(), code, [design.centre(a)])[0] < 1e-9   # the notch


def test_ntf_exceeds_two_when_the_y_bank_is_short():
    # a y bank 3% short of the resonator's bank lifts |NTF| above 2 at fs/2 for a > 0 and at DC for a < 0
    assert ntf.gain(ideal_ratios(0.97), 8, [0.5])[0] > 2.001
    assert ntf.gain(ideal_ratios(0.97), 0, [0.0])[0] > 2.001
    # so does one unit left off its group 4 (7 of 8, the planted fault tests/faults/ybank_short.patch)
    one_short = ideal_ratios()
    one_short["ybank"][4] *= 7 / 8
    assert ntf.gain(one_short, 8, [0.5])[0] > 2.001 and ntf.gain(one_short, 0, [0.0])[0] > 2.001
    assert ntf.gain(one_short, 4, [0.0, 0.5]) == pytest.approx([2.0, 2.0], rel=1e-12)   # group 4 off at code 4


def test_drawn_ratios_from_a_netlist():
    text = open(os.path.join(CASES, "drawn_small.spice")).read()
    ratios = drawn.ratios(text)
    assert ratios["cf1"] == 50.0 and ratios["bank"] == [25.0, 50.0, 25.0, 25.0, 25.0]
    assert ratios["cyq"] == 25.0 and ratios["ybank"] == [25.0, 50.0, 25.0, 25.0, 25.0]   # the sum network's own nodes
    assert ratios["cx21"] == 25.0 and ratios["cin"] == 25.0 and ratios["cx12"] == 25.0
    with pytest.raises(wave.BadData):
        drawn.ratios(text.replace("VGP V1P", "VGX V1P"))          # Cf1 missing
    with pytest.raises(wave.BadData):
        drawn.ratios(text.replace("SUMP YQP", "SUMP BXP"))        # Cyq on cell 1's plate: no Cyq of its own
    with pytest.raises(wave.BadData):
        drawn.ratios(text.replace("SUMP YG4P", "SUMP G4N"))       # a y bank group on cell 1's group node
    with pytest.raises(wave.BadData):
        drawn.ratios(text.replace("W=5 L=5", "W=4 L=5", 1))       # a foreign unit
    with pytest.raises(wave.BadData):
        drawn.ratios(text.replace("MF=1 m=1", "MF=2 m=2", 1))     # two units in one instance
    with pytest.raises(wave.BadData):
        drawn.ratios(text.replace("XCB1P[0]", "XCB1P[1]"))        # one name given twice


# The codes_ok judge, the loop it is tried on and the top bench's record: tests/test_codes.py
