"""tools/results.py: the figures and times of a run folder, known answers and a missing folder."""
import importlib.util
import os

import pytest

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "results.py")
spec = importlib.util.spec_from_file_location("results", TOOL)
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def bench(root, bench_, corner, files, start, end):
    folder = root / "spec" / bench_ / corner
    folder.mkdir(parents=True)
    for i, (name, text) in enumerate(files.items()):
        (folder / name).write_text(text)
        when = start if i == 0 else end
        os.utime(folder / name, (when, when))
    return folder


def test_collects_figures_wall_and_cpu(tmp_path):
    bench(tmp_path, "ringdown", "tt", {"run.sp": "x", "post.log": "# code 0: r 0.99\ncf_error_pct_fs = 0.01003\n"
                                       "pole_radius_min = 0.99866\n"}, 1000.0, 1000.0 + 257)
    bench(tmp_path, "top", "ss", {"top_timing.sp": "x", "command.log": "# code 2: ok: swing 0.2\n# code 7: fails: loop\n"
                                  "# code 8: fails: noise\n# ngspice took 110.9 minutes of CPU in all\n"
                                  "codes_ok = 7\n"}, 0.0, 3600.0)
    rows = results.collect(str(tmp_path))
    assert [r[:2] for r in rows] == [("ringdown", "tt"), ("top", "ss")]
    assert rows[0][2] == "cf_error_pct_fs = 0.01003; pole_radius_min = 0.99866"
    assert rows[0][3] == pytest.approx(257 / 60) and rows[0][4] is None
    assert rows[1][2] == "codes_ok = 7; failing codes = 7, 8" and rows[1][3] == pytest.approx(60) and rows[1][4] == pytest.approx(110.9)
    text = results.markdown(rows, "a test", results.code_lines(str(tmp_path)))
    assert "- code 7: fails: loop" in text and "- code 2: ok: swing 0.2" in text
    assert "| top | ss | codes_ok = 7; failing codes = 7, 8 | 60.0 | 110.9 |" in text


def test_a_bench_with_no_figure_is_listed(tmp_path):
    bench(tmp_path, "wake", "tt", {"command.log": "top: ngspice exited 1\n"}, 0.0, 0.0)
    rows = results.collect(str(tmp_path))
    assert rows[0][2].startswith("no figure printed")


def test_missing_run_fails(tmp_path):
    with pytest.raises(results.Missing):
        results.collect(str(tmp_path / "nothing"))
    (tmp_path / "spec").mkdir()
    with pytest.raises(results.Missing):
        results.collect(str(tmp_path))
