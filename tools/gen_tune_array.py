#!/usr/bin/env python3
"""Generate the tuning array's device list and its xschem schematic.

Usage: gen_tune_array.py OUT.sch   (writes the device list to a temporary file and OUT.sch from it through tools/sch_draft.py)

The array holds every capacitor whose ratio sets the resonator's pole, each unit its own cap_mim_m3_1
instance (W = L = 5 um, 53 fF at tt), per side P and N:

    Cf1   24 units  cell 1's feedback capacitor, VG -> V1
    Cr1   24 units  cell 1's reset capacitor (Longo's unit delay: Cr1 = Cf1), samples -v1
    Cx21  24 units  v2 into cell 1, samples -v2
    C2a   1+10+11+9+8 units in five groups: 2|a|Cf1, samples -v1 through Sa+ or +v1 through Sa-
    Cya   the same five groups: |a| Cq of the comparator's sum, samples +v1 (Sa+) or -v1 (Sa-)
    Cyq   48 units  Cq = 2 Cf1 of the comparator's sum, samples v2

C2a of one side and Cya of the other take the same plate voltage in both phases, and so do Cx21 of one
side and Cyq of the other: each such pair shares its bottom-plate node and switches. A group joins its
side's bank bus through a static gate of its thermometer line, or is parked at VCM; the bus samples
through one phase gate and one static sign gate (SAP and SAN are complements), so no clocked logic
sits in the array.

so a = +-n/48 for n bank units, and the sum node carries -(n v1 + 48 v2) = 48 y exactly in drawn units.
Group 0 (one unit) is always on: no code draws a = 0. Groups 1..4 follow T0..T3.
Switch sizes: on-resistance at the worst input (mid-rail, ss, 0 C, 1.71 V) against each group's
capacitance, aiming at a time constant under 3 ns so a 240 ns phase leaves more than 50 time constants.
"""
import os
import subprocess
import sys
import tempfile

UNIT = "W=5 L=5"
GROUPS = [1, 10, 11, 9, 8]
CF1 = 24
CQ = 2 * CF1
SIDES = {"P": "N", "N": "P"}

lines = []


def dev(text):
    lines.append(text)


count = {"M": 0, "C": 0}


def mos(d, g, s, b, model, w, l, why):
    count["M"] += 1
    dev(f"XM{count['M']} {d} {g} {s} {b} sky130_fd_pr__{model} L={l} W={w} nf=1 ; {why}")


def caps(top, bottom, units, why):
    for i in range(units):
        count["C"] += 1
        dev(f"XC{count['C']} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 {UNIT} ; {why if i == 0 else 'same group, own instance for its own mismatch'}")


def tg(a, b, ctl, ctlb, wn, why):
    """lvt transmission gate: both devices conduct over the whole 0.46 to 1.26 V range at ss, 0 C."""
    mos(a, ctl, b, "VSS", "nfet_01v8_lvt", wn, 0.15, why)
    mos(a, ctlb, b, "VDD", "pfet_01v8_lvt", 2 * wn, 0.35, "pfet half of the gate, twice the n width for equal conductance")


def inv(out, x, why):
    mos(out, x, "VSS", "VSS", "nfet_01v8", 0.65, 0.15, why)
    mos(out, x, "VDD", "VDD", "pfet_01v8", 1.3, 0.15, "p twice n for symmetric edges")


def build():
    # Complements of the thermometer lines; SAP and SAN are each other's complement already.
    for k in range(4):
        inv(f"T{k}B", f"T{k}", f"T{k}B for the gates of group {k + 1}: static, so minimum size")

    for s, o in SIDES.items():
        caps(f"VG{s}", f"V1{s}", CF1, f"Cf1{s}: 24 units, 1.27 pF; kT/C floor 64 dB under the tone (F1)")
        caps(f"TOP1{s}", f"BR1{s}", CF1, f"Cr1{s} = Cf1: the unit delay's reset")
        tg(f"BR1{s}", f"V1{o}", "P1D", "P1DB", 2, "Cr1 samples -v1: 1.3 pF, 0.6 k at worst, tau 0.8 ns")
        tg(f"BR1{s}", "VCM", "P2D", "P2DB", 2, "Cr1 bottom plate to VCM in phase 2")
        # Cx21 on side s and Cyq on side o both sample V2o in phase 1 and go to VCM in phase 2:
        # they share one bottom-plate node and its two switches.
        caps(f"TOP1{s}", f"BX{o}", CF1, f"Cx21{s} = Cf1: -v2 into cell 1, in the matched array with Cf1")
        caps(f"SUM{o}", f"BX{o}", CQ, f"Cyq{o} = 2 Cf1 = 48 units: v2's weight in y against n units of v1")
        tg(f"BX{o}", f"V2{o}", "P1D", "P1DB", 4, "Cx21 and Cyq sample V2 (3.8 pF): 0.3 k, tau 1.2 ns")
        tg(f"BX{o}", "VCM", "P2D", "P2DB", 4, "their bottom plates to VCM at 2d: cell 1 transfers, the sum redistributes")
        # The bank: C2a on side s and Cya on side o take the same plate voltages (-v1 of side s through
        # Sa+), so each group's units of both share one bottom-plate node G<k><s> on the bus B<s>.
        for g, units in enumerate(GROUPS):
            node = f"B{s}" if g == 0 else f"G{g}{s}"
            caps(f"TOP1{s}", node, units, f"C2a{s} group {g}: {units} units of 2|a|Cf1")
            caps(f"SUM{o}", node, units, f"Cya{o} group {g}: {units} units of |a|Cq")
            if g == 0:
                continue
            w = round(0.4 * units, 2)
            tg(f"G{g}{s}", f"B{s}", f"T{g - 1}", f"T{g - 1}B", w,
               f"group {g} on the bus when T{g - 1}: {2 * units} units, static, sized for 2 ns")
            tg(f"G{g}{s}", "VCM", f"T{g - 1}B", f"T{g - 1}", w, f"group {g} parked at VCM when T{g - 1} is low")
        dev(f"* group 0 is the bus B{s} itself: one unit of each bank, always on (no code draws a = 0)")
        tg(f"B{s}", f"S{s}", "P1D", "P1DB", 4, "bank bus samples in phase 1d: up to 78 units (4.1 pF), 0.3 k")
        tg(f"S{s}", f"V1{o}", "SAP", "SAN", 4, "Sa+: the bank takes -v1 into cell 1 (a > 0); static, SAN is SAP's complement")
        tg(f"S{s}", f"V1{s}", "SAN", "SAP", 4, "Sa-: the bank takes +v1 into cell 1 (a < 0)")
        tg(f"B{s}", "VCM", "P2D", "P2DB", 4, "bank bus to VCM in phase 2")
        tg(f"SUM{s}", "VCM", "P1", "P1B", 2, "sum node held at VCM in phase 1, opens before 1d")


PORTS = "VDD VSS VCM V1P V1N V2P V2N VGP VGN TOP1P TOP1N SUMP SUMN T3 T2 T1 T0 SAP SAN P1 P1B P1D P1DB P2D P2DB"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gen_tune_array.py OUT.sch")
    build()
    out = sys.argv[1]
    with tempfile.NamedTemporaryFile("w", suffix=".list", delete=False) as handle:
        listing = handle.name
        handle.write("* Generated by tools/gen_tune_array.py: do not edit, change the generator.\n")
        handle.write(f".subckt tune_array {PORTS}\n")
        handle.write("* in: VCM T3 T2 T1 T0 SAP SAN P1 P1B P1D P1DB P2D P2DB\n")
        handle.write("\n".join(lines) + "\n.ends\n")
    draft = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sch_draft.py")
    try:
        subprocess.run([sys.executable, draft, listing, out], check=True)
    finally:
        os.unlink(listing)


if __name__ == "__main__":
    main()
