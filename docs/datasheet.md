# Lomvar per-tile clock IP: datasheet (draft)

A draft. It holds, for now, the margins of every row of the specification at both wire loads; the
ports and their timing, the register map, the start-up and ratio-change sequences, the power by
block, the jitter by source, the monitor's characterization and the plots come with the datasheet's
own issue (open, `datasheet` in `signoff/pending`). Until then the ports and the register map are in
`rtl/README.md`, the results and the runs that made them in `README.md`.

## Margins at wires = 1 and wires = 2

Every local net carries the specification's wire load (wires = 1) or twice it (wires = 2, the
specification's doubled-wire rerun, `signoff run signoff/lomvar.toml -D wires=2`). The margin is the
distance to the limit on the passing side, in the row's unit; a negative margin is a miss; '-' is a
figure the run did not give (the reasons are in `README.md` and `signoff/pending`).

<!-- margins:begin -->
<!-- margins:end -->
