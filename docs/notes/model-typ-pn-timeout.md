# model: the typ run's phase-noise part outlasts the bench's 45 minutes with the third coarse bank

**Seen.** In the clean-clone CI run of 0ecd37b (2026-12-22, started 15:51 UTC) bench
`model` at typ started at 16:09:55 and was ended by signoff's 45-minute limit
(`minutes = 45`, signoff/shrewdclock.toml) before it printed a figure: its run folder's
command.log stops after the DCO code search. Its phase-noise part (benches/pn.py: the bias
cycle, the tank kicks, then `.noise` at 32 bias points, each a DC deck that holds every
node of the dco cell through a 1 MH inductor) ran from 16:16 to 16:48; the common-mode
kicks had started when the limit came. In the clean-clone CI run of 2711231 the whole typ
run took 16.6 minutes. Slow and fast (no phase-noise part) took 8.7 and 11.0 minutes, and
bench `dco_pn` at slow 20.5 minutes, all within their limits.

**Cause, as far as it is known.** Every DC solution of the typ `.noise` deck now needs
ngspice's dynamic gmin stepping (640 "gmin stepping completed" notes in that run's
noise.log, two for each analysis; the slow `dco_pn` run's noise.log has none). One
analysis's operating point, cut from that deck and run alone (by hand, 2026-12-22), took
2.8 s with gmin stepping; `.options itl1=1000` did not remove it (15 s). With the holds of
the coarse bank's 40 nodes taken out of that deck (their nodes then solved freely) it
still needed gmin stepping (3.7 s), so the bank's held nodes are not the cause by
themselves; whether the typ deck of the code-line-biased cell needed gmin stepping too
was not checked (that run's folder is not on this machine), and which node the direct
Newton solve trips on is not found yet. The deck holds the nodes of the extracted cell
with the third attempt's coarse bank (35 MOS, 34 rppd in the bank against 6 MOS and 12
rppd before, docs/notes/dco-coarse-hop-kick.md). pn.py also still takes its
bias cycle after 260 DCO cycles from `uic`, when the bank's VB has not settled
(docs/notes/dco-vb-start.md).

**Fix.** Not made in this session (it ended before a rerun could show one). Next: find
the node (ngspice's op on that deck with `.options` printing the non-converged node),
hold or `.nodeset` it, wait 600 cycles in pn.py as the other benches do, and time bench
`model` at typ alone before the clean-clone CI run.
