# Review table

One line for each finding of the plan's design review (F1 to F9) and of the review of the first landing (R1 to
R14): the bench, test or run that covers it in this project, and where it stands. "Schematic" means the
transistor-level schematic netlists; nothing here is from an extracted layout yet. Runs named "hand run" were
made outside CI with `python3 benches/top.py` or `signoff sim` on 2026-12-21; figures from the clean-clone CI
run are in docs/results.md.

| finding | covered by | stands |
|---|---|---|
| F1 noise budget counted Cin only | Cf1 = Cf2 = 24 units (1.27 pF), Cin = Cdac = 2 units (cells/tune_array, cells/sc1, cells/sc2). The .noise run of cell 1 with every branch against Cin alone, and the model's noise at ss 70 C, are not built. | open: the sndr row and its noise budget wait for the model (signoff/pending) |
| F2 no code draws a = 0 | `sharne.design.bank_units`: code 4 is one unit through Sa+ (a = 1/48); `tests/test_measures.py::test_drawn_coefficients`; the ntf bench reads the drawn ratios; the top bench runs code 4 with the tone at its drawn centre. The model's phase sweep at each code is not built. | fixed in the circuit; the phase-sweep test waits for the model |
| F3 density window from the ideal loop | `sharne/codes.py`: the window from the ideal loop's ensemble at the same code, record and start (16 phases, each plain and with 8 seeded dithers); `tests/test_codes.py`: ideal-loop bitstreams score 9 at several phases, a swapped DAC sign, a flipped a and a stuck comparator (both levels) score below 9; R1 below | done (tests pass) |
| F4 offsets are not rejected | comparator offset sigma 1.33 mV from 21 mismatch samples at tt (comparator_char run outside CI, not committed as a bench); OTA offset not run. The model with offsets at +-3 sigma and a top run on a mismatch sample are not built. | open (signoff/pending) |
| F5 agreement replay magnifies pole differences | the agree bench (its own ring-down at the same corner and code) is not built; ringdown runs at reltol 1e-3, which moved r by 1e-5 and the centre by 1e-5 fs against 1e-4 in a scratch comparison | open: agree not built (signoff/pending) |
| F6 standard-Vt switches dead mid-range | every switch carrying u, v1, v2 or VCM is an lvt transmission gate (L = 0.35 um on the p side), virtual-ground switches nfet_01v8_lvt, DAC rail switches standard Vt (cells/sc1, sc2, tune_array); ringdown, settle and top run at ss 0 C 1.71 V in `signoff run`. The .dc conductance sweep of each switch is not built. | circuit fixed; the per-switch sweep is open |
| F7 late or missing IBIAS | BIAS_OK from the bias block holds READY low (rtl/sharne_ctrl.sv, checked by tests/logic/bench.sv with BIAS_OK late and absent: failures = 0); the wake bench runs with IBIAS on 5 us before PD falls. The wake runs with IBIAS rising with PD and absent are not built. | partly: the logic side passes; the two extra wake runs are open |
| F8 comparator decides on a balanced input | held in precharge, tail off, latch at d = -1 while HOLD or PD is high; HOLD is RST one clock later from the sequencer (rtl/sharne_ctrl.sv; tests/logic/bench.sv checks it every cycle), taken into the comparator through a latch open only while P2D is low (design notes 32, 33); comparator_char: held clocks keep DOUT = 0; the top bench fails a code whose comparator strobes in the first clock after RST falls (`benches/top.py`, tested in tests/test_posts.py; none did in the hand runs at tt, ss 0 C and ff 70 C); pd with the clock stopped high and low; wake counts reset clocks whose D or DB sit off a rail (goal: 0) | fixed; pd and wake in CI (docs/results.md) |
| F9 CI time | the top record is 8 + 96 clocks after the 32 reset clocks (R1's statistics), the logic in d_cosim, the clock started one clock before PD falls; each code prints its CPU time; the CPU and wall times of every bench are in docs/design-notes.md | recorded: the clean-clone CI run of commit 9682c40 took 77.5 minutes on 8 cores; the whole `signoff run` is about 570 CPU-minutes against the 200 aimed at (signoff/pending: cpu-budget) |
| R1 noise criterion mostly chance | `sharne/codes.py`: the plan's five criteria, noise against the median of the ideal ensemble, a loop criterion fitting the recorded states (u and d coefficients within 5% of k, cell 2 within 1%, the fitted resonator in the locked rows' box widened by three standard errors, DOUT against the sign of y above 10 mFS, DOUT's crossings); `tests/test_codes.py`: a fault that each criterion alone catches (swing: opposite OTA offsets; tone: Cin and Cdac 4.5% apart; density: same-sign offsets; loop: k halved, the notch 1% of fs off either way, a comparator wrong in 6% of clocks at y under 80 mFS; noise: a spur fs/96 from the centre), the plan's six faults below 9; `top.evaluate` on a synthetic record with a known input phase (tests/test_posts.py); tools/codes_stats.py: a loop within the rows scores 9 of 9 in 94% of 200 seeded trials at 96 clocks (70% at 64, 100% at 256) | done; the plan's faults are each caught by the loop criterion among others, so swing, tone, density and noise each have a case of their own |
| R2 sum network shares cell 1's nodes | cells/tune_array: the sum network on its own bottom plates and switches (YQP, YG1P..YG4P, YBP, YSP and the N side's), sized for its own load; the array alone at code 8 leaves 5e-6 of y 14 ns after P2D at ss 0 C against 23% before (design note 31); ntf 2.000000 on the new netlist; the planted fault (one y-bank unit short) raises it to 2.25 | fixed |
| R3 DOUT changes more than once a clock | `sharne/record.py` counts DOUT's crossings a clock, inside and outside its decision window, and criterion 4 allows one inside and none outside; `sharne/decide.py` checks every decision of a run against the sum nodes before its strobe (tests/test_decide.py); the top bench's step control (design note 34): chgtol 1e-14, breakpoints 3 and 2 ns before every clock edge, a 0.3 ns grid over each decision from the corner's own strobe timing, and breakpoints 1.0 and 0.4 ns before P1 and P2 rise from the same timing run (design note 36) | fixed: in the clean-clone CI run of commit 9682c40 (2026-12-21) all 3,708 decisions of the 36 code runs were right above 1 mV and DOUT crossed only in its window, at every corner; before the edge breakpoints, one swapped latch state in about 900 recorded clocks (design note 36) |
| R4 device fixes for simulator artefacts | cells/comparator redrawn without the tie-breaker, the slow strobe edge and the hold chain (design note 32); HOLD from the sequencer (rtl/sharne_ctrl.sv): logic bench 0 failures in 7,209 checks, reset test 0 unknown outputs, flow 0 route violations, setup 396.039 ns and hold 0.171 ns (rtl/README.md) | fixed |
| R5 power-down current from standard-Vt PMOS | pd bench (four copies: clock high and low, reference on and off) | open: 314.5 nA at ff 70 C in the last CI run before this repair (signoff/pending) |
| R6 VCM pumped by the switched capacitors | wake bench (VCM against its final value); the VCM buffer and its stab row are not built | open (signoff/pending: wake_bias, vcm_buffer_phase_margin) |
| R7 no estimated wire loads | not built | open |
| R8 settling cannot see a slow tail | settle bench takes its final value from the phase's own end | open |
| R9 ring-down at typical clock timing | ringdown bench still drives PULSE phases with clkgen's typical timing | open |
| R10 wake judges bias in % of a gate voltage | wake bench | open |
| R11 main job fails for a new user | `make main` | open: it checks that the views are built and prints the code's figures, CPU time and spectrum at the end, but shows no progress while it runs and installs nothing |
| R12 whole-macro run slow, CI 103 minutes | top bench: trtol 7 through xtrtol with chgtol 1e-14 and breakpoints where the comparator decides (design note 34), KLU; proved by the decision test over full records at nine codes and three corners (R3 above); each code prints its CPU time | partly: about 5 s of CPU a running clock at tt (aim 2 s); 430 CPU-minutes for the top bench's four corners and about 570 for the whole run in the CI run of commit 9682c40 (docs/design-notes.md, Wall times in CI; signoff/pending: cpu-budget) |
| R13 schematics from a schematic writer | tools/sch_draft.py and the array's generator are gone; cells/tune_array redrawn with vectored instances, cells/comparator redrawn wired | partly: ota, bias, clkgen, sc1, sc2 are still the writer's grids; doc/ is not merged into docs/ |
| R14 late IBIAS wakes the macro half-biased | the wake count still starts at PD's release | open |
