# edges: period and jitter of a clock waveform

The loop bench's C++ edge measurement (plan, benches and CI: the loop bench; specification: "A C++
edge measurement reports period, cycle-to-cycle and peak-to-peak jitter, with a scale of 14.069 at a
BER of 1e-12"). It reads a waveform written by ngspice, finds its rising crossings and prints the
period and jitter figures as `name = number` lines for signoff.

## Build and test

    cmake -S tools -B build/tools && cmake --build build/tools -j1 && ctest --test-dir build/tools --output-on-failure

The binary is `build/tools/edges/edges`.

## Use

    edges [--column K] [--threshold V] [--from T] [--to T] [--last-cycles K] [--ideal-period-ps P|mean]
          [--rj-ps X] [--prefix NAME_] FILE

In the bench's ngspice control block:

    set numdgt=12
    wrdata loop_out.txt v(out)

then `edges --threshold <vdd/2> --last-cycles 16 --prefix loop_ loop_out.txt`.

- FILE: `wrdata` columns `time value`, or `time v1 time v2 ...` for several vectors; `--column K`
  picks the K-th vector (default 1). A first line of names (`set wr_vecnames`) is accepted. Blank
  lines are skipped. `set wr_singlescale` (one time column for all vectors) is not read: leave it
  unset, or write one vector.
- Set `numdgt` to 12: ngspice's default of 8 decimals holds a time near 300 ns only to 1 fs, and
  two tiny steps after a breakpoint could print the same time, which the tool refuses.
- `--threshold V`: default min + (max - min)/2 of the whole chosen vector. A rising crossing is
  v[i-1] < V <= v[i], placed by linear interpolation between the two samples.
- Window: `--from T` and `--to T` (seconds) keep the crossings inside [T_from, T_to];
  `--last-cycles K` (K >= 2) keeps the last K whole periods (K + 1 crossings) of those, and fails if
  there are fewer.
- `--ideal-period-ps P`: also print the fit-free time-interval error against an ideal clock of
  period P ps (`mean`: the window's own mean period) on the window's mean phase (design review L1:
  the least-squares TIE would take a wrong period for the clock's own).
- `--rj-ps X`: random jitter (rms, ps) to add to TJ; default 0.
- `--prefix NAME_`: put before every figure's name.

## Figures (stdout)

With n crossings t_0..t_(n-1) in the window and periods P_i = t_(i+1) - t_i:

| figure | meaning |
|---|---|
| `edges` | n, at least 3 |
| `period_ps` | mean period, (t_(n-1) - t_0)/(n - 1) |
| `freq_ghz` | 1/period |
| `period_jitter_rms_ps` | rms of P_i about its mean, divided by n - 1 |
| `c2c_rms_ps` | rms of P_(i+1) - P_i, divided by n - 2 (no mean removed) |
| `period_jitter_pp_ps` | max P_i - min P_i |
| `tie_pp_ps` | peak-to-peak of t_i less the least-squares line a + b i (the best-fit ideal clock) |
| `tie_ideal_pp_ps`, `tie_ideal_rms_ps` | with `--ideal-period-ps P`: with e_i = (t_i - t_0) - i P and phi their mean, the peak-to-peak and rms of e_i - phi |
| `tj_ps` | DJ(pp) + 14.069 RJ(rms): DJ is `period_jitter_pp_ps`, RJ is `--rj-ps` |

With RJ = 0 a further line, `jitter: deterministic (noiseless run, RJ = 0)`, says that the run
had no noise. signoff does not read that line as a figure (checked with a scratch command bench that
ran the tool: it reported the eight figures only). Nothing else is printed on stdout.

Figures are printed to 9 significant digits. On a clean clock they come out near 1e-12 ps: that is
the rounding of the times, not jitter.

## Errors

An unreadable or empty file, a malformed line (a token that is not a finite number, a column count
that differs from the first data line's, an odd count, fewer columns than `--column` needs), a time
that does not increase, or fewer than 3 rising crossings in the window (or fewer than `--last-cycles`
K + 1) prints `edges: FILE: line N: ...` on stderr and exits 1, before any figure. A bad option exits 2.

## Tests

`edges_test` writes synthetic clocks and runs the binary on them; ctest runs each case apart.
Trapezoid clocks have 20 ps linear ramps sampled every 2 or 5 ps, so both samples around a
crossing lie on the ramp and interpolation is exact up to rounding; with 16-digit samples the exact
checks hold to 1e-6 ps + 1e-7 relative.

| case | checks |
|---|---|
| `sine` | P_k = 200 ps + 3 ps sin(2 pi k/16): over 8 whole modulation cycles period rms = A/sqrt(2), pp = 2A, period = T0; over 128 differences c2c = sqrt(2) A sin(pi/16); every figure against the same edges computed apart |
| `gauss` | 4,000 periods with sigma = 1 ps, Box-Muller on mt19937_64 (seed 20261220): all figures against the draws; rms within 5/sqrt(2M) of sigma (5.6 %), c2c within 5 sqrt(3/(4M)) of sqrt(2) sigma (6.8 %), five standard errors of each estimator |
| `clean` | 100 periods of 200 ps, default threshold: every jitter and TJ zero |
| `tj` | `--rj-ps 0.25` gives TJ = 2A + 14.069 x 0.25 ps and no deterministic note; `--prefix` |
| `ngspice_format` | a `wr_vecnames` header, `time v1 time v2`, ngspice's `% .8e` numbers; `--column 2` picks a 3.9 GHz sine (to 1e-3 ps) |
| `ideal` | the sine clock's TIE against 200 ps, against `mean` and against 201 ps (a 1 ps period error grows a 128 ps ramp), each against the same sums computed apart; no TIE figures unless asked; a bad period exits 2 (in `err_option`) |
| `window` | `--from`/`--to`, `--last-cycles`, both together, on a clock that steps from 200 to 250 ps |
| `err_*` | empty, missing, non-numeric, nan, wrong column count, odd column count, missing vector, non-increasing time, too few crossings, a flat trace, a window too short, `--last-cycles` too long, bad options: non-zero exit, empty stdout, the file and line named |
