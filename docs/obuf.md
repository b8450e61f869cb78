# OBUF: the output buffer

`spice/obuf.sp`, a leaf; ports `in out vdd vss`. It takes the ring node `ph0` and drives the 20 fF
clock load.

## Structure and sizes

Four RVT inverters (non-inverting overall), p/n fins: 2/2, 6/7, 18/18, 54/54.

- Stage 1 is fixed by the plan at nfin 2/2: the DCO loads its other ring nodes with equal dummies,
  so the ring stays symmetric.
- Gate capacitance is about 0.055 fF a fin at tt (Miller included, measured), so 20 fF is about
  360 fin-loads: an effort of about 90 from stage 1's 4 fins, about 3 a stage over four stages.
  Every internal edge stays near 10 ps and the output edge is sharp (8 ps 20-80 % at tt).
- pmos and nmos are about equal per fin on this kit, so stages are p = n, but for stage 2: the
  fixed first stage switches a little below vdd/2 on a 35 ps input edge, which made the output's
  high phase about 1 ps long (50.5 % at 5 GHz with 6/6). One more nmos fin in stage 2 brings the
  duty back to 50.0 % (a fixed size; no trim at run time).
- The later stages are large, so the duty spread under mismatch comes almost all from the fixed
  first stage (2 fins: 14 mV sigma a device).

## Figures

Bench: `benches/obuf_check.py`, a signoff command bench: an ideal 50 % clock with 35 ps edges (rail
to rail), 20 fF x cscale on `out`; duty at vdd/2 over the last 8 periods; nominal devices, then 20
mismatch samples (mm = 1, seeds 1..20) at each frequency. Run with
`signoff sim signoff/lomvar.toml obuf --corner CORNER` (`command = "python3 benches/obuf_check.py"`,
cell `obuf`), about 20 s a corner.

| figure | tt | ss | ff |
|---|---|---|---|
| duty at 2.5 GHz, nominal (`obuf_duty_2g5_pct`) | 49.98 % | 49.88 % | 50.06 % |
| duty at 5.0 GHz, nominal (`obuf_duty_5g_pct`) | 49.97 % | 49.75 % | 50.12 % |
| duty, mean - 3 sigma, worst of 2.5 and 5.0 GHz, 20 seeds (`obuf_mm_duty_lo_pct`) | 48.38 % | 47.80 % | 48.72 % |
| duty, mean + 3 sigma (`obuf_mm_duty_hi_pct`) | 51.51 % | 51.63 % | 51.50 % |
| power at 5.0 GHz with 20 fF (`obuf_power_uw_5g`) | 80.98 uW | 77.70 uW | 85.39 uW |
| in rising to out rising (`obuf_delay_ps`) | 36.44 ps | 48.45 ps | 28.24 ps |
| out 20-80 % rise (`obuf_edge_ps`) | 8.17 ps | 14.12 ps | 4.85 ps |

Duty sigma under mismatch: 0.26 % at 2.5 GHz and 0.52 % at 5.0 GHz at tt (0.32 / 0.64 % at ss,
0.24 / 0.46 % at ff): about 1 ps of edge spread whatever the frequency. The plan's target,
50 +- 3 % as mean +- 3 sigma, holds at every corner here with 1.2 to 2.2 % to spare.

This is the buffer alone on an ideal input. The specification's duty rows are judged on the buffer
bench (DCO + OBUF, 40 seeds, 2.5/3.75/5.0 GHz): the ring node's own duty and edge shape there add
to these figures. Not run here: 3.75 GHz, a real ring waveform, doubled wire load.

## Design failures met (cause and fix)

1. Mismatch samples were all the same (sigma 0). Cause: ngspice keeps the first `.option seed` of a
   deck, and signoff's header carries `.option seed=1`, so a seed written after the header is ignored.
   Fix: the bench writes its seed before including the header.
2. Some mismatch samples failed the operating point ("timestep too small", node `n1`). Fix: the
   check starts with `uic` and a 100 ps supply ramp.
3. Nominal duty 50.5 % at 5 GHz with stage 2 at 6/6. Cause: the fixed first stage switches below
   vdd/2. Fix: stage 2 nmos 7 fins (50.0 % at tt, 49.8 % ss, 50.1 % ff).
