# Loop: behavioural first, then transistors

The loop was closed first on the behavioural view of every block (analog/behav/),
then on transistors. What each run showed:

| run | blocks in transistors | result |
|---|---|---|
| `python3 benches/loop.py --behav bias_cgm,dco,div2_ms,c2c,spine_gate,tspc_div2,retime,bbpd --cycles 450`, first divider chain (held Q = 0,0,1,1 with a flop) | none (only the chain's clock inverter and gate, which then sat in the level above) | locked at cycle 207, held through the 15 ps step (longest run 46); 332 s |
| the same with the 55-device chain's views (latch retiming, pulsed holds) | none | no lock: the views' edges move in whole 5 ps time steps (adc_bridge), so the detector sees a 5 ps dead zone and the loop rings at +-20 ps with runs over the lock window's limit; a limit of the behavioural view, not of the design |
| `python3 benches/loop.py --corner typ` (every block in transistors, 380 cycles) | all | no lock: the DCO ran about 10 MHz low after a preload measured without div2_ms's load (docs/notes/loop-preload-load.md); no power figure (an unlocked run with the spine gated off: design review L5); 615,441 points, 5,912 s |

The swaps one block at a time (bias; then the clock path; then the divider chain; then
the detector; then the DCO) were started with the DCO behavioural and stopped
unfinished to give their cores to the all-transistor run; they are on the pending
list (`swap_record`). What the swaps that did run changed is in the notes of each
failure: docs/notes/loop-operating-point.md (the transistor chain has no operating
point), loop-xspice-trtol.md (the transistor DCO with XSPICE present tripled the
time points), loop-behavioural-case-folding.md.
