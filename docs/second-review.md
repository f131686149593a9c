# Design review: second reading of the plan

Cases found by reading the plan and the specification, after the first review (F1 to F9, in the review
table of docs/review.md). Each entry says what was wrong in the plan, in this project's words, and what now
covers it. Only cases that held for the plan are entered.

## SNDR judged at one tone phase

The plan defined the SNDR figure as the worst of nine codes but left the tone phase to the model bench. The
ideal loop alone moves 3 dB with the phase at code 8 (56.5 against 53.5 dB), more than the 1.5 dB margin over
the 52 dB row, and the user's excitation has no fixed phase against the loop. Rule for the model bench:
`sndr_min_db` is the worst over the nine codes and at least four stated tone phases (0, pi/2, pi, 3 pi/2),
each run from reset. The model is not built yet: the rule stands in model/README.md and the row in
signoff/pending.

## The model carried one mismatch sample, not the spread

k was set with the comparator and OTA offsets at 3 sigma, but the model would take "the offsets of a
fixed-seed mismatch run" without saying which statistic. One sample can sit near zero and pass a part whose
3-sigma offset clips the states. Rule for the model: comparator and OTA1 offsets at three times the sigma
measured in the mismatch run, with the signs that add, and the worst SNDR reported. Not built yet: the rule
stands in model/README.md, the row in signoff/pending.

## Cx21 outside the matched array

The pole radius squared is (Cx21/Cf1)(Cx12/Cf2) less leakage, and Cf1 was to be drawn and extracted while Cx21
stayed in sc1 as a schematic. Fixed: Cx21 is in the tuning array, 24 of the same 5 x 5 um units as Cf1
(cells/tune_array, vectored instance CX21P[23:0] and its N twin); the common-centroid drawing of the array, with the same plate routing for Cx21 and
Cf1, is still to be made (signoff/pending: tune_array-layout).

## Power-down current measured with IBIAS in one state only

The chip may leave IBIAS on or turn it off in power-down; a bench with IBIAS off passes even if PD leaves the
input diode and mirror legs conducting. Fixed: the pd bench runs four copies of the macro, clock stopped high
and low, each with the chip's reference (a PMOS mirror from the supply) on and off, counts the IBIAS pin's
current with the supply's, and prints the largest. The bias block opens the IBIAS input's path and pulls every
mirror gate off while PD is high.
