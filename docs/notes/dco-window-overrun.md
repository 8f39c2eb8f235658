# dco bench: a window's cycles ran past the next switch below 3.64 GHz

**Seen.** `signoff sim signoff/shrewdclock.toml dco --corner slow` (2026-12-20, coil
scale 1.03) printed f_low_ghz = 3.52116, while the same run's wave at code 0, fine 0,
fitted over 10-cycle spans from cycle 40 on, settles at 3.520690 GHz: 0.47 MHz (133 ppm)
low. Between two runs whose only difference was the start, f_low_ghz moved by 0.1 MHz.

**Cause.** The bench sized each segment in nominal periods, (settle + meas + 2) x
250 ps, and counted its window as `meas` real cycles from the settle time. Below
4 x 20 / 22 = 3.64 GHz, 20 real cycles outlast 22 nominal ones, so the window's last
crossing fell after the next segment's control edge: at code 0 at slow it ended 374 ps
into the switch to fine 32 (the window check added below finds this in the old run's
wave). Every code under 3.64 GHz was measured so: at slow the lowest dozen codes;
none at typ or fast, whose code 0 is above it. It was there before the coil scale;
the scale took slow's code 0 from 3.57 to 3.52 GHz.

**Fix.** A segment now lasts settle x 250 ps + (meas + 2) x 303 ps, the period at
3.3 GHz, below code 0 at every corner; and a window that ends after its segment stops
the bench with the reason, where it used to measure on.
