# Constraints of Lomvar's loop logic (lomvar_core) for the ASAP7 flow. Units: ps and fF (the
# ASAP7 Liberty's). Read by ORFS at synthesis and floorplan, and again after the clock tree
# (POST_CTS_TCL with ::clock_tree_built set), when the port budgets count from the built tree.
# Plan: Lomvar architecture, sections 1 and 6; the design review's R12; rtl/README.md, "Ports"
# and "Clocks, resets, crossings, latency".

current_design lomvar_core

# ---------------------------------------------------------------- clocks
# ckr: the reference's falling edge retimed by the DCO, 4 ns nominal; during band search a cycle
# can be one DCO period short (about 1.2 ns at the slowest band at ss), so it is timed at 2.5 ns
# (R12).
create_clock -name ckr -period 2500 [get_ports ckr]
# ref: the 250 MHz reference (watchdog (a) and the reset synchronizer of its domain). The port
# is the escaped identifier \ref in the RTL; Yosys writes it as `\ref ` in 1_2_yosys.v, and
# OpenSTA and OpenDB name it plainly `ref`.
create_clock -name ref -period 4000 [get_ports ref]
# div_clk: the fastest divided clock band search can reach: the DCO's highest measured frequency
# over the corners, 11.00 GHz at ff (DCO bench, run W-1, wires = 1), over the smallest ratio
# N = 10: 1.10 GHz, 909.09 ps, rounded down to 909 ps.
create_clock -name div_clk -period 909 [get_ports div_clk]

# The DCO-retimed clocks carry a few ps of jitter and the clocks come from outside the block:
# 20 ps of setup uncertainty on each, none on hold (the tree's own skew is propagated).
set_clock_uncertainty -setup 20 [all_clocks]

# The three clocks are asynchronous to each other. Every crossing in the logic is a two-flop
# synchronizer (sync2: the watchdog flags into ckr, run into div_clk, the reset releases) or a
# Gray count through two flops a bit (the race's 12-bit divided count into ckr). The deliberate
# single-flop exceptions, explained in rtl/README.md ("Clocks, resets, crossings, latency"):
#   - the freshness toggle div_tog (div_clk) taken by one capture flop in tdc_decode at ckr,
#     like the TDC bits, with a whole ckr cycle to settle (a second stage would add loop delay);
#   - watchdog (a) takes div_clk's toggle on the reference's falling edge, and watchdog (b)'s
#     reference toggle flips on the reference's falling edge, half a cycle from the divided edge
#     that sits near the reference's rising edge when locked.
# None of these has a fixed phase to time against, so the groups cut every path between them.
set_clock_groups -asynchronous -group {ckr} -group {ref} -group {div_clk}

# ---------------------------------------------------------------- reset
# rst_n is asynchronous, active low. It clears the flops at once and is released through sync2
# in the ckr and ref domains (their recovery and removal are timed from the synchronizers'
# outputs); the div_clk flops take the raw rst_n, but div_clk is stopped (div_hold high from
# reset until run is set) when it releases. No clock edge has a fixed phase to it: false path.
set_false_path -from [get_ports rst_n]

# ---------------------------------------------------------------- ports
# Outside the block: a BUFx2 drives each input (clocks too), and each output drives 3 fF (the
# analog blocks' bit drivers or the chip's register interface, and some wire).
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 3.0 [all_outputs]

# Port budgets on ckr, counted from the registers' mean clock arrival once the tree is built
# (before it, from the ideal clock), as the kit's sign-off helper gives them.
source /opt/signoff/sdc.tcl
set ckr_at [at_mean_arrival ckr]

# reg_we, reg_addr, reg_wdata: from the chip's register interface, launched by ckr-timed flops:
# valid 1,000 ps (40 % of the 2.5 ns cycle) after the edge at most; 0 ps at least.
set reg_in [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay {*}$ckr_at -max 1000 $reg_in
set_input_delay {*}$ckr_at -min 0 $reg_in
# tdc_q: the TDC's sense-amplifier flops switch at the divided edge, about 1.6 ns after a ckr
# edge when locked (ckr is the reference's fall plus two DCO periods; the divided edge sits at
# the reference's rise); 1,700 ps with their clock-to-q. During band search the divided edge
# can fall anywhere in the cycle (the samples are not used then): 0 ps at least.
set tdc_in [get_ports {tdc_q[*]}]
set_input_delay {*}$ckr_at -max 1700 $tdc_in
set_input_delay {*}$ckr_at -min 0 $tdc_in

# coarse, fine_th, div_p, div_s, div_hold: to the DCO's bank drivers and the divider, which
# must see a settled code 1,000 ps before the next ckr edge (the banks' drivers and the
# divider's preload take the rest). div_hold's realigning pulse ends at hold_n, the one flop in
# div_ctrl on ckr's falling edge: OpenSTA times hold_p -> hold_n as the half cycle (1,250 ps)
# and hold_n -> div_hold from the falling edge against this budget, as the flow sees it.
# reg_rdata: combinational read of reg_addr, to the register interface: 1,000 ps before the
# edge, so reg_addr -> reg_rdata has 500 ps. locked, fault: status to the chip, on ckr; their
# paths from the ref and div_clk watchdogs are asynchronous gating (cut by the groups above).
set ana_out [get_ports {coarse[*] fine_th[*] div_p[*] div_s div_hold}]
set reg_out [get_ports {reg_rdata[*] locked fault}]
set_output_delay {*}$ckr_at -max 1000 $ana_out
set_output_delay {*}$ckr_at -min 0 $ana_out
set_output_delay {*}$ckr_at -max 1000 $reg_out
set_output_delay {*}$ckr_at -min 0 $reg_out
