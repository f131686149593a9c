#!/usr/bin/env python3
"""Place a device list as an xschem schematic.

Usage: sch_draft.py LIST.spice OUT.sch

LIST.spice holds one .subckt in the form xschem writes for the kit's symbols:

    .subckt ota VDD VSS INP INN OUTP OUTN
    * in: INP INN
    * out: OUTP OUTN
    XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ; input pair: gm/Id 18 at 45 uA
    XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; one tuning unit
    XR1 m p b sky130_fd_pr__res_high_po_0p35 L=20 ; divider leg
    .ends

Each device becomes the kit's symbol with a net label on every pin and the text after ';' beside it.
Ports not named on an 'in:' or 'out:' line are inout. A '* Generated ...' line is copied into the schematic. The schematic it writes is the cell's source
from then on: sizes and comments are edited there, and `xschem -n -s -q -x` netlists it.
"""
import re
import sys

MOS = {
    "nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p", "pfet_01v8_hvt": "p",
}
# Pin offsets of the kit's symbols, in the order xschem writes their pins.
PINS = {
    "n": [(20, -30), (-20, 0), (20, 30), (20, 0)],   # D G S B
    "p": [(20, 30), (-20, 0), (20, -30), (20, 0)],   # D G S B
    "cap": [(0, -30), (0, 30)],                        # c0 (top) c1
    "res": [(0, 30), (0, -30), (-20, 0)],              # M P B, as xschem writes them
}
MOS_TEMPLATE = ("nf={nf} mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def fail(message):
    sys.exit(f"sch_draft: {message}")


def parse(path):
    ports, name, devices, inputs, outputs, notes = None, None, [], set(), set(), []
    for number, raw in enumerate(open(path), 1):
        line = raw.rstrip("\n")
        if not line.strip():
            continue
        body, _, comment = line.partition(";")
        words = body.split()
        low = words[0].lower() if words else ""
        if low == ".subckt":
            name, ports = words[1], words[2:]
        elif low == ".ends":
            break
        elif line.startswith("* in:"):
            inputs.update(line[5:].split())
        elif line.startswith("* out:"):
            outputs.update(line[6:].split())
        elif line.startswith("* Generated"):
            notes.append(line[2:])
        elif low.startswith("*") or not words:
            continue
        elif low.startswith("x"):
            model_at = next((i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")), None)
            if model_at is None:
                fail(f"{path}:{number}: no kit model on this line")
            params = dict(w.split("=", 1) for w in words[model_at + 1:])
            devices.append((words[0], words[1:model_at], words[model_at][len("sky130_fd_pr__"):], params, comment.strip()))
        else:
            fail(f"{path}:{number}: not a kit device line: {line}")
    if ports is None:
        fail(f"{path}: no .subckt line")
    for port in inputs | outputs:
        if port not in ports:
            fail(f"{path}: '{port}' is named as a direction but is no port")
    return name, ports, devices, inputs, outputs, notes


def symbol(model, params, name):
    if model in MOS:
        kind = MOS[model]
        attrs = f"name={name[1:]} L={params['L']} W={params['W']} " + MOS_TEMPLATE.format(nf=params.get("nf", 1))
        return f"sky130_fd_pr/{model}.sym", PINS[kind], attrs + f" model={model} spiceprefix=X"
    if model == "cap_mim_m3_1":
        return "sky130_fd_pr/cap_mim_m3_1.sym", PINS["cap"], f"name={name[1:]} model=cap_mim_m3_1 W={params['W']} L={params['L']} MF=1 spiceprefix=X"
    if model.startswith("res_high_po"):
        width = "" if model != "res_high_po" else f" W={params['W']}"
        attrs = f"name={name[1:]}{width} L={params['L']} model={model} spiceprefix=X mult=1"
        return f"sky130_fd_pr/{model}.sym", PINS["res"], attrs
    fail(f"{name}: no symbol known for {model}")


def main():
    if len(sys.argv) != 3:
        fail("usage: sch_draft.py LIST.spice OUT.sch")
    name, ports, devices, inputs, outputs, notes = parse(sys.argv[1])
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{name}: each device's size and its reason stand beside it.}} -400 -260 0 0 0.4 0.4 {{}}")
    for i, note in enumerate(notes):
        out.append(f"T {{{note}}} -400 {-320 - 30 * i} 0 0 0.3 0.3 {{}}")
    for i, port in enumerate(ports):
        kind = "ipin" if port in inputs else "opin" if port in outputs else "iopin"
        out.append(f"C {{{kind}.sym}} -400 {-200 + 20 * i} 0 0 {{name=p{i + 1} lab={port}}}")
    label = 0
    per_column = 8
    for i, (dev, nodes, model, params, comment) in enumerate(devices):
        x, y = 600 * (i // per_column), 220 * (i % per_column)
        sym, pins, attrs = symbol(model, params, dev)
        if len(nodes) != len(pins):
            fail(f"{dev}: {len(nodes)} nodes for a symbol of {len(pins)} pins")
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        for (dx, dy), net in zip(pins, nodes):
            label += 1
            flip = 1 if dx >= 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
        if comment:
            text = comment.replace("{", "(").replace("}", ")")
            out.append(f"T {{{text}}} {x + 90} {y - 10} 0 0 0.2 0.2 {{}}")
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
