#!/usr/bin/env python3
"""Plots the wake-up run of sharne_ctrl, transistor view against co-simulation view.

usage: plot_wake.py RUN_DIR OUT.png
RUN_DIR holds gates.dat and cosim.dat from 'ctrl_spice.py compare' (same stimulus).
"""
import sys
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def load(path):
    with open(path) as f:
        names = [n.replace("v(", "").replace(")", "").upper() for n in f.readline().split()]
        rows = [list(map(float, l.split())) for l in f if l.strip()]
    return {n: [r[i] for r in rows] for i, n in enumerate(names)}


def main():
    run, out = sys.argv[1:3]
    g, c = load(f"{run}/gates.dat"), load(f"{run}/cosim.dat")
    sigs = ["RST", "HOLD", "READY", "SAP", "SAN", "T3", "T2", "T1", "T0", "CODE_ERR"]
    fig, ax = plt.subplots(len(sigs), 1, figsize=(9, 7.5), sharex=True)
    for a, s in zip(ax, sigs):
        a.plot([t * 1e6 for t in g["TIME"]], g[s], lw=1.6, label="transistor view")
        a.plot([t * 1e6 for t in c["TIME"]], c[s], lw=0.8, ls="--", label="d_cosim view")
        a.set_ylabel(s, rotation=0, ha="right", fontsize=8)
        a.set_yticks([])
        a.axvline(17.25, color="grey", lw=0.5)     # edge 32: RST falls, READY rises
        a.axvline(17.75, color="grey", lw=0.5, ls=":")   # edge 33: HOLD falls
    ax[0].legend(fontsize=7, loc="upper right")
    ax[0].set_title("sharne_ctrl wake-up, tt 1.8 V 27 C, BIAS_OK up before PD's release at 1.1 us, edge 0 at 1.25 us;\n"
                    "READY at edge 32 (17.25 us, grey), HOLD falls at edge 33 (17.75 us, dotted); "
                    "run: ctrl_spice.py compare --clocks 64", fontsize=9)
    ax[-1].set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
