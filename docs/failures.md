# Design failures met, with cause and fix

Each entry names the block, what failed, its cause and the fix, and the run that showed it. Newest
last. Figures are from the runs named.

## Bench-only behavioural loop

1. **Behavioural output buffer read a node named `{vdd}`** (stand-alone deck of the behavioural
   blocks, tt, 2026-12-20). The transient aborted at its first point with "singular matrix: check
   node {vdd}". Cause: the deck's top supply node was named `vdd`, the same as the corner parameter
   `vdd`; ngspice's parameter expansion rewrote `v(vsup)` of one B-source, mapped to that node, into
   `v({vdd})`. Fix: no net is named after a parameter; the loop decks name supplies `vdco`, `vtdc`,
   `vdiv`, `vret`, `vbuf`, and the behavioural models call their supply port `vsup`.
2. **XSPICE delays below 1 ps were refused** (same deck). `adc_bridge` and `d_dff` take delays of at
   least 1 ps; 0.1 ps was rejected with a warning and replaced. Fix: 1 ps in every bench-only model.
