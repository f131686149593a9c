"""tools/crossings.py: the row lines it keeps, the crossings it reads, and failures it must list."""
import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("crossings", os.path.join(ROOT, "tools", "crossings.py"))
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

OUTPUT = """settle ss_1v89_0C: settle_ns=127
row ota_settling, met on the schematic: 127 ns (at most 150) at ss_1v89_0C
row pole_radius, missed on the schematic: 0.9941 (at least 0.995) at ss_1v89_0C
Not a sign-off. Schematic of clkgen, bias, sc1; runs in build/crossings
"""


def test_parse_keeps_each_row_and_its_verdict():
    rows = crossings.parse(OUTPUT)
    assert rows == [("ota_settling", "met on the schematic: 127 ns (at most 150) at ss_1v89_0C"),
                    ("pole_radius", "missed on the schematic: 0.9941 (at least 0.995) at ss_1v89_0C")]
    assert crossings.parse("settle: transient failed\nngspice exited 1\n") == []


def test_a_run_without_rows_or_with_a_miss_is_not_met():
    ok = crossings.Result("settle", "x", crossings.parse(OUTPUT)[:1], 0, "", 60)
    missed = crossings.Result("settle", "x", crossings.parse(OUTPUT), 0, "", 60)
    crashed = crossings.Result("settle", "x", [], 1, "ngspice exited 1", 60)
    silent = crossings.Result("settle", "x", [], 0, "", 60)          # exit 0 but no verdict: a failure
    assert ok.met and missed.ran and not missed.met
    assert not crashed.ran and not silent.ran
    text = crossings.table([ok, missed, crashed, silent], "test")
    assert text.count("RUN FAILED") == 2 and "pole_radius" in text
    assert "4 runs: 2 gave their rows, 2 failed to run; 1 ran with a row not met." in text


def test_crossings_are_read_from_the_file_itself(tmp_path):
    names = crossings.crossings()
    assert "ss_1v89_0C" in names and "ff_rchi_1v89_70C" in names and len(names) == 9
    assert "tt_1v80_27C" not in names                    # CI's corners come from the included lock
    bad = tmp_path / "c.toml"
    bad.write_text('include = "x"\n')
    with pytest.raises(ValueError):
        crossings.crossings(str(bad))
    bad.write_text('[[corner]]\nprocess = "ss"\n')
    with pytest.raises(ValueError):
        crossings.crossings(str(bad))
