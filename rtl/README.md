# sharne_ctrl: datasheet

Control logic of the Sharne modulator: power-down, wake-up sequencing and decoding of the tuning code.
The source is `rtl/sharne_ctrl.sv`, synthesised to sky130_fd_sc_hd. Every figure below comes from
a run in this folder's scripts, named beside the figure.

## Ports

`CLK PD CODE3 CODE2 CODE1 CODE0 BIAS_OK T3 T2 T1 T0 SAP SAN RST HOLD READY CODE_ERR VDD VSS`
(SPICE views; the Verilog module has CODE[3:0] and T[3:0]).

| pin | dir | function |
|---|---|---|
| CLK | in | 2 MHz; every register takes data on the rising edge |
| PD | in | asynchronous reset, active high, which also works with the clock stopped |
| CODE[3:0] | in | tuning code 0..8, sampled on every rising edge; codes 9..15 are refused |
| BIAS_OK | in | asynchronous, from the bias block; passes through two synchroniser flops |
| T[3:0] | out | thermometer of d = \|code - 4\|: T[k] = (d > k) |
| SAP / SAN | out | sign: SAP for codes 4..8, SAN for 0..3; exactly one is high |
| RST | out | integrator reset: high while PD is high and until READY |
| HOLD | out | comparator hold: RST delayed by one clock in a flop that PD sets asynchronously; high while PD is high (clock running or stopped) and through the phase 2 after RST falls |
| READY | out | wake-up done |
| CODE_ERR | out | the last sampled code was 9..15; the last valid code stays in force |

## Timing

Edge 0 is the first CLK rising edge that sees PD low. READY rises and RST falls at edge 32 if BIAS_OK
was high at edge 30. Otherwise they change on the first later edge at which the synchroniser's output
is high. While PD is high: RST = 1, HOLD = 1, READY = 0, T = 0000, SAP = 1, SAN = 0, CODE_ERR = 0.
HOLD takes RST at every rising edge, so it falls at the rising edge after RST's (edge 33 with BIAS_OK up
in time). It stays high through the phase 2 (CLK low) of the clock in which RST fell, and the comparator
takes no decision on the balanced input of a loop just out of reset. HOLD rises only with PD.
The decode follows the code register through a few gates. When the code changes, T, SAP and SAN
settle within about 1 ns of the clock edge. A short glitch can occur in that ns (plot).

## Figures

| figure | value | run |
|---|---|---|
| cells after synthesis | 39 (16 flops) | `make ctrl` (rtl/synth.tcl, Yosys 0.69) |
| cells in the routed layout | 44: the 39 above plus 3 clkbuf_2 for the clock tree, 2 buf_2 on the outputs T2 and SAN (two cells upsized: a31oi_2 on T1, nor2_2 before SAN); tap and fill cells not counted | `rtl/flow.sh` |
| bench failures (RTL; gate netlist; the flow's 6_final.v) | 0; 0; 0 (7209 checks each, 17 HOLD releases among them) | `tests/logic/run_bench.sh rtl\|gates` |
| outputs X or Z after PD with an unknown state, clock stopped low and high | 0 of 20 | `tests/logic/run_reset.sh` (also on the flow's 6_final.v) |
| READY / RST / HOLD edge, transistor and d_cosim view, tt 1.8 V 27 C | edge 32 / edge 32 / edge 33 | `ctrl_spice.py wake` and `compare` |
| RST's fall to HOLD's, at vdd/2, transistor / d_cosim view | 499.4 / 500.0 ns (one clock); HOLD high 100 ns after the falling edge of the clock in which RST fell, both views | same |
| CLK to READY / RST / HOLD, transistor view, tt, from the clock source's edge (before a buf_1 driver) | 1.40 / 1.80 / 1.20 ns (50 fF load) | same |
| wake-up mismatches against the model, 64 clocks, transistor / d_cosim view | 0 / 0 | `ctrl_spice.py compare --clocks 64` |
| samples where the two views differ | 0 of 66 | same |
| wall time for 64 clocks, transistor / d_cosim view (ngspice, 1 thread) | 473 s / 81 s | same |
| power-down current, ff 70 C 1.89 V, clock stopped low / high (kit transistor netlists) | 2.60 / 2.54 nA | `ctrl_spice.py pd --corner ff --vdd 1.89 --temp 70` |
| lowest HOLD and RST, highest READY, in that power-down run (clock running, then stopped low and high) | 1.89 V, 1.89 V, 0.00 V | same |
| power-down leakage from the kit's Liberty (sum over cells), ff 100 C 1.95 V | 371 nA (ff -40 C: 0.17 nA) | estimate, see below |
| route violations; worst setup and hold slack over slow (ss 100 C 1.60 V) and fast (ff -40 C 1.95 V), 5% derate | 0; 396.0 ns (slow); 0.17 ns (fast; slow: 0.66 ns) | `rtl/flow.sh` (2.3 min) |

![wake-up](plots/sharne_ctrl_wake.png)

The plot comes from run `ctrl_spice.py compare --clocks 64` at tt, drawn by `tests/logic/plot_wake.py`.
It shows the transistor view (kit cell netlists) and the d_cosim view under the same stimulus. RST falls
at edge 32 (grey) and HOLD one clock later at edge 33 (dotted). The short spikes on T1 and T2 in the
transistor view are the decode glitches described above.

**Leakage.** The kit's cell SPICE netlists give no junction areas, so the transient figures leave
out junction leakage. The Liberty tables include it. Read the transistor figure as a lower bound.
Interpolating the Liberty sum exponentially between -40 C and 100 C gives about 72 nA at ff 70 C
1.95 V (the routed netlist, with its clock tree and two output buffers: about 78 nA). That estimate is
within the 100 nA logic budget, but not by much. The sum was taken by hand over the cells of
build/ctrl/sharne_ctrl.v (cell_leakage_power of each cell in the kit's ff Liberty files); no script
in this folder makes it.

## Views

- `build/ctrl/sharne_ctrl.v`: the gate netlist (`rtl/synth.tcl`).
- `build/ctrl/sharne_ctrl.spice`: the transistor view, made by `rtl/v2spice.py` from the gate netlist.
  It needs `.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`.
  Every output is driven by a cell rated for 66 fF or more in the Liberty, so the script adds no buffers.
  The script stops if the gate netlist's ports are not the subcircuit's.
  Simulate it with `.option method=gear reltol=1e-4` (see design notes).
- `cells/sharne_ctrl_cosim.spice`: the same subcircuit, run through ngspice d_cosim.
  - The logic is the gate netlist on the kit's cell Verilog models in Icarus, with a unit delay of 1 ns.
    It is compiled into `build/ctrl/sharne_ctrl_cosim.vvp` and found as `$ROOT/build/ctrl/...`.
  - Each input passes through a kit buf_1 and then an adc_bridge at vdd/2.
  - Each output passes through a dac_bridge (0 to vdd) and then a kit buf_2.
  - Parameter `vdd` sets the bridge levels and must equal the deck's supply. VSS must be 0.
- `rtl/flow.sh`: the stock ORFS flow on the same gate netlist (`SYNTH_NETLIST_FILES`).
