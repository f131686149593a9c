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


def test_wake_known_answer(tmp_path):
    wake = load("wake_post")
    vdd = 1.8
    time = np.arange(0, 37e-6, 5e-9)
    ready = np.where(time > 21.5e-6, vdd, 0.0)
    vcm = np.full_like(time, 0.9)
    v1p, v1n = vcm + 0.012, vcm + 0.004            # common mode 8 mV above VCM
    v2p, v2n = vcm - 0.003, vcm - 0.001            # 2 mV below
    vbn = np.where(time > 21.5e-6 + 10e-6, 0.600, 0.609)   # 1.5% high at READY
    vcn, vcp = np.full_like(time, 0.9), np.full_like(time, 0.8)
    vbp = np.where(time > 21.5e-6 + 10e-6, 1.0, 0.984)      # 2% of its 0.8 V drive at READY
    d = np.where((time % T) > 0.6 * T, vdd, 0.0) * (time > 21.5e-6)
    db = np.zeros_like(time)
    path = tmp_path / "wake.txt"
    write(path, time, [ready, vcm, v1p, v1n, v2p, v2n, vbn, vcn, vcp, vbp, d, db])
    cm, bias, errors, midrail, t_ready = wake.measure(path, vdd)
    assert cm == pytest.approx(8.0, abs=0.01)
    assert errors["vbn"] == pytest.approx(0.015, rel=1e-3)
    assert errors["vbp"] == pytest.approx(0.02, rel=1e-3)
    assert bias == pytest.approx(2.0, rel=1e-3)            # the worst of the biases, in %
    assert midrail == 0
    # D at mid-rail in a reset clock is counted
    d_bad = np.where((time > 10e-6) & (time < 10.5e-6), vdd / 2, d)
    write(path, time, [ready, vcm, v1p, v1n, v2p, v2n, vbn, vcn, vcp, vbp, d_bad, db])
    assert wake.measure(path, vdd)[3] == 1


def test_wake_refuses_a_record_without_ready(tmp_path):
    wake = load("wake_post")
    time = np.arange(0, 37e-6, 50e-9)
    zeros = np.zeros_like(time)
    path = tmp_path / "wake.txt"
    write(path, time, [zeros] * 12)
    with pytest.raises(wave.BadData):
        wake.measure(path, 1.8)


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
    time = np.arange(3.0e-6, 3.52e-6, 0.2e-9)
    p2 = np.where((time > 3.255e-6) & (time < 3.495e-6), vdd, 0.0)
    start = 3.255e-6
    v1 = np.where(time < start, 0.4, -0.6 + 1.0 * np.exp(-(time - start) / 10e-9))
    path = tmp_path / "settle.txt"
    write(path, time, [v1, p2])
    seconds, step = post.measure(path, vdd)
    assert seconds == pytest.approx(10e-9 * np.log(2000), abs=0.5e-9)
    assert step == pytest.approx(-1.0, abs=1e-3)
    write(path, time, [v1, np.zeros_like(time)])            # no phase 2 in the record
    with pytest.raises(wave.BadData):
        post.measure(path, vdd)
