# Logic timing: the window's mean a cycle later was not adopted

**Tried.** gear_window publishing a window's mean and verdict on the edge after the
window's last, from its registered sum (the shift and the clip in a cycle of their
own), and model/loop.py's window the same (2026-12-23, attempt 2 of issue 20 part A).
Quick timing at 6.8 ns (slow, no wires): worst -0.39 -> -0.01 ns; the model and the
logic equal at every edge of the cocotb cases.

**Failure.** cocotb `test_hop.test_learned_hop_against_model/step_error=-0.3` failed on
its accuracy bar: the second hop's learned step 8.125 units against the DCO's 8.400,
0.275 units off against design.LEARNED_MAX_UNITS = 0.25.

**Cause.** The shift, and with it the learned step's measurement, comes a cycle later
than the window it averages; with the DCO's step 30 % below HOP_STEP that cycle's
integral moves the measured step by about 0.1 unit.

**Not adopted.** The mean stays published on the window's last edge (5c11c11's
gear_window); the change is kept in no commit.
