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
| BIAS_OK | in | asynchronous, from the bias block; sampled on the rising edge by the first of two synchroniser flops (the second takes it on the falling edge) |
| T[3:0] | out | thermometer of d = \|code - 4\|: T[k] = (d > k) |
| SAP / SAN | out | sign: SAP for codes 4..8, SAN for 0..3; exactly one is high |
| RST | out | integrator reset: high while PD is high and until READY, 32 clocks after PD and BIAS_OK are both sampled, low and high |
| HOLD | out | comparator hold: RST delayed by one clock in a flop that PD sets asynchronously; high while PD is high (clock running or stopped) and through the phase 2 after RST falls |
| READY | out | wake-up done; stays high until PD, whatever BIAS_OK does |
| CODE_ERR | out | the last sampled code was 9..15; the last valid code stays in force |

## Timing

Edge 0 is the first CLK rising edge at which PD is sampled low and BIAS_OK is sampled high. READY rises
and RST falls at edge 32 if BIAS_OK is sampled high at every edge 0..31. If BIAS_OK is sampled low at one
of them, the count restarts, and edge 0 becomes the next edge at which it is sampled high. So a late IBIAS,
or one that drops before READY, restarts the 32 clocks. With BIAS_OK high before PD falls, edge 0 is the
first edge after PD's release and READY rises 32 edges after it. READY stays high until PD rises, whatever
BIAS_OK does. BIAS_OK is asynchronous, so a change within a flop's setup and hold window of an edge is
taken at that edge or the next. A low pulse between two rising edges is not seen.
While PD is high: RST = 1, HOLD = 1, READY = 0, T = 0000, SAP = 1, SAN = 0, CODE_ERR = 0.
HOLD takes RST at every rising edge, so it falls at the rising edge after RST's (edge 33). It stays high
through the phase 2 (CLK low) of the clock in which RST fell, and the comparator takes no decision on the
balanced input of a loop just out of reset. HOLD rises only with PD.
The decode follows the code register through a few gates. When the code changes, T, SAP and SAN
settle within about 1 ns of the clock edge. A short glitch can occur in that ns (plot).

**How it counts.** The first synchroniser flop samples BIAS_OK on the rising edge; the second takes that
sample on the falling edge, half a clock (250 ns) later, time enough for any metastable state to resolve.
The second flop's output is the asynchronous clear of the 6-bit LFSR that counts the clocks. It rises half a
clock after edge 0 and falls half a clock after any low sample. It changes only at falling edges, so the
LFSR's recovery and removal checks have half a clock of margin. READY is set at the edge where the LFSR
holds its 31st state. PD clears both synchroniser flops, so no level from before PD's release counts.

**In the macro.** The bias block opens its IBIAS input in power-down, so BIAS_OK is low until after PD
falls. In the whole-macro wake deck (benches/wake.sp: IBIAS on 5 us before PD falls at 5.1 us, CLK rising
at every multiple of 500 ns), BIAS_OK rises 0.72 to 0.75 us after PD falls (table), after the edge at
5.5 us, the first at which PD is sampled low, and before the next. Edge 0 is then 6.0 us, and READY
rises at 22.0 us: 33 edges after PD's release, one clock later than a count from PD alone.

## Figures

| figure | value | run |
|---|---|---|
| cells after synthesis | 36 (15 flops; 4 gates that drive outputs taken at drive 2: nand2_2, nor2_2, a22oi_2, a31oi_2) | `make ctrl` (rtl/synth.tcl, Yosys 0.69) |
| cells in the routed layout | 39: the 36 above plus 3 clkbuf_2 for the clock tree; no buffer or resized cell elsewhere; tap and fill cells not counted | `rtl/flow.sh` |
| bench failures (RTL; gate netlist; the flow's 6_final.v) | 0; 0; 0 (8677 checks each, 24 HOLD releases and 7 restarts of the count among them) | `tests/logic/run_bench.sh rtl\|gates` |
| outputs X or Z after PD with an unknown state, clock stopped low and high | 0 of 20 | `tests/logic/run_reset.sh` (also on the flow's 6_final.v) |
| READY / RST / HOLD edge, transistor and d_cosim view, tt 1.8 V 27 C, BIAS_OK up before PD's release | edge 32 / edge 32 / edge 33 | `ctrl_spice.py wake` and `compare` |
| the same, BIAS_OK sampled low at edge 20 only (the count restarts at edge 21) | edge 53 / edge 53 / edge 54, both views; 0 mismatches against the model in 74 samples, 0 samples where the views differ | `ctrl_spice.py compare --clocks 72 --bias-glitch 20` |
| RST's fall to HOLD's, at vdd/2, transistor / d_cosim view | 499.4 / 500.0 ns (one clock); HOLD high 100 ns after the falling edge of the clock in which RST fell, both views | `ctrl_spice.py wake` and `compare` |
| CLK to READY / RST / HOLD, transistor view, tt, from the clock source's edge (before a buf_1 driver) | 1.38 / 1.78 / 1.19 ns (50 fF load) | same |
| wake-up mismatches against the model, 64 clocks, transistor / d_cosim view | 0 / 0 | `ctrl_spice.py compare --clocks 64` |
| samples where the two views differ | 0 of 66 | same |
| wall time for 64 clocks, transistor / d_cosim view (ngspice, 1 thread, sharing the machine) | 328 s / 54 s | same |
| power-down current, ff 70 C 1.89 V, clock stopped low / high (kit transistor netlists) | 2.59 / 2.55 nA | `ctrl_spice.py pd --corner ff --vdd 1.89 --temp 70` |
| lowest HOLD and RST, highest READY, in that power-down run (clock running, then stopped low and high) | 1.89 V, 1.89 V, 0.00 V | same |
| power-down leakage from the kit's Liberty (sum over cells), ff 100 C 1.95 V | 351 nA (ff -40 C: 0.18 nA) | estimate, see below |
| route violations; worst setup and hold slack over slow (ss 100 C 1.60 V) and fast (ff -40 C 1.95 V), 5% derate | 0; 149.6 ns (fast; slow: 150.0 ns); 0.15 ns (fast; slow: 0.62 ns) | `rtl/flow.sh` (1.8 min) |
| BIAS_OK's rise after PD falls at 5.1 us, whole-macro wake deck (cells of commit 6f31b63), logic in d_cosim | 717 to 747 ns (tt 747, ss 0 C 743, ss 70 C 717, ff 70 C 738) | benches/wake.sp cut to 9 or 23 us with BIAS_OK saved, by hand |
| READY in that deck, tt, ss 0 C, ff 70 C | 22.003 to 22.010 us: the rising edge at 22.0 us, 33 edges after PD's release (simulation clock 44) | the same cut to 23 us, by hand |

The worst setup slack is PD's release (100 ns after a rising edge, as constrained) against the falling edge
at which the second synchroniser flop recovers from PD. That flop's input is 0 until a rising edge after
PD's release, so a release inside its recovery window cannot upset it either way.

![wake-up](plots/sharne_ctrl_wake.png)

The plot comes from run `ctrl_spice.py compare --clocks 64` at tt, drawn by `tests/logic/plot_wake.py`.
It shows the transistor view (kit cell netlists) and the d_cosim view under the same stimulus. RST falls
at edge 32 (grey) and HOLD one clock later at edge 33 (dotted). The short spikes on T1 and T2 in the
transistor view are the decode glitches described above.

**Leakage.** The kit's cell SPICE netlists give no junction areas, so the transient figures leave
out junction leakage. The Liberty tables include it. Read the transistor figure as a lower bound.
Interpolating the Liberty sum exponentially between -40 C and 100 C gives about 69 nA at ff 70 C
1.95 V (the routed netlist, with its clock tree: about 73 nA). That estimate is within the 100 nA
logic budget, but not by much. The sum was taken over the cells of build/ctrl/sharne_ctrl.v and of
the flow's 6_final.v (cell_leakage_power of each cell in the kit's ff Liberty files, divided by
1.95 V); no script in this folder makes it.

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
