current_design pll_logic

# clocks
# ref: the 50 MHz reference after refbuf
create_clock -name ref -period 20.0 [get_ports ref_clk]
# fcnt: ck / 8 from the divider, ck up to 1.1 GHz: 7.27 ns
create_clock -name fcnt -period 7.27 [get_ports fcnt]
# refbuf's and the divider's jitter are ps; the rest is skew before the clock tree
set_clock_uncertainty 0.25 [get_clocks ref]
set_clock_uncertainty 0.25 [get_clocks fcnt]

# the specification's 5% derate, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# crossings, one by one
# fcnt to ref, Gray counts: one bit changes an edge, so the bus is held to one fcnt period of skew
# rather than cut, and the ref flop's metastability settles in the synchroniser's second stage
set_max_delay 7.27 -ignore_clock_latency -from [get_clocks fcnt] -to [get_cells {u_cal.u_sp.s* u_cal.u_sn.s*}]
set_min_delay 0.0 -ignore_clock_latency -from [get_clocks fcnt] -to [get_cells {u_cal.u_sp.s* u_cal.u_sn.s*}]
# ref to fcnt, the reference toggle: one bit, two-flop synchroniser in the fcnt domain
set_false_path -from [get_clocks ref] -to [get_cells {u_fcnt.u_tog.s*}]
# fcnt to ref, the confirmed loss: only asynchronous set and clear pins in the ref domain (return
# synchroniser, lock flag, pump hold, sticky bit), which act with no ref edge by design (R1)
set_false_path -from [get_cells {u_fcnt.lost_f*}] -to [get_clocks ref]
# the confirmed loss to its status pin: a level the converter reads at its own pace
set_false_path -from [get_cells {u_fcnt.lost_f*}] -to [get_ports ref_lost]
# enable: asynchronous assertion into both domains' reset synchronisers; their release is synchronous
set_false_path -from [get_ports enable]
# standby, win and late: levels from the analog blocks, asynchronous to ref, through a two-flop
# synchroniser (u_in)
set_false_path -from [get_ports {standby win late}]

# the register port: from the converter's own ref-domain logic, a third of the period
set_input_delay 6.0 -clock ref [get_ports {reg_we reg_addr* reg_wdata* rst_n}]
set_output_delay 6.0 -clock ref [get_ports {reg_rdata*}]
# to the analog blocks: settled within 5 ns of the ref edge. div_rst and pfd_rst fall on a ref edge and
# must be low well before the next one, where the pfd's first comparison and the divider's first count
# start; band, code, sel, force and M are levels that the analog side settles over SETTLE_CYC cycles
set_output_delay 15.0 -clock ref [get_ports {en band* code* hold frc frcb sel* p2 p1 p0 div_rst pfd_rst arm clr lock}]
# the pins' loads: the analog blocks' gates and about 100 um of wire each
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
