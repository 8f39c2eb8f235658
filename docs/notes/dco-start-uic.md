# dco bench: the operating point needed gmin stepping at the fast corner

**Seen.** `signoff sim signoff/shrewdclock.toml dco --corner fast` (2026-12-20, with the
coil scale 0.97): every one of the bench's four decks (`sweep_lo`, `sweep_hi`, `ends`,
`steps`) logged "Starting dynamic gmin stepping" before its transient. The rows were
met, but each run's start was ngspice's fallback: Newton from its default guess did not
reach the operating point. An operating point alone of the same deck did the same. At
slow the sweeps' operating points converged without it.

**Cause.** The deck solved the DC operating point and then kicked the tank (200 uA for
50 ps into OUTP). That point is the oscillator's unstable equilibrium, with the
current-reuse core biased only by itself; at ff and -40 C the solver found it only by
stepping gmin. A run whose start depends on the solver's fallback at one corner can
fail at another, or after a small change of the cell.

**Fix.** The bench solves no operating point: `tran ... uic`, every node from 0 V, the
supply and the controls at their values from t = 0, and the same kick, which now
unbalances a tank that is charging up. The first window of each deck waits 40 more
cycles (104 in all) for the bias and the bank's rppd-biased nodes. A first try stated
the tank at vdd/2 +- 0.1 V with `.ic`; the run's first point was OUTP 0.636 V, OUTN
0.718 V at fast, not the stated voltages: with `uic`, `.ic` acts only through
capacitors, computed with unlisted nodes at 0 V, and the fixed tank `cap_cmim`'s inner
node is unlisted (docs/notes/divider-uic-start.md). So the deck states no `.ic`. Code 0,
fine 0 at fast, one short deck: 3.794586 GHz from this start, 3.79459 GHz from the
operating point; at slow the window, repeated after a switch to fine 32 and back, gives
3.517337 and 3.517336 GHz: settled.
