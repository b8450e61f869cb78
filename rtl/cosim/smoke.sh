#!/usr/bin/env bash
# Runs the d_cosim smoke deck rtl/cosim/smoke.sp in build/rtl/cosim (after rtl/cosim/build.sh),
# checks the ngspice log for errors and every .meas, and prints the figures as `name = number`
# and last `cosim_ok = 1` (or 0, with a non-zero exit).
set -uo pipefail
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
OUT="${COSIM_OUT:-$ROOT/build/rtl/cosim}"
if [ ! -f "$OUT/lomvar_cosim_vlng.so" ]; then
    echo "smoke.sh: no $OUT/lomvar_cosim_vlng.so: run rtl/cosim/build.sh first" >&2
    echo "cosim_ok = 0"; exit 1
fi
cd "$OUT"
printf 'set num_threads=1\n' > .spiceinit
rm -f smoke.log
# the deck's vector file, next to the library wherever that was built
cp "$ROOT/tests/cases/cosim_smoke_regs.vec" smoke_regs.vec
sed 's|input_file="../../../tests/cases/cosim_smoke_regs.vec"|input_file="smoke_regs.vec"|' \
    "$ROOT/rtl/cosim/smoke.sp" > smoke_run.sp
ngspice -b smoke_run.sp > smoke.log 2>&1
rc=$?

fail=0
if [ $rc -ne 0 ] || grep -qiE '^ *error|fatal|aborted|cannot|can.t find|failed' smoke.log; then
    echo "smoke.sh: ngspice reported a problem (rc=$rc), see $OUT/smoke.log" >&2
    fail=1
fi

# every .meas must be present and numeric: "name = value"
declare -A M
for name in hold_pre hold_post lck_early lck_late st_locked fine39 fine40 coarse1 coarse0 t_lock; do
    v=$(grep -iE "^$name += " smoke.log | head -1 | awk '{print $3}')
    if [ -z "$v" ]; then
        echo "smoke.sh: measurement $name failed" >&2; fail=1; v=nan
    fi
    M[$name]=$v
done

hi() { awk -v x="$1" 'BEGIN { exit !(x > 0.6) }'; }
lo() { awk -v x="$1" 'BEGIN { exit !(x < 0.1 && x > -0.1) }'; }
if [ $fail -eq 0 ]; then
    hi "${M[hold_pre]}"  || { echo "div_hold not high before run" >&2; fail=1; }
    lo "${M[hold_post]}" || { echo "div_hold not low after run" >&2; fail=1; }
    lo "${M[lck_early]}" || { echo "locked high too early" >&2; fail=1; }
    hi "${M[lck_late]}"  || { echo "locked not high at 140 ns" >&2; fail=1; }
    hi "${M[st_locked]}" || { echo "status bit 0 (locked) not read back" >&2; fail=1; }
    hi "${M[fine39]}"    || { echo "fine_th[39] not 1" >&2; fail=1; }
    lo "${M[fine40]}"    || { echo "fine_th[40] not 0" >&2; fail=1; }
    hi "${M[coarse1]}"   || { echo "coarse[1] not 1" >&2; fail=1; }
    lo "${M[coarse0]}"   || { echo "coarse[0] not 0" >&2; fail=1; }
fi

t_lock_ns=$(awk -v x="${M[t_lock]}" 'BEGIN { printf "%.3f", x * 1e9 }')
echo "cosim_lock_time_ns = $t_lock_ns"
if [ $fail -eq 0 ]; then echo "cosim_ok = 1"; exit 0; else echo "cosim_ok = 0"; exit 1; fi
