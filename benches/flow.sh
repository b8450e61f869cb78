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
# setup at the slow corner, hold at the fast corner, power at the typical corner. The power
# comes from the logic's own switching in use: the loop model (model/, target lomvar_model_saif,
# built into the run folder) writes the SAIF of lomvar_core over a window of the loop in use on
# the committed test corner tests/cases/model_tt (also with --reread: it is this bench's own).
# Threads: LOMVAR_FLOW_CORES (default 2) is ORFS's NUM_CORES and the model build's jobs.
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
for tool in make cmake yosys openroad "$PY"; do
  command -v "$tool" >/dev/null || { echo "flow.sh: $tool not found" >&2; exit 2; }
done

failures=0
fail() { echo "FAIL: $*" >&2; failures=$((failures + 1)); }

# POST_CTS_TCL is flow/post_cts.tcl (flow/config.mk): the SDC again after the tree, then repair.
MK=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$ROOT/flow/config.mk"
    WORK_HOME="$OUT" NUM_CORES="$CORES")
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

# ---------------------------------------------------------------- the logic's activity in use
# The model's task `activity` (model/README.md): from the logic's own calibration on the test
# corner, every noise source on, a window of 100 us locked at N = 20, a change to 15 and back,
# and the temperature ramp of task `drift` up to the first tracking hop; the SAIF holds that
# window only. Its figures stay in activity/activity.txt; the window's length is echoed.
ACT="$OUT/activity"
SAIF="$ACT/lomvar_core.saif"
mkdir -p "$ACT"
rm -f "$SAIF"
echo "activity: model build (lomvar_model_saif) and task activity"
if cmake -S model -B "$ACT/build" -DCMAKE_BUILD_TYPE=Release > "$ACT/build.log" 2>&1 \
   && cmake --build "$ACT/build" --target lomvar_model_saif -j "$CORES" >> "$ACT/build.log" 2>&1; then
  if "$ACT/build/lomvar_model_saif" --data tests/cases/model_tt --out "$ACT" --task activity \
       --saif "$SAIF" > "$ACT/activity.txt" 2> "$ACT/activity.log"; then
    w=$(awk '$1 == "activity_window_us" && $2 == "=" { print $3 }' "$ACT/activity.txt")
    if [ -n "$w" ]; then echo "activity_window_us = $w"; else fail "activity window not read ($ACT/activity.txt)"; fi
  else
    fail "model task activity failed (log $ACT/activity.log)"
  fi
else
  fail "model build failed (log $ACT/build.log)"
fi
[ -s "$SAIF" ] || fail "missing $SAIF"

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
  # clock runs at the reference's frequency at every N; the model's window has all three at two
  # transitions a 4 ns cycle).
  foreach c {ckr ref div_clk} { create_clock -name $c -period 4000 [get_ports $c] }
  set_propagated_clock [all_clocks]
  proc total_power {rpt key} {
    report_power > $rpt
    set fh [open $rpt]; set text [read $fh]; close $fh
    if {[regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total]} {
      puts "RESULT $key $total"
    }
  }
  # 1. OpenSTA's default activity: 0.1 transitions a cycle at the data inputs, propagated
  # through the logic; clocks at their rate.
  total_power $::env(FLOW_RPT_DEFAULT) power_default_w
  # 2. The model's activity (saif_netlist.tcl): the register bits' flop outputs and the ports
  # from the file, every other pin propagated from them.
  source $::env(FLOW_SAIF_TCL)
  if {[catch {saif_onto_netlist $::env(FLOW_SAIF) $::env(FLOW_SAIF_NET)} n]} {
    puts "activity file not taken: $n"
  } else {
    lassign $n regs regs_hit skipped ports ports_hit unmatched latches latches_hit gates
    puts "RESULT act_registers $regs"
    puts "RESULT act_latches $latches"
    puts "RESULT act_latches_hit $latches_hit"
    puts "RESULT act_clock_gates $gates"
    puts "RESULT act_registers_hit $regs_hit"
    puts "RESULT act_registers_skipped $skipped"
    puts "RESULT act_ports $ports"
    puts "RESULT act_ports_hit $ports_hit"
    if {[catch {read_saif -scope lomvar_core $::env(FLOW_SAIF_NET)} err]} {
      puts "read_saif failed: $err"
    } else {
      sta::with_output_to_variable ann { report_activity_annotation }
      set fh [open $::env(FLOW_RPT_ANN) w]
      puts $fh "$ann\nregisters not taken from the file ($skipped):\n[join $unmatched \n]"
      close $fh
      if {[regexp -line {^saif\s+(\d+)} $ann -> n_saif]} { puts "RESULT act_pins_saif $n_saif" }
      if {[regexp -line {^unannotated\s+(\d+)} $ann -> n_un]} { puts "RESULT act_pins_unannotated $n_un" }
      total_power $::env(FLOW_RPT) power_w
    }
  }
}
EOF

# The model's SAIF onto the routed netlist (sourced by the power session). The file names the
# RTL's signals in its hierarchy (lomvar_core/lomvar_core/u_regs/..., a bus bit as name\[i\], an
# unpacked array's as name[e]\[i\]); the netlist is flat, and a register bit is a flop or a latch
# named after it with Yosys's cell suffix (u_regs.t_kp\[100\]$_DFFE_PN0P_; a latch's is
# $_DLATCH_P_ or $_DLATCH_N_). read_saif annotates pins by instance and pin name, so the file is
# written again for the netlist: each register bit's flop or latch output and each port but the
# clocks (those are the session's clocks). The kit's clock gates (ICGx1, rtl/cg_icg.sv) have no
# bit of their own: OpenSTA propagates their gated clock from the enable, and every combinational
# pin's activity from the annotated ones.
cat > "$OUT/saif_netlist.tcl" <<'EOF'
# -> {header bits}: header DURATION and TIMESCALE; bits: the flat RTL bit name -> {T1 TC}
proc saif_rtl_bits {file} {
  set fh [open $file]
  set stack {}; set bits [dict create]; set hdr [dict create]
  while {[gets $fh line] >= 0} {
    if {[regexp {^\s*\(INSTANCE\s+(\S+)\s*$} $line -> name]} {
      lappend stack $name
    } elseif {[regexp {^\s*\(NET\s*$} $line]} {
      lappend stack ""
    } elseif {[regexp {^\s*\)\s*$} $line]} {
      set stack [lrange $stack 0 end-1]
    } elseif {[regexp {^\s*\((\S+)\s+\(T0\s+\d+\)\s+\(T1\s+(\d+)\).*\(TC\s+(\d+)\)\)\s*$} $line -> name t1 tc]} {
      # below lomvar_core/lomvar_core (the model's wrapper repeats the ports a level up)
      set path [lsearch -all -inline -not -exact $stack ""]
      if {[llength $path] < 2} continue
      set name [string map {\\[ [ \\] ]} $name]
      dict set bits [join [concat [lrange $path 2 end] [list $name]] .] [list $t1 $tc]
    } elseif {[regexp {^\s*\((DURATION|TIMESCALE)\s+([^)]*)\)} $line -> key val]} {
      dict set hdr $key [string trim $val]
    }
  }
  close $fh
  if {![dict exists $hdr DURATION] || ![dict exists $hdr TIMESCALE] || [dict size $bits] == 0} {
    error "$file: no DURATION, TIMESCALE or nets"
  }
  # An unpacked array `logic [W-1:0] a [N]` (rtl/regs.sv declares its table so) is one vector in
  # the netlist: slang lays [N] out as [0:N-1], element e's bit i at a[(N-1-e) W + i].
  set shape [dict create]
  dict for {name v} $bits {
    if {[regexp {^(.*)\[(\d+)\]\[(\d+)\]$} $name -> base e i]} {
      lassign [expr {[dict exists $shape $base] ? [dict get $shape $base] : {0 0}}] n w
      dict set shape $base [list [expr {max($n, $e + 1)}] [expr {max($w, $i + 1)}]]
    }
  }
  set flat [dict create]
  dict for {name v} $bits {
    if {[regexp {^(.*)\[(\d+)\]\[(\d+)\]$} $name -> base e i]} {
      lassign [dict get $shape $base] n w
      dict set flat "$base\[[expr {($n - 1 - $e) * $w + $i}]\]" $v
    } else {
      dict set flat $name $v
    }
  }
  return [list $hdr $flat]
}

proc saif_net {fh pin t1 tc dur} {
  puts $fh "   ($pin (T0 [expr {$dur - $t1}]) (T1 $t1) (TZ 0) (TX 0) (TB 0) (TC $tc))"
}

# Writes the netlist's SAIF; -> {registers annotated skipped ports annotated skipped-names}
proc saif_onto_netlist {rtl_file net_file} {
  lassign [saif_rtl_bits $rtl_file] hdr bits
  set dur [dict get $hdr DURATION]
  # Each bus's width in the file: a register bus whose flops go beyond it in the netlist is not
  # the RTL's bits (a state machine re-encoded by synthesis, or a netlist of other logic) and
  # takes nothing from the file.
  set width [dict create]
  dict for {name v} $bits {
    if {[regexp {^(.*)\[(\d+)\]$} $name -> base i]} {
      dict set width $base [expr {[dict exists $width $base] ? max([dict get $width $base], $i + 1) : $i + 1}]
    }
  }
  # Registers: flops and latches (all_registers returns both; -level_sensitive the latches). A
  # clock gate is not one here: ICGx1's latch holds the enable, its output is a clock, and OpenSTA
  # takes that from the enable's activity (the kit's gates are the ICG cells; an OpenSTA that
  # lists them as registers would otherwise count them as bits not found).
  set regs {}
  foreach r [all_registers -cells] {
    if {![string match ICG* [get_property $r ref_name]]} { lappend regs $r }
  }
  set gates [llength [get_cells -filter "ref_name =~ ICG*" *]]
  set latch [dict create]
  foreach r [all_registers -cells -level_sensitive] { dict set latch [get_full_name $r] 1 }
  set wrong [dict create]
  foreach r $regs {
    if {[regexp {^(.*)\[(\d+)\]\$_[A-Z0-9_]+_$} [get_full_name $r] -> base i]
        && (![dict exists $width $base] || $i >= [dict get $width $base])} {
      dict set wrong $base 1
    }
  }
  set fh [open $net_file w]
  puts $fh "(SAIFILE\n(SAIFVERSION \"2.0\")\n(DIRECTION \"backward\")\n(PROGRAM_NAME \"flow.sh\")"
  puts $fh "(DIVIDER / )\n(TIMESCALE [dict get $hdr TIMESCALE])\n(DURATION $dur)\n (INSTANCE lomvar_core\n  (NET"
  set nports 0; set ports_hit 0
  foreach p [get_ports *] {
    set name [get_full_name $p]
    if {$name in {ckr ref div_clk}} continue
    incr nports
    if {![dict exists $bits $name]} continue
    lassign [dict get $bits $name] t1 tc
    saif_net $fh [string map {[ \\[ ] \\]} $name] $t1 $tc $dur
    incr ports_hit
  }
  puts $fh "  )"
  set regs_hit 0; set skipped 0; set unmatched {}; set latches 0; set latches_hit 0
  foreach r $regs {
    set name [get_full_name $r]
    set is_latch [dict exists $latch $name]
    if {$is_latch} { incr latches }
    if {![regexp {^(.*)\$_[A-Z0-9_]+_$} $name -> bit]} { set bit $name }
    set base ""
    regexp {^(.*)\[\d+\]$} $bit -> base
    # not in the file, a bus not the RTL's, or a name with SAIF's divider '/' in it (read_saif
    # cannot take it back)
    if {![dict exists $bits $bit] || [dict exists $wrong $base] || [string first / $name] >= 0} {
      incr skipped; lappend unmatched $name
      continue
    }
    set outs [get_pins -of_objects $r -filter "direction == output"]
    if {[llength $outs] != 1} { incr skipped; lappend unmatched $name; continue }
    set pin [get_property $outs lib_pin_name]
    lassign [dict get $bits $bit] t1 tc
    # ASAP7's flops have only QN: synthesis stores the register's value and inverts it at QN.
    # Its latches (DHLx1 open while CLK is high, DLLx1 while low) have only Q, the value itself.
    if {!$is_latch && $pin eq "QN"} {
      set t1 [expr {$dur - $t1}]
    } elseif {$pin ne "Q"} {
      incr skipped; lappend unmatched $name; continue
    }
    puts $fh "  (INSTANCE [string map {[ \\[ ] \\]} $name]\n   (NET"
    saif_net $fh $pin $t1 $tc $dur
    puts $fh "   )\n  )"
    incr regs_hit
    if {$is_latch} { incr latches_hit }
  }
  puts $fh " )\n)"
  close $fh
  return [list [llength $regs] $regs_hit $skipped $nports $ports_hit $unmatched \
            $latches $latches_hit $gates]
}
EOF

sta() {  # corner-name side libs -> RESULT lines
  FLOW_ODB="$RES/6_final.odb" FLOW_SDC="$RES/6_final.sdc" FLOW_SPEF="$RES/6_final.spef" \
  FLOW_LIBS="$3" FLOW_SIDE="$2" FLOW_RPT="$OUT/sta_$1.rpt" \
  FLOW_RPT_DEFAULT="$OUT/sta_$1_default.rpt" FLOW_RPT_ANN="$OUT/sta_$1_annotation.rpt" \
  FLOW_SAIF="$SAIF" FLOW_SAIF_NET="$ACT/lomvar_core_netlist.saif" FLOW_SAIF_TCL="$OUT/saif_netlist.tcl" \
    openroad -no_init -no_splash -exit "$OUT/sta_corner.tcl" > "$OUT/sta_$1.log" 2>&1 \
    || fail "STA at $1 failed (log $OUT/sta_$1.log)"
  grep '^RESULT ' "$OUT/sta_$1.log"
}
num() {  # key text -> number, or empty
  awk -v k="$1" '$1 == "RESULT" && $2 == k && $3 ~ /^-?[0-9.eE+-]+$/ { print $3 }' <<< "$2"
}

setup_ps=""; hold_ps=""; power_w=""; power_default_w=""
a_regs=""; a_regs_hit=""; a_skipped=""; a_ports=""; a_ports_hit=""; a_pins=""; a_other=""
a_latches=""; a_latches_hit=""; a_gates=""
if [ -s "$RES/6_final.odb" ] && [ -s "$RES/6_final.spef" ]; then
  echo "STA slow corner (setup)"
  r=$(sta slow max "$SLOW_LIBS"); setup_ps=$(num setup_ps "$r")
  echo "STA fast corner (hold)"
  r=$(sta fast min "$FAST_LIBS"); hold_ps=$(num hold_ps "$r")
  echo "STA typical corner (power: the default activity, then the model's)"
  r=$(sta typ power "$TYP_LIBS")
  power_w=$(num power_w "$r"); power_default_w=$(num power_default_w "$r")
  a_regs=$(num act_registers "$r"); a_regs_hit=$(num act_registers_hit "$r")
  a_skipped=$(num act_registers_skipped "$r")
  a_latches=$(num act_latches "$r"); a_latches_hit=$(num act_latches_hit "$r")
  a_gates=$(num act_clock_gates "$r")
  a_ports=$(num act_ports "$r"); a_ports_hit=$(num act_ports_hit "$r")
  a_pins=$(num act_pins_saif "$r"); a_other=$(num act_pins_unannotated "$r")
fi
if [ -n "$setup_ps" ]; then echo "setup_slack_ns = $(awk -v x="$setup_ps" 'BEGIN{printf "%.4f", x/1000}')"
else fail "setup slack not read"; fi
if [ -n "$hold_ps" ]; then echo "hold_slack_ns = $(awk -v x="$hold_ps" 'BEGIN{printf "%.4f", x/1000}')"
else fail "hold slack not read"; fi
if [ -n "$power_default_w" ]; then echo "power_default_mw = $(awk -v x="$power_default_w" 'BEGIN{printf "%.4f", x*1000}')"
else fail "power at the default activity not read"; fi
# The annotated share: the register outputs and ports (clocks aside) that took their activity
# from the file, over all of them (every other pin's is propagated from these). Below 0.9 the
# file is not this netlist's logic, or its names were not matched: the power is not believed.
if [ -n "$a_regs" ] && [ -n "$a_regs_hit" ] && [ -n "$a_skipped" ] && [ -n "$a_ports" ] \
   && [ -n "$a_ports_hit" ] && [ -n "$a_pins" ] && [ -n "$a_other" ] && [ -n "$a_latches" ] \
   && [ -n "$a_latches_hit" ] && [ -n "$a_gates" ] && [ $((a_regs + a_ports)) -gt 0 ]; then
  share=$(awk -v a=$((a_regs_hit + a_ports_hit)) -v b=$((a_regs + a_ports)) 'BEGIN{printf "%.4f", a/b}')
  echo "activity_annotated_share = $share"
  echo "activity_annotated_pins = $a_pins"
  echo "activity from the file: registers $a_regs_hit of $a_regs ($a_skipped not matched; latches $a_latches_hit of $a_latches among them), clock gates $a_gates left to propagation, ports $a_ports_hit of $a_ports; pins $a_pins from the file, $a_other propagated (report $OUT/sta_typ_annotation.rpt)" >&2
  awk -v s="$share" 'BEGIN{exit !(s >= 0.9)}' || fail "activity annotated share $share, below 0.9"
else
  fail "activity annotation not read (log $OUT/sta_typ.log)"
fi
if [ -n "$power_w" ]; then echo "power_mw = $(awk -v x="$power_w" 'BEGIN{printf "%.4f", x*1000}')"
else fail "power from the model's activity not read (log $OUT/sta_typ.log)"; fi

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
# With a module kept through synthesis (rtl/reg_rmux.sv) Yosys prints each module's own count and
# then the design hierarchy's total: the total is the figure, else the only module's count.
[ -s "$REP/synth_stat.txt" ] && synth_cells=$(awk '$NF == "cells" && $1 ~ /^[0-9]+$/ { if (!first) first = $1 }
    /=== design hierarchy ===/ { hier = 1 } hier && $NF == "cells" && $1 ~ /^[0-9]+$/ { tot = $1 }
    END { if (tot != "") print tot; else if (first != "") print first }' "$REP/synth_stat.txt")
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
