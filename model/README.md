# The model (not built yet)

The Python model of errors and noise is the plan's third step and is not in the project yet; its rows
(`model.sndr_min_db`, `agree.state_rms_error_pct_fs`) stand in `signoff/pending`. When it is built, it follows
the loop equations of `sharne/loop.py` with the resonator's poles from its own ring-down at the corner (F5),
OTA gain against swing, incomplete settling, the drawn and mismatched ratios, clipping at the measured swing,
and seeded noise sized from .noise of every branch and the OTAs (an estimate, labelled so; F1), and these rules
from the reviews of the plan:

- `sndr_min_db` is the worst over the nine codes and at least four stated tone phases (0, pi/2, pi, 3 pi/2),
  each run from reset.
- The comparator's and OTA1's offsets enter at three times the sigma measured in the fixed-seed mismatch run,
  with the signs that add (all four sign pairs run), and the worst SNDR is reported (F4).
- The comparator is held through the first phase 2 after reset, as in the circuit (F8): `sharne.loop.run` does so.
