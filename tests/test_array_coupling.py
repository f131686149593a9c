"""Known-answer tests of the array_coupling bench (benches/array_coupling.sp), run by ngspice on a stand-in
tune_array of ideal capacitors: the schematic's units on their top and bottom nodes, known couplings from the
aggressors onto the victims, and an off switch's coupling onto a bottom plate, which the figure must leave out."""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "array_coupling.sp")
PORTS = "VDD VSS VCM V1P V1N V2P V2N VGP VGN TOP1P TOP1N SUMP SUMN T3 T2 T1 T0 SAP SAN P1 P1B P1D P1DB P2D P2DB"
UNITS = {  # top node: {bottom node: units}, as in cells/tune_array/tune_array.sch
    "TOP1P": {"BR1P": 24, "BXN": 24, "BP": 1, "G1P": 10, "G2P": 11, "G3P": 9, "G4P": 8},
    "TOP1N": {"BR1N": 24, "BXP": 24, "BN": 1, "G1N": 10, "G2N": 11, "G3N": 9, "G4N": 8},
    "SUMP": {"YQP": 48, "YBP": 1, "YG1P": 10, "YG2P": 11, "YG3P": 9, "YG4P": 8},
    "SUMN": {"YQN": 48, "YBN": 1, "YG1N": 10, "YG2N": 11, "YG3N": 9, "YG4N": 8},
}
UNIT_FF = 53.0


def standin(couplings, drop=None):
    """tune_array as ideal capacitors; couplings: {(node, node): fF}; drop: a bottom node left out."""
    lines = [f".subckt tune_array {PORTS}", "Cf1p VGP V1P 1.272p", "Cf1n VGN V1N 1.272p"]
    for top, bottoms in UNITS.items():
        for bottom, n in bottoms.items():
            if bottom != drop:
                lines.append(f"Cu_{bottom} {top} {bottom} {n * UNIT_FF}f")
    for i, ((a, b), ff) in enumerate(couplings.items()):
        lines.append(f"Ck{i} {a} {b} {ff}f")
    return "\n".join(lines + [".ends", ""])


def run(tmp_path, couplings, drop=None):
    """The deck as signoff runs it, with vdd set and the stand-in in place of the extracted array."""
    (tmp_path / "standin.spice").write_text(standin(couplings, drop))
    title, body = open(DECK).read().split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd=1.8\n.include standin.spice\n{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def figure(log, name):
    """A figure as signoff reads it: name = number; absent is an error, never a default."""
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise ValueError(f"{name}: printed {len(found)} times")
    return float(found[0])


def test_known_couplings(tmp_path):
    code, log = run(tmp_path, {("V1P", "TOP1P"): 1.0, ("V2N", "SUMN"): 3.0})
    assert code == 0, log
    assert figure(log, "coupling_ff_max") == pytest.approx(3.0, rel=0.02)
    # each victim's total: its units and its couplings, everything else at AC ground
    assert figure(log, "top1p_total_ff") == pytest.approx(87 * UNIT_FF + 1.0, rel=1e-4)
    assert figure(log, "sumn_total_ff") == pytest.approx(87 * UNIT_FF + 3.0, rel=1e-4)


def test_the_largest_wins_wherever_it_is(tmp_path):
    code, log = run(tmp_path, {("V1N", "SUMP"): 3.0, ("V2P", "TOP1N"): 1.0, ("V1P", "SUMN"): 0.5})
    assert code == 0, log
    assert figure(log, "coupling_ff_max") == pytest.approx(3.0, rel=0.02)


def test_floating_plates_do_not_count(tmp_path):
    # an off switch couples V2P onto YQP (5 fF) and V1N onto BR1P (2 fF); behind them stand 48 and 24 units of
    # SUMP and TOP1P. With the plates left floating the bench would read about 5 fF; held, only the 1 fF wire.
    code, log = run(tmp_path, {("V2P", "YQP"): 5.0, ("V1N", "BR1P"): 2.0, ("V1P", "TOP1P"): 1.0})
    assert code == 0, log
    assert figure(log, "coupling_ff_max") == pytest.approx(1.0, rel=0.02)


def test_a_missing_bottom_plate_fails(tmp_path):
    # a netlist without BR1P: its tie finds no plates, the deck exits non-zero and prints no figure
    code, log = run(tmp_path, {("V1P", "TOP1P"): 1.0}, drop="BR1P")
    assert code != 0
    assert "tie br1p" in log
    with pytest.raises(ValueError):
        figure(log, "coupling_ff_max")
