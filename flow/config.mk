# ORFS configuration of Lomvar's loop logic (lomvar_core) on ASAP7 at 250 MHz.
# Run by benches/flow.sh (make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder>).
# Plan: Lomvar architecture, sections 6 and 8; the design review's R12 (ckr timed at 2.5 ns).

# The repository's root, from this file's place, so the flow can run from $FLOW_HOME.
LOMVAR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM    = asap7
export DESIGN_NAME = lomvar_core
# The design's own name in the run folder's paths (logs/asap7/lomvar_core/base/...).
export DESIGN_NICKNAME = lomvar_core

# The logic only: rtl/*.sv (the cosim wrappers in rtl/cosim/ are not in the chip).
export VERILOG_FILES = $(sort $(wildcard $(LOMVAR_ROOT)/rtl/*.sv))
# SystemVerilog through Yosys's built-in read_slang (no plugin, no `-m slang`): the RTL uses
# always_ff, unpacked arrays and an escaped port name (\ref ) that read_verilog does not take.
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOMVAR_ROOT)/flow/constraint.sdc
# POST_CTS_TCL sources the SDC again once the tree is built; SDC_FILE is unset by then.
export LOMVAR_SDC = $(SDC_FILE)

# The kit's integrated clock gate (ICGx1) is instantiated by hand through rtl/cg_icg.sv, one gate a
# register group that holds between writes (Lomvar architecture, section 6; design review Q2). The
# platform's configuration, read after this file, puts ICG* on its don't-use list; `override`
# keeps the platform's list without it (synthesis still maps no gate by itself: Yosys's ABC takes
# no sequential cell, and the resizer sizes the instantiated gates only).
override DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF*

# Synthesis against the slow (WC: SS, 100 C) Liberty, so ABC maps for the corner that sets setup.
export CORNER = WC
# Area script: 250 MHz leaves wide margins on ASAP7, and the cell count (plan: 3,000) binds.
export ABC_AREA = 1

# Mixed threshold: RVT first, with LVT and SLVT beside it (the platform's ASAP7_USE_VT; the first
# is the primary). On RVT alone the slow corner (SS, 0.63 V, 100 C) left the ckr paths through
# the loop filter about 0.96 ns short of 2.5 ns after the tree, and with LVT 0.11 ns
# (build/h12, 2026-12-21, development session); the faster variants are the kit's own cells,
# taken by synthesis and by the resizer's VT swap where timing needs them.
export ASAP7_USE_VT = RVT LVT SLVT

# Two timing corners in every OpenROAD step: the stock flow repairs one corner otherwise.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan: a square core at 50 % utilisation (about 2,500 flops and their logic route easily
# there on M2-M7).
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
# One site of padding each side of every cell, in global and in detailed placement. Abutted, the
# cells' M1 pins form long groups whose access patterns the router builds jointly: pin access took
# 4.6 minutes on two cores, and runs twice (global route, detailed route); padded, 0.6 minutes
# (runs FL-1 and FL-2, docs/flow.md). The padding adds about a quarter to the cells' area, so the
# density is 0.70 (0.60 unpadded) for the same spread over the 50 % core.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export PLACE_DENSITY     = 0.70

# Time (plan section 8: the flow's budget is 20 minutes on two cores). Run F-5 took 80, detailed
# route 58 of them; with the padding above, no per-step reports (below) and the global route's
# layer capacity (flow/post_cts.tcl), the logic of commit 1c4371b (16,657 cells) took 45 to the
# GDS in FL-3, detailed route 34 (docs/flow.md, "Wall time on two cores"). Four steps of the stock
# flow are left out to save time: the resizer's setup repair at the floorplan (the ABC buffers are
# removed instead), timing- and routability-driven global placement, and the repair after global
# route. With the tracker's thresholds and the bus read off the loop's path, the repair after the
# tree (flow/post_cts.tcl) alone left setup and hold met at both corners after routing in F-5
# (commit 0b57ab2): setup +0.9 ps, hold +22.8 ps, 0 violations; and in FL-3: +9.4 ps, +20.7 ps.
export REMOVE_ABC_BUFFERS      = 1
export GPL_TIMING_DRIVEN       = 0
export GPL_ROUTABILITY_DRIVEN  = 0
export SKIP_INCREMENTAL_REPAIR = 1
# No timing and design reports at the end of each step: the bench's own sessions on the routed
# design give the figures (slow-corner setup, fast-corner hold, power, cells, antennas). It also
# keeps report_checks away from a clock gated by an input ahead of the port budgets' reference
# pin ('signoff help closing'), which the clock gates (rtl/cg_icg.sv) can make.
export SKIP_REPORT_METRICS     = 1

# Hold is repaired to 20 ps above zero, so the fast corner keeps a margin after routing's
# parasitics replace the placement's estimate; setup repaired to 0 with the 2.5 ns ckr (routed
# slack +0.9 ps in F-5, +9.4 ps in FL-3 and FL-4; a margin for the merged logic's latch paths was
# not run).
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# Timing repair after the tree runs in POST_CTS_TCL, after the SDC is read again with
# ::clock_tree_built set (port budgets then count from the built tree's mean arrival).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOMVAR_ROOT)/flow/post_cts.tcl
