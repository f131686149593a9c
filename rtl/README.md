# sharne_ctrl: datasheet

Control logic of the Sharne modulator: power-down, wake-up sequencing and decoding of the tuning code.
The source is `rtl/sharne_ctrl.sv`, synthesised to sky130_fd_sc_hd. Every figure below comes from
a run in this folder's scripts, named beside the figure.

## Ports

`CLK PD CODE3 CODE2 CODE1 CODE0 BIAS_OK T3 T2 T1 T0 SAP SAN RST READY CODE_ERR VDD VSS`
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
| READY | out | wake-up done |
| CODE_ERR | out | the last sampled code was 9..15; the last valid code stays in force |

## Timing

Edge 0 is the first CLK rising edge that sees PD low. READY rises and RST falls at edge 32 if BIAS_OK
was high at edge 30. Otherwise they change on the first later edge at which the synchroniser's output
is high. While PD is high: RST = 1, READY = 0, T = 0000, SAP = 1, SAN = 0, CODE_ERR = 0.
The decode follows the code register through a few gates. When the code changes, T, SAP and SAN
settle within about 1 ns of the clock edge. A short glitch can occur in that ns (plot).

## Figures

| figure | value | run |
|---|---|---|
| cells after synthesis | 39 (15 flops) | `make ctrl` (rtl/synth.tcl, Yosys 0.69) |
| cells in the routed layout | 45: the 39 above plus 4 clkbuf_2 for the clock tree, 2 buf_2 on the reset net | `rtl/flow.sh` |
| bench failures (RTL; gate netlist; the flow's 6_final.v) | 0; 0; 0 (7209 checks each) | `tests/logic/run_bench.sh rtl\|gates` |
| outputs X or Z after PD with an unknown state, clock stopped low and high | 0 | `tests/logic/run_reset.sh` |
| READY / RST edge, transistor view, tt 1.8 V 27 C | edge 32 / edge 32 | `ctrl_spice.py wake` |
| CLK to READY, transistor view, tt | 1.25 to 1.38 ns (50 fF load) | same |
| wake-up mismatches against the model, 64 clocks, transistor / d_cosim view | 0 / 0 | `ctrl_spice.py compare --clocks 64` |
| samples where the two views differ | 0 of 66 | same |
| wall time for 64 clocks, transistor / d_cosim view (ngspice, 1 thread) | 323 s / 48 s | same |
| power-down current, ff 70 C 1.89 V, clock stopped low / high (kit transistor netlists) | 2.52 / 2.44 nA | `ctrl_spice.py pd --corner ff --vdd 1.89 --temp 70` |
| power-down leakage from the kit's Liberty (sum over cells), ff 100 C 1.95 V | 355 nA (ff -40 C: 0.17 nA) | estimate, see below |
| route violations; worst setup and hold slack over slow (ss 100 C 1.60 V) and fast (ff -40 C 1.95 V), 5% derate | 0; 396.0 ns; 0.17 ns | `rtl/flow.sh` (2.5 min) |

![wake-up](plots/sharne_ctrl_wake.png)

The plot comes from run `ctrl_spice.py compare --clocks 64` at tt. It shows the transistor view
(kit cell netlists) and the d_cosim view under the same stimulus. The short spikes on T1 and T2
in the transistor view are the decode glitches described above.

**Leakage.** The kit's cell SPICE netlists give no junction areas, so the transient figures leave
out junction leakage. The Liberty tables include it. Read the transistor figure as a lower bound.
Interpolating the Liberty sum exponentially between -40 C and 100 C gives about 70 nA at ff 70 C
1.95 V. That estimate is within the 100 nA logic budget, but not by much.

## Views

- `build/ctrl/sharne_ctrl.v`: the gate netlist (`rtl/synth.tcl`).
- `build/ctrl/sharne_ctrl.spice`: the transistor view, made by `rtl/v2spice.py` from the gate netlist.
  It needs `.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`.
  Every output is driven by a cell rated for 66 fF or more in the Liberty, so the script adds no buffers.
  Simulate it with `.option method=gear reltol=1e-4` (see design notes).
- `cells/sharne_ctrl_cosim.spice`: the same subcircuit, run through ngspice d_cosim.
  - The logic is the gate netlist on the kit's cell Verilog models in Icarus, with a unit delay of 1 ns.
    It is compiled into `build/ctrl/sharne_ctrl_cosim.vvp` and found as `$ROOT/build/ctrl/...`.
  - Each input passes through a kit buf_1 and then an adc_bridge at vdd/2.
  - Each output passes through a dac_bridge (0 to vdd) and then a kit buf_2.
  - Parameter `vdd` sets the bridge levels and must equal the deck's supply. VSS must be 0.
- `rtl/flow.sh`: the stock ORFS flow on the same gate netlist (`SYNTH_NETLIST_FILES`).
