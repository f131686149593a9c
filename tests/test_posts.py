"""Known-answer tests of the benches' post-processing: synthetic records written as ngspice's wrdata does."""
import importlib.util
import os

import numpy as np
import pytest

from sharne import design, wave

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(BENCHES, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(path, time, columns):
    with open(path, "w") as handle:
        for i, t in enumerate(time):
            handle.write(" ".join(f"{t:.9e} {c[i]:.9e}" for c in columns) + "\n")


T = 500e-9


WAKE_COLUMNS = ("ready", "vcm", "v1p", "v1n", "v2p", "v2n", "vcn", "vcp", "d", "db", "ipn", "ipp", "dout", "pd",
                "bias_ok")


def wake_record(path, stop, sleeps=(), bias_delay=0.0, ready_count=32, ipn_at_ready=-1.015e-6,
                ipp_at_ready=0.98e-6, vcm_at_ready=0.903, drift=False, dout_in_sleep=False, bias_never=False,
                vcm_burst=None, vcm_drift=0.0):
    """A wake record as benches/wake.sp writes it: PD released at 5.1 us and after each sleep (rise, release);
    BIAS_OK high before the first release and bias_delay after each later one; READY ready_count edges after
    the first edge that samples BIAS_OK high; the biases off by the given amounts until 30 us, then settled."""
    vdd = 1.8
    time = np.arange(0, stop, 5e-9)
    pd = np.where(time < 5.1e-6, vdd, 0.0)
    bias_ok = np.where(time > 3e-6, vdd, 0.0)
    ready = np.zeros_like(time)
    releases = [5.1e-6]
    for rise, back in sleeps:
        pd = np.where((time > rise) & (time < back), vdd, pd)
        releases.append(back)
    for k, release in enumerate(releases):
        end = sleeps[k][0] if k < len(sleeps) else stop
        bias_from = release + bias_delay if k else release
        if not bias_never:
            bias_ok = np.where((time > release) & (time < end) & (time < bias_from), 0.0, bias_ok)
        else:
            bias_ok = np.where(time > release, 0.0, bias_ok)
        first = (np.floor(bias_from / T + 1e-9) + 1) * T
        ready = np.where((time > first + ready_count * T + 2e-9) & (time < end), vdd, ready)
    for rise, back in sleeps:
        bias_ok = np.where((time > rise) & (time <= back), 0.0, bias_ok)
        ready = np.where((time > rise) & (time < back), 0.0, ready)
    early = time < 30e-6
    vcm = np.where(early, vcm_at_ready, 0.9)
    if vcm_burst is not None:                        # (start, clocks, volts): the idling loop pumping VCM
        start, clocks, volts = vcm_burst
        vcm = vcm + np.where((time >= start) & (time < start + clocks * T), volts, 0.0)
    if vcm_drift:                                    # volts a us from 30 us on
        vcm = vcm + vcm_drift * np.clip(time - 30e-6, 0, None) * 1e6
    v1p, v1n = vcm + 0.012, vcm + 0.004              # common mode 8 mV above VCM
    v2p, v2n = vcm - 0.003, vcm - 0.001              # 2 mV below
    vcn, vcp = np.full_like(time, 0.9), np.full_like(time, 0.8)
    ipn = np.where(early, ipn_at_ready, -1e-6)
    if drift:
        ipn = ipn * (1 + 0.02 * np.clip((time - 30e-6) / 20e-6, 0, 1))
    ipp = np.where(early, ipp_at_ready, 1e-6)
    d = np.where((time % T) > 0.6 * T, vdd, 0.0) * (ready > vdd / 2)
    db = np.zeros_like(time)
    dout = np.where(pd > vdd / 2, vdd if dout_in_sleep else 0.0, d)
    cols = dict(ready=ready, vcm=vcm, v1p=v1p, v1n=v1n, v2p=v2p, v2n=v2n, vcn=vcn, vcp=vcp, d=d, db=db, ipn=ipn,
                ipp=ipp, dout=dout, pd=pd, bias_ok=bias_ok)
    write(path, time, [cols[name] for name in WAKE_COLUMNS])


def wake_figures(wake, folder):
    figures, _ = wake.measure(str(folder), 1.8)
    return dict(figures)


def test_wake_known_answer(tmp_path):
    wake = load("wake_post")
    wake_record(tmp_path / "wake_wake.txt", 48e-6)
    f = wake_figures(wake, tmp_path)
    assert f["ready_edge"] == 32
    assert f["cm_error_mv"] == pytest.approx(8.0, abs=0.01)
    assert f["vcm_error_mv"] == pytest.approx(3.0, abs=0.01)
    assert f["bias_error_pct"] == pytest.approx(2.0, rel=1e-3)        # VBP's probe, the worst
    assert f["dac_midrail_clocks"] == 0
    assert "sleep_output_errors" not in f
    # the other order: VBN's probe 2% off and VBP's 1.5%
    wake_record(tmp_path / "wake_wake.txt", 48e-6, ipn_at_ready=-1.02e-6, ipp_at_ready=1.015e-6)
    assert wake_figures(wake, tmp_path)["bias_error_pct"] == pytest.approx(2.0, rel=1e-3)


def test_wake_refuses_unsettled_or_missing_records(tmp_path):
    wake = load("wake_post")
    wake_record(tmp_path / "wake_wake.txt", 48e-6, drift=True)     # VBN's probe still moving 2% late on
    with pytest.raises(wave.BadData):
        wake.measure(str(tmp_path), 1.8)
    wake_record(tmp_path / "wake_wake.txt", 30e-6)                 # ends before the settled value
    with pytest.raises(wave.BadData):
        wake.measure(str(tmp_path), 1.8)
    time = np.arange(0, 48e-6, 50e-9)
    write(tmp_path / "wake_wake.txt", time, [np.zeros_like(time)] * 15)   # PD never high, READY never rises
    with pytest.raises(wave.BadData):
        wake.measure(str(tmp_path), 1.8)
    os.remove(tmp_path / "wake_wake.txt")
    with pytest.raises(wave.BadData):
        wake.measure(str(tmp_path), 1.8)


SLEEPS = ((48.1e-6, 50.1e-6), (71.35e-6, 73.35e-6))


def test_wake_sleep_late_and_absent(tmp_path):
    wake = load("wake_post")
    wake_record(tmp_path / "wake_sleep.txt", 93e-6, sleeps=SLEEPS, bias_delay=1.2e-6)
    wake_record(tmp_path / "wake_late.txt", 30e-6, bias_delay=0, ipn_at_ready=-0.96e-6)
    wake_record(tmp_path / "wake_absent.txt", 28e-6, bias_never=True, ready_count=1000)
    f = wake_figures(wake, tmp_path)
    assert f["sleep_output_errors"] == 0 and f["sleep_count_error"] == 0 and f["absent_ready_rises"] == 0
    assert f["late_bias_error_pct"] == pytest.approx(4.0, rel=1e-3)    # VBN's probe 4% low
    assert f["ready_edge"] == 32 and f["bias_error_pct"] == pytest.approx(2.0, rel=1e-3)
    # DOUT high in the sleeps is counted (two sleeps, about 2 us each, one sample a ns)
    wake_record(tmp_path / "wake_sleep.txt", 93e-6, sleeps=SLEEPS, bias_delay=1.2e-6, dout_in_sleep=True)
    assert wake_figures(wake, tmp_path)["sleep_output_errors"] == pytest.approx(2 * 1980, abs=10)
    # READY one edge early after the sleeps
    wake_record(tmp_path / "wake_sleep.txt", 93e-6, sleeps=SLEEPS, bias_delay=1.2e-6, ready_count=31)
    assert wake_figures(wake, tmp_path)["sleep_count_error"] == 1
    # a READY in the absent case is counted
    wake_record(tmp_path / "wake_sleep.txt", 93e-6, sleeps=SLEEPS, bias_delay=1.2e-6)
    wake_record(tmp_path / "wake_absent.txt", 28e-6)
    assert wake_figures(wake, tmp_path)["absent_ready_rises"] == 1
    os.remove(tmp_path / "wake_late.txt")                          # a case missing: no figures
    with pytest.raises(wave.BadData):
        wake.measure(str(tmp_path), 1.8)


def test_ringdown_post_known_answer(tmp_path):
    post = load("ringdown_post")
    time = np.arange(0, 9 * post.CLOCKS * T, 25e-9)
    v1 = np.zeros_like(time)
    radius = [0.999, 0.998, 0.9975, 0.9990, 0.9995, 0.9985, 0.9992, 0.9996, 0.9999]
    for code in design.CODES:
        f0 = design.centre(design.a_drawn(code)) + (0.0005 if code == 6 else 0.0)   # code 6 off by 0.05% fs
        start = code * post.CLOCKS * T
        n = np.floor((time - start) / T)
        inside = (n >= 5) & (n < post.CLOCKS)
        v1[inside] = 0.1 * radius[code] ** n[inside] * np.cos(2 * np.pi * f0 * n[inside] + 0.2)
    path = tmp_path / "ringdown.txt"
    write(path, time, [v1, v1])
    error, least, rows = post.measure(path)
    assert least == pytest.approx(0.9975, abs=1e-6)        # the least radius, code 2
    assert error == pytest.approx(0.05, abs=1e-4)           # code 6's offset, in % of fs


def test_settle_post_known_answer(tmp_path):
    post = load("settle_post")
    vdd = 1.8
    time = np.arange(3.0e-6, 6.27e-6, 0.2e-9)
    start, end = 3.255e-6, 6.245e-6                          # the bench's long phase 2
    p2 = np.where((time > start) & (time < end), vdd, 0.0)
    v1 = np.where(time < start, 0.4, -0.6 + 1.0 * np.exp(-(time - start) / 10e-9))
    path = tmp_path / "settle.txt"
    write(path, time, [v1, p2])
    seconds, step = post.measure(path, vdd)
    assert seconds == pytest.approx(10e-9 * np.log(2000), abs=0.5e-9)
    assert step == pytest.approx(-1.0, abs=1e-3)
    write(path, time, [v1, np.zeros_like(time)])            # no phase 2 in the record
    with pytest.raises(wave.BadData):
        post.measure(path, vdd)
    short = np.where((time > start) & (time < 3.495e-6), vdd, 0.0)
    write(path, time, [v1, short])                          # a normal 240 ns phase 2: no final value
    with pytest.raises(wave.BadData):
        post.measure(path, vdd)


def test_settle_post_sees_a_slow_tail(tmp_path):
    post = load("settle_post")
    vdd = 1.8
    time = np.arange(3.0e-6, 6.27e-6, 0.2e-9)
    start, end = 3.255e-6, 6.245e-6
    p2 = np.where((time > start) & (time < end), vdd, 0.0)
    x = np.maximum(time - start, 0.0)
    path = tmp_path / "settle.txt"
    # 0.2% of the step in a 1 us tail: within 0.05% of the long phase's end only after about 1.2 us
    v1 = np.where(time < start, 0.0, 1.0 - 0.998 * np.exp(-x / 10e-9) - 0.002 * np.exp(-x / 1e-6))
    write(path, time, [v1, p2])
    seconds, _ = post.measure(path, vdd)
    tail_end = 0.002 * np.exp(-(end - start) / 1e-6)
    expected = -1e-6 * np.log((5e-4 * (1 - tail_end) + tail_end) / 0.002)
    assert seconds == pytest.approx(expected, abs=5e-9) and seconds > 1.1e-6
    # 0.3% in a 300 ns tail: 300 ns * ln 6 = 538 ns, where the phase's own end would have said met
    v1 = np.where(time < start, 0.0, 1.0 - 0.997 * np.exp(-x / 10e-9) - 0.003 * np.exp(-x / 300e-9))
    write(path, time, [v1, p2])
    seconds, _ = post.measure(path, vdd)
    assert seconds == pytest.approx(300e-9 * np.log(6), abs=5e-9)


# ---- the top bench: its record and its decisions together (benches/top.py, evaluate) ----
def write_decisions(path, bits, n0, clocks_after=1, wrong=None, extra_strobe=None):
    """The top bench's decision file: time, SUMP - SUMN, D, DB, stb (volts), on a 0.5 ns grid.

    The comparator is held in clock 0 (no strobe) and strobes from 272 ns into every later clock to 3.5 ns
    after the next rising edge; D, DB follow that clock's bit 1 ns after the strobe, and the sum nodes carry
    +-10 mV of the same sign (wrong: a clock whose input has the other sign; extra_strobe: a clock given a
    strobe, clock 0 included).
    """
    clocks = bits.size
    time = np.arange(n0 * T - 5e-9, (n0 + clocks + clocks_after) * T, 0.5e-9)
    clock = np.floor(time / T).astype(int) - n0
    into = time - (clock + n0) * T
    vsum = np.zeros_like(time)
    d, db, stb = (np.zeros_like(time) for _ in range(3))
    strobing = set(range(1, clocks + clocks_after)) | ({extra_strobe} if extra_strobe is not None else set())
    for n in sorted(strobing):
        bit = bits[min(n, clocks - 1)]
        inside = (clock == n) & (into >= 255e-9)
        sign = 1.0 if bit else -1.0
        vsum[inside] = (-sign if n == wrong else sign) * 10e-3
        on = ((clock == n) & (into >= 272e-9)) | ((clock == n + 1) & (into < 3.5e-9))
        stb[on] = 1.8
        late = on & ~((clock == n) & (into < 273e-9))
        d[late], db[late] = (1.8, 0.0) if bit else (0.0, 1.8)
    write(path, time, [vsum, d, db, stb])


def test_top_evaluate_known_run(tmp_path):
    """A synthetic run of the ideal loop, its input at the phase the bench gives: evaluate passes it, and
    fails it for a wrong decision, for a strobe in the held clock, and for a record read a quarter clock off."""
    import test_codes
    from sharne import codes, record
    top = load("top")
    code, vdd = 2, 1.8
    n0, settle, length = record.expected_first_clock(), codes.SETTLE, codes.RECORD
    bits, v1, v2 = test_codes.top_run(code)
    out, dec = tmp_path / "top.txt", tmp_path / "dec.txt"
    test_codes.write_top(out, bits, v1, v2)
    write_decisions(dec, bits, n0)
    verdict, message, dout, decisions = top.evaluate(code, (out, dec), vdd, settle, length)
    assert verdict.ok, verdict.reasons
    assert np.array_equal(dout, bits[settle:]) and decisions.strobes == settle + length - 1
    write_decisions(dec, bits, n0, wrong=40)
    verdict = top.evaluate(code, (out, dec), vdd, settle, length)[0]
    assert not verdict.ok and "run" in verdict.failed
    write_decisions(dec, bits, n0, extra_strobe=0)
    verdict = top.evaluate(code, (out, dec), vdd, settle, length)[0]
    assert not verdict.ok and "hold" in verdict.failed
    flipped = bits.copy()
    flipped[50] ^= 1                                 # the comparator decided one way, DOUT says the other
    write_decisions(dec, flipped, n0)
    verdict = top.evaluate(code, (out, dec), vdd, settle, length)[0]
    assert not verdict.ok and "dout" in verdict.failed and "clock 50" in verdict.failed["dout"]
    assert "run" not in verdict.failed
    bits_late, v1_late, v2_late = test_codes.top_run(code, sample_u=record.SAMPLE_U + 0.25)
    test_codes.write_top(out, bits_late, v1_late, v2_late)
    write_decisions(dec, bits_late, n0)
    assert not top.evaluate(code, (out, dec), vdd, settle, length)[0].ok


def test_top_evaluate_refuses_a_missing_decision_file(tmp_path):
    import test_codes
    from sharne import codes, record
    top = load("top")
    bits, v1, v2 = test_codes.top_run(2)
    out = tmp_path / "top.txt"
    test_codes.write_top(out, bits, v1, v2)
    with pytest.raises(wave.BadData):
        top.evaluate(2, (out, tmp_path / "absent.txt"), 1.8, codes.SETTLE, codes.RECORD)


def test_top_breakpoint_sources():
    """The PULSE sources' corners land on the instants given, every clock from the start given; an instant
    out of order is refused."""
    top = load("top")
    lines = top.pulses("bp", [10e-9, 11e-9, 13e-9, 16e-9, 300e-9], 2e-6)
    sources = [line for line in lines if line.startswith("V")]
    assert len(sources) == 2                        # five instants and three spare corners: two sources
    corners = []
    for line in sources:
        td, tr, tf, pw, per = (float(x) for x in line.split("PULSE(")[1].rstrip(")").split()[2:])
        assert per == pytest.approx(T)
        corners += [td, td + tr, td + tr + pw, td + tr + pw + tf]
    assert corners[:5] == pytest.approx([2e-6 + t for t in (10e-9, 11e-9, 13e-9, 16e-9, 300e-9)], abs=1e-13)
    with pytest.raises(ValueError):
        top.pulses("bp", [10e-9, 12e-9, 11e-9, 16e-9], 0.0)


def test_top_timing_instants():
    """The record's breakpoints: the strobe grid from 0.9 ns before p2dl starts to rise, 1 and 0.4 ns before
    P1 and P2 rise, and a 0.15 ns grid from 0.6 ns before to 1.2 ns after P2D falls, each taken from its own
    edge (a swapped edge moves them)."""
    top = load("top")
    edges = {("p1", "rise"): 9.85e-9, ("p2", "rise"): 259.69e-9, ("p2d", "fall"): 3.9e-9}
    marks = top.Timing(272.1e-9, edges).instants()
    assert len(marks) == 29 and marks == sorted(marks)
    assert marks[0] == pytest.approx(3.3e-9) and marks[12] == pytest.approx(5.1e-9)      # across P2D's fall
    assert marks[1] - marks[0] == pytest.approx(0.15e-9)
    assert marks[13] == pytest.approx(8.85e-9) and marks[14] == pytest.approx(9.45e-9)
    assert marks[15] == pytest.approx(258.69e-9) and marks[16] == pytest.approx(259.29e-9)
    assert marks[17] == pytest.approx(271.2e-9) and marks[-1] == pytest.approx(271.2e-9 + 11 * 0.3e-9)
    moved = top.Timing(272.1e-9, {**edges, ("p2d", "fall"): 4.9e-9}).instants()
    assert moved[0] == pytest.approx(4.3e-9)
    with pytest.raises(KeyError):
        top.Timing(272.1e-9, {("p1", "rise"): 9.85e-9, ("p2", "rise"): 259.69e-9}).instants()


def test_top_progress_reads_the_last_reference_value(tmp_path):
    top = load("top")
    log = tmp_path / "run.log"
    log.write_text("Initial Transient Solution\n\r Reference value :  1.00000e-06\r Reference value :  2.50000e-05\r")
    assert top.simulated_time(str(log)) == pytest.approx(2.5e-5)
    log.write_text("Initial Transient Solution\nno progress yet\n")
    assert top.simulated_time(str(log)) is None
    log.write_text("\r Reference value :  garbled")
    assert top.simulated_time(str(log)) is None
    assert top.simulated_time(str(tmp_path / "absent.log")) is None


def test_wake_settled_value_ignores_a_burst_but_not_a_drift(tmp_path):
    """A 30 mV burst of VCM for 6 clocks inside the settled window (READY at 21.6 us: clocks 35..50 after it run
    from 39.1 to 47.1 us) leaves the figures as without it; a drift of 0.16 mV a us (1.28 mV over the window,
    1.0 mV between its first and last four clocks' medians) is refused, in both signs."""
    wake = load("wake_post")
    wake_record(tmp_path / "wake_wake.txt", 48e-6)
    plain = wake_figures(wake, tmp_path)
    wake_record(tmp_path / "wake_wake.txt", 48e-6, vcm_burst=(42e-6, 6, 0.03))
    assert wake_figures(wake, tmp_path)["vcm_error_mv"] == pytest.approx(plain["vcm_error_mv"], abs=1e-6)
    wake_record(tmp_path / "wake_wake.txt", 48e-6, vcm_burst=(42e-6, 6, -0.03))
    assert wake_figures(wake, tmp_path)["vcm_error_mv"] == pytest.approx(plain["vcm_error_mv"], abs=1e-6)
    for slope in (0.16e-3, -0.16e-3):
        wake_record(tmp_path / "wake_wake.txt", 48e-6, vcm_drift=slope)
        with pytest.raises(wave.BadData):
            wake.measure(str(tmp_path), 1.8)

