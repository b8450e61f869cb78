# The frequency monitor's characterization (the design review, findings R3 and R7)

What the continuous frequency monitor (rtl/freq_monitor.sv, rtl/race_counters.sv) catches, how
fast, and what it says when nothing is wrong, measured on the loop model around the Verilated
logic (the model's description in model/, task `monchar`), at every corner of run M-3 and both
wire loads.

The monitor counts the divided edges in each window of 2,048 `ckr` cycles (8.19 us) and, once
armed, flags (FAULTS[5]) a count outside 2,043..2,053. A DCO error x (+ fast) gives 2,048 (1 + x)
edges a window, counted within +-1, so a window

- never flags for |x| <= 5/2,048 = 0.244 %,
- always flags for |x| >= 6/2,048 = 0.293 %,
- flags in a share of windows between (the count's fraction decides).

A window that overlaps a commanded ratio change (the RATIO write to the new lock, 2 us at most)
or that began unarmed is discarded; nothing else is (not a loss of lock, not a tracking hop).

## Method (task `monchar`)

The model sees every window the monitor takes, judged (with its count) or discarded; each first
flag of a trial is checked against FAULTS[5]. All lengths are counts of cycles; seeds fixed.

1. **Detection against error.** N = 10, 15, 20; x = +-0.05, 0.1, 0.2, 0.25, 0.3, 0.4, 0.5, 1
   and 2 %; tracking off.
   - *Held* (CTRL = run | manual): the DCO sits at its row's code; the table is scaled so that
     this code gives N fref exactly, and at the onset so that it misses by x.
   - *Closed* (CTRL = run): the loop is first brought to lock one LSB inside the fine end it will
     run to (the table scaled over 80 us), and at the onset the table is scaled so that the end
     (fine 0 when slow, 63 when fast) misses N fref by x: the error the loop cannot remove. (Task
     `monitor` steps from the lock code in mid-range, so the code's slew across the range adds
     its own error to the onset's window.)
   - 8 onsets a case, seeded, spread over a window; each is followed by the onset's window and 5
     complete windows (40 judged races a case). Share flagged = flags / complete windows. Races to
     flag = 1 when the onset's window flags, else the complete windows up to the flag; 99 = none
     in 5. The ring's white FM and the reference's noise are on; the ring's flicker is off here
     (its frequency wander within a trial, about 0.01 % rms, is a fifth of the grid's step).
2. **False flags.** Every noise source on, tracking on: 1,024 judged windows from the calibrated
   state with a seeded ratio change every 16th window, then 192 at each of N = 10, 15, 20 with no
   change.
3. **Blind windows.** (a) From N = 20 locked, tracking off: RATIO = 10, 15, 12 or 18 written at a
   seeded point of a window, with no error, and with x = +-1 % (at the fine end of the band the
   change lands in) applied 0, 1, 2 and 4 us after the write; the time from the write to the
   first judged window and to the flag. (b) The temperature ramp of task `drift` (100 C in 1 ms)
   at N = 10, 15, 20 with tracking and every noise source on: windows judged and discarded, flags
   (false when the loop was locked through the window), lock losses; then, at the first two
   tracking hops of each ramp, x = +-1 % at the new band's fine end with tracking switched off at
   the next `ckr` edge (with it on, the tracker hops the error away) and the temperature held.

## Runs MC-1 and D-2

**D-2** (the tables, the summary and [monitor.png](plots/monitor.png)): `lomvar_model --task all`
(which runs `monchar` last) built from commit 5ef93c7, with `--data` each of the six corner folders
of run M-3 (`build/signoff/m3.model.w{1,2}.{tt,ss,ff}/spec/model/<corner>/data`), 2026-12-21,
development session; 45-50 s a corner for `monchar`. The tables are generated from D-2's folders by
`docs/monitor_tables.py`.

**R-1** (the clean-clone CI run of commit c1f02ae) ran the task inside the model bench at every
corner and both wire loads, on tables it measured itself: the same summary at all six (held: always
from 0.3 %, never up to 0.2 %; running: always from 0.2 %, never up to 0.1 %; 0.5 % within one race;
no false flag, none at the hops; blind at most 17.22 us; no lock lost in the ramps).

**MC-1** was the first pass, the same task on the same tables with the logic before commit 5ef93c7.
It differed in one place, and the difference was a fault of the logic: with the loop running and
the DCO's slow end short of N fref, the output ran 1.2-4.8 % slow even when the end missed by only
0.05 %, so every slow error flagged. The filter's fine code went to 63 (the slowest) where a y
below 0 should have clamped to 0, pushing the DCO the wrong way in every cycle slip (docs/failures.md,
66, found in the same session by the drift-following work at doubled wires). With the fix the
running loop is symmetric (below). MC-1 also saw the ramp lose lock at ss (one at wires = 1 with the
ring's noise on, five at wires = 2); D-2 sees none (docs/failures.md, 66-68).

<!-- monchar:begin -->
<!-- generated by docs/monitor_tables.py from run D-2; edit the script, not the table -->
### Detection

Each cell: share of judged complete races flagged (the range over N = 10, 15, 20); worst races
to flag over N and the 8 onsets (99: none within 5 windows); the counts seen in the complete windows.

| mode | error % | w1-tt | w1-ss | w1-ff | w2-tt | w2-ss | w2-ff |
|---|---:|---|---|---|---|---|---|
| held | -2 | 1; 1; 2007-2008 | 1; 1; 2007-2008 | 1; 1; 2007-2008 | 1; 1; 2007-2008 | 1; 1; 2007-2008 | 1; 1; 2007-2008 |
| held | -1 | 1; 1; 2027-2028 | 1; 1; 2027-2028 | 1; 1; 2027-2028 | 1; 1; 2027-2028 | 1; 1; 2027-2028 | 1; 1; 2027-2028 |
| held | -0.5 | 1; 1; 2037-2038 | 1; 1; 2037-2038 | 1; 1; 2037-2038 | 1; 1; 2037-2038 | 1; 1; 2037-2038 | 1; 1; 2037-2038 |
| held | -0.4 | 1; 1; 2039-2040 | 1; 1; 2039-2040 | 1; 1; 2039-2040 | 1; 1; 2039-2040 | 1; 1; 2039-2040 | 1; 1; 2039-2040 |
| held | -0.3 | 1; 1; 2041-2042 | 1; 1; 2041-2042 | 1; 1; 2041-2042 | 1; 1; 2041-2042 | 1; 1; 2041-2042 | 1; 1; 2041-2042 |
| held | -0.25 | 0.125; 99; 2042-2043 | 0.125-0.15; 99; 2042-2043 | 0.125; 99; 2042-2043 | 0.125; 99; 2042-2043 | 0.125-0.15; 99; 2042-2043 | 0.125; 99; 2042-2043 |
| held | -0.2 | 0; 99; 2043-2044 | 0; 99; 2043-2044 | 0; 99; 2043-2044 | 0; 99; 2043-2044 | 0; 99; 2043-2044 | 0; 99; 2043-2044 |
| held | -0.1 | 0; 99; 2045-2046 | 0; 99; 2045-2046 | 0; 99; 2045-2046 | 0; 99; 2045-2046 | 0; 99; 2045-2046 | 0; 99; 2045-2046 |
| held | -0.05 | 0; 99; 2046-2047 | 0; 99; 2046-2047 | 0; 99; 2046-2047 | 0; 99; 2046-2047 | 0; 99; 2046-2047 | 0; 99; 2046-2047 |
| held | +0.05 | 0; 99; 2048-2050 | 0; 99; 2049-2050 | 0; 99; 2049-2050 | 0; 99; 2049-2050 | 0; 99; 2049-2050 | 0; 99; 2049-2050 |
| held | +0.1 | 0; 99; 2050-2051 | 0; 99; 2050-2051 | 0; 99; 2050-2051 | 0; 99; 2050-2051 | 0; 99; 2050-2051 | 0; 99; 2050-2051 |
| held | +0.2 | 0; 99; 2052-2053 | 0; 99; 2052-2053 | 0; 99; 2052-2053 | 0; 99; 2052-2053 | 0; 99; 2052-2053 | 0; 99; 2052-2053 |
| held | +0.25 | 0.075-0.125; 99; 2053-2054 | 0.1-0.15; 99; 2053-2054 | 0.075-0.125; 99; 2053-2054 | 0.075-0.125; 99; 2053-2054 | 0.075-0.15; 99; 2053-2054 | 0.075-0.125; 99; 2053-2054 |
| held | +0.3 | 1; 1; 2054-2055 | 1; 1; 2054-2055 | 1; 1; 2054-2055 | 1; 1; 2054-2055 | 1; 1; 2054-2055 | 1; 1; 2054-2055 |
| held | +0.4 | 1; 1; 2056-2057 | 1; 1; 2056-2057 | 1; 1; 2056-2057 | 1; 1; 2056-2057 | 1; 1; 2056-2057 | 1; 1; 2056-2057 |
| held | +0.5 | 1; 1; 2058-2059 | 1; 1; 2058-2059 | 1; 1; 2058-2059 | 1; 1; 2058-2059 | 1; 1; 2058-2059 | 1; 1; 2058-2059 |
| held | +1 | 1; 1; 2068-2069 | 1; 1; 2068-2069 | 1; 1; 2068-2069 | 1; 1; 2068-2069 | 1; 1; 2068-2069 | 1; 1; 2068-2069 |
| held | +2 | 1; 1; 2088-2089 | 1; 1; 2088-2089 | 1; 1; 2088-2089 | 1; 1; 2088-2089 | 1; 1; 2088-2089 | 1; 1; 2088-2089 |
| closed | -2 | 1; 1; 1999-2000 | 1; 1; 1995-1996 | 1; 1; 2001-2002 | 1; 1; 1995-1997 | 1; 1; 1991-1993 | 1; 1; 1999-2000 |
| closed | -1 | 1; 1; 2020-2021 | 1; 1; 2018-2019 | 1; 1; 2022-2023 | 1; 1; 2018-2019 | 1; 1; 2015-2016 | 1; 1; 2020-2022 |
| closed | -0.5 | 1; 1; 2032-2033 | 1; 1; 2030-2031 | 1; 1; 2033-2034 | 1; 1; 2030-2032 | 1; 1; 2029-2030 | 1; 1; 2032-2033 |
| closed | -0.4 | 1; 1; 2034-2036 | 1; 1; 2033-2034 | 1; 1; 2035-2036 | 1; 1; 2033-2034 | 1; 1; 2032-2033 | 1; 1; 2035-2036 |
| closed | -0.3 | 1; 1; 2037-2038 | 1; 1; 2036-2037 | 1; 1; 2038-2039 | 1; 1; 2036-2038 | 1; 1; 2035-2037 | 1; 1; 2037-2038 |
| closed | -0.25 | 1; 1; 2039-2040 | 1; 1; 2038-2039 | 1; 1; 2039-2040 | 1; 1; 2038-2039 | 1; 1; 2037-2038 | 1; 1; 2039-2040 |
| closed | -0.2 | 1; 1; 2040-2041 | 1; 1; 2040-2041 | 1; 1; 2041-2042 | 1; 1; 2040-2041 | 1; 1; 2039-2040 | 1; 1; 2040-2041 |
| closed | -0.1 | 0; 99; 2044-2045 | 0; 99; 2043-2044 | 0; 99; 2044-2045 | 0; 99; 2043-2044 | 0; 99; 2043-2044 | 0; 99; 2044-2045 |
| closed | -0.05 | 0; 99; 2045-2046 | 0; 99; 2045-2046 | 0; 99; 2045-2047 | 0; 99; 2045-2046 | 0; 99; 2045-2046 | 0; 99; 2045-2046 |
| closed | +0.05 | 0; 99; 2049-2050 | 0; 99; 2049-2051 | 0; 99; 2049-2050 | 0; 99; 2049-2051 | 0; 99; 2049-2051 | 0; 99; 2049-2050 |
| closed | +0.1 | 0; 99; 2051-2052 | 0; 99; 2051-2052 | 0; 99; 2051-2052 | 0; 99; 2051-2052 | 0; 99; 2051-2052 | 0; 99; 2051-2052 |
| closed | +0.2 | 1; 1; 2054-2055 | 1; 1; 2055-2056 | 1; 1; 2054-2055 | 1; 1; 2055-2056 | 1; 1; 2055-2056 | 1; 1; 2054-2055 |
| closed | +0.25 | 1; 1; 2056-2057 | 1; 1; 2056-2057 | 1; 1; 2055-2057 | 1; 1; 2056-2057 | 1; 1; 2057-2058 | 1; 1; 2056-2057 |
| closed | +0.3 | 1; 1; 2057-2058 | 1; 1; 2058-2059 | 1; 1; 2057-2058 | 1; 1; 2058-2059 | 1; 1; 2058-2059 | 1; 1; 2057-2058 |
| closed | +0.4 | 1; 1; 2060-2061 | 1; 1; 2061-2062 | 1; 1; 2059-2060 | 1; 1; 2061-2062 | 1; 1; 2061-2062 | 1; 1; 2060-2061 |
| closed | +0.5 | 1; 1; 2062-2063 | 1; 1; 2063-2065 | 1; 1; 2061-2063 | 1; 1; 2063-2065 | 1; 1; 2064-2065 | 1; 1; 2062-2064 |
| closed | +1 | 1; 1; 2074-2075 | 1; 1; 2076-2077 | 1; 1; 2072-2074 | 1; 1; 2076-2077 | 1; 1; 2077-2079 | 1; 1; 2074-2075 |
| closed | +2 | 1; 1; 2095-2097 | 1; 1; 2098-2099 | 1; 1; 2093-2095 | 1; 1; 2098-2099 | 1; 1; 2101-2102 | 1; 1; 2095-2097 |

### Summary figures

| figure | w1-tt | w1-ss | w1-ff | w2-tt | w2-ss | w2-ff |
|---|---:|---:|---:|---:|---:|---:|
| `monchar_min_err_always_pct` | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 |
| `monchar_max_err_never_pct` | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| `monchar_min_err_always_held_pct` | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 |
| `monchar_max_err_never_held_pct` | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 |
| `monchar_min_err_always_closed_pct` | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 |
| `monchar_max_err_never_closed_pct` | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| `monchar_races_to_flag_max_0p3` | 1 | 1 | 1 | 1 | 1 | 1 |
| `monchar_races_to_flag_max_0p5` | 1 | 1 | 1 | 1 | 1 | 1 |
| `monchar_races_to_flag_max_1` | 1 | 1 | 1 | 1 | 1 | 1 |
| `monchar_margin_0p5_counts` | 5 | 5 | 5 | 5 | 5 | 5 |
| `monchar_false_flags` | 0 | 0 | 0 | 0 | 0 | 0 |
| `monchar_windows_judged` | 1600 | 1600 | 1600 | 1600 | 1600 | 1600 |
| `monchar_false_flags_chg` | 0 | 0 | 0 | 0 | 0 | 0 |
| `monchar_windows_discarded_chg` | 64 | 64 | 65 | 64 | 64 | 64 |
| `monchar_ratio_changes` | 64 | 64 | 64 | 64 | 64 | 64 |
| `monchar_blind_ratio_us_max` | 17.22 | 17.22 | 17.22 | 17.22 | 17.22 | 17.22 |
| `monchar_blind_ratio_windows_max` | 3 | 3 | 3 | 3 | 3 | 3 |
| `monchar_ratio_flag_us_max` | 17.22 | 17.22 | 17.22 | 17.22 | 17.22 | 17.22 |
| `monchar_ratio_flag_windows_max` | 3 | 3 | 3 | 3 | 3 | 3 |
| `monchar_ratio_band_misses` | 0 | 0 | 0 | 0 | 0 | 0 |
| `monchar_hops` | 7 | 3 | 18 | 5 | 4 | 15 |
| `monchar_hop_windows_judged` | 366 | 366 | 366 | 366 | 366 | 366 |
| `monchar_hop_windows_discarded` | 0 | 0 | 0 | 0 | 0 | 0 |
| `monchar_hop_false_flags` | 0 | 0 | 0 | 0 | 0 | 0 |
| `monchar_hop_flags_unlocked` | 0 | 0 | 0 | 0 | 0 | 0 |
| `monchar_hop_lock_losses` | 0 | 0 | 0 | 0 | 0 | 0 |
| `monchar_hop_search_moves` | 0 | 0 | 0 | 0 | 0 | 0 |
| `monchar_hop_trials` | 12 | 6 | 12 | 8 | 8 | 12 |
| `monchar_hop_races_to_flag_max` | 1 | 1 | 1 | 1 | 1 | 1 |
<!-- monchar:end -->

![monitor](plots/monitor.png)

## What the figures say

- **The threshold is the counter's, at every corner.** Held, the counts are 2,048 (1 + x) +-1 at
  every corner and wire load (the table does not enter): nothing flags up to 0.2 %, 7.5-15 % of
  races flag at 0.25 % (counts 2,042/2,043 and 2,053/2,054), every race flags from 0.3 %.
- **0.5 % within one race, with margin.** At +-0.5 % every N, mode, sign, onset and corner flags
  within one race (`monchar_races_to_flag_max_0p5 = 1`). The first complete window reads
  2,037-2,038 or 2,058-2,059 held: 5 counts (0.24 %) beyond the last passing count; the error
  could fall to 0.3 % and still flag every window. The onset's own window flags when the error
  covers about 60 % of it or more; otherwise the next one does.
- **Running, an error the loop cannot remove reads about 0.1 % larger.** With tracking off and the
  end code short of N fref, the loop slips cycles, and the output misses by a little more than the
  end does: counts 2,043-2,047 for an end 0.05-0.1 % slow, 2,049-2,052 for 0.05-0.1 % fast,
  2,039-2,042 and 2,054-2,056 at 0.2 %. Every race flags from 0.2 % of either sign, none at 0.1 %
  or below: the running loop's threshold sits one step of the grid below the held one.
- **No false flags** in 1,600 judged windows a corner with every noise source on, 64 ratio
  changes among them (64-65 windows discarded, one a change), nor through the ramps' tracking
  hops (no window discarded at a hop: the hop's window is judged and passes).
- **Blind after a ratio change**: the window running at the write is always discarded; with the
  relock inside the blank, the next window is judged: 9.0-14.4 us from the write. With an error
  the loop cannot remove, the blank lasts its full 2 us, and a write in a window's last 2 us
  also loses the next window: 17.2 us (3 windows) here, 2 us + 2 windows = 18.4 us at worst. An
  error from the write on, or applied 1 to 4 us later, flagged at the first judged window.
- **Hops**: a 1 % error at a hop's edge flagged within one race in every trial (58 trials).
- **No lock lost in the ramps** with every noise source on (D-2), at any corner or wire load.

## Not done

- A divider that divides by a wrong ratio is not a case here, and the monitor cannot see it by
  construction: it counts the divided clock, which a locked loop holds at fref whatever the
  ratio. Its errors are those the divided clock shows (held, or a loop that cannot lock).
- Detection ran without the ring's flicker (wall time); false flags and blind windows ran with
  every source on.
