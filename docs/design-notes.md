# Design notes

Each design failure met while building Sharne, with its cause and fix. Figures name the run that made them;
all are from schematic (transistor) simulations or from the project's own Python, never from layout.

## Resonator (tune_array, sc1, sc2)

1. **The resonator simulated at 2.3 s a clock.** The first tuning array drew every bank group with its own
   three clocked transmission gates per bank and side, and 15 NAND/inverter pairs gating the phases with
   the code and sign: 248 MOSFETs in the array alone, 9,856 Newton iterations for 20 clocks.
   Cause: every BSIM4 device is evaluated at every iteration, clocked or not.
   Fix: C2a of one side and Cya of the other see the same plate voltage in both phases, and so do Cx21 and
   Cyq: each pair now shares its bottom-plate node and switches. The groups join a bank bus through
   static thermometer gates, and the bus samples through one phase gate and one static sign gate (SAP and
   SAN are each other's complement). 76 MOSFETs; 0.23 s a clock with stand-in amplifiers (scratch run).
2. **reltol.** reltol = 1e-4 with gear cost 4x the time of reltol = 1e-3 with the trapezoidal rule. A
   136-clock ring-down of code 0 gave r = 0.99931 and 0.99930 and centres 0.0047% and 0.0038% of fs
   from the drawn value with the two settings (scratch runs with a stand-in amplifier of gain 4000), so
   the benches run at 1e-3. The logic as kit transistors is the exception (below).
3. **The ring-down record was shortened from 128 to 64 clocks a code.** With the real cells one
   1,224-clock ring-down took more than 17 minutes at tt (signoff sim, ten samples side by side), and
   the row needs ten mismatch samples and four corners. The fit of a noiseless second-order recurrence
   does not need 128 samples: on the same record, 64 samples gave r = 0.99943 against 0.99940 from 130,
   and the same centre to 1e-5 of fs (scratch run, tt). The eight phase lines of the resonator-alone
   benches (ringdown, settle) come from bench sources with clkgen's typical timing, 1 ns edges and 50 Ohm,
   which takes clkgen's 84 devices out of those runs; the top bench keeps clkgen.
   Then 40 (45 clocks a code with the reset and the kick), for CI's time: on a ring-down at ss 1.71 V 70 C
   (scratch run rd_ss70, clkgen's phases, 2026-12-21) a fit of clocks 5..44 gave r within 8e-6 and f0
   within 3e-6 of fs of a fit of clocks 5..68, at codes 0 to 7.
4. **The comparator's coefficient must equal the resonator's exactly.** With y = -(a_y v1 + v2) and the
   resonator's a, |NTF| at DC is 2(1 + a)/(1 + a_y) and at fs/2 2(1 - a)/(1 - a_y): any difference lifts
   one of them above 2. So the sum network takes n units of v1 against Cq = 2 Cf1 = 48 units of v2, the
   same unit and count as the bank's 2|a| Cf1, and the ntf bench reads both from the netlist.
31. **The comparator's sum network shared cell 1's bottom plates and switches** (note 1's saving): Cyq
   sat on Cx21's node, the y bank on the 2|a| bank's groups and bus. While the comparator decides, the sum
   nodes hung through those gates on nodes carrying cell 1's transfer current and the DAC's edge (a design
   review put it at about 10 mV against the decision). The gates' figures were also wrong: a W 4 um lvt gate
   is 1.7 kOhm at the worst input (ss, 0 C, 1.71 V, near 0.95 V), not 0.3 kOhm, so the shared nodes (3.8 to
   4.1 pF) settled with tau near 7 ns. The array alone with ideal virtual grounds (code 8, scratch run) had
   y still 23% from its final value 14 ns after P2D, where the strobe comes at ss 0 C (1.7% at tt).
   Fix: the sum network has its own bottom plates and switches (YQP, YG1P..YG4P, YBP, YSP and the N side's),
   sized for its own load: W 12 phase gates (0.55 kOhm into Cyq's 2.56 pF), static group gates of 1 um a
   unit and sign gates of W 16; the same run leaves 5e-6 of y at 14 ns (tau 1.0 ns). Cell 1's switches are
   unchanged. Cost: 56 MOSFETs (132 in the array), up to 0.09 pF more gate on P1DB and P2DB, and a ring-down
   at tt of 6.0 minutes against 4.5 (ngspice alone, 10% more time points); cf error and pole radius are
   unchanged (0.0101% and 0.99866 against 0.0107% and 0.99850, nominal sample).

## Measurements

5. **The density window from 16 tone phases refused a correct loop.** The ideal loop with a 1e-3 FS dither
   fell outside the range of 16 undithered phases in 2 of 54 trials (code 4, whose two interleaved
   first-order loops wander most). Fix: the window is the range, or the mean +- 4 sigma if wider, of 16
   phases each with and without 8 seeded dithers, and three bits of the record more; 216 dithered trials
   then all scored 9 (scratch script), and a swapped DAC sign, a flipped a and a stuck comparator score 0,
   2 and 0 of 9 (tests/test_measures.py).
6. **The NTF evaluation hit a singular matrix at the notch**, where (zI - A) has the resonator's pole on
   the unit circle. Fix: NTF = det / (det + g c adj(zI - A) b), finite everywhere.

## OTA and bias (first cut)

7. **Gain only 66.6 dB.** Current sources sat 0.05 to 0.08 V above Vdsat (gds 13 to 17 uS). Fix: Vov 0.10 and
   0.135 V at L = 3 um, Vds about 2 Vov through the cascode bias legs: 73 dB at the centre (ota_char, tt).
8. **Cascode bias legs far off** (VCN = 1.25 V, VCP = 0.12 V, wasting the swing). Fix: replica stacks sized from
   a sweep of the legs alone at tt and at ss, 0 C.
9. **A dead state of the bias** (VCN = 0 with VBP = VDD, the state power-down leaves), seen as a 55 uA supply in a
   clocked run from 0 V. Fix: a start-up trickle into VCN, off in power-down.
10. **CMFB converged at 3% a clock**: the sinks' 4 pF of gate hung on the control node against 0.22 pF of Cc.
    Fix: the CMFB controls 20% of each sink, Cc = Cs = 4 units a side: from 0 V within 15 mV in about 15 clocks.

## Clock generator and comparator

11. **Power-down leakage of 302 nA at ff, 70 C** in the comparator: standard pfet_01v8 at L = 0.15 um leaks about
    27 nA/um there, the hvt device 0.03 nA/um. Fix: every logic PMOS in both cells is hvt: 0.8 nA (comparator)
    and 0.68 nA (clkgen, clock stopped) (comparator_char and clkgen_char, ff 70 C).
12. **A race in the hold flip-flop (found on paper).** Clocked on P2D falling, it would capture RST's new value
    (RST moves 1 ns after CLK rises, P2D falls 4 to 6 ns after) and not hold through the first phase 2. Fix: a
    chain of three latches sampling at P2D rising and handing over in phase 1.
13. **Delayed phases out of range while tuning** (4.84 ns at ss 70 C, then 1.90 ns at ff). Fix: delay-chain L = 1.4 um,
    feedback L = 2.6 um: 2.47 to 4.00 ns, gap 7.4 ns at ff 70 C (clkgen_char).

## Logic

14. **Reset inverter copied 15 times (63 cells).** abc made one per flop; fix: opt_merge -share_all after abc, and
    lpflow cells excluded.
15. **check -assert: outputs "used but has no driver".** Yosys lacked the kit cells' pin directions; fix: read_liberty -lib.
16. **43 cells, over the 40 budget.** Fix: an LFSR wake timer and one code register with a combinational decode (39 cells),
    at the cost of glitches of about 1 ns on T1/T2 at a code change, which happens only on CLK's rising edge in phase 1.
17. **The logic as kit transistors mis-clocked in ngspice**: with the trapezoidal rule the LFSR took a wrong bit by the
    11th clock; with gear at the default reltol a dfstp took a 1 with D = 0 once in 64 clocks. Fix: method = gear,
    reltol = 1e-4 in every deck that runs the logic as kit transistors (wake, pd, active).
18. **A d_cosim that cannot open its .vvp only warns and drives nothing**, and ngspice lower-cases the path. Fix: the
    top bench copies the .vvp into its run folder, names it by a relative path, and counts a code whose READY never
    rises as failed.
19. **The first ORFS run had 89 cells** (a 0.5 ns uncertainty applied to hold, and port buffers). Fix: uncertainty on
    setup only (0.05 ns on hold), DONT_BUFFER_PORTS, the flow placing the project's own netlist.
20. **write_sdc drops set_timing_derate.** The per-corner timing check reads the project's own constraint file.

## Comparator in the running macro

24. **The comparator decided a second time as phase 1 began.** Its strobe ended when P1 rose, but the sum network's
    bottom plates meet the next states as 1d rises, a nanosecond before, while the sum nodes still float: the
    StrongARM, still strobed, saw the next clock's states and flipped, and the SR latch took the flip (clocks 46 and
    48 of a 60-clock run at code 4, scratch run dE: DOUT disagreed with the DAC's decision). Fix: the strobe is
    delayed P2D and P2D itself, so it ends as phase 2d ends, before 1d (comparator_char: decisions right at +-1 and
    +-300 mV, D and DB fall 5.8 ns before P1 rises).
25. **The comparator was held in random clocks of a running macro** (the chain is gone: note 32) (no decision in 4 of 12 clocks, holdb low with
    RST and PD low, scratch run g4): the three-latch chain that keeps RST of the previous phase 2 (F8) set its output
    while RST stayed at 0 V (its largest excursion after READY was 16 mV). The cause inside the chain was not found
    in the time. Fix for now: the hold NOR's third input is tied off, so the comparator is held while RST or PD is
    high but decides in the first phase 2 after RST falls, on the balanced input. F8's last clause stays open
    (signoff/pending); the chain's devices are still in the schematic, their output unused.
    Tried again with Gear's rule and breakpoints before both clock edges (scratch runs H1 to H4, 2026-12-21): the
    chain works alone with the clock generator and a clean RST (it holds exactly the first phase 2 after RST
    falls), but in the running macro it released that clock, held the next, and held 3 random clocks of 37; its
    latch B changed state while it should hold. It stays tied off.

26. **The latched StrongARM flipped late in phase 2, and some of its decisions went the wrong way: both came from
    the simulation's time steps, and both were cured in the bench and in the strobe's edge.** Scratch runs of the
    whole macro at code 4 and code 3, tt, 35 to 104 clocks after READY, saving the comparator's inner nodes
    (runs g20, B1 to B7, C1 to C4, D3, E1 to E4, 2026-12-21; wrong = D against the sign of SUMP - SUMN just
    before the strobe):
    - *Flips.* Every late flip came in a step that followed a long one right before the clock's rising edge
      (run g20: 20 ns steps, then one of 2.3 ns in which outa and outb swapped, 10 ns before the edge, with the
      strobe, inputs and phases still). A step tried across the edge saw the strobe end and the StrongARM
      precharge; when it was rejected, ngspice started the shorter retry from that solution, in which the strobe
      was still high, and the comparator decided again from a precharged start. Gear's rule alone did not stop
      it (g20). Fix: a breakpoint 3 ns before each rising clock edge in the top bench, so the step is short when
      the edge comes: no flip in runs B1, B2 (35 clocks each), D3 and D3b (104 clocks each) with it, 7 in 35 clocks
      of the same run as B2 without it (B3).
    - *Wrong decisions.* With the breakpoint, 2 to 4 of 35 decisions still went against inputs of 25 to 50 mV
      under the trapezoidal rule (B2, B4, B6; damping it with xmu = 0.1 to 0.3 did not cure it, C1, C4), and 3
      of 104 (up to 53 mV) under Gear's rule (D3): the strobe rose in 0.13 ns, and the simulator took the input
      pair's integration and the latch's regeneration in one step of 0.2 to 0.7 ns, where the trapezoidal rule
      flips the sign of a growing mode from step to step and neither rule resolves it. Fix: the strobe's pull-up
      (M47) is weak on purpose, W 0.42 um and L 1 um, so the strobe rises over 2.2 ns and the tail turns on
      gradually; the decision still takes 0.76 to 1.34 ns and is right at +-1 and +-300 mV (comparator_char, tt).
      With Gear's rule at reltol 2e-3, 0 to 3 of 104 decisions went wrong, all at inputs under 7 mV (E1, E2); the
      trapezoidal rule still got 19 wrong (E3), so the top bench runs Gear's rule. A second breakpoint before
      the falling edge made no difference to the decisions (E1 against E2).
    - *Cost.* Gear's rule at reltol 2e-3 took about as many time points as the trapezoidal rule at 1e-3 (9,616
      against 9,434 in 40 us, C3 against B2); at 1e-3 it took 1.6 times as many.
    The wake, active and pd benches keep the trapezoidal rule: in them the comparator is held, or its decisions
    are not what they measure. Note 24's second decision may have had the same cause; its fix stays. (The
    weak pull-up is gone and the cause is in note 34.)

28. **The StrongARM sat balanced for a whole phase 2 in the simulator** (the tie-breaker is gone: notes 32, 34) (code 3, tt, clock 36 of the record,
    scratch run E2 and the top run of 2026-12-21): with 0.6 mV at its input, outa and outb settled together at
    0.70 V, D and DB were both high, so the DAC gave nothing while DOUT gave a bit. Gear's rule damps a growing
    mode once the step is several times its time constant, so after the strobe's edge the steps grew and held
    the latch at its balance point; a real latch leaves it in a nanosecond. It happened in 1 to 3 clocks of 104
    at five of the nine codes, each a loop error of one DAC step (0.08 FS, found by fitting the recorded states
    to the loop's equation). Fix: a tie-breaker, a weak NMOS (W 0.42 um, L 4 um) from outb to VSS that turns on
    8 to 10 ns after the strobe (three L 2.5 um inverters from stbb): a balanced latch is tipped to d = -1,
    while a decided one holds (outb stays above 1.71 V; decisions still right at +-1 mV, decision 0.76 to
    1.65 ns; comparator_char at tt). It costs about 3.5 uA in clocks with d = +1 (comparator_char: 4.5 uA
    average against 1.05 uA). For inputs that small, either decision serves the loop; what matters is that
    D, DB and DOUT agree.
29. **The top bench compared the circuit with an ideal loop fed a quarter of a clock early.** top.py took the
    input's phase as sampled when phase 1d opens (0.25 of a clock); Cin holds the sample taken as phase 1
    ends, when CLK falls (P1 falls 249 ns in). A least-squares fit of the recorded states to the loop's
    equation left 0.2 mFS rms at 0.49 to 0.50 of a clock and 12 to 35 mFS at 0.25 (top run of 2026-12-21,
    codes 1, 4, 5, 8). With the wrong phase the ideal reference was a different realisation, and its noise
    near the notch scattered by several dB. Fix: SAMPLE_U = 0.5 in benches/top.py.

30. **The loop's noise near the notch was 1.5 to 6.7 dB over the ideal loop's** (closed: notes 33 to 35). The top bench by hand at the
    plan's 32 + 256 clocks, tt (2026-12-21), codes 0 to 8: +2.3, +1.5, +1.7, +5.6, +6.7, +4.6, +4.0, +4.8 and
    +3.6 dB, so code 4 misses the 6 dB limit and codes_ok = 8; at the 96-clock record, 8 in a hand run (code 3,
    +10.9 dB) and 7 in CI (codes 3 and 5). What was checked: the recorded states follow the loop's equation to 0.15 to 0.6 mFS rms, and
    DOUT agrees with the DAC in every clock (96-clock run); so the loop filter and the DAC do what the model
    says. What differs is at the quantizer: in 1 to 9 of 104 clocks a code, DOUT differs from the sign of
    y = -(a v1 + v2) computed from the recorded states, at |y| up to 78 mFS, while the comparator alone decides
    right at +-1 mV. A scratch run of code 3 with the comparator's nodes saved (F3, 2026-12-21) shows one such
    clock (42, y = +78 mFS): ngspice took one 12 ns step across CLK's falling edge, in which the phases, the
    strobe, a right decision (d = +1) and the tie-breaker's delay all happened; a few steps later the
    tie-breaker tipped the decided latch to d = -1 in one step, as in note 26's rejected steps. So the step
    across the falling edge (no breakpoint there in the top bench) and the tie-breaker's strength against a
    latch the simulator has not settled are the next things to try; the sum network itself matched y within
    0.7 mV rms at code 4 (scratch runs B1 and C3). At 96 clocks the criterion is also noisy: the ideal reference alone
    moves by 5 to 11 dB when its input phase moves by 0.02 clock (code 3), so codes pass and fail by chance
    near the limit.

32. **The first cut's comparator carried devices that only steered the simulator** (design review): the
    tie-breaker of note 28, the weak strobe pull-up of note 26 and the tied-off hold chain of note 25. In
    silicon they would cost about 3.5 uA, bias small decisions toward d = -1, fight the precharge for 8 to 10
    ns into phase 1 and load P2D. Fix: all three are gone (84 devices to 62); the strobe driver is W 2 um both
    ways (about 0.2 ns edges); the simulation's artefacts are cured in the bench (note 34). The hold through
    the first phase 2 after reset (F8) now comes from the sequencer: HOLD, RST one clock later in a dfstp that
    PD sets (rtl/sharne_ctrl.sv; still 39 cells after synthesis; logic bench 0 failures of 7,209 checks with
    17 HOLD releases, reset test 0 unknown outputs, flow 0 violations, slack 396.039 / 0.171 ns).
33. **HOLD's release strobed the comparator in phase 1.** HOLD falls 1 to 3 ns after CLK rises, while P2D is
    still high (it falls 2 to 5 ns after phase 2 ends) and the delayed p2dl with it: the strobe's NAND saw
    all three inputs high, the strobe pulsed to 1.49 V, the StrongARM decided on the next clock's input in
    phase 1, and DOUT went to 1 after a held clock (comparator_char at tt, clocks 1 and 8; scratch run dbg of
    the same bench traced it). Fix: NOR(HOLD, PD) enters holdb through a latch that is open only while P2D is
    low, so holdb never changes while P2D is high and a strobe can start only at P2D's rising edge; PD
    clears the latch whether it is open or shut. comparator_char at tt after it: decisions right at +-1 and
    +-300 mV in 1.12 to 1.13 ns and 0.58 ns, clocks 0, 1, 6 to 8 and 11 held with DOUT = 0, 1.0 uA average,
    0.40 nA in power-down with the clock stopped low and 0.35 nA stopped high.
34. **The whole macro's decisions were the simulator's, not the circuit's, and the cure is in the step
    control.** With the rebuilt comparator (sharp strobe, no tie-breaker) the first top runs took decisions
    against the sum nodes at inputs up to 270 mV, and swapped decided latches. Scratch runs of code 3 at tt,
    40 clocks after READY, each decision checked against SUMP - SUMN before its strobe (sharne.decide), runs
    A to X and W0 to W3 of 2026-12-21:
    - *The cause.* The bench's chgtol was 1e-13 C, ten times ngspice's own and a hundred times the charge on a
      latch node of a few fF, so the truncation-error control could not see the StrongARM regenerate: it took
      steps of 0.2 to 0.7 ns across a regeneration whose time constant is near 0.1 ns, and Gear's rule and the
      trapezoidal rule alike flip a growing mode's sign in such a step. The XSPICE devices' trtol of 1 (R12)
      had been partly standing in for a sane chgtol. With trtol 1 and chgtol 1e-13 (run A, 151 points a
      clock) 4 of 46 decisions went wrong at up to 21 mV; at trtol 7 and chgtol 1e-13 (runs B to E) 7 to 23
      went wrong and up to 23 were unsettled;
      at chgtol 1e-15 none (runs I, J: 282 points a clock), 3e-15 four (P), 1e-14 alone thirteen (N).
      Breakpoints at a guessed strobe time did not help while the tolerance was blind: the simulated strobe
      itself then wandered by up to 45 ns (run B), and still by 3 ns with a PULSE clock (run G).
    - *A decided latch swapped at a clock edge.* With chgtol 1e-15, 17 of 103 decisions of a full record
      changed as CLK rose: a 24 ns step ended on the clock's breakpoint, and the next step of 0.7 ns, in which
      nothing drives the latch, converged to the latch's other state (scratch run dbg3). Breakpoints 3 and 2 ns
      before every clock edge (so the step is short when the edge comes) removed every one (run W1 against W0;
      a 5 ns step cap did too, W2, for 15% more points).
    - *The bench now.* chgtol 1e-14 (ngspice's own), trtol 7 (xtrtol; ngspice's own), reltol 2e-3, Gear's
      rule, KLU, a PULSE clock, breakpoints 3 and 2 ns before every clock edge, and a 0.3 ns grid of breakpoints
      over 4.8 ns of every decision in the record, from 1.2 ns before p2dl starts to rise at that corner, which
      a three-clock run of the macro at the corner measures first (272.2 ns into the clock at tt, 278.9 ns at
      ss 0 C, 268.9 ns at ff 70 C). The simulated strobe still moves by a few tenths of a ns; the grid covers
      it. Run X1 (chgtol 1e-14, the edge breakpoints and a 12-point grid from 272.8 ns, 32 clocks): 196
      points a clock, no wrong decision; with the grid from p2dl's own crossing of VDD/2 the strobe came
      first and 9 and 16 of 103 decisions went wrong (top runs of codes 3 and 0), so the grid now starts
      1.2 ns before p2dl starts to rise. Hand runs of the whole top bench (`python3 benches/top.py --corner
      C`, 96-clock records, 2026-12-21): at tt, ss 0 C, ss 70 C and ff 70 C every one of the 103 decisions
      of every code was right above 1 mV, with no DOUT crossing outside its window.
    - *Cost.* About 221 points a clock in the record and 139 in reset; code 3 at tt took 10.3 minutes of CPU
      for its 138 clocks (4.5 s a clock, two runs side by side on 8 cores), against 4.3 s a clock for the first
      cut's bench at trtol 1, whose decisions were wrong. The clock now starts one clock before PD falls, so
      the 4.5 us of power-down before it cost 82 points in all.
    Notes 22, 26, 28 and 30 describe the earlier attempts; their device fixes are gone (note 32).
35. **The noise criterion of codes_ok was mostly chance** (design review): it compared the residual near the
    notch with one ideal realisation at the same phase, which alone moves 5 to 11 dB with a 0.02-clock phase
    change, and no test failed when any one criterion was switched off. Fix: sharne/codes.py judges the plan's
    five criteria; noise against the median of the same ideal ensemble that sets the density window; a loop
    criterion that fits the recorded states to the loop's equation (input and DAC coefficients within 5% of
    k, cell 2 within 1%, the fitted resonator inside the locked rows' box widened by three of the fit's
    standard errors), checks DOUT against the sign of y above 10 mFS and counts DOUT's crossings. Each
    criterion has a fault that it alone catches (tests/test_codes.py). tools/codes_stats.py, 200 seeded
    trials of a loop within the locked rows (r = 0.998, 2 mFS offsets, a 1 mFS dither): 9 of 9 in 70% at 64
    recorded clocks, 94% at 96, 95% at 128, 97% at 192, 100% at 256; the record stays 8 + 96 clocks for CI's
    time, and the share is the known chance that a sound circuit misses one code somewhere (one code over
    the 6 dB noise limit in about 0.5% of code-runs). The earlier listed miss of note 23 (one phase of the
    old tests) went with the old criterion.

36. **Open: the slow corners.** `signoff sim signoff/sharne.toml top` at ss 1.71 V 70 C and ss 1.71 V 0 C (res and
    cap high, 2026-12-21) scored 5 and 7 of 9; every decision was right above 1 mV in both. Two causes:
    - *The loop's fitted pole radius is above 1 at codes 4 to 8* (1.0008 to 1.0048; 0.998 to 0.999 at tt
      and ff 70 C), so codes 6 to 8 at ss 70 C and 8 at ss 0 C leave the loop criterion's box (0.995 to 1,
      widened by three standard errors to about 1.003). The resonator alone does not: its ring-down at
      ss 70 C with clkgen's own phases and the sign-off's corner files (scratch run rd_ss70) gives 0.9983
      to 0.9993 at codes 0 to 7. Fitting cell 2 with a v2 term as well moves the radius further up (to
      1.006 at code 8), so it is not the fit leaving out Longo's imperfect cancellation. Something in the
      running loop at the slow corners adds charge with the states: the VCM divider that the plates pump
      (R6; its res is high there) and the OTA's gain at the larger swing are the first suspects; the VCM
      buffer comes with the corners' work.
    - *A decided SR latch swapped state in phase 1*, about 10 ns after CLK rose, in one clock of code 2 at
      ss 70 C and one of code 7 at ss 0 C (DOUT changed in a 1.2 and a 0.9 ns step that followed a 2 ns
      one, with the StrongARM precharged and holdb high, so nothing drove it). Its rate here is about one
      in 900 recorded clocks at the slow corners; it was not seen in 936 at tt or at ff 70 C. A rerun of
      the same deck outside the sign-off tool, whose start-up file differs, did not repeat it, so it is a
      numerical event in one step, like the first landing's phase-1 flips (R3). Next: breakpoints before
      each phase edge from the corner's own timing, as before each clock edge, and a test over several
      thousand clocks. The top bench already fails such a code (criterion 4 counts DOUT's crossings
      outside its window), and the row stays pending.
    - *The same at tt, and the cure.* `signoff sim signoff/sharne.toml top --corner tt_1v80_27C` (the sign-off
      tool's own start-up file) scored 8: in one clock of code 8, DOUT fell in a 0.94 ns step from 8.4 to
      9.3 ns into the clock (P1 rises at 9.85 ns at tt), with D and DB low and the StrongARM precharged;
      all 103 decisions were right. The top bench now also puts breakpoints 1.0 and 0.4 ns before P1's and
      P2's rising edges, taken from the corner's own three-clock run (which measures only those two edges and p2dl), so the step
      is short where most switches close (bps at all eight phase edges cost 292 points a clock against 220:
      too dear). The same command after it (run folder build/sim-top-tt2, 2026-12-21): codes_ok = 9 at tt,
      103 of 103 decisions right above 1 mV at every code, no crossing outside the window, fitted radius
      0.9982 to 0.9992; 668 to 801 s of CPU a code (three runs side by side), 110.9 CPU-minutes for the
      nine codes and the timing run. The slow corners were not rerun with it before the CI run.
    - *CI with it* (clean clone of commit 9682c40, 2026-12-21): 9 at tt and at ff 70 C, 7 at ss 0 C, 6 at
      ss 70 C; all 3,708 decisions right above 1 mV, no DOUT crossing outside its window at any corner, so
      no swapped latch in 3,744 recorded clocks. Every miss is the loop criterion's radius: 1.0036 to
      1.0052 at codes 6 to 8 at ss (1.0006 to 1.0023 at codes 0 to 5 there, inside the widened box), 0.9981
      to 0.9992 at tt and ff. Still open; the first suspects stay VCM pumping (R6) and the OTA's settling
      at ss (settle: 130.8 ns at ss 70 C against 98.8 at tt), whose slewing is larger in the running loop
      than in the small ring-down.

## Bias

27. **VCM was pumped by the switched capacitors.** Every clock, the top plates and the bottom plates of about 200
    units go to VCM and come back, and any common-mode difference between the OTA's input and VCM becomes charge
    into VCM. With the divider at 150 kOhm Thevenin, VCM rose past 1.0 V in a wake run (target 0.9 V). Fix, part
    one: divider segments of L = 20 um (37 kOhm Thevenin, 12 uA). It still moves: at READY it is 2.6 to 5.9%
    from its value 30 clocks later (CI run, wake, all corners), against the 2% row; the other biases are
    within 1.7%. A VCM buffer (an OTA follower) is the next step; the row is pending.

## The whole macro in ngspice (F9)

21. **The first whole-macro run took 6.8 s a clock** (top bench, code 4, tt, the logic in d_cosim, a PULSE clock):
    336 clocks would have taken 38 minutes, the 36 runs of the matrix 23 CPU-hours. Scratch runs of 8 clocks
    (build/top, prof_*.sp) found three causes:
    - Any XSPICE event-driven instance in the circuit (even one d_pulldown driving a d_buffer) made ngspice take
      3.4 times the time points (4,243 against 1,241 in 4 us), but only while a PULSE source put breakpoints in
      the run: with the clock static both took 168. Fix: the top bench's clock is a smooth square,
      VDD/2 (1 + tanh(175 sin(2 pi fs t))), 10-90% in about 1 ns, with no breakpoints: 588 points.
    - The Newton tolerances: vntol = 10 uV, abstol = 0.1 nA (from 1 uV and 1 pA).
    - The logic as kit transistors cost 2.5 times the analog blocks' time per iteration, and the d_cosim view
      less, so the long runs keep d_cosim, as the plan says.
22. **With 20 ns steps the comparator's latched state flipped late in phase 2** in 2 to 10 of 16 clocks (D or DB
    changing between 300 and 490 ns of a clock, both high in up to 3), with trtol = 20 or with the default
    tolerances alike; with the step held to 10 ns none did in 16 clocks (scratch runs dB to dE). The step limit
    did not hold in longer runs, and the guess about the trapezoidal rule's ringing was only part of it: the
    cause and the fix are in note 26 (a rejected step before the clock edge, and the strobe's edge).
23. **The top record is 8 + 128 clocks after the 32 reset clocks**, not the plan's 32 + 256: nine codes at tt took
    105 CPU-minutes with the settings the top bench uses (run top_tt9b: 15 minutes on 8 cores, 178 clocks a
    code), so the plan's length would take about 12 CPU-hours over the matrix, beyond CI's two hours. With the
    step held to 10 ns a code took about 24 CPU-minutes in a clean-clone CI run, which was stopped for it.
    A clean-clone CI run at 128 clocks took about 17 minutes a wave of eight codes, 100 minutes in all, too
    close to CI's two hours, so the record is 96 clocks: an ideal loop then scores 9 in 216 of 216 scratch
    trials (worst tone error 0.80 dB), but one of the four phases in tests/test_measures.py lands one code
    just over the 6 dB noise margin; that case stays in as a listed miss (xfail). An ideal
    loop scores 9 of 9 at 128 clocks in 216 of 216 trials (8 phases, 3 dither seeds; worst tone error 0.58 dB);
    the tests of the measurement run at this length; `make top-long` runs the plan's length at typical by hand.

## Wall times in CI (F9)

A 64-clock whole-macro run at tt (code 4, the logic in d_cosim) took 185 s at first and 132 s for 60 clocks with
the settings the benches keep (scratch runs t64 and dE, two or three runs side by side). Wall time of each run in
`bash .ci/run` on a clean clone (2026-12-20, 8 cores, eight or more simulations side by side): build and tests
4 minutes; ringdown 4 to 5 minutes a sample (ten at tt; the ss and ff corners not reached when this was written);
settle 1.6 to 2.0; stab under 0.1; pd 5 to 6.5; wake 4 to 5.7; active 5.4; ntf, logic and reset a few seconds;
flow 2.9; top 14 to 17.5 minutes a wave of two codes a corner at the 128-clock record. That run was stopped by
nothing, but it would have taken about 100 minutes in all, so the record went to 96 clocks (note 23); the
submission's CI time with it is estimated at 75 to 85 minutes, not measured: over the 30 minutes aimed at.

The same, in `bash .ci/run` on a clean clone of commit df5415d (2026-12-21, 8 cores; a nice'd scratch run
shared the machine for its first 40 minutes): 103 minutes in all, within CI's two hours and over the 30
aimed at; build and tests under a minute; ringdown 6.5 to 7.5 minutes a sample (ten at tt); settle 2.5 to
2.7; stab under 0.1; pd 6.7 to 9.0; wake 6.2 to 8.9; active 7.9; flow 3.7; ntf, logic and reset seconds; top
14 to 18 minutes a wave of two codes a corner, 69 to 85 minutes a corner from its start to its last
wave's end (read from the run folders' file times). The whole `signoff run` took 6,160 s.

The same, in `bash .ci/run` on a clean clone of commit 9682c40 (2026-12-21, started 15:14 UTC, 8 cores, HOME
unset, nothing else running): **77.5 minutes in all** (4,650 s; `signoff run` 4,604 s), SIGNOFF OPEN, exit 0;
within CI's two hours, over the 30 minutes aimed at. Wall time of each bench's run folder, with the others
sharing the machine (docs/results.md): ringdown 7.9 to 8.7 minutes a sample (ten at tt); settle 3.8 to 4.0;
stab under 0.1; wake 7.6 to 11.9; pd 6.7 to 10.1; active 13.5; flow 4.1; ntf, logic and reset seconds; top
55 to 59 minutes a corner (three waves of three codes; the four corners side by side, started 19 minutes in).

CPU of each bench, against the 200 CPU-minute aim for the whole `signoff run`: the top bench prints its own
(ngspice's user and system time, each code and in all): 112.0 CPU-minutes at tt, 107.2 at ss 0 C, 103.7 at
ss 70 C, 107.1 at ff 70 C, 430 in all (639 to 801 s a code, about 5 s a running clock). The others were timed
one run each at tt with time(1) around `signoff sim ... --corner tt_1v80_27C --samples 0` (eight side by side
on 8 cores, 2026-12-21, after that CI run), in CPU-minutes: ringdown 6.2 a run (ten samples: about 62),
settle 3.2 (four corners: 13), stab 0.05, wake 7.7 (31), pd 6.0 (24), active 6.6, flow 2.6, ntf 0.1, logic
and reset a few seconds. **The whole run is about 570 CPU-minutes, 2.9 times the aim**; the top bench is three
quarters of it. On a 2-core machine it would take about 4.8 hours, beyond CI's two. What it would take: the
R12 aim of 2 s of CPU a running clock (now about 5 s: 220 to 236 points a clock, 62 of them in the 4 ns of
the StrongARM's regeneration, which chgtol 1e-14 needs to decide right; the rest at the eight phase edges),
or fewer runs of the whole macro. Open (R12, signoff/pending: cpu-budget).

The same, in `bash .ci/run` on a clean clone of commit 86fca69 (2026-12-21, started 16:51 UTC, 8 cores, HOME
empty; the timing run there measures only the edges its breakpoints use, and the record's breakpoints are the
same instants): 76.8 minutes in all (4,609 s; `signoff run` 4,559 s), SIGNOFF OPEN, exit 0, every figure as in
the run of 9682c40 (docs/results.md); the top bench took 113.4 CPU-minutes at tt, 108.4 at ss 0 C, 104.8 at
ss 70 C and 109.4 at ff 70 C, 436 in all; the whole run about 575 CPU-minutes, against the 200 aimed at.

The same, in `bash .ci/run` on a clean clone of commit cf8b0f7 (2026-12-21, started 21:56 UTC, 8 cores, HOME
empty, nothing else running; after the repairs of this review, with the VCM buffer, the wire estimates, the
wake's cases and the offset, switch and OTA-gain benches): **88 minutes in all** (`signoff run` 5,286 s), over
the 30 aimed at and within CI's 120. Its verdict was SIGNOFF FAIL for one item only: the planted logic fault's
build (the decode's >= slip made an output constant, whose tie cell the transistor view refuses); the next
commit replaces that fault (the hold flop taking READY), checked by hand on a clean clone: the patch applies,
`make ctrl` builds, and the logic bench then fails 8,531 of 8,677 checks. The sign-off's own fault check on it
was not run (it first reruns the whole specification as its clean baseline). Every row was met or
open. Wall time of each bench's run folder (docs/results.md): top 56 to 58 minutes a corner, started about
30 minutes in (the tool does not start the benches in the file's order); ringdown 13 to 18 minutes a sample;
wake 11 to 16 a corner and 33 at tt (its three cases); pd 5 to 6; settle about 5; active 16; offset about 1 a
sample (30); flow 4; stab, switches, ota_gain, ntf, logic and reset seconds. CPU: the top bench printed 98.8
(ff 70 C), 104.3 (ss 0 C), 103.4 (ss 70 C) and 104.3 (tt) minutes, 411 in all; the others print none, and from
their wall times in the loaded run the whole is about 680 CPU-minutes, against the 200 aimed at (R12 open:
signoff/pending, cpu-budget). On a 2-core machine it would not finish within CI's two hours.

The same, in `bash .ci/run` on a clean clone of commit 2c58c55 (2026-12-22, started 03:10 UTC, 8 cores, HOME
empty; the gain-boosted OTA, the drawn array's extraction in every bench, the ring-down at 25 clocks a code):
**111 minutes in all** (6,664 s; `signoff run signoff/sharne.toml` 6,554 s, `signoff/tune_array.toml` 43 s),
within CI's 120 with little room. Its verdict was SIGNOFF FAIL: the wake at ss 70 C gave no figure (note 58),
which also left the reset_dac_rails goal unmeasured; modulator_corners scored 8 at ss 70 C (signoff/pending);
and the planted y-bank short no longer reaches any bench, since it patches the array's schematic (signoff/
pending). The commits after it mend the wake's post (note 58), cut the ring-down to 15 clocks a code (note 56)
and change docs and pending; the clean-clone CI run of the commit that follows them is the first of that state.
Wall time of each run folder (docs/results.md): top 80 to 83 minutes a corner, started about 30 minutes in
(after the ten ring-down samples and the first wave of the other benches); ringdown about 10 minutes a sample;
settle 9 to 10; wake 12 to 20 a corner and 31 at tt; pd about 6; active 12.6; offset about 2.3 a sample (30);
flow 4; the others seconds. CPU: the top bench printed 148.1 (tt), 148.5 (ss 0 C), 143.4 (ss 70 C) and 141.5
(ff 70 C) minutes, 582 in all; with the others from their wall times the whole is about 900 CPU-minutes.

## VCM buffer (vcmbuf)

37. **VCM is now driven by a buffer; the divider is only its reference (R6, note 27).** `cells/vcmbuf`: a
    five-transistor OTA in unity feedback. lvt NMOS pair M1/M2 (W 200 L 2, 25 uA each, gm1 0.52 to 0.60 mS),
    lvt PMOS mirror M3/M4 (W 24 L 4), tail MT off VBN (50 uA, 5 bias units, no cascode: VCN is unused), an hvt
    header MH that opens the supply in power-down, and MPD, which pulls VCM to VSS in power-down (the bias
    block's own pull-down now holds VREF). Its load is its compensation: 6 x 1.8 pF of MIM (moved from the
    divider node) and a 0.2 pF wire estimate, plus the plates. In `cells/sharne.spice` the bias block's VCM
    pin is the internal net VREF and `xvcm` drives VCM.
    - *Loop measurement.* The feedback is inside the cell and VCM is both XM2's gate and drain node, so no
      series source can break the loop from outside: a Middlebrook injection at the pin sees two one-ports
      and returns T = 0. The stab bench uses Blackman's relation at VCM with XM2's gate transconductance as
      the reference element (T_sc = 0 there): T = Z_dead/Z_vcm - 1, Z_dead with that transconductance
      cancelled by a VCCS of -gm2 (from the operating point) controlled by VCM's AC voltage alone. The wrong
      sign of that VCCS gives no crossing at all (scratch check); the closed-loop response from VREF,
      T ~ H/(1 - H), agrees within 1 deg at every corner (echoed by the bench).
    - *Figures* (`signoff sim signoff/sharne.toml stab --corner C --samples 0`, run folders build/h1/stabF_C;
      load: the OTAs' CMFB capacitors, cell_load's plates and the rest of what phase 2 at code 4 puts on VCM,
      each group through its own lvt gate): pm_vcm_deg 84.4 (tt), 85.2 (ss 0 C), 84.8 (ss 70 C), 83.9
      (ff 70 C); unity gain 2.44, 2.27, 1.99, 2.56 MHz; loop gain 39.1 to 39.4 dB; VCM - VREF -0.17, -1.74,
      -0.94, +1.47 mV (systematic). pm_dm_deg and pm_cm_deg in the same runs 73.5 / 93.6, 76.4 / 95.4,
      75.7 / 95.0, 70.6 / 92.7 (92.6 to 95.0 against 94.4 to 97.8 with the divider driving VCM).
      `benches/vcmbuf_char.sp` (run folders build/h1/char_C, the same corner files): start-up from PD falling
      to within 5 mV of final 3.34, 4.03, 4.18, 2.71 us (VREF itself 3.28, 3.96, 4.10, 2.65 us, its
      37 kOhm on the bias block's 14.4 pF); quiescent 50.8, 50.5, 50.5, 51.0 uA; in power-down 0.008,
      0.006, 0.009, 0.010 nA with VCM under 0.1 uV; a 1 pC charge event (three to five times what the
      running macro's excursions below imply) peaks at 22.9 to 27.5 mV, is within 0.47 to 1.18 mV of its value 250 ns later and
      within 0.5 mV after 245 to 310 ns; phase margin with the decoupling alone (the phase gaps) 77.9 to
      80.2 deg at 5.3 to 6.5 MHz. Offset under mismatch: sigma 0.44 mV, mean -0.12 mV, 30 fixed-seed samples
      at tt (scratch run).
    - *In the macro.* `signoff sim ... wake --corner tt_1v80_27C` (build/h1/wake_tt; the deck then in the
      tree, 37 us): VCM 5 ns before the end of every phase within 3.1 mV of its final value from clock 17
      (3.4 us after PD fell), under 1 mV in most, and 1.9 mV from it at READY's rise, where the old divider
      left 2.4 to 5.4% (22 to 49 mV); within a clock VCM moves -8 to +6 mV at the switching edges and decays
      with about 0.15 us. The bench's own figures were not made: the post-processing then in the tree expected
      a longer record than the deck that ran. `pd` at
      ff 70 C: idd_na 5.49 (build/h1/pd_ff); `active` at tt: idd_ua 466.9, about 52 uA above the last CI run
      (build/h1/active_tt).
    - *Failures on the way.* With a standard-Vt pair and a cascoded tail on VCN, the cascode sat at 27 to
      72 mV (triode) at every corner, the tail node only 0.20 to 0.34 V up; and with a standard-Vt PMOS mirror
      (|Vgs| near 1.2 V) D1 sat 0.19 to 0.41 V below VCM, so the pair's and the mirror's Vds differed and VCM
      was 1.4 to 3.1 mV below VREF (scratch sweeps). Fix: an lvt pair with a plain tail (0.31 to 0.46 V across
      it) and an lvt mirror sized so D1 sits within 0.16 V of VCM (|offset| <= 1.74 mV). Longer devices did
      little (pair L 1 to 2: about 20% less; mirror L 2 to 4: none): the offset follows D1 - VCM, about 12 mV
      per volt.
    - *Open.* Recovery from the pessimistic 1 pC event takes half a clock at 50 uA: the ~27 pF of plates set
      the time constant (C/gm1, 65 to 80 ns), and only more current shortens it. The bias block now keeps 2 of
      its 8 units on VREF (3.6 pF; the figures above were made with all 8 there). The slow corners' fitted radius above 1 (note 36) has not
      been rerun with the buffer.

38. **A late IBIAS woke the macro half-biased** (design review R14). The 32 clocks counted from PD's release and
    READY only waited for the synchronised BIAS_OK, so an IBIAS arriving after clock 32 let the macro out of reset
    the moment BIAS_OK rose, about half biased. Fix (rtl/sharne_ctrl.sv): edge 0 is the first rising edge at which
    PD is sampled low and BIAS_OK high; READY rises at edge 32 if BIAS_OK is sampled high at every edge 0..31, a
    low sample restarts the count, and after READY BIAS_OK no longer matters. The synchroniser's second flop takes
    the sample on the falling edge and is the LFSR's asynchronous clear, so the restart costs no gate, and READY
    is set from the LFSR's state, so the `done` flop went: 36 cells (15 flops) after synthesis and 39 in the routed
    layout, from 39 and 44. The layout's other extra cells went too: synthesis takes a stacked inverting gate that
    drives an output at drive 2 (T1, T2 and SAN rose in 1.65 to 1.81 ns into 50 fF at ss 100 C 1.60 V, over the
    kit's 1.5 ns, and the flow buffered them), timing-driven placement is off (its one change was a buf_2 on SAN,
    with 150 ns of setup slack) and CTS inserts no dummy load. Runs: `tests/logic/run_bench.sh rtl` and `gates`
    and the flow's 6_final.v, 0 failures in 8677 checks (BIAS_OK late by 29..32 and 50 clocks; one-clock drops at
    edges 1, 20, 30 and 31 restart the count, at 32 and 33 they do not); `run_reset.sh`, 0 unknown outputs;
    `ctrl_spice.py compare --clocks 64` at tt, READY, RST, HOLD at edges 32, 32, 33 in both views, 0 mismatches;
    with `--bias-glitch 20`, edges 53, 53, 54; `pd` at ff 70 C 1.89 V, 2.59 nA; `rtl/flow.sh`, 0 route
    violations, setup slack 149.6 ns (PD's release against the falling-edge flop's recovery), hold 0.15 ns.
    Open, for the whole macro: the bias block keeps IBIAS out in power-down, so in the wake deck BIAS_OK rises 0.72
    to 0.75 us after PD falls (cells of commit 6f31b63, all four corners), after the edge at 5.5 us. READY rises at
    22.0 us (tt, ss 0 C, ff 70 C), in simulation clock 44, one clock after the 32 reset clocks that
    sharne/record.py and benches/top.py assume (clock 43).

## Offsets under mismatch and switch conductance (F4, F6)

39. **Offsets under mismatch (F4): `benches/offset.sp`, rows comparator_offset_sigma and ota1_offset_sigma.**
    One deck a mismatch sample. The comparator with clkgen's phases and each sum node as tune_array draws it
    (Cyq's 48 units from a plate that samples the source x in phase 1 and returns to VCM in phase 2, 39 units at
    VCM, the lvt reset switch, 10 fF of wiring), so the sum nodes float when the strobe fires. Runs of one clock
    from the DC point, HOLD high there; a bisection over x from +-40.96 mV in ten runs to a bracket of 0.083 mV
    at the sum nodes; cmp_offset_mv is SUMP - SUMN read 0.5 ns before the strobe, mid-way across the last
    bracket. ota1_offset_mv: V(INP) - V(INN) of OTA1 at a DC point in cell 1's phase-2 network (stab's, with its
    bias block and the CMFB's settle point): the integrator has no offset cancellation, so this is what each
    phase 2 leaves on the top plates. Found on the way (scratch runs in build/h5/exp and build/h5/ver):
    - *A one-clock run never strobed.* With HOLD low the comparator's hold latch has two DC solutions, and the
      DC point took the held one in some runs (no strobe rise in phase 2). Fix: HOLD high at the DC point and
      released 2 ns after CLK's first rise, as the sequencer releases it.
    - *The trip depends on the last decision, and more on the tolerance.* An input 0.58 mV below zero decided 1
      after a 0 and 0 after a 1 (a sequence run at reltol 1e-5, chgtol 1e-16), so a slow ramp, as first tried,
      finds only the trip after a 0. On two samples at reltol 1e-4, chgtol 1e-15 the trips after a 0, after a 1
      and from the held state lay within 0.17 mV (0, 0.085 mV between the first two). At reltol 1e-3 and chgtol
      1e-14 a two-trip version of the deck showed up to 0.34 mV between them and put single trips up to three
      steps off the tight runs. Fix: chgtol 1e-15 (reltol 1e-3, Gear, 50 ns steps), which came within one step
      of the tight runs (samples 4 and 13 of the signoff run: -3.199 mV equal; 1.400 against 1.315 mV), and one
      decision a run from the held state. Known answer, nominal devices (`--samples 0`, build/h5/offset_nom):
      -0.043 mV and 0.000 mV, the symmetric circuits' zero within half a step (33 s of CPU).
    - *Result.* `signoff sim signoff/sharne.toml offset --corner tt_1v80_27C --samples 30 -j 2 --out
      build/h5/offset_tt` (2026-12-21): comparator sigma **1.22 mV** (mean -0.04, range -3.20 to +2.09 mV),
      met (1.5); OTA1 sigma **0.587 mV** (mean -0.13, range -1.41 to +1.38 mV), **missed** (0.5). CPU (time(1)
      around that command, two runs side by side on a shared machine): 16 min 55 s for 30 samples, 34 s a
      sample, against the aim of 30 s; each sample is the DC point and ten 400 ns runs of about 500 points.
      Open: OTA1's offset over its budget (the plan's F4 budget, k set with both offsets at 3 sigma); charge
      injection of the phase switches is not in either figure.

40. **Switch conductance (F6): `benches/switches.sp`, stretch row switch_tau_max (10 ns, every corner).** A .dc sweep
    of every kind of switch as the netlists draw it, gates at the rails, 1 mV across: least on-conductance over
    its range (plates 0 to VDD; states, top plates, sum nodes and the VCM switches VCM +- 0.45 V; the NMOS-only
    virtual-ground switches VCM +- 0.1 V, since they settle at the OTA's input; the DAC's rail switches at their
    rail), and tau with the MIM capacitance of the node it drives (unit 53.0 fF at nominal cap, 61.3 fF at high;
    Elmore sums along the banks' sign, bus and group switches; the CMFB's pair in series). At ss 1.71 V 0 C
    (`signoff sim ... switches --corner ss_1v71_0C --samples 0 --out build/h5/switches_ss_1v71_0C`), g_min in
    uS and tau in ns: u (sc1's input gate, n 1 / p 2 um, 2 units) 121, 1.0; tg2 (24 units) 265, 5.6; tg4 (Cx21)
    582, 2.5; bank 291, 9.3; sumq 1828, 1.6; sumbank 1045, 2.7; top1 (91 units) 582, 9.6; top2 (48 units) 265,
    11.1; sumrst (87 units) 265, 20.2; vg1 (W 8 um, 91 units) 238, 23.4; vg2 (W 4 um, 48 units) 96.5, 30.5;
    dacup 196, 0.63; dacdn 451, 0.27; rst (24 units) 120, 12.2; cmfb (4 units) 11.5, 21.3. Every lvt gate
    conducts across its range; the least conductance sits 0.07 to 0.12 V above VCM (the virtual-ground
    switches' at the top of their range). tau_ns_max: **30.5 ns at ss 0 C and 17.2 ns at ss 70 C, missed**;
    9.47 ns at tt and 5.87 ns at ff 70 C, met. A branch's top and bottom switches add (Elmore): cell 1 in
    phase 1 top1 + bank 18.8 ns, in phase 2 vg1 + bank 32.7 ns; cell 2 vg2 + tg2 36.1 ns (ss 0 C). The 10 ns
    line is a per-switch budget; the settle bench, with vg1 in the loop, gives 113 ns at ss 0 C against its
    150. Open: vg2, vg1, sumrst, cmfb, rst and top2 are over 10 ns at ss 0 C; about 4 s of CPU a corner.
    The row went in as a stretch row (printed, gating nothing): a switch's RC with all the capacitance it
    drives bounds its branch's settling from above, and the charge transfer itself is the settle row's.

## Repairs after the first landing's review

41. **Power-down leakage came from standard-Vt PMOS (R5).** 314.8 nA at ff 70 C 1.89 V in the CI run of 86fca69:
    the VCM divider's top switch (W 8), BIAS_OK's driver (W 2), the PD inverter, the RSTB inverters of both
    cells and the DAC pull-ups with their inverters each held VDD off with a standard-Vt device at Vgs = 0.
    Fix: those devices are pfet_01v8_hvt (the VCM buffer's header too). `signoff sim signoff/sharne.toml pd
    --corner ff_1v89_70C` then gave 4.77 nA before the buffer and 5.49 nA with it (hand runs), under the 20 nA
    stretch row.
42. **The settle figure took its final value from the phase's own end (R8).** Fix: clock 6's phase 2 is held
    for 3 us and v1 at its end is the final value; the post refuses a phase shorter than 2 us. Known-answer
    tests: a 0.2% tail of 1 us reports 1.2 us, a 0.3% tail of 300 ns reports 538 ns. ss 70 C: 127 ns (hand run
    before the VCM buffer and the wire estimates; 153.8 ns after them, note 48: over the 150 ns row, pending;
    the bench's CPU rose from 3.2 to 4.6 minutes for the longer record).
43. **The ring-down ran on PULSE phases with typical timing at every corner (R9).** Fix: clkgen drives them from
    the bench's clock. ss 70 C: cf 0.0133 % of fs, r 0.99802 (hand run, 11.9 CPU-minutes against 6.2 for the
    PULSE phases at tt: clkgen's 84 devices and its real edges).
44. **No wiring capacitance anywhere (R7).** Fix: an estimate beside each sensitive node, with its length and
    0.1 fF/um (a minimum-width met1/met2 line with its neighbours): the eight phase lines 40 fF, v1 and v2
    30 fF, the virtual grounds 6 and 4 fF, TOP1 8 fF, the sum nodes 10 fF, D/DB 20 fF (cells/resonator.spice),
    the bank buses 15 fF (tune_array), the latch outputs 3 fF (comparator), the bias lines 40 fF (bias), the
    folding and CMFB nodes 3 to 4 fF (ota), the branch plates 5 fF (sc1, sc2), VCM 0.2 pF (vcmbuf).
45. **After the repairs, the comparator's output latch lost its bit at the end of phase 2 in the simulation.**
    After the repairs, a top run at tt (all nine codes, hand run) failed every code: the decisions were right
    against the sum nodes, but DOUT held a 1 for one clock only, so the loop criterion found k_dac 0.04 to
    0.27 of k and 19 to 46 decisions against y. A rerun with the comparator's nodes saved: across P2D's fall
    (3.8 to 4.1 ns after CLK rises, where the strobe ends and the hold latch hands its keeper from one
    transmission gate to the other) ngspice took 0.36 to 0.43 ns steps, and in one of them the hold node fell
    from 1.8 to 0.07 V and reset the decided SR latch. With a breakpoint every 0.05 ns there, or every 0.15 ns
    from 0.6 ns before to 1.2 ns after P2D's fall, the hold node stays above 1.75 V and the latch holds in every
    clock (the same deck, clocks 45 to 51). The circuit was unchanged from the run of ss 70 C that passed, so
    this is the time-step artefact of the tool notes, which the changes since the last CI run (where tt passed) brought to this edge. Fix in the bench: that 0.15 ns grid
    in every clock of the record, from the corner's own timing run (P2D's fall is measured there). The run's
    own soundness check did not see it (every decision was right, and DOUT's change fell inside its window):
    the top bench now also compares DOUT with the comparator's own decision (D and DB 5 ns before the next
    rising edge) in every clock, and a code whose DOUT differs fails (tests/test_posts.py).
46. **READY one clock later in the macro with the new wake count (R14).** The bias block opens its IBIAS input in
    power-down, so BIAS_OK rises 0.72 to 0.75 us after PD's release, after the first rising edge: READY now rises
    on edge 33 after PD's release. The top bench's record starts there (sharne/record.py), and a run whose
    READY comes on another clock is refused.
47. **The running loop's fitted radius at ss with the VCM buffer.** Codes 6, 7 and 8 at ss 70 C (hand run of
    benches/top.py with the buffer, wire loads and hvt repairs, judged at the same absolute record): r 1.0028,
    1.0022 and 1.0029 (standard error 0.0008 to 0.0010), against 1.0036 to 1.0052 before the buffer; code 7 now
    passes. The ring-down at ss 70 C gives 0.998. Tried: the sampling instant of u in the fit (SAMPLE_U from
    0.50 to 0.53 clock, since the phases come 10 to 12 ns late at ss) moved r at codes 7 and 8 by under 0.001:
    not the cause. In the clean-clone CI run of commit cf8b0f7 (with the step-control fix of note 45) both ss corners
    give codes_ok 5 (codes 0, 6, 7 and 8 fail, the fitted radius 1.0017 to 1.0029; codes 1 to 5 pass inside the widened
    box at 1.0010 to 1.0022), while tt and ff 70 C give 0.9984 to 0.9995 at every code: a shift of about +0.003 at
    ss at every code. Open; the OTA's gain over the swing, 56.9 dB at ss 70 C (note 48), is the next suspect.

## The OTA's gain over its swing

48. **DC gain 57 to 66 dB at 0.4 V a side, against the plan's 72 dB.** `benches/ota_gain.sp` (row
    ota_gain_at_swing): the OTA with its bias block and the VCM buffer, outputs held at VCM +- vd/2 by DC-only
    loops, the least gain over vd = -0.8 to +0.8 V in 17 points. On the old OTA (build/h6/gain0_*): 66.2 dB (tt),
    64.5 (ss 0 C), 56.9 (ss 70 C), 66.2 (ff 70 C); 75.7 to 76.6 dB at the centre. ota_char's old part A read at
    10 kHz, above the dominant pole once the gain passes about 70 dB (73.0 against 76.3 dB at the centre, tt), and
    its 0.7 V point lost its DC point unseen (-166 dB in the log, and gain_min_db printed empty); the bench reads at 1 Hz
    (1 GH loops) and refuses a point whose DC output misses its target by 10 mV; ota_char now gives only the
    supply current in part A. Cause: at 1.26 V out (ss 70 C) the PMOS cascode had 0.16 V against its Vdsat of
    0.18 V (gds 111 uS) while its top source held 0.30 V, and the NMOS cascode at 0.455 V out had 0.18 V (Vdsat
    0.125 V) over sinks at 0.29 V. Scratch sweeps (build/h6/sw): VCP or VCN from ideal sources, at best 64.6 dB at
    ss 0 C; wider or longer cascodes, a longer pair, 40 uA cascodes, at best 66.5 dB. Fix: gain boosting, below.
    Also on the old OTA: settle 153.8 ns at ss 70 C (build/h6/settle0_ss_1v71_70C, over the 150 row already), and
    the clocked output CM 14.9 mV from VCM at tt (ota_char), 16.8 mV at ss 0 C: the top sources' 20 um fingers
    carried 92.4 uA where the bias unit's 40 um finger gives 9 x 10.1 uA, 1.5% high.
49. **Attempt 1: four boost amplifiers, no compensation; the PMOS boost loop rang.** Five-transistor boost
    amplifiers on all four cascodes (1 uA a side), FP, FN held at REFP and NP, NN at REFN from replicas of the
    bias block's cascodes, cascodes at L 0.5, fingers at the bias units' widths. Gain 94.9 (tt), 82.7 (ss 0 C),
    87.0 (ss 70 C), 96.7 dB (ff 70 C); at ss 0 C G5 sat only 0.08 V above the boost pair's tail (90.8 dB with
    M5's body on its source). Stab at ss 70 C: OTA 2's loop gain rose again to +4.5 dB at 63 MHz (pm_dm -45.9
    deg); settle at ss 70 C never settled (oscillation). Cause: the PMOS boost loop's unity gain (30 uS on about
    0.1 pF of gate) sat at its second poles (the mirror, FP). Fix: a dominant pole at G5, G6.
50. **Attempt 2: 2 uA a side, 0.2 pF at G5, G6; settling too slow.** Gain 96.5, 92.0, 90.3, 96.9 dB; pm_dm 73.7,
    75.9, 76.1, 71.9 deg, no peaking; settle 158.0 ns at ss 70 C, a clean exponential of tau 19 ns, as before the
    boost; 196.8 uA. Cause: the pair's gm (40 uA a side) sets the settling, and the boost took the current left.
    Fix: a different split of the core's current.
51. **Attempt 3, kept: pair 60 uA a side, cascodes 30 uA, top sources 90 uA; PMOS boost 1 uA a side with 0.3 pF.**
    On the way (scratch, ss 70 C): tail 100 uA, top 90: 138 ns, 196 uA; top 80: 138.6 ns, 176.6 uA; a pair of W
    300: 138.4 ns, no better; tail 120 with 2 uA a side in the PMOS boost and 0.2 pF: 126 ns but pm_dm 59.7 deg at
    ff (OTA 2, the boost's doublet under its 47 MHz crossover), 0.4 pF 66.0 deg; 1 uA a side with 0.3 pF: 66.3
    deg and 192 uA, kept. Figures (`signoff sim signoff/sharne.toml BENCH --corner C --samples 0`, build/h6/a1_*):
    gain_min_db 98.9 (tt), 95.3 (ss 0 C), 94.0 (ss 70 C), 99.4 (ff 70 C); pm_dm_deg 67.5, 69.9, 70.4, 65.4;
    pm_cm_deg 95.9, 99.1, 98.2, 94.5; pm_vcm_deg 81.9 to 83.2; settle_ns 91.2 (tt), 122.6 (ss 70 C). ota_char at
    tt (build/h6/char1_tt): 192.3 uA at the VDD pin (184.9 before), output CM 2.8 mV from VCM, part B's step 46 ns
    (65 before), phase-1 recovery 104 ns (178). Scratch copies of ota_char at the other corners (DC start instead of
    uic, whose first step fails at ss 0 C on the old OTA too; the deck's lvt gate in one finger, as its 2 um
    fingers at L 0.15 take a model bin with negative Pclm at ff): 191.9 to 192.6 uA, output CM 6.1 mV (ss 0 C),
    5.5 (ss 70 C), 0.3 (ff 70 C). OTA1 offset, scratch estimate with the offset bench's OTA network (30 fixed
    seeds at tt, build/h6/offx.py, not the bench): sigma 0.47 mV against 0.57 mV for the old OTA in the same deck.
    The bias block is unchanged. 8 uA of the 200 uA budget is left; the macro's active current rises by
    about 15 uA (two OTAs). The whole-macro runs of note 52 followed.
52. **The gain-boosted OTA in the macro: the slow corners' fitted radius came back under the box.** Hand runs
    of `python3 benches/top.py` on the arrays' schematic (frozen clone of the branch that carried the OTA,
    2026-12-22): ss 70 C codes_ok 9 (r 0.99894 to 1.00155 over the nine codes, against 1.0017 to 1.0029
    with the old OTA at codes 0, 6, 7 and 8; 113.6 CPU-minutes for the nine codes), tt codes 0 to 5 all
    right (r 0.99943 to 1.00040). So the low gain at swing (57 dB at ss 70 C) was what pushed the running
    loop's radius up at ss (note 47). With the extracted array (`signoff sim signoff/sharne.toml top`, tt and
    ss 0 C): codes_ok 9 at both, r 0.99899 to 1.00048 (tt) and 0.99945 to 1.00308 (ss 0 C), every decision
    right above 1 mV; but the input and DAC coefficients fitted at 0.950 to 0.963 of k (note 57). Offset
    bench (30 samples, `signoff sim ... offset --samples 30`): OTA1 sigma 0.463 mV (met, limit 0.5; was 0.587),
    comparator 1.216 mV. Settle (`signoff sim ... settle`, arrays' schematic): 121.2 ns at ss 0 C and 83.6 ns
    at ff 70 C (122.6 ss 70 C and 91.2 tt, note 51): the 150 ns row is met at every corner. Ring-down at tt
    on the extracted array: cf 0.0038% of fs, r 0.99979 (0.0032% and 0.99996 on the schematic).

## The drawn tuning array

53. **The tuning array drawn in Magic (`layout/tune_array.tcl`, `make layout`).** One flat cell, 227.7 x 375.3 um
    (85,471 um2, `signoff run signoff/tune_array.toml`). Capacitors: 18 columns x 31 rows of 5 x 5 um cap_mim_m3_1
    units at 11.4 x 6.5 um pitch; the outer ring and 68 inner places are dummies with both plates on VSS. Each
    column carries one top-plate net on a metal4 strap over its units; the families' columns are interleaved
    about the centre (column centroids against 8.5: TOP1P 8.67, TOP1N 8.33, SUMP 9, SUMN 8, VGP 9, VGN 8), and
    within a column Cr1, Cx21 and the bank groups (or Cyq and the y bank's groups) are spread along it, P and N
    columns at mirrored places holding mirrored patterns. The two Cf1 columns (bottom plates V1P and V1N) have
    a dummy column on each side, so no top-plate column of TOP1 or of the sum sits beside v1. Every unit has the
    same bottom-plate stub over eight metal2 tracks in its channel (Cf1, Cr1 and Cx21 identical), one via2
    choosing the track; the track next to the strap is VSS and a VSS metal4 sheet covers each channel. The
    switches sit in a band below the array, one n and one p device a gate at the schematic's sizes (132
    MOSFETs, as drawn in the schematic); the top plates reach their metal4 buses above the array with VSS
    lines between the buses; each row of the band carries only the gate buses its own devices use, each as
    long as they need, spread between the rails, with a tuning or sign line between any two clock phases
    (note 57). Results (`signoff run signoff/tune_array.toml`): DRC clean (the kit's KLayout deck and Magic's
    full rules), LVS matched (528 devices, 25 ports), capacitance-only extraction 7,463 fF of wiring (10,950
    before the buses were trimmed); array_coupling (V1P/N, V2P/N onto TOP1P/N and SUMP/N, every bottom plate at AC ground) a few
    1e-6 fF at every corner against the 2 fF aim: no aggressor comes within Magic's 8 um coupling halo of a
    victim; the bank and bus nets put under 1.2 fF in all onto any victim (largest G4P to SUMP, 0.48 fF).
    Top nodes at tt (the bench's totals, extracted against schematic): TOP1P 4969.6 against 4614.9 fF (+7.7%),
    SUMP 5009.8 against 4617.9 fF (+8.5%): about 2.55 fF a unit from its top plate to its own bottom plate,
    the same for every unit, plus 129 fF (TOP1P) and 155 fF (SUMP) to VSS. The uneven part moves Cr1/Cf1 by
    -0.022%, Cx21/Cf1 by -0.018% and the y bank against Cyq by +0.03%. The ntf bench on the extraction: 2.000000
    and 1.9997, as on the schematic. The array's eight bank-bus wire estimates are gone from its schematic (LVS
    refuses ideal elements, and the extraction now carries the buses); every bench of the macro simulates the
    extracted array (signoff/sharne.toml, the array's layout key).
54. **Layout attempts.** (a) The first cut split each wide switch into parallel slices, 236 MOSFETs against the
    schematic's 132: the whole-macro runs would have paid for the extra devices; fix: one device a gate,
    spanning one to four slices. (b) With the tracks beside the straps bare, Cr1/Cf1 came out +0.11% (each
    unit's bottom-plate track coupled to the neighbouring column's strap by a different amount); fix: the
    track next to each strap is VSS and a VSS metal4 sheet covers every channel, which gave -0.022%. (c) SUMP to
    SUMN coupled 23 fF along their top buses; fix: VSS lines between the buses, 5.4 fF. (d) DRC: via
    enclosures, 0.27 um from diffusion to tap, and the p gate's contact 0.235 um from p diffusion. (e) LVS
    failed only on the schematic's eight wire-estimate capacitors; fix: removed, note 53.
55. **Planted layout fault (`tests/faults/layout_unit_off.patch`).** The script leaves the lowest group-1 unit of
    column 1 (2|a| bank, side P) off its bus: the extraction's group 1 holds 9 units, and the ntf bench reads
    max_gain 2.035088 against its limit of 2 (signoff sim ntf on a patched copy after `make netlists layout`).
    The fault's build is `make netlists layout`; its row is spec:ntf_gain, a bench of seconds.
56. **The ring-down cost 2.5 times more with the new OTA and the extracted array; its record is now 25 clocks a
    code, with KLU.** `signoff sim ... ringdown` at tt (extracted array, gain-boosted OTA): 29.5 CPU-minutes
    (54,444 points), against 20.0 on the array's schematic (47,528 points) and 11.9 for the old OTA at ss 70 C
    (note 43). Scratch runs of code 0 alone (45 clocks, /work/runs/rd): 213 s, old OTA 156 s, Gear 364 s,
    KLU 126 s with the same fit to 1e-10. The ring-down is fitted far inside its rows (cf 0.004% of fs against
    0.1, r 0.9998 against 0.995): refitting that tt record over the first 15, 20, 25 or 30 ring-down clocks
    moved r by under 1e-5 and the centre by under 1e-4 % of fs at every code. First fix: 4 reset, 1 kick and
    20 ring-down clocks a code, and KLU in the ring-down, wake and active decks (the top bench had it). In the
    clean-clone run of 2c58c55 (ten mismatch samples at tt on that record) a refit of each sample over its
    first 10 ring-down clocks moved r by at most 4e-5 and the centre by at most 1e-3 % of fs against the fit
    of 20 (r 0.9997 to 1.0000, cf at most 0.0117 % of fs, against the rows' 0.995 and 0.1 %); the samples took
    about 10 minutes each and held the macro's benches back at the start of the run. Fix: 10 ring-down clocks,
    15 clocks a code (67.5 us in all). `signoff sim signoff/sharne.toml ringdown --corner tt_1v80_27C --samples 0`
    on it (extracted array): cf 0.00405 % of fs, r 0.99975 (0.0038 and 0.99979 with 25 clocks a code).
57. **The extracted array's own unit fringe moved k by 5%, and the extraction costs the top bench 32% more CPU.**
    On the extracted array the top bench fitted the input and DAC coefficients at 0.950 to 0.963 of k (tt and
    ss 0 C; 0.9987 to 1.0024 on the schematic): every array unit carries 2.55 fF from its top plate to its own
    bottom plate beside the model's area capacitance (note 53), so Cf1 grew by 4.8% while Cin and Cdac, still
    schematic units in sc1, did not; code 8 at tt sat at 0.9504, at the edge of the 5% criterion. Fix: each
    group of units in sc1 and sc2 carries the same fringe as an estimate (2 units 5.1 fF, 24 units 61.2 fF)
    until those cells are drawn with the same unit. CPU: 50 clocks of code 4 at tt (scratch, /work/runs/cost)
    took 175 s on the array's schematic, 232 s on its extraction, and 210 s with the extraction's 1,059
    couplings under 1 fF left out (of 1,412): the array's wiring itself costs the time steps, and the largest
    couplings were between its own logic lines (T0 to T0B 282 fF, SAP to SAN 284 fF, P1D to P2D 138 fF along
    the switch band's metal2 buses, 13 n and 13 p buses at 0.5 um pitch through every row, the band's whole
    width, and the left-edge feeds at 0.7 um): a phase edge also kicked the other phases through them. Fix:
    each row carries only the buses its devices use, as long as they need, spread between the rails (gaps
    0.57 to 1.1 um), a tuning or sign line between any two phases, the feeds 1.0 um apart in phase-separated
    order. Logic-to-logic coupling 3,567 fF to 433 fF (between different phases 577 to 7.7 fF); TOP1P, SUMP and
    the coupling row unchanged; DRC and LVS clean (`signoff run signoff/tune_array.toml`). The same 50 clocks
    on an idle machine, side by side: 160.6 s on the schematic, 199.1 s on the first drawing's extraction
    (+24%), 187.2 s on the trimmed one (+17%).
58. **The wake's post refused VCM at ss 70 C while the idling loop swung.** In the clean-clone run of 2c58c55 the
    wake at ss 70 C (code 0, no input) gave no figure: "vcm is not settled: its clock means move 0.004515 over
    clocks 35..50 after READY". VCM's clock means sat at 852.2 mV +- 0.15 mV except clocks 39 to 45 after
    READY, where the loop's states swung at the notch (v1 to +678 mV, DOUT low for six clocks) and the plates
    pumped VCM by up to 30 mV inside a clock (clock means 849.8 to 854.3 mV). That is not a moving final value,
    which is what the spread test was there to refuse (R10). Fix (benches/wake_post.py): the settled value is
    the median of the 16 clock means, and the run is refused when the medians of the window's first and last
    four clocks differ by more than the limit scaled to their 12 clocks' distance (a steady drift trips it at
    the slope the spread test had). Tests: a 30 mV burst of six clocks inside the window, in both signs, leaves
    every figure as without it; a drift of 0.16 mV a us is refused in both signs; the earlier drifting-probe
    and missing-record tests still refuse. The post run again on that CI run's records (by hand): ss 70 C
    cm_error_mv 3.015, bias_error_pct 0.144, vcm_error_mv 1.225; tt 1.459, 0.138, 1.238; ss 0 C 3.261, 0.126,
    1.072; ff 70 C 0.933, 0.020, 0.186 (the other corners moved by at most 0.07 mV and 0.008% from the mean's
    figures): every row met.
59. **The crossings (`make crossings`, docs/crossings.md).** At commit 7ace32c on 8 cores (27 minutes of wall,
    181 CPU-minutes): stab, settle, ringdown and pd at the nine crossings beyond CI's corners (ss 0 C at 1.89 V;
    ff 70 C at 1.71 V; ff 0 C at 1.89 V; sf and fs at 0 C and 70 C, 1.71 V; ss with res and cap low, ff with res
    and cap high), the tuning array extracted: 36 runs, every row met. Worst: pm_dm 64.3 deg (ss, res and cap
    low), pm_cm 94.8 deg (ff 0 C), pm_vcm 81.7 deg (ff 70 C 1.71 V), settle 127.4 ns (fs 70 C), ring-down cf
    0.0084 % of fs (fs 0 C) and r 0.99945 (sf 0 C), power-down 6.83 nA (ff 0 C 1.89 V). The first attempt gave the
    ring-down no verdict: its locked rows are mismatch rows at the signed-off corners, which a run at a crossing
    does not judge, so crossings/crossings.toml now judges the same figures against the same limits there.
60. **The wake's cases at the other corners (`make wake-cases`).** At commit 7ace32c (started 05:36 UTC, three
    corners side by side), the cases sleep, late and absent with the mended post (note 58), all rows met:
    ss 0 C cm 3.193 mV, bias 0.114%, VCM 0.968 mV, no DOUT or READY while asleep, READY on its count after each
    sleep, late IBIAS 2.567% (READY at edge 44), no READY without IBIAS; ss 70 C cm 2.985 mV, bias 0.139%, VCM
    1.184 mV, the same zeros, late IBIAS 2.796% (edge 43). ff 70 C had not finished its sleep case at 26 minutes
    when this was written: not recorded.
