# loop: model_agreement at slow, 34.2 % with the extracted DCO

**Failure.** In the clean-clone CI run of 0a298cd (2026-12-21, the first with the drawn
DCO's extraction in every bench), bench `loop` at slow locked (cycle 193) and held, but
`step_error_pct` was 34.2 % against the row's 20 % (typ 9.8 %, fast 5.4 %). On the
schematic the same row was 3.5 % at slow and 14.2 % at fast (clean-clone CI run of
106bb35). The run's probe measured kfine 0.969 MHz, kp_acq 368 kHz, kp_trk 101.5 kHz at
code 42 (the schematic: 1.083 MHz at code 43).

**What the run shows** (its lock_slow.png): before the step both phase errors sit flat
within 3 ps; after the 15 ps step the model climbs back in about 30 cycles, the
transistor loop in about 60, in steps of ~2 ps (one fine unit is 1.9 ps a reference
cycle at 0.97 MHz), and the largest gap of the 8-cycle means is 5.1 ps. The model locked
92 cycles before the transistor loop (its step at cycle 138 against 202): the two
responses start from different integrator and delta-sigma states.

**Cause.** Not found yet. Candidates, to be told apart on the model before the next
transistor run: (1) the comparison's own spread: the step response of a bang-bang loop
whose fine code dithers depends on the integrator's fraction and the delta-sigma's
state at the step, which the model and the run do not share; the model run with its
step at each of the 32 cycles after its lock gives that spread; (2) the fine step at
the code where the run locked differs from the probe's (15 to 16): the extracted
varactors' step at the locked fine code.

**State.** `model_agreement` is on signoff/pending with this figure (attempt 1 with the
extracted DCO).
