# Review table

One line for each finding of the plan's design review (F1 to F9): the bench, test or run that covers it in
this project, and where it stands. "Schematic" means the transistor-level schematic netlists; nothing here is
from an extracted layout yet.

| finding | covered by | stands |
|---|---|---|
| F1 noise budget counted Cin only | Cf1 = Cf2 = 24 units (1.27 pF), Cin = Cdac = 2 units (cells/tune_array, cells/sc1, cells/sc2). The .noise run of cell 1 with every branch against Cin alone, and the model's noise at ss 70 C, are not built. | open: the sndr row and its noise budget wait for the model (signoff/pending) |
| F2 no code draws a = 0 | `sharne.design.bank_units`: code 4 is one unit through Sa+ (a = 1/48); `tests/test_measures.py::test_drawn_coefficients`; the ntf bench reads the drawn ratios; the top bench runs code 4 with the tone at its drawn centre. The model's phase sweep at each code is not built. | fixed in the circuit; the phase-sweep test waits for the model |
| F3 density window from the ideal loop | `sharne/codes.py` (window from the ideal loop at the same code, record and start); `tests/test_measures.py`: ideal-loop bitstreams score 9 at four phases, a swapped DAC sign, a flipped a and a stuck comparator (both levels) score below 9 | done (tests pass) |
| F4 offsets are not rejected | comparator offset sigma 1.33 mV from 21 mismatch samples at tt (comparator_char run outside CI, not committed as a bench); OTA offset not run. The model with offsets at +-3 sigma and a top run on a mismatch sample are not built. | open (signoff/pending) |
| F5 agreement replay magnifies pole differences | the agree bench (its own ring-down at the same corner and code) is not built; ringdown runs at reltol 1e-3, which moved r by 1e-5 and the centre by 1e-5 fs against 1e-4 in a scratch comparison | open: agree not built (signoff/pending) |
| F6 standard-Vt switches dead mid-range | every switch carrying u, v1, v2 or VCM is an lvt transmission gate (L = 0.35 um on the p side), virtual-ground switches nfet_01v8_lvt, DAC rail switches standard Vt (cells/sc1, sc2, tune_array); ringdown, settle and top run at ss 0 C 1.71 V in `signoff run`. The .dc conductance sweep of each switch is not built. | circuit fixed; the per-switch sweep is open |
| F7 late or missing IBIAS | BIAS_OK from the bias block holds READY low (rtl/sharne_ctrl.sv, checked by tests/logic/bench.sv with BIAS_OK late and absent: failures = 0); the wake bench runs with IBIAS on 5 us before PD falls. The wake runs with IBIAS rising with PD and absent are not built. | partly: the logic side passes; the two extra wake runs are open |
| F8 comparator decides on a balanced input | comparator held in precharge, tail off, latch at d = -1 while RST or PD is high (cells/comparator; comparator_char at four corners); pd bench with the clock stopped high and low (and IBIAS on and off); wake counts reset clocks whose D or DB sit off a rail (goal: 0). The hold through the first phase 2 after RST falls was built (a three-latch chain) but held the comparator in random clocks of the running macro, and is tied off (docs/design-notes.md) | partly: power-down and reset covered by pd and wake; the first phase 2 after reset is open (signoff/pending) |
| F9 CI time | a 64-clock whole-macro run at tt took 185 s (2.7 s a clock); the top record is 8 + 128 clocks after the 32 reset clocks, the logic in d_cosim, the ring-down 64 clocks a code; wall times in docs/design-notes.md | recorded; see the CI time there |
