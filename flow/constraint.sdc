current_design pll_logic

# clocks
# ref: 50 MHz after refbuf
create_clock -name ref -period 20.0 [get_ports ref_clk]
# fcnt: ck / 8 at the fastest ring the logic can command: band 0 at the top of the control, 2.26 GHz at ff
# (Design review, G2)
create_clock -name fcnt -period 3.54 [get_ports fcnt]
# uncertainty: skew before the tree
set_clock_uncertainty 0.25 [get_clocks ref]
set_clock_uncertainty 0.25 [get_clocks fcnt]

# 5% derate, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# crossings, one by one
# fcnt to ref, Gray: one period of skew
set_max_delay 3.54 -ignore_clock_latency -from [get_clocks fcnt] -to [get_cells {u_cal.u_sp.s* u_cal.u_sn.s*}]
set_min_delay 0.0 -ignore_clock_latency -from [get_clocks fcnt] -to [get_cells {u_cal.u_sp.s* u_cal.u_sn.s*}]
# ref to fcnt toggle: two-flop synchroniser
set_false_path -from [get_clocks ref] -to [get_cells {u_fcnt.u_tog.s*}]
# loss: asynchronous set and clear only
set_false_path -from [get_cells {u_fcnt.lost_f*}] -to [get_clocks ref]
# loss to its pin: a level, read slowly
set_false_path -from [get_cells {u_fcnt.lost_f*}] -to [get_ports ref_lost]
# enable: asynchronous assertion only
set_false_path -from [get_ports enable]
# analog levels: two-flop synchroniser
set_false_path -from [get_ports {standby win late}]

# register port: a third of the period
set_input_delay 6.0 -clock ref [get_ports {reg_we reg_addr* reg_wdata* rst_n}]
set_output_delay 6.0 -clock ref [get_ports {reg_rdata*}]
# analog side: settled within 5 ns
set_output_delay 15.0 -clock ref [get_ports {en band* code* hold frc frcb sel* p2 p1 p0 div_rst pfd_rst arm clr lock}]
# loads: gates and 100 um of wire
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
