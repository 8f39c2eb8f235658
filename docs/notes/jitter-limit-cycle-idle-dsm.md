# Jitter: the linearised loop misses the undithered limit cycle

**Seen.** Bench `model` at typ (`python3 benches/model.py --corner typ --dir
build/runs/jitter_model_typ2`, 2026-12-21): model/noise.py, the loop linearised with
K_bb = sqrt(2/pi) / sigma_t, gives jitter_rms_ps = 0.621 (sigma_t 0.925 ps). The bench's
time-domain check draws the same measured sources into model/loop.py's loop (its
Logic: the sign detector, the filter, the first-order delta-sigma) locked in tracking
at eight lock frequencies across one fine unit, 2^17 cycles each: 0.558 to 0.660 ps at
the fractions 1/8 to 7/8 of a unit (sigma_t 0.919 to 0.947 ps), but 1.016 ps at the
fraction 0 (sigma_t 1.171 ps): jitter_td_ps = 1.016, 64 % above the linearised figure.
(The bench's first run, build/runs/jitter_model_typ, gave 0.621 and 1.018 ps.)

**Cause.** At a lock frequency on a whole fine unit the integrator's fraction stays
near 0 and the delta-sigma nearly idles, so nothing dithers the bang-bang loop and it
settles into its own limit cycle: in that case, rerun by hand on the first run's
measured.json with the bench's seed, 0.71 ps of the 1.02 lies between 2 and
4 MHz (the largest bins at 3.3 to 3.7 MHz, -93 to -95 dBc/Hz at 4 GHz; the linearised
loop's closed-loop peak is at ~2 MHz, 4.8 dB), and 0.15 ps between 10 and 100 kHz
against 0.03 linearised (the integrator hunting about the unit). The linearisation
takes the detector's residue as white noise of (pi/2 - 1) sigma_t^2, which holds while
the loop's input is noise-like; an undithered limit cycle is a tone. At the other
fractions the delta-sigma's own pattern dithers the loop, and the time-domain
figures lie within -10 % and +6 % of the linearised one (the delta-sigma's error
then sits near its tone at f_ref/2 rather than spread white, 0.27 against 0.29 ps
between 32 and 62.5 MHz at the fraction 4/8).

**Fix.** None needed for the row: both figures are well inside 3 ps. The bench prints
the row's figure from the linearised model as the issue asks (jitter_rms_ps) and the
time-domain check's worst beside it (jitter_td_ps, sigma_t_td_ps), so that the worst
lock frequency is never hidden; the datasheet gives both. A loop that must not
limit-cycle at any lock frequency would dither the delta-sigma (a second-order
modulator, or an LSB of noise on the fraction): not done.
