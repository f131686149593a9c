"""Known-answer tests of the codes_ok judge (sharne.codes), the loops it is tried on (sharne.loop) and the
top bench's record as the judge reads it (sharne.record).

Each of the five criteria has a faulty loop that it alone catches: with it switched off the loop scores 9
of 9, with it on below 9. The plan's six faults all score below 9; a loop within the locked rows scores 9
in most seeded trials. tools/codes_stats.py gives the shares over many trials and record lengths.
"""
import math

import numpy as np
import pytest

from sharne import codes, design, loop, record, tone, wave

S, R = codes.SETTLE, codes.RECORD     # the top bench's record
A = 0.5                               # -6 dBFS
SWING = 0.8 / 1.8                     # the OTA's linear swing at 1.8 V, FS


def phases(seed):
    """A tone phase for each code, seeded."""
    return np.random.default_rng(seed).uniform(0, 2 * np.pi, len(design.CODES))


def run(model, code, phase, settle=S, record_=R, dither=0.0, seed=0):
    f = design.centre(design.a_drawn(code))
    u = loop.tone(settle + record_, A, f, phase)
    if dither:
        u = u + dither * np.random.default_rng(seed).standard_normal(u.size)
    dout, _, v1, v2 = loop.simulate(u, model)
    return f, dout, v1, v2


def judged(model_of, code, phase, skip=(), dither=0.0, seed=0, **options):
    f, dout, v1, v2 = run(model_of(design.a_drawn(code)), code, phase, dither=dither, seed=seed)
    return codes.judge(code, dout[S:], v1, v2, A, f, phase, S, SWING, crossings=loop.crossings(dout),
                       outside=np.zeros(S + R, int), skip=skip, **options)


def score(model_of, phase_of_code, skip=(), **options):
    return sum(judged(model_of, code, phase_of_code[code], skip, **options).ok for code in design.CODES)


IDEAL = loop.Loop


# ---- the loop ----
def test_loop_follows_its_equations():
    a, k = design.a_drawn(2), design.K
    u = loop.tone(40, A, 0.17, 0.4)
    dout, dac, v1, v2 = loop.run(u, a, k)
    assert dout[0] == 0 and dac[0] == 0                          # the held clock
    assert np.all(dac[1:] == np.where(-(a * v1[1:] + v2[1:]) > 0, 1, -1))
    assert np.all(dout == (dac > 0))
    assert v1[1:] == pytest.approx(k * (u[:-1] - dac[:-1]) - 2 * a * v1[:-1] - v2[:-1], abs=1e-15)
    assert v2[1:] == pytest.approx(v1[:-1], abs=1e-15)
    # an ensemble gives each row what the row alone gives
    rows = np.array([u, -u])
    assert np.array_equal(loop.run(rows, a, k)[2][1], loop.run(-u, a, k)[2])


def test_faulty_loop_coefficients():
    a = design.a_drawn(6)
    u = loop.tone(30, A, 0.3, 0.0)
    model = loop.Loop(a, r=0.99, k_in=0.9, k_dac=1.1, cell2=0.97, offset=(0.01, -0.02), dac_sign=-1)
    dout, dac, v1, v2 = loop.simulate(u, model)
    k = design.K
    assert v1[1:] == pytest.approx(0.9 * k * u[:-1] + 1.1 * k * dac[:-1] - 2 * a * 0.99 * v1[:-1]
                                   - 0.99 ** 2 * v2[:-1] + 0.01, abs=1e-15)
    assert v2[1:] == pytest.approx(0.97 * v1[:-1] - 0.02, abs=1e-15)
    assert loop.Loop(a, flip=True).a_loop() == -a
    assert design.centre(loop.Loop(a, shift=0.01).a_loop()) == pytest.approx(design.centre(a) + 0.01)
    assert design.centre(loop.Loop(a, shift=-0.01).a_loop()) == pytest.approx(design.centre(a) - 0.01)
    stuck = loop.simulate(u, loop.Loop(a, stuck=1))
    assert np.all(stuck[0][1:] == 1) and stuck[0][0] == 0


def test_wrong_decisions_only_below_their_limit():
    a = design.a_drawn(4)
    u = loop.tone(2000, A, design.centre(a), 0.3)
    dout, dac, v1, v2 = loop.simulate(u, loop.Loop(a, wrong=0.5, below=0.05, seed=2))
    y = -(a * v1 + v2)
    against = (dac != np.where(y > 0, 1, -1))[1:]
    assert against.any() and np.abs(y[1:][against]).max() < 0.05
    assert 0.3 < against.sum() / (np.abs(y[1:]) < 0.05).sum() < 0.7


def test_crossings_of_a_model_record():
    assert list(loop.crossings([0, 0, 1, 1, 0, 1])) == [0, 0, 1, 0, 1, 1]
    assert list(loop.crossings([1, 1, 0], before=0)) == [1, 0, 1]


# ---- tone along the expected phase ----
def test_tone_in_phase_known_answer():
    i = np.arange(96)
    x = 0.5 * np.cos(2 * np.pi * 0.2 * i + 1.0) + 0.1
    assert tone.in_phase(x, 0.2, 1.0) == pytest.approx(0.5, abs=1e-9)
    assert tone.in_phase(x, 0.2, 1.0 + np.pi) == pytest.approx(-0.5, abs=1e-9)       # sign flipped
    assert tone.in_phase(x, 0.2, 1.0 + np.pi / 2) == pytest.approx(0.0, abs=1e-9)    # a quarter turn off
    assert tone.in_phase(2 * x, 0.2, 1.0) == pytest.approx(1.0, abs=1e-9)            # twice the tone
    assert tone.in_phase(np.array([x, -x]), 0.2, 1.0) == pytest.approx([0.5, -0.5], abs=1e-9)


def test_stf_is_one_at_the_centre():
    for code in design.CODES:
        a = design.a_drawn(code)
        assert codes.stf(a, design.centre(a)) == pytest.approx(1.0, abs=1e-12)
        assert abs(codes.stf(a, 0.137)) == pytest.approx(1.0)                        # an all-pass
    assert codes.stf(0.0, 0.125) == pytest.approx(1j)                                   # -1/z^2 at z = exp(j pi/4)


def test_tone_criterion_refuses_a_flipped_or_late_tone():
    code, phase = 4, 0.7
    f, dout, v1, v2 = run(IDEAL(design.a_drawn(code)), code, phase)
    counts = dict(crossings=loop.crossings(dout), outside=np.zeros(S + R, int))
    assert codes.judge(code, dout[S:], v1, v2, A, f, phase, S, SWING, **counts).ok
    flipped = codes.judge(code, 1 - dout[S:], v1, v2, A, f, phase, S, SWING, **counts)
    assert "tone" in flipped.failed and flipped.tone_db == -math.inf
    # told a phase a quarter turn off, the tone along it is near nothing
    late = codes.judge(code, dout[S:], v1, v2, A, f, phase + np.pi / 2, S, SWING, **counts)
    assert "tone" in late.failed and late.tone_db < -10
    # told half the amplitude, the tone reads 6 dB over
    half = codes.judge(code, dout[S:], v1, v2, A / 2, f, phase, S, SWING, **counts)
    assert "tone" in half.failed and half.tone_db == pytest.approx(6.0, abs=1.0)


# ---- criterion 4: the loop's fits ----
@pytest.mark.parametrize("model, key, value", [
    (dict(r=0.998), "radius", 0.998),
    (dict(r=0.9999), "radius", 0.9999),
    (dict(shift=0.0007), "centre_error", 0.0007),
    (dict(shift=-0.0007), "centre_error", -0.0007),
    (dict(k_in=0.5), "k_in", 0.5),
    (dict(k_dac=1.04), "k_dac", 1.04),
    (dict(cell2=0.995), "cell2", 0.995),
])
def test_loop_fit_known_answers(model, key, value):
    code = 3
    a = design.a_drawn(code)
    f, dout, v1, v2 = run(loop.Loop(a, **model), code, 1.1)
    figures, reason = codes.loop_figures(code, dout[S:], v1, v2, A, f, 1.1, S)
    assert reason is None and figures[key] == pytest.approx(value, abs=1e-6)


@pytest.mark.parametrize("model, passes", [
    (dict(r=0.996), True), (dict(r=0.994), False),
    (dict(shift=0.0009), True), (dict(shift=0.0011), False),
    (dict(shift=-0.0009), True), (dict(shift=-0.0011), False),
    (dict(k_in=0.96), True), (dict(k_in=0.94), False), (dict(k_in=1.04), True), (dict(k_in=1.06), False),
    (dict(k_dac=0.96), True), (dict(k_dac=0.94), False), (dict(k_dac=1.04), True), (dict(k_dac=1.06), False),
    (dict(cell2=0.995), True), (dict(cell2=1.015), False), (dict(cell2=0.985), False),
    (dict(offset=(0.01, -0.01)), True),
])
def test_loop_criterion_limits(model, passes):
    code = 6
    verdict = judged(lambda a: loop.Loop(a, **model), code, 2.2)
    assert ("loop" not in verdict.failed) == passes, verdict.failed.get("loop")


def test_sign_of_y_is_checked_above_its_floor():
    code, phase = 5, 0.4
    a = design.a_drawn(code)
    f, dout, v1, v2 = run(IDEAL(a), code, phase)
    y = -(a * v1 + v2)
    counts = dict(crossings=loop.crossings(dout), outside=np.zeros(S + R, int))
    clocks = np.arange(S, S + R - 1)                 # the last clock's decision enters no fit
    big = clocks[(np.abs(y[clocks]) > 0.02) & (np.abs(y[clocks]) < 0.08)][0]
    small = clocks[np.abs(y[clocks]) < 0.008][0]
    for clock, against in ((big, 1), (small, 0)):
        bits = dout.copy()
        bits[clock] ^= 1                              # DOUT wrong, states as they were
        verdict = codes.judge(code, bits[S:], v1, v2, A, f, phase, S, SWING, **counts)
        assert verdict.fit["against_y"] == against
    # three offset sigmas above |y| let the decision go either way
    bits = dout.copy()
    bits[big] ^= 1
    wide = codes.judge(code, bits[S:], v1, v2, A, f, phase, S, SWING, offset_y=abs(y[big]) / 2.9, **counts)
    assert wide.fit["against_y"] == 0


def test_offset_sigma_referred_to_y():
    # n bank units against 48 of Cq: y = V (n + 48)/(48 VDD)
    assert codes.offset_sigma_y(4) == pytest.approx(1.5e-3 * 49 / (48 * 1.8))
    assert codes.offset_sigma_y(0) == pytest.approx(1.5e-3 * 87 / (48 * 1.8))
    assert codes.offset_sigma_y(8, volts=3e-3, vdd=1.71) == pytest.approx(3e-3 * 87 / (48 * 1.71))


def test_dout_crossings_are_checked():
    code, phase = 2, 0.9
    f, dout, v1, v2 = run(IDEAL(design.a_drawn(code)), code, phase)
    good = loop.crossings(dout)
    args = (code, dout[S:], v1, v2, A, f, phase, S, SWING)
    assert codes.judge(*args, crossings=good, outside=np.zeros(S + R, int)).ok
    twice = good.copy()
    twice[S + 10] = 2
    assert "loop" in codes.judge(*args, crossings=twice, outside=np.zeros(S + R, int)).failed
    early = np.zeros(S + R, int)
    early[3] = 1                                      # a settle clock counts too: it is after READY
    assert "loop" in codes.judge(*args, crossings=good, outside=early).failed
    unread = codes.judge(*args)                       # not counted: the check cannot run, so it fails
    assert "not counted" in unread.failed["loop"]


def test_swing_takes_the_larger_state_in_either_order():
    code, phase = 1, 0.2
    f, dout, v1, v2 = run(IDEAL(design.a_drawn(code)), code, phase)
    counts = dict(crossings=loop.crossings(dout), outside=np.zeros(S + R, int))
    for big, other in ((v1, v2), (v2, v1)):
        for peak, passes in ((0.44, True), (-0.45, False)):
            states = big.copy()
            states[3] = peak
            s1, s2 = (states, other) if big is v1 else (other, states)
            verdict = codes.judge(code, dout[S:], s1, s2, A, f, phase, S, SWING, skip={"loop"}, **counts)
            assert verdict.swing == pytest.approx(abs(peak)) and ("swing" not in verdict.failed) == passes


def test_noise_is_judged_against_the_median():
    code, phase = 7, 1.3
    f, dout, v1, v2 = run(IDEAL(design.a_drawn(code)), code, phase)
    own = tone.band_power(tone.residual(2.0 * dout[S:] - 1.0, f), f, codes.NOISE_HALF_BAND)
    args = (code, dout[S:], v1, v2, A, f, phase, S, SWING)
    counts = dict(crossings=loop.crossings(dout), outside=np.zeros(S + R, int))
    densities = np.full(5, dout[S:].mean())
    # median own, mean 20 times own: the median gives 0 dB
    verdict = codes.judge(*args, reference=(densities, own * np.array([0.1, 1, 1, 1, 97])), **counts)
    assert verdict.noise_db == pytest.approx(0.0, abs=1e-9)
    # median a quarter of own: 6.02 dB over, just out; a third: 4.8 dB, in
    assert "noise" in codes.judge(*args, reference=(densities, own * np.array([0.1, 0.25, 0.25, 0.25, 9])),
                                  **counts).failed
    assert "noise" not in codes.judge(*args, reference=(densities, own / 3 * np.ones(5)), **counts).failed


# ---- whole judge: the ideal loop, the plan's faults, one criterion alone ----
# With the noise judged against one realisation, phase 4.0 was a listed miss at the 96-clock record (one
# code 6.x dB over); against the ensemble's median it passes.
@pytest.mark.parametrize("phase", [0.0, math.pi / 2, 2.0, 4.0])
def test_ideal_loop_scores_nine(phase):
    assert score(IDEAL, [phase] * 9, dither=2e-3, seed=101) == 9


@pytest.mark.parametrize("fault", loop.PLAN_FAULTS)
def test_plan_faults_score_below_nine(fault):
    assert score(loop.FAULTS[fault], phases(1)) < 9


# Each criterion and a fault that it alone catches: the loop escapes with only that criterion off. The
# phases are seeded (seed 18); over the seeds 0 to 29 each case is caught by its criterion alone at 13
# (offsets_same: the 96-clock density window is wide) to 29 (k_half) of the 30, and tools/codes_stats.py
# gives how often each escapes over many phases and record lengths.
ALONE_SEED = 18
ALONE = [("swing", "offsets_opposite"), ("tone", "cin_cdac"), ("density", "offsets_same"),
         ("loop", "k_half"), ("loop", "notch_up"), ("loop", "notch_down"), ("loop", "wrong"), ("noise", "spur")]


@pytest.mark.parametrize("criterion, fault", ALONE)
def test_each_criterion_catches_a_fault_alone(criterion, fault):
    chosen = phases(ALONE_SEED)
    assert score(loop.FAULTS[fault], chosen) < 9
    assert score(loop.FAULTS[fault], chosen, skip={criterion}) == 9


def test_every_criterion_has_a_fault_of_its_own():
    assert {criterion for criterion, _ in ALONE} == set(codes.CRITERIA)


def test_loop_within_the_rows_mostly_scores_nine():
    # r = 0.998, 2 mFS offsets of random sign, 1 mFS rms dither, random phases: no 100% bar (the share over
    # many trials and records is in tools/codes_stats.py)
    trials = 12
    rng = np.random.default_rng(7)
    nines = 0
    for trial in range(trials):
        offsets = tuple(2e-3 * rng.choice((-1, 1), 2))
        nines += score(lambda a: loop.within_rows(a, offsets), phases(100 + trial), dither=1e-3, seed=trial) == 9
    print(f"within the rows: {nines} of {trials} trials score 9")
    assert nines > trials / 2


def test_judge_refuses_garbled_input():
    v = np.zeros(S + R)
    counts = dict(crossings=np.zeros(S + R, int), outside=np.zeros(S + R, int))
    with pytest.raises(wave.BadData):
        codes.judge(4, np.full(R, 2), v, v, A, 0.25, 0.0, S, 0.44, **counts)      # bits other than 0 and 1
    with pytest.raises(wave.BadData):
        codes.judge(4, np.zeros(R, int), v[:-1], v, A, 0.25, 0.0, S, 0.44, **counts)
    with pytest.raises(wave.BadData):
        codes.judge(4, np.zeros(R, int), v, np.full(S + R, np.nan), A, 0.25, 0.0, S, 0.44, **counts)
    with pytest.raises(wave.BadData):
        codes.judge(4, np.zeros(R, int), v, v, A, 0.25, 0.0, S, 0.44, crossings=np.zeros(R, int),
                    outside=np.zeros(S + R, int))
    with pytest.raises(wave.BadData):
        codes.judge(4, np.zeros(R, int), v, v, A, 0.25, 0.0, S, 0.44, crossings=-np.ones(S + R),
                    outside=np.zeros(S + R, int))
    with pytest.raises(wave.BadData):
        codes.judge(4, np.zeros(R, int), v, v, A, 0.25, 0.0, S, 0.44, reference=([], []), **counts)
    with pytest.raises(wave.BadData):
        codes.judge(4, np.zeros(R, int), v, v, A, 0.6, 0.0, S, 0.44, **counts)       # f outside (0, fs/2)
    with pytest.raises(ValueError):
        codes.judge(9, np.zeros(R, int), v, v, A, 0.25, 0.0, S, 0.44, **counts)
    with pytest.raises(ValueError):
        codes.judge(4, np.zeros(R, int), v, v, A, 0.25, 0.0, S, 0.44, skip={"tones"}, **counts)


# ---- the top bench's record ----
VDD = 1.8
N0 = record.expected_first_clock()


def write_top(path, bits, v1, v2, dout_late=0, glitch=None, ready_clock=N0, clocks_after=1):
    """A wrdata file as the top bench writes it: time, DOUT, READY, v1, v2 (volts), on a 5 ns grid.

    States of clock n sit at v[n] in phase 1 and step to v[n + 1] 10 ns into phase 2; DOUT takes clock n's
    bit 50 ns into phase 2 (dout_late clocks later); glitch: (time, seconds) of a DOUT pulse to the other rail.
    """
    clocks = bits.size
    step = 5e-9
    time = np.arange(0, (N0 + clocks + clocks_after) * record.T + step / 2, step)
    clock = np.floor(time / record.T + 1e-9).astype(int) - N0
    into = time - (clock + N0) * record.T
    held = np.concatenate([[0.0], bits, [bits[-1]] * (clocks_after + 1)]) * VDD     # DOUT before clock 0: 0
    which = clock + 1 - dout_late - (into < 300e-9)      # index into `held`: the bit decided last
    dout = held[np.clip(which, 0, held.size - 1)]
    if glitch is not None:
        start, width = glitch
        on = (time >= start) & (time < start + width)
        dout[on] = VDD - dout[on]
    ready = np.where(time >= ready_clock * record.T + 20e-9, VDD, 0.0)
    states = []
    for v in (v1, v2):
        padded = np.concatenate([[0.0], v, [v[-1]] * (clocks_after + 2)]) * VDD
        idx = clock + 1 + (into >= 260e-9)
        states.append(padded[np.clip(idx, 0, padded.size - 1)])
    columns = [dout, ready, states[0], states[1]]
    with open(path, "w") as handle:
        for i, t in enumerate(time):
            handle.write(" ".join(f"{t:.9e} {c[i]:.9e}" for c in columns) + "\n")


def top_run(code, sample_u=record.SAMPLE_U):
    a = design.a_drawn(code)
    f = design.centre(a)
    u = loop.tone(S + R, A, f, 2 * np.pi * f * (N0 + sample_u))
    dout, _, v1, v2 = loop.run(u, a)
    return dout, v1, v2


def test_record_reads_a_known_run(tmp_path):
    code = 8
    dout, v1, v2 = top_run(code)
    path = tmp_path / "top.txt"
    write_top(path, dout, v1, v2)
    rec = record.read(path, code, VDD)
    f = design.centre(design.a_drawn(code))
    assert rec.n0 == N0 == 44 and rec.phase == pytest.approx(2 * np.pi * f * 44.5)
    assert np.array_equal(rec.bits, dout) and np.array_equal(rec.dout, dout[S:])
    assert rec.v1 == pytest.approx(v1, abs=1e-9) and rec.v2 == pytest.approx(v2, abs=1e-9)   # %.9e in the file
    assert np.array_equal(rec.crossings, loop.crossings(dout)) and not rec.outside.any()
    verdict = record.judge(rec, A, SWING)
    assert verdict.ok, verdict.reasons


def test_record_with_the_input_a_quarter_clock_off_fails(tmp_path):
    code = 8
    dout, v1, v2 = top_run(code, sample_u=record.SAMPLE_U + 0.25)
    path = tmp_path / "top.txt"
    write_top(path, dout, v1, v2)
    verdict = record.judge(record.read(path, code, VDD), A, SWING)
    assert not verdict.ok and "loop" in verdict.failed


def test_record_with_dout_a_clock_late_fails(tmp_path):
    code = 3
    dout, v1, v2 = top_run(code)
    path = tmp_path / "top.txt"
    write_top(path, dout, v1, v2, dout_late=1)
    rec = record.read(path, code, VDD)
    assert np.array_equal(rec.bits[1:], dout[:-1])
    verdict = record.judge(rec, A, SWING)
    assert not verdict.ok and verdict.fit["against_y"] > 0


@pytest.mark.parametrize("into, inside, outside", [(150e-9, 0, 2), (320e-9, 2, 0), (485e-9, 2, 0), (495e-9, 1, 1)])
def test_record_counts_a_glitch(tmp_path, into, inside, outside):
    # a 20 ns pulse on DOUT: two crossings, in phase 1 (outside), in the window (twice in one clock), or
    # across the window's end 10 ns after CLK rises (one each)
    code, clock = 4, 50
    dout, v1, v2 = top_run(code)
    path = tmp_path / "top.txt"
    write_top(path, dout, v1, v2, glitch=((N0 + clock) * record.T + into, 20e-9))
    rec = record.read(path, code, VDD)
    extra = rec.crossings - loop.crossings(dout)
    assert extra[clock] == inside and np.sum(np.abs(extra)) == inside
    assert rec.outside.sum() == outside
    assert "loop" in record.judge(rec, A, SWING).failed


def test_count_crossings_window_known_answer():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9 + 10 * record.T + 503e-9   # rises 505 ns into clock 10
    v = np.array([0.0, 0.0, 1.8, 1.8, 1.8])
    inside, outside = record.count_crossings(t, v, 0.9, 10, 2)
    assert list(inside) == [1, 0] and list(outside) == [0, 0]                  # 5 ns after CLK rose: clock 0's
    inside, outside = record.count_crossings(t, v, 0.9, 10, 2, window=(250e-9, 500e-9))
    assert list(inside) == [0, 0] and list(outside) == [0, 1]
    t2 = t - 300e-9                                                             # 205 ns into clock 10: phase 1
    inside, outside = record.count_crossings(t2, v, 0.9, 10, 2)
    assert list(inside) == [0, 0] and list(outside) == [1, 0]
    with pytest.raises(ValueError):
        record.count_crossings(t, v, 0.9, 10, 2, window=(250e-9, 800e-9))


def test_record_refuses_missing_garbled_or_short_files(tmp_path):
    code = 4
    dout, v1, v2 = top_run(code)
    with pytest.raises(wave.BadData):
        record.read(tmp_path / "none.txt", code, VDD)
    path = tmp_path / "top.txt"
    write_top(path, dout, v1, v2)
    lines = path.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:]) + "\n")
    with pytest.raises(wave.BadData):
        record.read(garbled, code, VDD)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[: len(lines) - 200]) + "\n")              # ends a clock early
    with pytest.raises(wave.BadData):
        record.read(short, code, VDD)


def test_record_fails_when_ready_is_late_or_absent(tmp_path):
    code = 4
    dout, v1, v2 = top_run(code)
    path = tmp_path / "top.txt"
    write_top(path, dout, v1, v2, ready_clock=N0 + 1)
    with pytest.raises(record.Failed):
        record.read(path, code, VDD)
    write_top(path, dout, v1, v2, ready_clock=10 ** 6)
    with pytest.raises(record.Failed):
        record.read(path, code, VDD)
