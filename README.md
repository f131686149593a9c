# Sharne

Sharne is a transistor-level IP macro on SKY130 (1.8 V devices): a second-order switched-capacitor bandpass
sigma-delta modulator for a wearable bioimpedance chip. A 2 MHz clock, a 4-bit word CODE = 0..8 that moves
the noise-shaping notch to nine centres from 0.1 to 0.4 of fs with a single-parameter resonator
R(z) = -(az+1)/(z^2+2az+1) (Zhu et al., "Fourth-Order Discrete-Time Variable Centre Frequency Bandpass
Sigma-Delta Modulator", APCCAS 2006, Section II), built from Longo's two unit-delay cells, in single-bit
feedback: NTF = (z^2+2az+1)/(z(z+a)). A SystemVerilog sequencer holds reset for 32 clocks after power-down's release and the bias are both seen.

```
 VINP/VINN -(1k)-> sc1 --> OTA1 -- v1 --+--> sc2 --> OTA2 -- v2 --+
                   ^   ^ tune_array      |                         |
 DAC (rails, by d)-+   +- -(1+2a)v1 <----+   -v2 <-----------------+
                     sum network: y = -(a v1 + v2) --> comparator --> d --> DOUT
 CLK --> clkgen --> phases 1, 2, 1d, 2d      IBIAS, PD --> bias --> OTA biases, VREF --> vcmbuf --> VCM, BIAS_OK
 CODE, PD, CLK, BIAS_OK --> sharne_ctrl (SystemVerilog) --> T[3:0], SAP, SAN, RST, HOLD, READY, CODE_ERR
```

Ports: `VDD VSS VINP VINN CLK PD CODE[3:0] IBIAS VCM DOUT READY CODE_ERR` (cells/sharne.spice).
a = +-n/48 for n units of the tuning bank (n = 39, 31, 22, 11, 1, 11, 22, 31, 39 for CODE 0..8; no code
draws a = 0), k = Cin/Cf1 = 1/12, Cf1 = Cf2 = 24 units of cap_mim_m3_1 (1.27 pF). Full scale is the rails,
+-VDD differential; the input common mode is VCM +- 0.1 V; IBIAS is 10 uA into the pin and must be
within 1% of its value at least 5 us before PD falls; CODE 9..15 is refused (CODE_ERR).

## Results

Every figure below is transistor level: the leaf cells' xschem schematics with the kit's models, and the
tuning array as its **extracted layout** (capacitance only, Magic through `signoff`) in every bench that holds
it (ringdown, settle, ntf, top, wake, active, pd). None is from the model (not built yet). They come from
`signoff run signoff/sharne.toml` in `bash .ci/run` on a clean clone of commit 2c58c55 (2026-12-22, 8 cores,
HOME empty, 111 minutes in all), whose verdict was SIGNOFF FAIL for three things mended or listed since: the
wake at ss 70 C gave no figure (its post refused VCM while the idling loop swung; the mended post's figures on
that run's records are in design note 58), the reset_dac_rails goal that this left unmeasured, and the planted
y-bank short, which patches the array's schematic that no bench simulates any more (signoff/pending). The worst
over the corners tt 1.8 V 27 C, ss 1.71 V 0 C, ss 1.71 V 70 C and ff 1.89 V 70 C unless the row says
otherwise; the whole table, collected from that run by tools/results.py, is `docs/results.md`, and
`signoff/pending` lists every row, cell and fault not met or not built.

| row (limit) | figure | where | status |
|---|---|---|---|
| centre frequency (<= 0.1% of fs), ringdown, 10 mismatch samples | 0.01165% of fs | tt, sample 1 | met |
| pole radius (>= 0.995), ringdown, 10 mismatch samples | 0.99973 | tt, sample 8 | met |
| OTA settling to 0.05% (<= 150 ns) from P2's rise, largest step (0.57 FS, code 8), settle, final value from a 3 us phase | 143.0 ns (110.0 at tt) | ss 1.71 V 70 C | met |
| phase margin, differential (>= 60 deg), stab | 65.4 deg | ff 1.89 V 70 C | met |
| phase margin, common mode (>= 45 deg), stab | 94.5 deg | ff 1.89 V 70 C | met |
| VCM buffer phase margin (>= 60 deg), stab | 80.9 deg | ff 1.89 V 70 C | met |
| OTA DC gain at +-0.4 V a side (>= 72 dB; project row), ota_gain | 93.97 dB | ss 1.71 V 70 C | met |
| integrator CM at READY (<= 20 mV), wake | 3.26 mV (ss 70 C: 3.02, mended post, note 58) | ss 1.71 V 0 C | met at three corners in the run; ss 70 C from the mended post by hand |
| bias at READY (<= 2% of settled), wake: branch currents, VCN, VCP, VCM | 0.130% (ss 70 C: 0.144, note 58) | tt | as above |
| VCM at READY (<= 5 mV of settled; project row), wake | 1.17 mV (ss 70 C: 1.23, note 58) | tt | as above |
| sleep between sweeps: DOUT, READY low while asleep; READY 32 edges after BIAS_OK; no READY without IBIAS (project rows), wake | 0; 0; 0 (IBIAS rising with PD: 2.8% branch-current error at READY, recorded) | tt | met |
| power-down current at 70 C (<= 200 nA; stretch 20), pd | 6.95 nA | ff 1.89 V 70 C | met |
| active current at tt (<= 700 uA), active | 483.2 uA | tt | met |
| max \|NTF\| (<= 2), ntf, drawn ratios of the extracted array | 2.000000 | all nine codes | met |
| max \|NTF\| away from DC and fs/2 (<= 2), ntf | 1.9997 | | met |
| codes_ok at tt (= 9), top | 9 (every decision right above 1 mV, DOUT equal to it) | tt | met |
| codes_ok at every corner (= 9), top | 8 at ss 1.71 V 70 C (code 0: the running loop's fitted radius 1.00105 against its box's 1.00074); 9 at tt, ss 0 C and ff 70 C | ss 70 C | missed: pending |
| comparator offset sigma (<= 1.5 mV; project row), offset, 30 samples | 1.216 mV | tt | met |
| OTA1 offset sigma (<= 0.5 mV; project row), offset, 30 samples | 0.463 mV | tt | met |
| logic bench failures (= 0), Icarus | 0 of 8,677 checks | | met |
| route violations (= 0), stock flow | 0 | | met |
| setup / hold slack (>= 0), 5% derate | 149.6 ns / 0.151 ns | slow / fast | met |
| unknown outputs after reset (= 0), Icarus | 0 | | met |
| in-band SNDR (>= 52 dB), model | not built | | pending |
| model against transistors (<= 2% FS), agree | not built | | pending |
| the drawn array (signoff/tune_array.toml): DRC, LVS, coupling onto TOP1 and the sum nodes (<= 2 fF; project row) | clean; 528 devices and 25 ports matched; under 1e-5 fF | every corner | met (SIGNOFF PASS in that run) |

The drawn tuning array (`make layout-png`, docs/layout.png): the capacitor matrix above, the switch band below.

![The tuning array's layout](docs/layout.png)

![DOUT's spectrum at code 4](docs/spectrum_code4.png)

DOUT's spectrum at code 4 from the top bench's tt run in the clean-clone CI run of commit 2c58c55 (leaf cells'
schematics with the extracted tuning array, the 96 recorded clocks, Hann window, drawn by benches/top.py's own
plotting as `make main` draws it, from that run's record; the red line is the drawn centre, where the -6 dBFS
tone sits; codes_ok's criteria all passed, 103 of 103 decisions right above 1 mV). `make main CODE=4` itself
was not rerun on this state.

## Set-up on a fresh machine

Two commands, from the project's root. The first runs the main job: it builds every view and runs the
transistor-level modulator at typical at one code (CODE=4 unless given; about 16 minutes of one core: code 4 took 942 s of ngspice CPU at tt in the CI run of 2c58c55),
printing its figures (the five criteria of codes_ok, the decisions checked against the sum nodes, the CPU
time) and writing `build/top/spectrum_code4.png`. The second passes the tests (`make test`: the logic's
benches in Icarus, then pytest, 134 tests).

    make main CODE=4
    make test

The whole sign-off (minutes to an hour; start it in the background): `make signoff`. Outside CI, by hand:
`make crossings` runs each block's shortest bench at the corners beyond CI's four and writes
docs/crossings.md; `make wake-cases` runs the wake bench's sleep and IBIAS cases at the three corners where
CI runs only the plain wake. `make main` and `make test` first check the tools and install numpy,
matplotlib and pytest if they are missing; `make main` prints each run's simulated time every minute.

Tools it needs, all on the `chip` machine: ngspice (with XSPICE d_cosim and Icarus' ivlng), xschem, Magic, Yosys
(read_slang built in), Icarus Verilog, the SKY130 kit under `$PDK_ROOT` (sky130A), OpenROAD-flow-scripts
under `$FLOW_HOME`, Python 3 with numpy and matplotlib (and pytest for the tests), and **`signoff`**, the
project's sign-off command. Its last line is the verdict: **only `SIGNOFF PASS` is signed off**;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the project

| path | what |
|---|---|
| `cells/NAME/NAME.sch` | leaf cells, xschem, each drawn wired: `ota`, `bias`, `vcmbuf` (the VCM buffer), `clkgen`, `comparator`, `sc1`, `sc2`, `tune_array` (the array's units as vectored instances, each its own) |
| `cells/resonator.spice`, `cells/sharne.spice` | the SPICE levels above them |
| `layout/tune_array.tcl` | the tuning array drawn by one Magic script (`make layout`): 396 MIM units with a ring of dummies and the switches beside them; its DRC, LVS and its own row are `signoff/tune_array.toml`; every bench of the macro simulates its extraction; `docs/layout.png` (made by `make layout-png`, tools/layout_png.py) |
| `cells/sharne_ctrl_cosim.spice` | the logic's d_cosim view for the long runs |
| `rtl/` | `sharne_ctrl.sv`, its synthesis, the transistor view's generator, the OpenROAD flow script |
| `benches/` | ngspice decks and the command benches of every row |
| `sharne/` | the measurements (ring-down fit, tone fit, the five codes_ok criteria and the loop they are tried on, the top bench's record and its decision check, settling, NTF at the drawn ratios) |
| `tests/` | pytest tests of the measurements, the logic's benches, cases and planted faults |
| `tools/codes_stats.py` | the statistics of the codes_ok judge on seeded loops, from which the top record's length is chosen |
| `tools/results.py` | collects a sign-off run's figures and times into docs/results.md (which it generated) |
| `tools/crossings.py`, `crossings/crossings.toml` | `make crossings`: the crossings beyond CI's corners and the table it writes, docs/crossings.md |
| `signoff/` | the configurations (`sharne.toml`, the macro; `tune_array.toml`, the drawn array alone), the locked limits (a copy) and the pending list |
| `docs/` | design notes, the review table, block interfaces, results |
| `docs/second-review.md` | cases of the second review of the plan |
