#!/usr/bin/env bash
# The logic bench: unit checks of the Lomvar logic, the whole core in an event-level loop and a
# four-state reset test in Icarus; one PASS/FAIL line per check, the loop's figures, the Yosys
# cell count and the reset test's count, then `failures = M` and a last line `N passed, M failed`.
# Exit status is non-zero on any failure. One core: Verilator builds with --build-jobs 1.
# Build products go to build/rtl/tests/ (git ignores build/), or, under signoff, to the run's own
# folder $SIGNOFF_DIR/rtl (two sign-off runs side by side, wires = 1 and 2, each build their own).
#
# Checks:
#   lint            verilator --lint-only -Wall on rtl/*.sv, top lomvar_core: no warning
#   lint_cosim      the same on the d_cosim wrappers (rtl/cosim/*.sv, *.v)
#   yosys_read      yosys read_verilog -lib rtl/tests/kit_cells.v; read_slang rtl/*.sv;
#                   synth -top lomvar_core: no error (prints the cell count)
#   tb_core checks  rtl/tests/tb_core.sv (Verilator --binary --timing, run with +core), listed in
#                   EXPECTED below; a listed check that prints nothing counts as failed
#   tb_loop checks  rtl/tests/tb_loop.sv (the same binary, run with +loop): calibrated start-up at
#                   every ratio, ratio changes, tracking hops, stored rows following the drift,
#                   the re-search after 2 us unlocked, the monitor (quiet and detecting),
#                   stopped clocks, bad writes, references above and below the DCO's range;
#                   listed in EXPECTED_LOOP. Its figures (FIGURES below) are printed here; a
#                   missing figure counts as a failure.
#   rr_* checks     the same testbench built again with --x-initial unique and run (+core, +loop)
#                   with +verilator+rand+reset+2 +verilator+seed+1: every variable without a reset
#                   (the table's latches, the write register, the clock gates' latches, the
#                   flops' values before the reset) starts random. Every tb_core and tb_loop check
#                   again, prefixed rr_ (a check that prints nothing fails), and rr_figures_same:
#                   every figure as from the zero start (a missing or different figure fails)
#   cosim_smoke     rtl/cosim/build.sh (ngspice vlnggen) then rtl/cosim/smoke.sh: cosim_ok = 1
#   reset_x         rtl/tests/tb_reset_x.sv in Icarus Verilog 13 (iverilog -g2012 on rtl/*.sv, then
#                   vvp), four-state: every variable of the logic starts x, so what no reset sets
#                   stays unknown; the three clocks run from time 0, the reset is released at
#                   20 ns, and 8 ckr edges later every output port and every register address
#                   (0x0..0xF) is read. Figure reset_x_outputs: those holding an x or z bit (each
#                   named in reset_x.log and on stderr); the check passes at 0. No Icarus 13 on
#                   PATH, a failed elaboration, or a run without the figure fails the check and
#                   prints no figure (see the check below).
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
cd "$ROOT"
# The doubled-wire run (`signoff run ... -D wires=2`) doubles the analog nets' wire load, which the
# logic does not see: it leaves the logic bench out (Lomvar architecture, section 8; design review
# P4), so the bench runs nothing there and its rows stand in signoff/pending under lomvar-w2.
if [ "${SIGNOFF_WIRES:-1}" != "1" ]; then
    echo "run.sh: not run in the doubled-wire run (wires ${SIGNOFF_WIRES}): the logic has no analog wire load (design review P4)" >&2
    exit 3
fi
if [ -n "${SIGNOFF_DIR:-}" ]; then OUT="$SIGNOFF_DIR/rtl"; else OUT="$ROOT/build/rtl/tests"; fi
mkdir -p "$OUT"
# The cosim check builds its own copy of the library, never the one the loop bench loads.
export COSIM_OUT="$OUT/cosim"

EXPECTED="reset_values div_hold r2_rising_window r2_falling_window r2_stale_ignored r2_stale_filter
r1_late_lowers r1_early_raises r1_falling_window_raises r1_late_at_bottom_code_0
r8_sd_mean_4000 r8_sd_mean_5555 r8_sd_mean_0042 r8_sd_mean_e666 r8_sd_mean_8000 r8_sd_mean_0001
lock_after_16 lock_run_rules lol_saturated lol_relock_and_clear lol_code_at_end
wd_div_stopped wd_div_clear_relock wd_ckr_stopped wd_ref_stopped wd_ref_seen_after
ratio_9_refused ratio_21_refused ratio_ok_and_held_we ratio_change_unlocks
row_not_valid_reads_0 start_refused_row_not_valid start_after_all_five_fields
ratio_refused_row_not_valid ratio_taken_stopped_start_refused gated_write_latency
row_read_at_its_write_edge follower_skips_rows_not_valid"
EXPECTED_LOOP="cal_write_during_cal startup_done startup_no_band_fail startup_waits_regulator cal_write_taken_at_end
s3_locked_low_in_cal gain_norm_g_within_10pct table_codes_in_range ratio_changes_all_lock
first_edge_within_half_period
tracking_hops_hold_lock rows_follow_drift_hops research_after_2us_unlocked research_rows_follow
monitor_quiet_200_races monitor_detects_in_one_race loop_div_stopped
loop_ref_stopped bad_ratio_refused_running write_ro_err_addr range_above_flagged failed_band_ratio_refused
range_below_flagged preset_start_from_cal_rows"
FIGURES="range_fail_flagged monitor_detect_races monitor_false_flags monitor_races_judged
gain_g_error_max_pct gain_tau_error_max_pct startup_ms relock_worst_ns first_edge_worst_cycles tracking_hops
rows_follow_error_max_lsb research_start_ns research_lock_us startup_first_search_cycles"

pass=0; fail=0
ok()  { echo "PASS $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1: $2"; fail=$((fail + 1)); }

# ---- lint ----
if verilator --lint-only -Wall --top-module lomvar_core rtl/*.sv > "$OUT/lint.log" 2>&1; then
    ok lint
else
    bad lint "see $OUT/lint.log"
fi

# ---- the d_cosim wrappers lint too ----
if verilator --lint-only -Wall --top-module lomvar_cosim_vlng rtl/*.sv rtl/cosim/lomvar_cosim.sv \
        rtl/cosim/lomvar_cosim_vlng.v > "$OUT/lint_cosim.log" 2>&1; then
    ok lint_cosim
else
    bad lint_cosim "see $OUT/lint_cosim.log"
fi

# ---- yosys reads and synthesises it ----
# (the kit's clock gate, instantiated by rtl/cg_icg.sv, is a blackbox from rtl/tests/kit_cells.v)
if yosys -p "read_verilog -lib rtl/tests/kit_cells.v; read_slang rtl/*.sv; synth -top lomvar_core; stat" > "$OUT/yosys.log" 2>&1 \
   && ! grep -qi '^ERROR' "$OUT/yosys.log"; then
    cells=$(grep -A12 '=== lomvar_core ===' "$OUT/yosys.log" | grep -m1 -E '^ +[0-9]+ +cells' | awk '{print $1}')
    ok yosys_read
else
    cells=-1
    bad yosys_read "see $OUT/yosys.log"
fi

# ---- tb_core and tb_loop: one binary (one Verilator build), run twice ----
judge() {   # judge [-p PREFIX] LOG NAMES...: one PASS/FAIL per expected name
    local pre=""
    if [ "$1" = "-p" ]; then pre=$2; shift 2; fi
    local log=$1; shift
    for name in "$@"; do
        line=$(grep -E "^(PASS|FAIL) $name(:|$)" "$log" | head -1)
        case "$line" in
            "PASS $name") ok "$pre$name" ;;
            FAIL*)        bad "$pre$name" "${line#FAIL $name: }" ;;
            *)            bad "$pre$name" "no result (see $log)" ;;
        esac
    done
}
figs=""
if verilator --binary --timing --timescale 1ns/1ps --build-jobs 1 -Wno-fatal -Wno-MULTITOP \
        -Mdir "$OUT/obj" -o tb rtl/*.sv rtl/tests/tb_core.sv rtl/tests/tb_loop.sv \
        > "$OUT/build.log" 2>&1; then
    "$OUT/obj/tb" +core +verilator+seed+1 > "$OUT/tb_core.log" 2>&1
    rc=$?
    [ $rc -eq 0 ] || bad tb_core_exit "tb_core exited $rc (see $OUT/tb_core.log)"
    judge "$OUT/tb_core.log" $EXPECTED
    "$OUT/obj/tb" +loop +verilator+seed+1 > "$OUT/tb_loop.log" 2>&1
    rc=$?
    [ $rc -eq 0 ] || bad tb_loop_exit "tb_loop exited $rc (see $OUT/tb_loop.log)"
    judge "$OUT/tb_loop.log" $EXPECTED_LOOP
    for f in $FIGURES; do
        v=$(grep -E "^$f = [-0-9.]+$" "$OUT/tb_loop.log" | head -1 | awk '{print $3}')
        if [ -z "$v" ]; then
            bad "figure_$f" "tb_loop printed no $f"
        else
            figs="$figs$f = $v
"
        fi
    done
else
    for name in $EXPECTED $EXPECTED_LOOP; do bad "$name" "the testbench did not build (see $OUT/build.log)"; done
fi

# ---- the same testbench from Verilator's random reset ----
# Every variable that no reset or write sets starts random (--x-initial unique, rand+reset 2,
# seed 1). The checks must all pass again and every figure must equal the zero start's.
if verilator --binary --timing --timescale 1ns/1ps --build-jobs 1 -Wno-fatal -Wno-MULTITOP \
        --x-initial unique -Mdir "$OUT/obj_rr" -o tb rtl/*.sv rtl/tests/tb_core.sv rtl/tests/tb_loop.sv \
        > "$OUT/build_rr.log" 2>&1; then
    RR="+verilator+rand+reset+2 +verilator+seed+1"
    "$OUT/obj_rr/tb" +core $RR > "$OUT/tb_core_rr.log" 2>&1
    rc=$?
    [ $rc -eq 0 ] || bad rr_tb_core_exit "tb_core (random reset) exited $rc (see $OUT/tb_core_rr.log)"
    judge -p rr_ "$OUT/tb_core_rr.log" $EXPECTED
    "$OUT/obj_rr/tb" +loop $RR > "$OUT/tb_loop_rr.log" 2>&1
    rc=$?
    [ $rc -eq 0 ] || bad rr_tb_loop_exit "tb_loop (random reset) exited $rc (see $OUT/tb_loop_rr.log)"
    judge -p rr_ "$OUT/tb_loop_rr.log" $EXPECTED_LOOP
    diffs=""
    for f in $FIGURES; do
        v0=$(printf '%s' "$figs" | grep -E "^$f = " | head -1 | awk '{print $3}')
        v1=$(grep -E "^$f = [-0-9.]+$" "$OUT/tb_loop_rr.log" | head -1 | awk '{print $3}')
        if [ -z "$v0" ] || [ -z "$v1" ] || [ "$v0" != "$v1" ]; then
            diffs="$diffs $f (zero start '${v0}', random '${v1}')"
        fi
    done
    if [ -z "$diffs" ]; then ok rr_figures_same; else bad rr_figures_same "differ:$diffs"; fi
else
    for name in $EXPECTED $EXPECTED_LOOP; do bad "rr_$name" "the random-reset testbench did not build (see $OUT/build_rr.log)"; done
    bad rr_figures_same "the random-reset testbench did not build (see $OUT/build_rr.log)"
fi

# ---- the d_cosim library builds with vlnggen and runs in ngspice ----
if rtl/cosim/build.sh > "$OUT/cosim_build.log" 2>&1 && rtl/cosim/smoke.sh > "$OUT/cosim_smoke.log" 2>&1 \
   && grep -q '^cosim_ok = 1$' "$OUT/cosim_smoke.log"; then
    ok cosim_smoke
else
    bad cosim_smoke "see $OUT/cosim_build.log, $OUT/cosim_smoke.log"
fi

# ---- the four-state reset test in Icarus ----
# When the test cannot give its count (no Icarus 13, a failed elaboration, a run that ends without
# the figure) the check fails and reset_x_outputs is not printed: never a zero, nor a count made
# up in its place, so the row logic_reset_x has no value and fails. Its FAIL counts in `failures`
# and sets the exit status like any other check's; signoff reads no figure of a command that exits
# non-zero, so under it every logic row then has no value, whatever this test printed.
# Icarus reports "sorry: constant selects in always_* processes are not fully supported" for the
# part-selects read in the logic's always_comb blocks (and the functions they call): such a block
# wakes on every bit of the vector, which changes no value.
xfig=""
iver=$(iverilog -V 2>/dev/null | head -1)           # "Icarus Verilog version 13.0 (stable) (v13_0)"
imaj=$(printf '%s' "$iver" | sed -n 's/^Icarus Verilog version \([0-9][0-9]*\)\..*/\1/p')
if ! command -v vvp > /dev/null 2>&1 || [ -z "$imaj" ]; then
    bad reset_x "Icarus Verilog (iverilog and vvp) is not on PATH"
elif [ "$imaj" -lt 13 ]; then
    bad reset_x "Icarus Verilog 13 or later is needed; PATH gives '$iver'"
elif ! iverilog -g2012 -s tb_reset_x -o "$OUT/tb_reset_x.vvp" rtl/*.sv rtl/tests/tb_reset_x.sv \
        > "$OUT/reset_x_build.log" 2>&1; then
    nerr=$(grep -c ': error:' "$OUT/reset_x_build.log")
    bad reset_x "Icarus did not elaborate the logic: $nerr errors (see $OUT/reset_x_build.log)"
else
    timeout 300 vvp -n "$OUT/tb_reset_x.vvp" > "$OUT/reset_x.log" 2>&1
    rc=$?
    xfig=$(grep -E '^reset_x_outputs = [0-9]+$' "$OUT/reset_x.log" | head -1 | awk '{print $3}')
    if [ $rc -ne 0 ]; then
        xfig=""
        bad reset_x "vvp exited $rc (see $OUT/reset_x.log)"
    elif [ -z "$xfig" ]; then
        bad reset_x "vvp printed no reset_x_outputs (see $OUT/reset_x.log)"
    elif [ "$xfig" -eq 0 ]; then
        ok reset_x
    else
        sed -n 's/^unknown /reset_x: unknown after reset: /p' "$OUT/reset_x.log" >&2
        bad reset_x "$xfig outputs or register reads hold an unknown bit after reset (see $OUT/reset_x.log)"
    fi
fi

printf '%s' "$figs"
echo "yosys_cells = $cells"
[ -z "$xfig" ] || echo "reset_x_outputs = $xfig"
echo "failures = $fail"
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
