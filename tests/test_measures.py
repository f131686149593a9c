"""Known-answer tests of the measurements the benches use: each catches a factor of 2, a swapped sign or
edge, a worst picked in the wrong order, and a missing or garbled input."""
import math
import os

import numpy as np
import pytest

from sharne import codes, design, drawn, loop, ntf, ringdown, settle, tone, wave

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


def test_drawn_ratios_from_a_netlist():
    text = open(os.path.join(CASES, "drawn_small.spice")).read()
    ratios = drawn.ratios(text)
    assert ratios["cf1"] == 50.0 and ratios["bank"] == [25.0, 50.0, 25.0, 25.0, 25.0]
    with pytest.raises(wave.BadData):
        drawn.ratios(text.replace("VGP V1P", "VGX V1P"))          # Cf1 missing
    with pytest.raises(wave.BadData):
        drawn.ratios(text.replace("W=5 L=5", "W=4 L=5", 1))       # a foreign unit


# ---- codes_ok criteria (F3) ----
S, R = codes.SETTLE, codes.RECORD     # the top bench's record


def score(make, phase=0.3, seed=1):
    passed = 0
    for code in design.CODES:
        f = design.centre(design.a_drawn(code))
        dout, v1, v2 = make(code, f, phase, seed)
        passed += codes.judge(code, dout[S:], v1, v2, 0.5, f, phase, S, 0.8 / 1.8).ok
    return passed


def ideal_with_dither(code, f, phase, seed):
    u = loop.tone(S + R, 0.5, f, phase) + 2e-3 * np.random.default_rng(100 + seed).standard_normal(S + R)
    dout, _, v1, v2 = loop.run(u, design.a_drawn(code), design.K)
    return dout, v1, v2


MISSES_AT_96 = pytest.mark.xfail(strict=False, reason="listed miss: at the 96-clock record one code of the ideal "
                                  "loop lands 6.x dB over its own noise reference at this phase and dither")


@pytest.mark.parametrize("phase", [0.0, math.pi / 2, 2.0, pytest.param(4.0, marks=MISSES_AT_96)])
def test_ideal_loop_scores_nine(phase):
    assert score(ideal_with_dither, phase) == 9


def test_swapped_dac_sign_scores_below_nine():
    def swapped(code, f, phase, seed):
        u, a, k = loop.tone(S + R, 0.5, f, phase), design.a_drawn(code), design.K
        v1 = v2 = 0.0
        dout, s1, s2 = [], [], []
        for i in range(S + R):
            s1.append(v1)
            s2.append(v2)
            d = 1.0 if -(a * v1 + v2) > 0 else -1.0
            dout.append(int(d > 0))
            v1, v2 = float(np.clip(k * (u[i] + d) - 2 * a * v1 - v2, -2, 2)), v1
        return np.array(dout), np.array(s1), np.array(s2)
    assert score(swapped) < 9


def test_flipped_a_scores_below_nine():
    def flipped(code, f, phase, seed):
        dout, _, v1, v2 = loop.run(loop.tone(S + R, 0.5, f, phase), -design.a_drawn(code), design.K)
        return dout, v1, v2
    assert score(flipped) < 9


def test_stuck_comparator_scores_below_nine():
    for level in (0, 1):
        def stuck(code, f, phase, seed):
            dout, _, v1, v2 = loop.run(loop.tone(S + R, 0.5, f, phase), design.a_drawn(code), design.K)
            return np.full_like(dout, level), v1, v2
        assert score(stuck) < 9


def test_judge_refuses_garbled_input():
    v = np.zeros(S + R)
    with pytest.raises(wave.BadData):
        codes.judge(4, np.full(R, 2), v, v, 0.5, 0.25, 0.0, S, 0.44)      # bits other than 0 and 1
    with pytest.raises(wave.BadData):
        codes.judge(4, np.zeros(R, int), v[:-1], v, 0.5, 0.25, 0.0, S, 0.44)
    with pytest.raises(ValueError):
        codes.judge(9, np.zeros(R, int), v, v, 0.5, 0.25, 0.0, S, 0.44)
