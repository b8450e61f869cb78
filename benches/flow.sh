#!/usr/bin/env bash
# Bench `flow`: Lomvar's loop logic (lomvar_core, rtl/*.sv) through OpenROAD-flow-scripts on
# ASAP7 at 250 MHz (plan: Lomvar architecture, sections 6 and 8; docs/flow.md).
#
#   bash benches/flow.sh                 # under signoff: into $SIGNOFF_DIR
#   bash benches/flow.sh --out DIR       # by hand (e.g. build/h12/run1)
#   bash benches/flow.sh --out DIR --reread   # read a finished run folder again (no ORFS steps,
#                                             # no flow_wall_s)
#
# Runs from the repository's root; ORFS's WORK_HOME is the run folder, so two runs side by side
# share nothing. Steps: synth, floorplan, place, cts, route (global + detailed + fill), finish.
# Then one OpenROAD session a corner on the routed design with its extracted parasitics:
# setup at the slow corner, hold at the fast corner, power at the typical corner.
# Threads: LOMVAR_FLOW_CORES (default 2) is ORFS's NUM_CORES.
#
# Figures on stdout as `name = number`; progress without an equals sign. Every step that fails or
# does not run, every missing report and every unparsed figure counts in `failures`, and the
# script then exits 1.
set -u
set -o pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=""
REREAD=0
while [ $# -gt 0 ]; do
  case "$1" in
    --out) OUT="$2"; shift 2 ;;
    --reread) REREAD=1; shift ;;
    *) echo "flow.sh: unknown argument $1" >&2; exit 2 ;;
  esac
done
[ -z "$OUT" ] && OUT="${SIGNOFF_DIR:-}"
# The doubled-wire run (`signoff run ... -D wires=2`) doubles the analog nets' wire load, which the
# logic's flow does not see: it leaves the flow out (Lomvar architecture, section 8; design review
# P4), so the bench runs nothing there and its rows stand in signoff/pending under lomvar-w2.
if [ "${SIGNOFF_WIRES:-1}" != "1" ]; then
  echo "flow.sh: not run in the doubled-wire run (wires ${SIGNOFF_WIRES}): the logic's flow has no analog wire load (design review P4)" >&2
  exit 3
fi
if [ -z "$OUT" ]; then
  echo "flow.sh: no run folder (give --out DIR, or run under signoff with SIGNOFF_DIR set)" >&2
  exit 2
fi
mkdir -p "$OUT"
OUT=$(cd "$OUT" && pwd)
cd "$ROOT"

CORES="${LOMVAR_FLOW_CORES:-2}"
: "${FLOW_HOME:?flow.sh: FLOW_HOME is not set, the ORFS flow folder}"
PY="${PYTHON_EXE:-python3}"
for tool in make yosys openroad "$PY"; do
  command -v "$tool" >/dev/null || { echo "flow.sh: $tool not found" >&2; exit 2; }
done

failures=0
fail() { echo "FAIL: $*" >&2; failures=$((failures + 1)); }

# POST_CTS_TCL (run inside ORFS's cts step): the SDC again with the tree built, so the port
# budgets count from the tree's mean arrival, then timing repair at both corners and legalisation
# ('signoff help closing', "Every kit").
cat > "$OUT/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
source $::env(LOMVAR_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

MK=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$ROOT/flow/config.mk"
    WORK_HOME="$OUT" NUM_CORES="$CORES" POST_CTS_TCL="$OUT/post_cts.tcl")
BASE=asap7/lomvar_core/base
RES="$OUT/results/$BASE"; REP="$OUT/reports/$BASE"; LOG="$OUT/logs/$BASE"

t0=$(date +%s)
steps=(synth floorplan place cts route finish)
ran=0
[ "$REREAD" -eq 1 ] && steps=()
for s in "${steps[@]}"; do
  echo "flow step $s started $(date -u +%H:%M:%S)"
  if "${MK[@]}" "$s" > "$OUT/make_$s.log" 2>&1; then
    ran=$((ran + 1))
  else
    fail "ORFS step $s failed (log $OUT/make_$s.log)"
    tail -20 "$OUT/make_$s.log" | sed 's/=/ is /g' >&2
    break
  fi
done
not_run=$(( ${#steps[@]} - ran - (ran < ${#steps[@]} ? 1 : 0) ))
[ "$not_run" -gt 0 ] && { failures=$((failures + not_run)); echo "FAIL: $not_run steps not run" >&2; }
t1=$(date +%s)
[ "$REREAD" -eq 0 ] && echo "flow_wall_s = $((t1 - t0))"

# ---------------------------------------------------------------- analysis of the routed design
for f in "$RES/6_final.odb" "$RES/6_final.sdc" "$RES/6_final.spef" "$RES/6_final.v" \
         "$LOG/5_2_route.json" "$LOG/5_1_grt.log"; do
  [ -s "$f" ] || fail "missing $f"
done

libs() { "${MK[@]}" "print-$1" 2>/dev/null | sed -n "s/^$1: //p"; }
SLOW_LIBS=$(libs WC_NLDM_LIB_FILES); FAST_LIBS=$(libs BC_NLDM_LIB_FILES)
TYP_LIBS=$(libs TC_NLDM_LIB_FILES)
[ -n "$SLOW_LIBS" ] && [ -n "$FAST_LIBS" ] && [ -n "$TYP_LIBS" ] || fail "Liberty lists not found"

# One corner loaded at a time ('signoff help closing': with several corners in one session a
# generated clock's latency mixes them). The routed parasitics are the flow's 6_final.spef
# (OpenRCX on ASAP7's rules).
cat > "$OUT/sta_corner.tcl" <<'EOF'
read_db $::env(FLOW_ODB)
foreach f $::env(FLOW_LIBS) { read_liberty $f }
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
set side $::env(FLOW_SIDE)
if {$side eq "max"} {
  report_checks -path_delay max -group_path_count 3 -digits 1 > $::env(FLOW_RPT)
  puts "RESULT setup_ps [sta::format_time [sta::worst_slack_cmd max] 3]"
  puts "RESULT setup_tns_ps [sta::format_time [sta::total_negative_slack_cmd max] 3]"
} elseif {$side eq "min"} {
  report_checks -path_delay min -group_path_count 3 -digits 1 > $::env(FLOW_RPT)
  puts "RESULT hold_ps [sta::format_time [sta::worst_slack_cmd min] 3]"
} else {
  # Power at 250 MHz: every clock at 4 ns (ckr is the reference retimed, and a locked divided
  # clock runs at the reference's frequency at every N). Activity: OpenSTA's default, 0.1
  # transitions a cycle at the data inputs, propagated through the logic; clocks at their rate.
  foreach c {ckr ref div_clk} { create_clock -name $c -period 4000 [get_ports $c] }
  set_propagated_clock [all_clocks]
  report_power > $::env(FLOW_RPT)
  set fh [open $::env(FLOW_RPT)]; set text [read $fh]; close $fh
  if {[regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total]} {
    puts "RESULT power_w $total"
  }
}
EOF

sta() {  # corner-name side libs -> RESULT lines
  FLOW_ODB="$RES/6_final.odb" FLOW_SDC="$RES/6_final.sdc" FLOW_SPEF="$RES/6_final.spef" \
  FLOW_LIBS="$3" FLOW_SIDE="$2" FLOW_RPT="$OUT/sta_$1.rpt" \
    openroad -no_init -no_splash -exit "$OUT/sta_corner.tcl" > "$OUT/sta_$1.log" 2>&1 \
    || fail "STA at $1 failed (log $OUT/sta_$1.log)"
  grep '^RESULT ' "$OUT/sta_$1.log"
}
num() {  # key text -> number, or empty
  awk -v k="$1" '$1 == "RESULT" && $2 == k && $3 ~ /^-?[0-9.eE+-]+$/ { print $3 }' <<< "$2"
}

setup_ps=""; hold_ps=""; power_w=""
if [ -s "$RES/6_final.odb" ] && [ -s "$RES/6_final.spef" ]; then
  echo "STA slow corner (setup)"
  r=$(sta slow max "$SLOW_LIBS"); setup_ps=$(num setup_ps "$r")
  echo "STA fast corner (hold)"
  r=$(sta fast min "$FAST_LIBS"); hold_ps=$(num hold_ps "$r")
  echo "STA typical corner (power)"
  r=$(sta typ power "$TYP_LIBS"); power_w=$(num power_w "$r")
fi
if [ -n "$setup_ps" ]; then echo "setup_slack_ns = $(awk -v x="$setup_ps" 'BEGIN{printf "%.4f", x/1000}')"
else fail "setup slack not read"; fi
if [ -n "$hold_ps" ]; then echo "hold_slack_ns = $(awk -v x="$hold_ps" 'BEGIN{printf "%.4f", x/1000}')"
else fail "hold slack not read"; fi
if [ -n "$power_w" ]; then echo "power_mw = $(awk -v x="$power_w" 'BEGIN{printf "%.4f", x*1000}')"
else fail "power not read"; fi

# Cells, area, antennas and a small stand-in for LVS (ORFS's `make lvs` fails as installed):
# every signal net with two or more pins routed, no unplaced instance, and 6_final.v's instance
# count equal to the routed DB's (fill, tap and other physical-only cells aside).
cat > "$OUT/db_checks.tcl" <<'EOF'
read_db $::env(FLOW_ODB)
set block [ord::get_db_block]
set n 0; set nfill 0; set ntap 0; set area 0.0; set unplaced 0
foreach inst [$block getInsts] {
  set m [$inst getMaster]; set name [$m getName]
  if {![$inst isPlaced]} { incr unplaced }
  if {[regexp {^(FILLER|DECAP)} $name]} { incr nfill; continue }
  if {[regexp {^TAPCELL} $name]} { incr ntap; continue }
  incr n
  set area [expr {$area + [$m getWidth] * [$m getHeight]}]
}
set dbu [$block getDbUnitsPerMicron]
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts "RESULT cells $n"
puts "RESULT fill $nfill"
puts "RESULT tap $ntap"
puts "RESULT area_um2 [expr {$area / double($dbu) / double($dbu)}]"
puts "RESULT unplaced $unplaced"
puts "RESULT unrouted $unrouted"
puts "RESULT antenna [check_antennas]"
EOF
cells=""; fill=""; tap=""; area=""; unplaced=""; unrouted=""; antenna=""
if [ -s "$RES/6_final.odb" ]; then
  echo "DB checks on 6_final.odb"
  FLOW_ODB="$RES/6_final.odb" openroad -no_init -no_splash -exit "$OUT/db_checks.tcl" \
    > "$OUT/db_checks.log" 2>&1 || fail "DB checks failed (log $OUT/db_checks.log)"
  r=$(grep '^RESULT ' "$OUT/db_checks.log")
  cells=$(num cells "$r"); fill=$(num fill "$r"); tap=$(num tap "$r"); area=$(num area_um2 "$r")
  unplaced=$(num unplaced "$r"); unrouted=$(num unrouted "$r"); antenna=$(num antenna "$r")
fi
# Instances in 6_final.v: lines that open a cell instance (`CELL_ASAP7_75t_X name (`).
v_insts=""
[ -s "$RES/6_final.v" ] && v_insts=$(grep -cE '^\s+[A-Za-z0-9_]+_ASAP7_75t_[LRS]+\s+\S+\s*\(' "$RES/6_final.v")

# Detailed-route DRC left (the route step's metric) and global-route overflow (its log).
drc=""; overflow=""
[ -s "$LOG/5_2_route.json" ] && drc=$("$PY" -c '
import json, sys
d = json.load(open(sys.argv[1]))
v = d.get("detailedroute__route__drc_errors")
print("" if v is None else int(v))' "$LOG/5_2_route.json")
# The last "Final congestion report" of the global-route log: its Total line ends with the total
# overflow (Max H / Max V / Total Overflow).
[ -s "$LOG/5_1_grt.log" ] && overflow=$(awk '/Final congestion report/ { f = 1 }
  f && /^Total[ \t]+[0-9]/ && /\// && $NF ~ /^[0-9]+$/ { v = $NF; f = 0 }
  END { if (v != "") print v }' "$LOG/5_1_grt.log")

for v in cells fill tap area unplaced unrouted antenna v_insts drc overflow; do
  [ -n "${!v}" ] || fail "figure $v not read"
done
if [ -n "$drc" ] && [ -n "$overflow" ] && [ -n "$antenna" ]; then
  echo "drc_violations = $drc"
  echo "grt_overflow = $overflow"
  echo "antenna_violations = $antenna"
  echo "violations = $((drc + overflow + antenna))"
fi
# `cells`: ASAP7 cells after synthesis (the plan's budget counts those); the routed design's count
# (buffers and resizing added, fill and tap aside) is `routed_cells`.
synth_cells=""
[ -s "$REP/synth_stat.txt" ] && synth_cells=$(awk '$NF == "cells" && $1 ~ /^[0-9]+$/ { print $1; exit }' "$REP/synth_stat.txt")
[ -n "$synth_cells" ] && echo "cells = $synth_cells" || fail "synthesis cell count not read ($REP/synth_stat.txt)"
[ -n "$cells" ] && { echo "routed_cells = $cells"; echo "fill_cells = $fill"; echo "tap_cells = $tap"; }
[ -n "$area" ] && echo "area_um2 = $(awk -v x="$area" 'BEGIN{printf "%.1f", x}')"
if [ -n "$unplaced" ] && [ -n "$unrouted" ] && [ -n "$v_insts" ] && [ -n "$cells" ]; then
  # Tap cells are physical-only too, and 6_final.v leaves them out with the fill.
  mismatch=$(( v_insts == cells ? 0 : 1 ))
  echo "lvs_standin_errors = $((unplaced + unrouted + mismatch))"
  echo "lvs standin: unplaced $unplaced, unrouted nets $unrouted, netlist instances $v_insts against DB $cells" >&2
fi

echo "failures = $failures"
[ "$failures" -eq 0 ] || exit 1
exit 0
