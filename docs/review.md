# Review table

One line for each finding of the plan's design review (F1 to F9) and of the reviews of the first landing (R1 to
R14) and the third (R15 to R26): the bench, test or run that covers it in this project, and where it stands. "Schematic" means the
transistor-level schematic netlists; the tuning array is simulated as its extracted layout wherever a bench holds it (design note 53). Runs named "hand run" were
made outside CI with `python3 benches/top.py` or `signoff sim` on 2026-12-21 and 2026-12-22; figures from the clean-clone CI
run are in docs/results.md.

| finding | covered by | stands |
|---|---|---|
| F1 noise budget counted Cin only | Cf1 = Cf2 = 24 units (1.27 pF), Cin = Cdac = 2 units (cells/tune_array, cells/sc1, cells/sc2). The .noise run of cell 1 with every branch against Cin alone, and the model's noise at ss 70 C, are not built. | open: the sndr row and its noise budget wait for the model (signoff/pending) |
| F2 no code draws a = 0 | `sharne.design.bank_units`: code 4 is one unit through Sa+ (a = 1/48); `tests/test_measures.py::test_drawn_coefficients`; the ntf bench reads the drawn ratios; the top bench runs code 4 with the tone at its drawn centre. The model's phase sweep at each code is not built. | fixed in the circuit; the phase-sweep test waits for the model |
| F3 density window from the ideal loop | `sharne/codes.py`: the window from the ideal loop's ensemble at the same code, record and start (16 phases, each plain and with 8 seeded dithers); `tests/test_codes.py`: ideal-loop bitstreams score 9 at several phases, a swapped DAC sign, a flipped a and a stuck comparator (both levels) score below 9; R1 below | done (tests pass) |
| F4 offsets are not rejected | benches/offset.sp: the comparator's offset at its floating sum nodes (bisected over one-clock runs from the held state, to 0.083 mV) and OTA1's in cell 1's phase-2 network, one fixed-seed mismatch sample a run; rows comparator_offset_sigma (1.5 mV) and ota1_offset_sigma (0.5 mV), 30 samples at tt (design note 39). The model with offsets at +-3 sigma and a top run on a mismatch sample are not built. | comparator 1.22 mV sigma, met; OTA1 0.587 mV sigma, over its 0.5 mV budget (signoff/pending) (hand run of signoff sim, 30 samples) |
| F5 agreement replay magnifies pole differences | the agree bench (its own ring-down at the same corner and code) is not built; ringdown runs at reltol 1e-3, which moved r by 1e-5 and the centre by 1e-5 fs against 1e-4 in a scratch comparison | open: agree not built (signoff/pending) |
| F6 standard-Vt switches dead mid-range | every switch carrying u, v1, v2 or VCM is an lvt transmission gate; benches/switches.sp: a .dc sweep of each of 15 kinds of switch over the range it carries, its least conductance and its time constant with what it drives, every corner (stretch row switch_tau_max, 10 ns; design note 40) | every lvt gate conducts over its range (least: the input gate, 121 uS at ss 0 C); the RC bounds reach 30.5 ns at ss 0 C (cell 2's virtual-ground switch), where the settle bench, which includes them, gives 113 ns against 150 |
| F7 late or missing IBIAS | BIAS_OK holds READY low and the 32-clock count starts only when PD's release and BIAS_OK are both sampled high (rtl/sharne_ctrl.sv; tests/logic/bench.sv: late, absent, restarting and dropping BIAS_OK, failures = 0 in 8,677 checks); the wake bench at typical runs IBIAS rising with PD (tau 6 us) and IBIAS absent (benches/wake.sp, macro_run.py wake; rows absent_ibias_no_ready, and late_bias_error_pct recorded) | done at typical in CI; the other corners by `make wake-cases` (not run yet) |
| F8 comparator decides on a balanced input | held in precharge, tail off, latch at d = -1 while HOLD or PD is high; HOLD is RST one clock later from the sequencer (rtl/sharne_ctrl.sv; tests/logic/bench.sv checks it every cycle), taken into the comparator through a latch open only while P2D is low (design notes 32, 33); comparator_char: held clocks keep DOUT = 0; the top bench fails a code whose comparator strobes in the first clock after RST falls (`benches/top.py`, tested in tests/test_posts.py; none did in the hand runs at tt, ss 0 C and ff 70 C); pd with the clock stopped high and low; wake counts reset clocks whose D or DB sit off a rail (goal: 0) | fixed; pd and wake in CI (docs/results.md) |
| F9 CI time | the top record is 8 + 96 clocks after the 32 reset clocks (R1's statistics), the logic in d_cosim, the clock started one clock before PD falls; each code prints its CPU time; the CPU and wall times of every bench are in docs/design-notes.md | recorded: the clean-clone CI run of commit 9682c40 took 77.5 minutes on 8 cores; the whole `signoff run` is about 570 CPU-minutes against the budget of 180, counted bench by bench alone (R20; signoff/pending: cpu-budget) |
| R1 noise criterion mostly chance | `sharne/codes.py`: the plan's five criteria, noise against the median of the ideal ensemble, a loop criterion fitting the recorded states (u and d coefficients within 5% of k, cell 2 within 1%, the fitted resonator in the locked rows' box widened by three standard errors, DOUT against the sign of y above 10 mFS, DOUT's crossings); `tests/test_codes.py`: a fault that each criterion alone catches (swing: opposite OTA offsets; tone: Cin and Cdac 4.5% apart; density: same-sign offsets; loop: k halved, the notch 1% of fs off either way, a comparator wrong in 6% of clocks at y under 80 mFS; noise: a spur fs/96 from the centre), the plan's six faults below 9; `top.evaluate` on a synthetic record with a known input phase (tests/test_posts.py); tools/codes_stats.py: a loop within the rows scores 9 of 9 in 94% of 200 seeded trials at 96 clocks (70% at 64, 100% at 256) | done; the plan's faults are each caught by the loop criterion among others, so swing, tone, density and noise each have a case of their own |
| R2 sum network shares cell 1's nodes | cells/tune_array: the sum network on its own bottom plates and switches (YQP, YG1P..YG4P, YBP, YSP and the N side's), sized for its own load; the array alone at code 8 leaves 5e-6 of y 14 ns after P2D at ss 0 C against 23% before (design note 31); ntf 2.000000 on the new netlist; the planted fault (one y-bank unit short) raises it to 2.25 | fixed |
| R3 DOUT changes more than once a clock | `sharne/record.py` counts DOUT's crossings a clock, inside and outside its decision window, and criterion 4 allows one inside and none outside; `sharne/decide.py` checks every decision of a run against the sum nodes before its strobe (tests/test_decide.py); the top bench's step control (design note 34): chgtol 1e-14, breakpoints 3 and 2 ns before every clock edge, a 0.3 ns grid over each decision from the corner's own strobe timing, and breakpoints 1.0 and 0.4 ns before P1 and P2 rise from the same timing run (design note 36) | fixed: in the clean-clone CI run of commit 9682c40 (2026-12-21) all 3,708 decisions of the 36 code runs were right above 1 mV and DOUT crossed only in its window, at every corner; before the edge breakpoints, one swapped latch state in about 900 recorded clocks (design note 36) |
| R4 device fixes for simulator artefacts | cells/comparator redrawn without the tie-breaker, the slow strobe edge and the hold chain (design note 32); HOLD from the sequencer (rtl/sharne_ctrl.sv): logic bench 0 failures in 7,209 checks, reset test 0 unknown outputs, flow 0 route violations, setup 396.039 ns and hold 0.171 ns (rtl/README.md) | fixed |
| R5 power-down current from standard-Vt PMOS | hvt PMOS on every device that holds the supply off in power-down (bias: MI1, MK5, MVT; sc1: the DAC pull-ups and their inverters, the RSTB inverter; sc2: RSTB), the VCM buffer's hvt header; pd bench, every corner | fixed: 4.77 nA at ff 70 C 1.89 V (`signoff sim ... pd --corner ff_1v89_70C`, hand run before the VCM buffer), 5.49 nA with it; the stretch row (20 nA) met there |
| R6 VCM pumped by the switched capacitors | cells/vcmbuf: a five-transistor follower (50 uA) drives every plate and the CMFB from the divider's unloaded VREF, 10.8 pF of MIM at its output as its compensation; stab bench: pm_vcm_deg with the plates' load (Blackman's relation at VCM, cross-checked by the closed-loop response); wake bench: VCM against its settled value (row wake_vcm, 5 mV) | fixed: pm_vcm_deg 83.9 to 85.2 deg over the four corners (design note 37); VCM 2.8 mV from its settled value at READY at tt (hand run of the wake bench) |
| R7 no estimated wire loads | a wire capacitance with its length and 0.1 fF/um beside the sensitive nodes: the phase lines, v1, v2, the virtual grounds, TOP1, the sum nodes, D/DB (cells/resonator.spice), the bank buses (tune_array), the latch outputs (comparator), the bias lines (bias), the folding and CMFB nodes (ota), the branch plates (sc1, sc2), VCM (vcmbuf) | done; the tuning array is drawn (layout/tune_array.tcl) and every bench simulates its extraction, so its bank-bus estimates went; sc1 and sc2 carry the drawn unit's 2.55 fF top-to-bottom fringe as an estimate (design notes 53, 57) |
| R8 settling cannot see a slow tail | settle bench: clock 6's phase 2 held 3 us, the final value from its end; tests/test_posts.py: a 0.2% tail of 1 us (reported 1.2 us) and a 0.3% tail of 300 ns (538 ns) | fixed: with the gain-boosted OTA 91.2 ns (tt), 121.2 (ss 0 C), 122.6 (ss 70 C), 83.6 (ff 70 C), hand runs of signoff sim on the arrays' schematic (design notes 51, 52); the clean-clone CI run gives the extracted array's |
| R9 ring-down at typical clock timing | ringdown bench: the eight phases from clkgen on the bench's clock | fixed: at ss 70 C cf 0.0133 % and r 0.99802 (hand run) |
| R10 wake judges bias in % of a gate voltage | wake bench: probes on VBN and VBP give branch currents, each bias a clock mean against its settled value (clocks 35 to 50 after READY, whose drift is checked: a moving reference is refused); tests/test_posts.py | fixed: bias_error_pct 0.32 % (VCM the worst; branch currents within 0.06 %) at tt (hand run); the settled value is now the median of the window's clock means, refused on a drift between its ends, after the idling loop's burst at ss 70 C made the spread test refuse a settled VCM (design note 58; tests/test_posts.py) |
| R11 main job fails for a new user | `make main`: `make tools` checks the tools and installs numpy, matplotlib and pytest if absent (also before `make test`), top --progress prints each run's simulated time every minute, matplotlib is checked before the run, and the figures and spectrum PNG end it | fixed; the fresh-clone run with an empty HOME is the CI run's `make test` and a hand `make main` (not repeated after this change) |
| R12 whole-macro run slow, CI 103 minutes | top bench: trtol 7 through xtrtol with chgtol 1e-14 and breakpoints where the comparator decides: before P1 and P2 rise, a grid over the strobe and, new, across P2D's fall (design notes 34, 45), KLU; every decision checked against the sum nodes and DOUT against the decision; each code prints its CPU time | open: about 5 s of CPU a running clock (aim 2 s); in the clean-clone CI run of commit cf8b0f7 the top bench took 411 CPU-minutes and the whole run about 680 (estimate) and 88 minutes of wall on 8 cores (docs/design-notes.md, Wall times in CI; signoff/pending: cpu-budget); clean-clone CI run of 2c58c55: 111 minutes on 8 cores, the top bench 582 CPU-minutes with the gain-boosted OTA and the extracted array; the ring-down cut to 15 clocks a code with KLU (design notes 56, 57; signoff/pending, cpu-budget) |
| R13 schematics from a schematic writer | tools/sch_draft.py and the array's generator are gone; every leaf cell is drawn wired (comparator, tune_array with vectored instances; ota, clkgen, bias, sc1, sc2 redrawn with netgen showing each circuit unchanged; vcmbuf new); doc/ merged into docs/ (docs/second-review.md) | done |
| R14 late IBIAS wakes the macro half-biased | rtl/sharne_ctrl.sv: the count starts when PD's release and BIAS_OK are both sampled high, a low sample restarts it; logic bench (late BIAS_OK 50 clocks, drops at edges 1, 20, 30, 31), reset test, flow (39 cells, setup 149.6 ns, hold 0.151 ns); wake bench: READY 32 edges after BIAS_OK's first high sample after every release (row sleep_ready_count); the late-IBIAS wake recorded | fixed: in the macro READY rises on edge 33 after PD's release (BIAS_OK 0.72 to 0.75 us after it); IBIAS rising with PD: READY on edge 42 with a 3.0 % branch-current error, recorded (hand run at tt) |
| OTA gain at swing (at least 72 dB at +-0.4 V a side, every corner) | benches/ota_gain.sp, row ota_gain_at_swing; cells/ota with gain-boosted cascodes (design notes 48 to 52) | met: 94.0 dB at worst (ss 70 C), hand runs; 56.9 dB before the boost |
| R15 OTA1 not recovered from phase 1's load step | nothing yet: no row on v1 at P1's fall, no change to OTA1's current or boost loops | open: modulator_corners 8 of 9 at ss 70 C (signoff/pending) |
| R16 folding current below the tail current | nothing yet: cells/ota unchanged; the settle bench still reads v1 only, in phase 2, at code 8 | open |
| R17 gain-boost loops' stability not shown | the locked row boost_phase_margin is copied in; stab does not yet break the boost loops | open: signoff/pending (sharne:spec:boost_phase_margin) |
| R18 virtual-ground switches checked only within VCM +-0.1 V | nothing yet: benches/switches.sp sweeps the same ranges as before | open |
| R19 codes_ok noise criterion fails correct loops | nothing yet: sharne/codes.py's noise limit and the record's length unchanged | open |
| R20 CPU budget and its unit | the cpu-budget reason states the 180 CPU-minute budget counted bench by bench alone; no bench measured alone yet, no solver change | open: signoff/pending (cpu-budget) |
| R21 decks' stated tolerance and by-hand corners | nothing yet: wake.sp and active.sp unchanged; top.py's by-hand corners unchanged | open |
| R22 array common-centroid only as a pair | nothing yet: layout/tune_array.tcl's placement unchanged | open |
| R23 the array's coupling row cannot fail | nothing yet: signoff/tune_array.toml's aggressors and victims unchanged | open |
| R24 MIM contact counted twice | nothing yet: sc1 and sc2 still carry 2.55 fF a unit | open |
| R25 planted y-bank short reaches no bench | nothing yet: no second circuit fault in a simulated schematic | open: signoff/pending (sharne:faults:ybank_short) |
| R26 smaller items (Cvcm, stab's ideal switches, ntf side P only) | nothing yet | open |
| OTA settling's start and step unstated | README results table: timed from P2's rise (clkgen's delay after CLK's fall), largest step (0.57 FS, code 8) | done (documents) |
