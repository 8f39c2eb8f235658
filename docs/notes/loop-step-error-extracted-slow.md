# loop: model_agreement at slow, 34.2 % with the extracted DCO

**Failure.** In the clean-clone CI run of 0a298cd (2026-12-21, the first with the drawn
DCO's extraction in every bench), bench `loop` at slow locked (cycle 193) and held, but
`step_error_pct` was 34.2 % against the row's 20 % (typ 9.8 %, fast 5.4 %). On the
schematic the same row was 3.5 % at slow and 14.2 % at fast (clean-clone CI run of
106bb35). The run's probe measured kfine 0.969 MHz, kp_acq 368 kHz, kp_trk 101.5 kHz at
code 42 (the schematic: 1.083 MHz at code 43).

**What the run shows** (its lock_slow.png): before the step both phase errors sit flat
within 3 ps; after the 15 ps step both climb back in steps of ~2 ps (one fine unit is
1.9 ps a reference cycle at 0.97 MHz), the model about 8 cycles ahead, and the largest
gap of the 8-cycle means is 5.1 ps. The model locked 92 cycles before the transistor loop
(its step at cycle 138 against 202): the two responses start from different integrator
and delta-sigma states.

**Cause (shown on the model, from the run's own loop.raw and probe.json; no new
transistor run).** The comparison's own spread. The same fitted model with its step
moved by -16 to +46 cycles in steps of 2 about the bench's placement gives, against the
same transistor response, 4.0 to 44.2 % at slow; the bench's placement gave 34.2 %
(/work/scratch/se, 2026-12-21). At slow the model locks at fine 19 with the integrator's
fraction at 0.024 unit, so the delta-sigma's pattern, and with it the slow wander of the
locked phase, repeats only every few tens of cycles, and where the step falls in it
decides how soon the recovery reaches the next fine unit (1.9 ps a cycle each). At typ
the same sweep gives 3.5 to 11.4 % (bench 9.8), at fast 3.8 to 15.1 % (bench 5.4); on the
schematic's run (106bb35) 3.3 to 17.0 % at slow and 5.9 to 16.5 % at fast. The eight
8-cycle means after the step, transistor against model at slow (ps): -16.2/-14.0,
-14.6/-12.6, -13.1/-10.2, -10.8/-7.0, -7.7/-3.2, -4.2/+0.9, -0.1/+3.4, +2.6/+5.4: the same
shape, the model about 8 cycles ahead.

**Tried on the model (not built).** Placing the model's step where the model's own
phase error over the 32 cycles before it best matches the run's (both less their means),
over 64 placements: the matches differ little (0.66 to 0.8 ps rms at every corner, on
this run and on the schematic's of 106bb35), so the best one is close to a random pick
(at slow 15.3 %, the next four 9.0 to 19.1 %). The phase error alone does not tell the
state apart.

**Fix (not built; the next attempt).** Like for like (R11) in the loop's state as well as
in its gear: the logic in the loop deck (tb/loop_cosim.v's harness) prints its
integrator and delta-sigma accumulator at the step, and the model's step response starts
from those values and the run's phase error at that cycle, instead of from its own lock
a fixed count of cycles earlier; failing that, the deck saves the fine lines F0..F31 and
the model's step is put where its fine-code history over the 32 cycles before matches the
run's. The row's limit and the response window stay as they are.

**State.** `model_agreement` is on signoff/pending with this figure (attempt 1 with the
extracted DCO).

**Afterwards.** The fix above was built as attempt 2: docs/notes/loop-step-from-logic-state.md.
