# Benches

We keep each bench's stimulus, loads and printed figures here, one section a file; the decks and scripts carry only labels.
## benches/behav_loop.sp (the loop on the behavioural twins)
- Run: `make behav-loop` (tools/dev-sim with DEV_CELLDIR=behav), tt, M = 10.
- Band 6 and code 32 are what the loop bench's rule picked on the twin oscillator (`benches/loop.py --twins all`).
- vctrl starts 30 mV above the twin's lock point of 0.930 V.
- Frequency over 50 reference cycles (1 us) near the end: N = 20 periods between divided edges; phase error is
  the first divided edge after 4.95 us against the first reference edge after it (edges come at whole
  multiples of 20 ns, so both fall in the same cycle).

## benches/bias_dev.sp (bias cell)
- The bias sources iref through ammeter Vir into a pump (code 0, both currents dumped, out held at VDD / 2).
- vforce drives 52 pF of cap_mim_m3_1 (161 x 161 um), so the load follows the corner's capacitance like the
  filter's C1 + C2 when forced.
- sel = 01 (vmid) to 2 us, 00 (vlo) from 2 us, 10 (vhi) from 3 us (the pin table's encoding); 100 ps edges.
- Residual = vforce 0.4 us after a step minus vforce 0.95 us after it (settled value); the static error of
  each level against its ideal fraction of VDD is printed too.
- The operating point is taken first with en low (the source's dc value): the supply current when off. en
  goes low again at 4.2 us in the transient.

## benches/osc_fmax.sp (the ring's top frequency)
- The fastest band (0) at the top of the control window (VDD - 0.5 V), the point the coverage row band_high
  reads.
- One transient from power-up (VDD and en ramp from 0 in 2 ns: the ring must start by itself), 45 ns to
  settle, then 3 periods of ck timed at VDD/2.
- Load, step and timing as the tuning-curve deck's (benches/osc.sp) point f_b0_v6_ghz, whose power-up point
  this is. Step 10 ps: 50 a cycle up to 2 GHz.
- Load: ck drives the divider's TSPC input and clkbuf's AC-coupled input plus 10 fF of wire; 10 fF of wire
  on each bias line between the blocks.

## benches/pump_stop.sp (pump off with the reference stopped)
- The loop locked: ref and fdiv at 50 MHz in phase, arm high, clr low, pump code 32 (64 uA), the pump's
  output held at 0.9 V by a source that reads its current.
- The reference's last edge is at 60 ns (two locked cycles after clr falls at 30 ns; the run starts from its
  operating point, so nothing else needs settling). At the divided edge of 80 ns no reference edge comes, DN
  stays high, and the late guard (fdiv delayed about 1.2 ns samples DN while no reference edge has come) sets
  late, which the pump ORs with hold inside the cell.
- clr is high for the first 30 ns, as the logic holds it while disabled (late has no power-on reset).
- Printed: pump_off_ns (from that divided edge to the pump current's last passage through 10% of its peak),
  i_after_2ns_ua (the largest current from 2 ns after the edge to the end), guard_charge_fc (the charge the
  guard lets through), icp_peak_ua.

## benches/standby.sp (standby current)
- The whole PLL (top/pll.spice) on one supply VDD, clk_out into the converter's 150 fF. The logic inputs are
  sources on their own supply, at the levels the logic leaves in standby (Logic, Sequencer: the analog
  blocks powered down, band and pump codes kept): en = 0 (bias, vtoi, vco off; clkbuf parked), band = 6 and
  code = 32 (kept codes, mid-range), hold = 1 (pump held), force = 0 / forceb = 1 (filter not forced),
  sel = 00, M = 10 (p = 010), div_rst = 1, pfd_rst = 1, arm = 0, clr = 1.
- Two cases in one transient (an operating point alone does not converge at sf: floating dynamic nodes of
  the divider and the held filter), the worst printed as the figure: reference stopped (ref_in low), supply
  current averaged from 20 to 40 ns; reference running (ref_in 50 MHz from 40 ns, 200 ps edges, as the 50 ohm
  pin), averaged over the next two reference periods, 40 to 80 ns.
- The deck prints standby_analog_ua (the larger of the two, uA), clk_out_v (the highest level of clk_out
  over the run, V), and the two cases' currents (standby_stopped_ua, standby_running_ua).
- Its post script, benches/standby_logic.py (next section), adds the logic's current, built in the same run
  folder, and prints standby_ua.
- Under sign-off the cells come from the netlist; the two levels above are read by the .include lines
  (relative to the benches folder). With tools/dev-sim, which includes them from the `* top:` lines, the
  run folder's parent needs a link top -> the project's top/ (Clock buffer notes, Standby).

## benches/standby_logic.py, benches/standby_entry.sv (the standby bench's post: the logic on transistors)
- Runs after each run of standby.sp, from the project's root, all in `$SIGNOFF_DIR/logic` (shared design
  review, K3, Q2, K4): it reads no other bench's build. `--netlist FILE` takes a gate netlist in place of
  its own synthesis (the routed 6_final.v for the comparison in The logic, Standby current on the
  transistors).
- Models, temperature and supply: the run's own header (the lines of run.sp before `.include cells.spice`,
  since sign-off writes no $SIGNOFF_HEADER file for a deck's post), checked against $SIGNOFF_TEMP and
  $SIGNOFF_VDD. refbuf comes from the run's cells.spice.
- Synthesis: Yosys, the RTL files of flow/config.mk through read_slang, `synth -flatten`, dfflibmap and abc
  onto sky130_fd_sc_hd (tt Liberty for the cells' functions; the flow's dont-use probe and lpflow cells
  left out), conb_1 ties, buf_1 on port-to-port nets; Verilog and JSON of one netlist.
- Standby entry (Icarus, the kit's functional cell models, no delays): the logic bench's testbench up to its
  run block (the line `// ---------------- run ----------------`), then standby_entry.sv: reset, lock at
  M = 10, standby, 3 us in STBY, the reference low 5 ns after a falling edge; a generated include prints
  each cell's input levels and each flop's Q. It must print PASS for standby_entry (STBY, en low, hold high,
  lock low) and netlist_matches_rtl, and no level may be x or z.
- Leakage: one instance of each cell state (type, input levels, Q), each on its own supply source, its
  inputs on ideal rails, .op; the sum by count is logic_leak_ua. Flops: each state is first taken through
  the flop's own pins in a 10 ns transient (D at the state, one capturing clock edge, then every pin to its
  standby level), and every inner node's level there is a .nodeset for the .op; the flops' .op is a deck of
  its own (one cell's hard start in a shared deck brings gmin stepping, which lost five of ten states at fs),
  and each flop's Q must come out at its state (within 10% of VDD) or the script fails. The other cells go
  in decks of at most 100 states (the kit's combined models take about 6 MB an instance).
- Clocked part: the cells on ref_clk (and on through combinational cells, none here: the falling-edge flop
  `u_gate.s1` and the clock gate), inputs at their standby levels, flops loaded as above and held as .ic,
  in an 85 ns transient: the reference stopped to 25 ns, then 50 MHz. ref_clk is driven by refbuf from
  ref_in (200 ps edges, as the deck's), with 10 fF of the pll's route plus 1.39 fF of the logic's own
  (ref_clk's wire and coupling in the routed SPEF); a second refbuf drives the 10 fF alone. The clocked
  part is the cells' supply averaged over 45 to 85 ns minus over 15 to 25 ns, plus the first refbuf's
  supply minus the second's over the same windows (the logic's pins and route). Every output of a flop or
  the gate must stay within 10% of VDD while the reference runs.
- Printed: standby_analog_ua (the deck's, again), logic_leak_ua, logic_clocked_ua, logic_standby_ua (their
  sum) and standby_ua, the whole PLL: the larger of the reference stopped (analog stopped + leakage) and
  running (analog running + leakage + clocked); `#` lines with the cell counts, the states, the four
  leakiest cell types and the clocked part's split. It exits non-zero with no figure when a file, a tool,
  a state or a number is missing or unparsed.
- Files in `$SIGNOFF_DIR/logic`: synth.log, netlist.v/.json, tb_standby.sv, standby_states.txt,
  load/hold/leak*/clocked .sp and .log, leak_states.txt (each state, its count and current),
  leak_by_cell.txt (by cell type).

## benches/vco_floorplan_loads.spice (floorplan wire loads of the ring)
- The third cut's estimate, before the ring was drawn, kept for the movement comparison only: `make
  movement` inserts them into a copy of cells/vco.spice (before .ends) and runs the osc bench on that copy,
  the schematic as drawn, against the extraction's runs. The drawn cell carries none (its extraction holds
  the real ones).
- Ring node 12 fF: route between stages about 4 fF, the metal4 strap over the bank's 15 top plates (2.52 um
  units, no fixed units) about 5 fF, gate stubs of the next stage and the buffer about 3 fF.
- Switch nets: 0.5 fF of route and drain strap, plus each unit's metal3 bottom plate to substrate, about
  0.56 fF a unit (plate 2.8 x 2.8 um, 0.14 um of metal3 around the MIM: 7.8 um2 x 12.4 aF/um2 + 11.2 um x
  41 aF/um from the kit's Magic tech file), so 1.06, 1.62, 2.74, 4.98 fF for 1, 2, 4, 8 units.
- nb 2 fF: the second stage's 13.6 um of gate in three fingers and their route; xb 1 fF: between the first
  stage's NMOS and its footer, abutted.

## benches/osc.sp (tuning curves)
- vtoi + vco, ck loaded with 25 fF, 10 fF on each bias line. Seven points a band: vctrl = 0.5 V, 0.3 VDD,
  0.4 VDD, 0.5 VDD, 0.6 VDD, 0.7 VDD, VDD - 0.5 V (k = 0..6), 112 points in six transients.
- The band bank's off units keep the charge they held when their switches opened (their bottom plates
  float): a band switched in a running ring reads up to 0.6% lower than after a power-up, drifting over
  microseconds, and depends on the phase at the switch (Failures, L21). So the bands go in six chains
  along which bits are only turned on (0 1 3 7 15, 2 6 14, 4 5 13, 8 9 11, 10, 12: the 4-bit codes in
  symmetric chains), one power-up a chain (VDD and en ramp from 0 in 2 ns: the ring must start by itself):
  every band is measured in the state a power-up into it gives, as the bench had with one power-up a band.
- In a chain, vctrl climbs the seven points in one band and comes down in the next; a band change (bits on
  in 100 ps) happens at the window's end the last band finished on. Settles, each measured at every corner
  as the worst departure from the same point after 40 ns, over all 80 points (scratch runs of the bench
  with 40 ns settles): 25 ns from power-up (40 ppm at ss), 10 ns after a band change (143 ppm at ss), 14 ns
  after a 1 ns control step (202 ppm at fs). Then a 7 ns window: the whole periods of ck after its first
  rise at VDD/2 (2 at 0.45 GHz, 10 at 1.7 GHz), timed as one interval (a time `meas` keeps has 7 digits:
  1 ps at 1 us; Failures, L22), and the supplies averaged over the same periods. Step 10 ps: 50 a cycle
  up to 2 GHz; trap, KLU, no device bypass.
- Prints vctrl_v<k>_v (each point's control voltage: parsers read the list from the log),
  f_b<band>_v<k>_ghz, the ring's supply power p_b<band>_v<k>_mw (vco: ring and first buffer) and vtoi's
  p_vtoi_v<k>_mw (band 0), then the summary figures: fmin (band 15 at 0.5 V), fmax (band 0 at VDD - 0.5 V),
  worst adjacent overlap (share of the wider band's span), largest band step at 0.5 VDD, Kv/f extremes
  (each segment's slope over its upper frequency), Kv flatness kv_flat_dev_pct (largest segment slope
  against the chord of the whole window), osc_failed_points and osc_not_rising_steps.
- Why seven points: the rows need each band's ends; the points inside show each curve rising, and keep
  what reads them: the trim's levels 0.3 and 0.7 VDD, where the logic counts (the logic bench's tuning
  table, tests/cases/osc_tt.svh, interpolates between the bench's points: with five points, 0.7 VDD fell
  between 0.6 VDD and the window's top and the case d4_band_step_faster found no band step; with seven it
  passes), the step at 0.5 VDD, the datasheet's Kv over 0.4 to 0.6 VDD and its power at the lock vctrl.
  The V-to-I's output current rises with vctrl in every branch (lvt input, knee, floor) and the starved
  ring's frequency with its current: every segment at every corner rose with Kv/f at least 0.16 /V
  (datasheet, fs). A five-point form (0.3 and 0.7 VDD left out) took 72 s at tt; seven take 89 s.
- A point that did not oscillate or could not be timed within its window stays 0, and a curve that does
  not rise at every step counts in osc_not_rising_steps; either fails every summary figure.
- The five-point form against the seven-point bench with one power-up a band (same vctrl): the 80 points
  within 72 ppm at tt and 25 ppm at sf; fmin, fmax, overlap and step unchanged to the datasheet's digits at every corner; the
  supply powers within 0.3% (tt) and 0.65% (sf), now averaged over whole periods; Kv/f and Kv flatness move
  with their segments (Runs, run 35). CPU alone at tt: 72 s (was 161 s); the seven-point form 89 s (Runs, run 43).

## benches/duty.sp (duty cycle at the pin)
- The sign-off duty bench. vtoi + vco + clkbuf into 150 fF; ck loaded as in the loop: the prescaler (div2)
  with 10 fF on its output, 10 fF of wire on ck and on each bias line.
- Untrimmed: band and control voltage are found in the same transient that measures, with no search of
  transients: one power-up, three readings, a stop, both points written, resume.
- Readings (2 periods of ck each, timed as one interval): band 0 at vctrl = VDD/2 from 14 ns after the
  power-up (VDD, VDDO and en ramp from 0 in 2 ns); band 8 (bit 3 on) at 17 ns, timed from 22 ns; vctrl to
  0.6 VDD in 1 ns at 26.5 ns, timed from 34.5 ns. Settles measured on the osc bench's scratch runs (ss is the
  slowest): within 0.3%, 0.08% and 0.15% of their settled values; adjacent bands stand 5.4 to 10.4%
  apart. Each reading's last edge must come before the next change (checked: windows_overrun, which fails
  the duty figures).
  - Band: 1/f is taken as linear in the band code (the bank adds capacitance in equal units), so the code
    for a target ft is round((1/ft - 1/f0)/d), d = (1/f8 - 1/f0)/8.
  - Control: vctrl = VDD/2 + ln(ft/fb)/(Kv/f), Kv/f from the vctrl step, fb the predicted frequency of that
    band at VDD/2, held inside the window 0.5 V to VDD - 0.5 V.
- The transient stops at 39 ns; the band bits (50 ps edges) and vctrl (1 ns ramp) go to the 1.1 GHz point
  there and resume. Its duty is timed over the 10 whole periods of clk_out from 20 ns later: clkbuf's
  coupling node settles with Rf Cc of 7 to 9 ns, and the duty read after 20 ns is within 0.008 points of one
  read after 40 ns at tt sample 1, 0.002 at sf sample 2 (after 10 ns: 0.056 at tt). 12 ns after that
  window starts, the 0.9 GHz point (band switched, vctrl ramped in 1 ns), timed over 8 periods from 10 ns
  later, as the bench had. The transient ends 12 ns after that window starts.
- Duty: the high time of clk_out at VDD/2 summed over whole periods, over their length. Printed once for
  each frequency as duty_pct (each value is judged); informative: band, vctrl, ck frequency, the duty of ck
  (ring and first buffer), clkbuf's supply power at each point, and the readings (search_f_band0_ghz,
  search_f_band8_ghz, now in GHz; search_kv_over_f_per_v).
- The 1.1 GHz point is now reached by a band change from band 8 rather than from power-up: where bits turn
  off, the bank's floating units run the ring slower (osc bench, above): 0.28% at tt and 0.37% at sf
  sample 1, same band and vctrl within 0.5 mV. The frequency stays within 1.5% of its target in every run
  at the five corners, 3 samples each (the two-transient bench: 1.8%), and every band chosen is the same.
- Steps: trap, 18 ps (50 a cycle at 1.1 GHz), KLU, no device bypass. Mismatch comes from the corner's header
  (sign-off's samples).
- clkbuf is on its own supply (same ramp), so its power is read alone.
- Against the two-transient bench (Runs, run 35): duty within 0.033 points at tt sample 1 and 0.030 at sf
  sample 1, within 0.084 over 3 samples at each corner. CPU alone at tt: 3.5 s a sample (was 6.1 s in the
  same hour; 5.4 s in an earlier one).

## benches/clkbuf_dev.sp (output buffer)
- Six copies of clkbuf, each with its own supply (power is per copy), en tied to that supply (running), and
  its own 150 fF load: f10 (1.0 GHz, input duty 50%), f11 (1.1 GHz, 50%), f10d48, f10d52, f11d48, f11d52
  (1.0 or 1.1 GHz at 48% or 52%).
- Input duty is the high time at VDD/2 over the period: pulse width = D x T - 60 ps.
- The chain inverts (five inversions): output duty = 100 - input duty for an ideal buffer.
- The coupling node settles with Rf x Cc (about 7 ns); figures come from the cycle ending about 2 periods
  before 60 ns; settle_ps (change of the output edge over the last cycle) shows it has settled.
- Steps: 200 a cycle of the faster (1.1 GHz) clock, trap: edge times to well under 1 ps.
- Figures: duty_pct (output), duty_in_pct (input, a check), delay_rise_in_ps (input rise to output fall),
  delay_fall_in_ps, rise_ps and fall_ps (20-80%), power_mw (supply, 150 fF included), swing_v, cin_ff
  (charge ck delivers on its rising edge / VDD), p_idle_mw (input held low: I1 self-biased).

## benches/cp_dev.sp (charge pump with its bias)
- One bias + cp pair per case, all outs forced together by Bo (out = 0.5 + vsw x (VDD - 1), vsw swept 0 to
  1, so the sweep spans the control window 0.5 V to VDD - 0.5 V at the corner's supply). Each case's pump
  current is read by its own ammeter Vm_<case> (positive = into that pump's out, i.e. sunk by the pump).
- Up cases hold up high (the whole Icp is sourced), dn cases hold dn high. Codes 8, 16, 23, 32, 40, 63: the
  pump_match row covers 16 to 63, and the loop locks at 23 to 40.
- Mismatch at each point is (Iup - Idn) / mean(Iup, Idn); the worst over the window is printed per code,
  and over codes 16 to 63 as cp_mismatch_pct.
- Leakage cases: code 63 with hold (or late) high and up (or dn) high.
- The power case (its own supply Vdp): code 32, up and dn low (both currents dumped, as when locked), out at
  VDD / 2 (vsw = 0.5), vforce at vmid into 1 pF.
- Late stop: case tl (code 32, up high) gets late from Vlt, rising at 2 ns with a 50 ps edge, out at VDD / 2:
  late_stop_ns is the time from late crossing 0.9 V to the pump current falling under 10% (a fixed 6.4 uA,
  10% of the nominal 64 uA).
- iref: one more bias into a code-0 pump through ammeter Vir.

## benches/div_dev.sp (divider)
- The divider (top/divider.spice) driven by an ideal clock with 50 ps edges. M = 8 + 4 p2 + 2 p1 + p0 is set
  by the parameter mdev (the netlist's start value) and, in the control block, by altering the p sources.
- rst is high from the start and falls (50%) at trel, placed in the middle of a half period of the
  prescaler's output pq: trel = (6th ck rising edge, 50%) + dp + 0.5 ck period, with dp the ck-to-pq delay
  (0.15 ns assumed for the first run, then the value measured in it), so the release is half a ck period
  clear of the pq edges whichever phase the prescaler started in (it has no reset).
- en is tied high (running): the div2 cells' standby hold (MPH) is off, as in the loop. 10 fF on fdiv and
  fcnt: the PFD's and the logic's side.
- Vectors belong to the plot of the analysis that made them: what a later run needs is recomputed after it
  or kept in a shell variable (set). The clock and the release are changed with alter.
- A failed measure prints -1 (the figure is then a failure, never a pass).

| Run | Conditions | What it measures |
|---|---|---|
| 1 | ck 1.1, 0.9, 1.4 GHz; M = 9, 10, 11 | fdiv rising edges after trel (6 at 1.1 GHz, 4 at the others); ck periods between successive ones (ratio_fF_mM: mean from the 2nd period on, expected 2M; ratio_min/max over those; ratio_first the first, from the reset state); ck periods from trel to the first fdiv rising edge; pq rising edges from trel up to the one that clocks it (rst_to_fdiv_pq, expected M: the reset state is the state just after an fdiv edge); pq's level at trel (1 = high); the delay from the ck rising edge to pq's and to fdiv's rising edge; fcnt's period in ck periods; fdiv's highest level while it is low, between its 2nd fall and 2nd rise, 0.2 ns clear of both edges (fdiv_low_max, a glitch check of the first cell's bn) |
| 1 (0.9 GHz, M = 11) and 5 | hold | the last cell's register outputs (a, bn in x1.xd2) float while its fi (fo1) is low, the longest at the lowest clock; they are sampled 20 ps before each rising edge of fo1 reaches 10% of VDD (the end of a low phase, before the edge couples in): hold_hi_min is the lowest sample of those that hold a high level, hold_lo_max the highest of those that hold a low level (vdd/2 splits them) |
| 1b | ck 1.1 GHz; M = 9, 10, 11 | the release one ck period later, in the other half of pq: pq edges and ck periods from it to the first fdiv edge (expected M whichever half rst falls in), and the first period |
| 2 | ck 1.0 GHz; M = 10 | supply power of the whole divider with fcnt over three fdiv periods, and the ck input's switched capacitance (charge the ideal ck source moves, both edges, over 2 VDD a cycle), whose C VDD^2 f the ring's buffer pays in the loop (ck_drive_uw) |
| 3 | prescaler fmax | ck stepped up from 1.1 GHz by 0.4 GHz to the first failure, then by 0.1 GHz from the last pass; the prescaler "divides" while pq has exactly one rising edge per two ck periods over 20 ck periods and swings past 10% and 90% of VDD; fmax_presc_ghz is the last pass (the divider is taken to fail above it) |
| 4 | divider fmax, M = 9, 10, 11 | ck stepped up from 1.4 GHz by 0.4 GHz to the first failure, then by 0.1 GHz from the last pass; a pass is the first three periods (the first from the reset state) each within 0.02 ck periods of 2M; fmax_div_mM_ghz is the last pass. Each step also prints the pq edges from trel to the first fdiv edge (M when the release, half a ck period before a pq edge, is still early enough for that edge; M + 1 when it comes too late for it) |
| 5 | ck 0.1 GHz, M = 11 (the last cell's fi low for about 100 ns) | ratio and the hold samples as in run 1 |
| 6 | ck 1.1 GHz, M = 10 | the release's setup time: rst released (50%) 500 to 0 ps before a pq rising edge (five pq periods after the first one after run 1b's last release; the prescaler starts alike in every run at one clock), and the first fdiv rising edge measured from that pq edge in ck periods: 2(M - 1) plus the pq-to-fdiv delay when that edge counts, 2M plus it when the next one is the first |

## benches/div_fmax.sp (the divider bench of signoff/divider.toml: divider_fmax at every corner)
- The divider alone (top/divider.spice, the extracted div2 and div23 through the configuration's layout keys)
  with ck from an inverter pair of the ring's first buffer's sizes (cells/vco.spice, XMb1p/XMb1n 1.7/1.04 um
  and XMb2p/XMb2n 8.4/3.2 um; the park footer left out, en being high), driven by a pulse with a sixth of
  the period on each edge: ck's edges are the ones the ring's buffer makes, not ideal. 15 fF more on ck
  (the osc bench's 25 fF less the divider's own gates: clkbuf's input and the route), 10 fF on fdiv and fcnt.
- Each step: for M = 11, 10 and 9 in turn (the p sources altered), rst high for 3 ck periods and released,
  then one transient to the first fdiv edge (within 2M + 2 periods) and three divided periods after it, 50
  steps a ck period (trap, KLU). The step passes when fdiv rises four times after the release and each of
  the three periods is within 0.5 ck period of 2M ck periods; a step fails at its first failing M.
- ck is stepped up from 0.5 GHz by 1 GHz to the first failure, then from the last pass by 200 MHz to the
  next failure, then by 40 MHz: fmax_ghz is the last pass (40 MHz resolution), div_runs the transients run.
  The state lives in shell variables (vectors die with their plot); `te` (an fdiv edge) fails to measure
  where the divider stops dividing, so the bench lists it under may_fail and every missing edge is a failure.
- Run: `signoff run signoff/divider.toml` (CI), or `signoff sim signoff/divider.toml div --corner C`.

## benches/div_noise.py (the divider's own edge noise, measured once: `make div-noise`)
- fdiv's rising edge at M = 10, ck = 1 GHz (the lock point), the second after the release (steady), driven
  as in the divider bench; the extracted cells from `signoff extract signoff/divider.toml div2 div23`.
- The edge's path: ck, the prescaler's qb (falls), its q (pq, rises), the first 2/3 cell's bn (falls) and
  mo (fdiv). Each of the four nodes gets 0.5 fC kicks (4 ps edges and top) at 29 phases: 24 from 50 ps
  before ck's edge to 20 ps after fdiv's and 5 earlier (100 to 450 ps before ck's edge, where the node is
  held); one transient a kick, in one ngspice run, with 1 ps breakpoints over the path's window so that
  every run has the same steps there; the ISF is the edge's shift per coulomb.
- Sources at the cycle's bias points: at each kick's time, the devices channel-connected to the node
  (through sources and drains, to the rails) are copied with their gates, the rails and the node held at
  the base transient's voltages; `.noise` (default solver) of the current into the node's holding source.
- Combined: the white part (the spectrum at 1 GHz), independent from edge to edge, gives sigma^2 = sum over
  nodes of the integral of h^2 S / 2 over the phases; the flicker part (the spectrum less its white floor),
  slow against the edge, is correlated over the window: S_dt(f) = sum over nodes (integral of h sqrt(S))^2,
  fitted as k / f from 1 kHz to 1 MHz. Not kicked: the precharged nodes d3 and db, which hold during the
  edge and reach it only through a gate.
- `make div-noise` runs the five corners at once and writes model/divider_noise.json (generated: do not
  edit), which the model's phase noise reads (the model notes, divider); about 10 CPU minutes a corner.

## benches/div_release.sp (first divided edge after the release)
- The divider (top/divider.spice) clocked by an ideal ck (50 ps edges) at each M's target, 0.9, 1.0 and
  1.1 GHz for M = 9, 10, 11 (M set by altering the p sources). rst (div_rst) resets only the three 2/3 cells;
  the prescaler (div2 on ck) runs on, so where the release falls against its output pq sets the first
  divided edge. en is tied high, as in the loop while div_rst is high.
- One transient per M: rst pulses high for 4 ck periods (two pq periods, the reset is direct) from 13 ps and
  falls NPT + 1 times, the first 4 ck periods + 88 ps after 0; the releases are (2M + 6 + 2 / NPT) ck periods
  apart, so each falls 2 / NPT ck periods later in the pq period (two ck periods) than the one before: NPT
  points spread over one prescaler period, and a last release at the first one's phase (repeat: the same
  first edge) after which rst stays low. rst is low for 2M + 2 ck periods after each release: one fdiv edge.
- Printed for each M: first_ck_mM_kK, ck periods from the release (rst at 50%) to the first fdiv rising edge
  (50%), for each point K; their min and max; first_ck_repeat_mM (the last release, at point 0's phase);
  ratio_mM, ck periods between the 2nd and 3rd fdiv rising edges after the last release (expected 2M);
  delay_ps_mM, the steady delay from a ck rising edge (50%) to fdiv's rising edge (50%), on the 3rd edge
  after the last release. A failed measure prints -1.
- The same release schedule as benches/blocks.py, divider_release, whose releases are 8 + 2 / NPT ck periods
  apart (the pq phase at each point is the same): there the first edge is taken from fdiv's fall, here it is
  measured directly at every point.
- Run: `tools/dev-sim CORNER benches/div_release.sp` (one transient of about 420 to 490 ck periods per M,
  trap, KLU, 51 steps a ck period; at exactly 50 a 1 GHz run stopped on a too small time step: Divider
  notes).

## benches/pfd_dev.sp (pfd and refbuf)
- Copy A: ideal 50 MHz ref (50 ps edges); fdiv offset per pair of cycles by 0, +100, -100, +250, -250, +400,
  -400, then +-200, +-300, +-350 ps for the window edge (offset = t_fdiv - t_ref: positive means ref leads,
  so UP is the wide pulse), then 0 again. Each offset runs two cycles and is measured in the second.
- rst and clr hold both copies reset until 30 ns (released while ref is high; the logic holds clr high while
  disabled, as late powers up in either state).
- arm is high on A throughout: no DN in the offset cycles may set late. The reference stops after 625 ns
  (missing edge at 645 ns, fdiv goes on); clr is high from 670 to 690 ns, across the fdiv edge of 685 ns;
  after clr falls the still-high DN sets late again at the 705 ns edge.
- Copy B: ref from refbuf, which is driven through 50 ohm with 200 ps edges (10 fF at its pin and at its
  output) by the same stopping reference; arm low on B, so late must never set.
- A second refbuf, on its own supply, on a slow triangle (0 to VDD in 300 ns and back) gives its trip points.
- Loads: 20 fF on up, upb, dn, dnb (pump switch gates and route), 10 fF on win and late.
- Measures: reset held by rst (0 to 30 ns); complementary pairs at zero offset (true crossing minus
  complement crossing, at VDD/2); reset path at zero offset (later flop output qu, qd to the reset rr); guard
  margin in the -400 ps cycle (fdiv leads, DN 400 ps longer: ld must fall before fl rises); the 300 ps lines
  (input edge to the window flop clocks, zero-offset cycle); refbuf delay and duty in the cycle of 85 ns;
  supply power over three zero-offset cycles (44 to 104 ns), pfd A and refbuf.

## benches/cosim.py, benches/cosim_logic.v (the cosim bench: the RTL on the transistor cells)
A command bench at tt (`make cosim`; outside sign-off `make cosim-dev`, `COSIM_ARGS=--part pins|cold`).
- The logic: `pll_logic` and tb/cells.sv (the kit clock gate's model) through ngspice's vlnggen
  (Verilator) into one shared library in the run folder, loaded by one d_cosim instance with one input
  vector (27 bits: ref, fcnt, win, late, enable, standby, rst_n and the register port, and the bench's
  read-field select) and one output vector (30 bits: the 23 pins to the analog cells, the first cycle of
  each counting window, and six bits of the register read data). benches/cosim_logic.v packs both, MSB
  first, as the instance lists its nodes. The build is checked: inputs.h and outputs.h must hold exactly
  din[26:0] and dout[29:0]. Neither vector may pass 31 bits (the shim's bit test, Failures, L32).
- Bridges: adc_bridge at VDD / 2 with 10 ps delays; d_cosim delay 0.3 ns (a flop's clock to output);
  dac_bridge edges 50 ps; then each pin through the kit's sky130_fd_sc_hd__buf_2 (its subcircuit from the
  kit's spice netlist) into a 10 fF route. The d_cosim instance sets ngspice's trtol to 1 unless xtrtol is
  set: every cosim deck sets it to 7, the trtol of every other bench (Failures, L33).
- The pin check (pin_errors, pin_checks): one deck of the logic, bias, lpf, a cp with up held on and its
  output held at 0.9 V, and a vco and a divider as the band and M pins' loads, from reset through the
  RTL's own sequence, the register port writing M = 9 with both overrides, PUMP 1, BAND 0001, then in
  ACQ PUMP 32, then M = 11 and BAND 1000, then enable low. Each check compares the cell's answer with what
  the logic means (by the sequence and the values written): iref with en low (before enable and after it
  drops) and high; vforce against t5 in START and against t3 and t7 at the start of the trim's two
  windows; vctrl tied to vforce with force high and free with force low (2 uA into the filter); the pump
  off under hold (START and the trim after the M write) with up held on; the code read back through the
  register port against what was written, and the pump's current at the pins' code against a pump at the
  code read back driven directly (an .op, within 5%); then a second deck (one a window) takes the band
  and M pins' voltages that the buffers held and runs a ring and a divider on them beside a ring and a
  divider driven directly at the values meant: the frequency within 0.5%, the ck periods between divided
  edges equal to 2M. Each failed check is one pin error.
- The cold start (cold_start_us, force_level_error_mv), run only when the pin check found no error:
  model_bench.measure at M = 11 (the ring where the rule looks, the pump, the filter, the divider's first
  edge after a release), then the ring at 0.5 V, 0.30, 0.50, 0.70 VDD and VDD - 0.5 V in every band. The
  twin (pll_cosim_twin): the pll with vco, clkbuf and divider replaced by one phase integrator whose
  frequency is each band's measured curve weighted by the band pins, fdiv from the phase since div_rst
  fell (its first edge at the middle of the divider's measured first-edge spread, then every N, N from the
  p pins with the divider cell's weights), and fcnt = ck / 8 as a digital oscillator on the twin's
  frequency (an analog fcnt edge into its wire load set the step at every edge: Failures, L34). From
  enable low at M = 11 (written before enable, no override) to the lock flag, on refbuf, pfd, cp, lpf, bias
  and vtoi on transistors, trap, a largest step of 1 ns, time points every 50 ps near each reference edge
  from 0.5 us before the close that the sequencer twin predicts (the settling twin's grid), the run
  stopped 1 us after the lock flag (a timer node and `stop when`). Printed: vctrl against the level asked
  (0.30, 0.50, 0.70 VDD by the sel pins) at each counting window's start, the lock flag and the settled
  time (100 ppm and 100 ps on every cycle after it, for at least 1 us), the band and code on the pins at
  the flag against the rule on the same measured ring, and the model's cold start on the same blocks
  (sequencer.cold_start, the worst first edge over the release).
- `make cosim-whole`: the cold start with the ring, clkbuf and dividers on transistors (the drawn ring's
  extraction, the step 1/(50 N fref)), once, recorded in the runs log; not in CI. Its frequency a reference
  cycle is N periods of clk_out, as the loop bench's. `--reread RAW` prints a saved cold start's figures
  again (design runs only).

## benches/flow.sh (the logic's flow bench)
- Runs the stock OpenROAD flow on rtl/ (flow/config.mk) anew in its own run folder every run, then the flow's KLayout DRC, times
  the routed design at both Liberty corners (flow/report.tcl), runs LVS (flow/lvs.tcl: Magic extraction of
  the GDS, Netgen against the flow's netlist) and the logic bench on the flow's netlist
  (`benches/logic.sh netlist`).
- Prints exactly five figure lines; every other line starts with '#'. A figure is printed only where its
  report was read in full; a flow, tool or parse failure exits non-zero.

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup slack over the slow and fast corners |
| hold_slack_ns | worst hold slack over both corners |
| drc_errors | items in the flow's KLayout report (6_drc.lyrdb) |
| lvs_errors | Netgen's device, net, pin and property mismatches over every cell compared |
| netlist_failures | the logic bench's failing cases on 6_final.v under Icarus |

| Use | Effect |
|---|---|
| FLOW_CORES | the flow's threads (default 2) |
| FLOW_WORK | the flow's WORK_HOME (default `$SIGNOFF_DIR/flow` under sign-off, build/flow outside it) |

- The flow and its DRC are built in every run, in the run's own folder: no digest, no lock, no early build
  in CI, and no other bench reads the build (shared design review, K4).

## benches/logic.sh (the logic command bench)
- Builds the logic bench (tb/tb_pll_logic.sv on rtl/) under Verilator and under Icarus from a clean build
  folder, runs each, runs the rule-agreement check (tb/rule_check.py: benches/rule.py on each simulator's own
  window counts), and prints exactly two figure lines, verilator_failures = N and icarus_failures = N.
- N is the failing cases of the bench plus the rule-agreement case. Every other line starts with '#' (the case
  lines, prefixed by the simulator). Exits non-zero if a simulator cannot build or run, or if a run does not
  reach its closing line: a crash is never a zero.
- The run folder: LOGIC_BUILD, else sign-off's run folder, else build/logic/bench.
- The Yosys check fails on an inferred latch, a net with more than one driver, or any Yosys warning (ABC's
  own notes, prefixed "ABC:", are not Yosys warnings); slang must report 0 warnings.
- On the netlist, the netlist's module is renamed so that the RTL's pll_logic runs beside it (for the
  probes); zero-delay cell models.
- The two simulators run at once (each in its own folder); their lines are printed in a fixed order after
  both have ended. Under sign-off the planted logic faults run this bench after the spec check, beside the
  model fault only (Runs, CI's budget).

| Use | Effect |
|---|---|
| `bash benches/logic.sh` | both simulators |
| `bash benches/logic.sh synth` | the Yosys check only: read_slang, synth, no latch or multiple driver |
| `bash benches/logic.sh netlist V` | the bench on the flow's netlist V (module pll_logic) with the kit's cell models under Icarus, the RTL beside it for the probes: netlist_failures = N |

## benches/rule.py (the logic's calibration rule)
- The loop bench picks band and pump code with exactly this rule, on counts made from the measured ring
  frequencies, so that the RTL later replaces this file and nothing else in the bench.
- Counts are in half-counts of fcnt = ck/8 taken on both edges (ck/4 resolution): a window of W reference
  cycles at ring frequency f gives floor(f W / (4 fref)) half-counts; the target is N W / 4.
- code = round(K N / D): K sets g = Icp Kv / N = 800 A Hz/V with Iu = 2 uA at 1.8 V: Kv = D 4 fref / (W 0.4
  VDD), Icp = code Iu, Iu = 2 uA x VDD / 1.8 V, so K = 800 x 0.4 x W x 1.8 V / (4 fref 2 uA) = 92.16,
  independent of VDD (Iu ~ VDD / R).
- The rule is the RTL's (rtl/pll_cal.sv), decision for decision: integer comparisons only (a float 0.1 x D
  misjudges the margin's boundary: 0.1 x 30 > 3), round half up, and no band step after the last retrim. The
  logic bench's rule-agreement case runs this function on the RTL's own counts.
- Neighbour check at W = 64: keep whichever of band and band + 1 counts closer to the target.

## benches/leak.py (pump and hold measurements of the model and gain benches, two decks)
| Function | Returns |
|---|---|
| pump_window(run_dir, head, vdd, codes, volts) | up[code][k], dn[code][k]: pump up and down current (A, both positive) with the output held at volts[k]; off[code][k]: the held pump's current into the filter (A, signed; hold high); sw[k]: the lpf force switches' off current into the filter with every capacitor node at volts[k] and vforce at vmid (A, signed; force low); cg[k]: vtoi's input capacitance at vctrl = volts[k] (F), from a 1 MHz AC run |
| guard_stop(run_dir, head, vdd, v_guard, code_guard) | t_guard: the time from a divided edge with no reference edge to the pump's stop (last passage of abs(i) through 10% of Icp), arm high, code code_guard, the output held at v_guard (s); q_guard: the charge the guard let through (C, negative: DN) |

- pump_window: bias + cp + lpf + vtoi at operating points (.op per voltage and code, alter between them);
  the lpf with force low has its three nodes held (nz through R2 by cpo), vforce from the bias buffer.
- guard_stop, a deck of its own: pfd + cp + bias in one transient (5 ps steps, as benches/pump_stop.sp): ref
  and fdiv at 50 MHz in phase, one comparison at 2 ns, then the divided edge at 22 ns finds no reference
  edge; clr high for 1 ns.
- A deck that fails raises blocks.SimulationFailed.

## benches/edges.py (edge times and the loop's figures from an ngspice raw file)
- Frequency is taken per reference cycle (N output periods between divided edges), never per period, so the
  reference spur's FM is not read as error. fm_per_period_ppm shows the per-period view beside it.
- The spur comes from the output's edge times over whole reference cycles: the phase modulation at fref, as a
  sideband, 20 log10(beta / 2).
- out_per_cycle: N periods of clk_out from its first rising edge at or after each divided edge (nan where the
  run ends first). Unlike n / diff(td) it holds none of the divider's own edge-delay changes (at odd M the
  divided edges alternate by a few ps from cycle to cycle), only the ring's frequency averaged over the cycle.
- loop_figures: over the whole reference cycles whose divided edges lie in [t_from, t_to]: frequency per
  reference cycle, the largest and the mean phase error (the static phase offset), the spur, the supply
  power; and the settling (informative). Too few divided edges in the window (no lock, no oscillation): the
  figures miss by construction.
- Settling (informative): the divided edge after which the phase error stays under 100 ps, before the
  window's end. Per-cycle frequency is left out of it: one time step of edge jitter (20 ps) over a 20 ns
  cycle is already 1000 ppm.

## benches/pfdcp.py (pfd + cp: charge per reference cycle against the phase error)
| Function | Arguments and returns |
|---|---|
| charge_curve(run_dir, head, vdd, code, vout, phases_s, arm=0, clr=1) | [(phase_s, charge_C), ...] |
| charge_sweep(...) | the same run, each point a dict: phase_s, charge_C, up_ps and dn_ps (widths of up and dn at VDD/2 in its cycle), late_v (late at the end of its cycle); with memory=True (the command line's run) the point nearest zero also has memory_C: its charge when repeated after the last cycle, minus its own |
| figures(points, icp_A) | offset_ps (phase where the charge crosses zero), gain_c_per_s (slope of a line through the points within +-50 ps), gain_rel (that slope over icp_A), reset_ps (the narrower of up and dn at the point nearest zero phase) |
| guard_threshold(run_dir, head, vdd, code, vout, leads_s) | (lead_s or None, points): the late guard: arm high, clr low (after 4 ns high), one cycle per fdiv lead in the given rising order; the smallest lead after whose cycle late is high |

| Argument | Meaning |
|---|---|
| run_dir | a folder of its own (created); the deck, its log and .spiceinit go there |
| head | blocks.deck_head(title, header, netlist): the corner's models and the cells (pfd, cp, bias) |
| vdd | the corner's supply (V) |
| code | the pump code, 0..63 (Icp = code x 2 uA) |
| vout | the voltage the pump output is held at (the lock point), by a source that reads the current |
| phases_s | phase errors (s); positive = ref leads fdiv, so UP is the wider pulse |
| charge_C | the charge into the output over that phase error's reference cycle; positive = net UP charge |

- One deck, one transient: ideal ref and fdiv edges of 50 ps into the pfd (no refbuf) at 50 MHz, a settling
  cycle, then one reference cycle per phase error in rising order (or as given with in_order), then (memory)
  the point nearest zero again (the memory check), with bias (en high, sel 00) and cp at the code, arm and clr levels as
  given (default: arm low, clr high, the guard off). Logic levels come from blocks.bits / blocks.sources as in
  the loop bench.
- Time steps: 10 ps at most from 0.1 ns before the earlier edge of each cycle to 1.6 ns after the later (a
  grid of breakpoints on a node of its own), 100 ps at most elsewhere (only hold leakage flows there); at ss
  this agrees with a 5 ps run to 0.005 fC (0.1 ps of phase at 42 uA). No grid point lies within 1 ps of a
  source corner: two breakpoints a rounding apart stop ngspice ("timestep too small", met in a scratch deck
  with PWL corners at such a distance). A run that fails raises blocks.SimulationFailed.
- rst holds both flops reset for the first 4 ns (the operating point leaves them in either state); clr is high
  with rst (late has no power-on reset: the logic holds clr high while disabled), then as given. 10 fF of wire
  at the level above on each pfd output and on iref and vforce.
- Outside sign-off: `benches/pfdcp.py --corner ss [--code 26] [--vout 0.9]` reads
  build/dev/header_CORNER.spice and cells/, sweeps +-300 ps in 21 points, prints the curve and the figures
  (pfdcp_offset_ps, pfdcp_gain_ua, pfdcp_reset_ps, ...); `--guard` prints pfdcp_guard_lead_ps from fdiv leads
  of 300 to 800 ps in 25 ps steps. It exits non-zero when a simulation fails or a point is missing.

## benches/blocks.py (block benches shared by the model, gain and loop benches)
- Each function writes one plain ngspice deck into its own folder, runs it on one thread and returns what the
  deck printed. A deck that fails raises SimulationFailed, and the bench exits non-zero.

| Function | What it does |
|---|---|
| ngspice | run a deck, check its log for errors and for the kit's compatibility mode, book its CPU time |
| deck_head | title + the corner's header + the netlist (+ levels above from top/) |
| osc_points | vtoi + vco with the loop's ck load: frequency at (band, vctrl) points |
| OscSession | the same circuit kept loaded (ngspice pipe mode): only the points a search visits |
| OscPool | K OscSessions at once |
| pump_current | bias + cp at a code: up, down and held current into a node at a given voltage |
| filter_values | each res_high_po and cap_mim_m3_1 of the lpf cell, measured alone at the corner |
| divider_release | the first fdiv rising edge after div_rst falls, over the prescaler's phase |

- OscSession: the osc_points circuit loaded once into ngspice's pipe mode, so that a search (the logic's band
  search and trim) measures only the points it visits and pays the models' reading once. Each point is still
  its own transient from power-up, as in osc_points; points are remembered, never measured twice. Everything
  ngspice prints goes to RUN_DIR/osc_session.log; any error raises SimulationFailed.
- OscPool: K OscSessions at once, each in its own folder (RUN_DIR/s0, s1, ...) with the models read once
  each. freqs(points) spreads a list of points over the sessions and measures them at the same time (one
  thread a session, each ngspice on one thread). Each point is its own transient from power-up, so a point
  gives the same frequency in any session: the pool only shortens the wall time.
- Oscillator points: no device bypass (it runs the ring fast); OSC_SETTLE = 30 ns for the bias lines and
  the band bank's floating plates to settle from power-up, then every rising edge of ck within OSC_SPAN =
  26 ns timed (whole periods between the first and the last; at least 10, else the point fails). Against the
  earlier 60 ns and 20 periods the points agree within 34 ppm at tt, ss and sf (Runs, run 38), and the
  slowest points (sf, band 15 at 0.5 V, 0.45 GHz), which did not fit 20 periods in the earlier 105 ns, are
  measured.
- Start-up file: every run folder gets a .spiceinit: under sign-off the one sign-off writes (its
  SPICE_USERINIT_DIR, which a run folder's own file would replace), outside it one thread and the kit's
  spinit lines; either way the kit's compatibility mode `ngbehavior=hsa`, as in the decks sign-off runs
  itself (Design review, G5). A log that says "No compatibility mode selected" fails the run.
- CPU: each ngspice run's user + system time is booked under its name (os.wait4); the model and loop
  benches print the table at their end as "# ngspice cpu NAME: S s" comment lines.
- divider_release: head must define the divider (deck_head with tops=("divider",)). The divider at M = mdiv
  on an ideal ck at f_ck (50 ps edges), en high; rst pulses high for 4 ck periods and falls points + 1 times,
  each release (8 + 2 / points) ck periods after the one before, so the releases step by 2 / points ck
  periods through one pq period (the prescaler, which rst does not reset, runs on); after the last, at the
  first one's phase, rst stays low. Each release's first edge is taken from fdiv's fall, which comes on the
  first pq rising edge the chain counts (its reset state is the state just after an fdiv edge): fdiv rises
  M - 1 pq periods after that edge, plus the pq-to-fdiv delay measured after the last release, where the
  first edge is also measured directly (the two must agree within 0.01 ck periods; benches/div_release.sp
  measures every point directly). One transient of about 8.1 points + 2 M + 12 ck periods, 51 steps a ck
  period (at per / 50 a 1 GHz run stopped on the time step), trap, KLU. Returns dict(first_ck (ck periods
  from the release, rst at 50%, to the first fdiv rising edge, 50%, one a point; the ck-to-fdiv delay
  included), first_ck_min, first_ck_max (over the points), delay_s (a ck rising edge to fdiv's rising edge,
  50% each, on the first edge after the last release), direct_ck (that first edge measured directly)).

## benches/noise.py (noise benches of the phase-domain model)
- Each measuring function writes one plain ngspice deck into its own folder, runs it once on one thread
  (blocks.ngspice) and returns what the deck printed; any failure raises blocks.SimulationFailed.

| Function | What it measures |
|---|---|
| ring_sources | .noise of vtoi (referred to vctrl) and of the ring's starving stacks (their own current noise, PMOS and NMOS side) at the lock point; vtoi's input capacitance |
| pump_noise | .noise of bias + cp with UP and DN both on (the PFD's reset overlap) at the lock point: output current noise |
| refbuf_jitter | the reference buffer's timing jitter per edge: .noise 5 mV under its rising trip, referred to the input, over the bandwidth its delay sets, divided by the input slope |
| ring_isf | charge kicks on ring node n1 at spread phases of one transient of vtoi + vco, against the same transient without kicks: the phase shift per kick gives the ISF |

- .noise always runs on the default solver (KLU breaks .noise); the ISF transient uses trap, 200 steps a ring
  cycle, and KLU. The .noise span runs from 1 kHz (flicker below the band) to 10 GHz (the white floor near
  the ring's frequency); sources must be resolved up to 100 MHz (the jitter band ends at 25 MHz).
- Ring stack copies follow stage 1 of the schematic (cells/vco.spice) as drawn, with its own m times mult; a
  missing line fails the bench.
- ring_sources: stacks are copies of one ring stage's conducting half (starving device + its inverter device,
  on), drain held at VDD/2. Stacks 'a' (three, as the ring's three stages load pbias and nbias) take their
  gates from vtoi; stacks 'b' take theirs from ideal sources set to vtoi's own op voltages, so 'b' carries
  only the stacks' own noise. The output of 'a' is (Ip + In) / 3 of one stage; its noise less the stacks' own
  share ((S_p + S_n) / 3) is vtoi's, and dividing by the gain from vctrl refers it to vctrl. Returns dict(f,
  s_vtoi_v2 (V^2/Hz at vctrl), s_p_a2, s_n_a2 (A^2/Hz of one stage's PMOS and NMOS stack), i_p, i_n (A, one
  stage's stack current at VDD/2), gain_a_per_v, c_in (vtoi's input, F), pbias, nbias).
- Above about 1 GHz pbias's capacitance has filtered vtoi's noise below the stacks' own, and the difference
  loses its meaning (the stacks' noise also couples back through their gates): vtoi's share is kept at least
  1e-3 of the stacks' own there. Inside the jitter band it must be clearly positive (over 0.1 of the total).
- refbuf_jitter, driven as in the loop (50 Ohm, 250 ps ramps): a dc sweep upward gives the static rising trip
  (the Schmitt stage's output s at VDD/2; a dc sweep starts each point from the last, so hysteresis is kept);
  a transient gives the input's slope where it passes the trip and the delay from there to out at VDD/2.
  .noise with the input held delta under the trip (the rising branch, held by .nodeset: out low, s high) gives
  the noise referred to the input through the Schmitt node s (out sits at its rail there, with no gain),
  50 Ohm included; integrated from F_START to 1 / (2 delay) (the bandwidth over which the stage sums noise
  during its edge) and divided by the input slope it gives the jitter. An estimate: it grows as delta grows
  (0.33 ps at 5 mV, 0.52 ps at 20 mV, tt). Returns dict(sigma_t, v_trip, slope_in, delay, f, s_in_v2, v_rms).
- ring_isf: one kick every `spacing` + 1/kicks periods, from two transients of the same deck: kicks off
  (amplitude 0, same breakpoints) and on. Returns dict(phase (rad, from n1's rising VDD/2 crossing), dphi
  (rad, advance), q (C), period (s), pmos_on (bool: n3 below VDD/2 at the kick, stage 1's PMOS stack
  conducts)). The ring starts from power-up (uic) and settles for t_settle (OSC_SETTLE, 30 ns, as the ring's points)
  first. The ck load is the loop's own, as the oscillator bench builds it (blocks.osc_body), with the band and
  control set here and the vco taken as vco_isf (its ring nodes as ports).
- PFD_T_ON, the PFD reset overlap (UP and DN both on at zero phase error) by corner, comes from the PFD
  notes' results table ("UP / DN width at zero offset", mean of the two), from benches/pfd_dev.sp.
- C3 of the model takes vtoi's gate and the 10 fF vctrl route (top/pll) beside the filter's C3.
- Outside sign-off (design work): `python3 benches/noise.py --corner tt [--mdiv 10]` takes the header from
  build/dev/header_CORNER.spice and the cells from cells/, finds band, lock point and pump code as the loop
  bench does (the logic's rule), runs every bench above and the filter bench, prints the loop figures and the
  jitter by source, and writes build/model/noise_CORNER/jitter.json for tools/plot_jitter.py.

## benches/loop.py (the model bench and the loop bench: one script, two benches)
| Command | Bench |
|---|---|
| `python3 benches/loop.py model` | the model bench (benches/model_bench.py) |
| `python3 benches/loop.py loop` | the loop bench |
| `benches/loop.py loop --corner tt --mdiv 10 [--form whole\|two]` | the loop bench outside sign-off |

- Under sign-off it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST and works in $SIGNOFF_DIR. At every (corner, M)
  the loop bench first measures the blocks as the model bench does (ring where the logic's rule looks, pump,
  filter, charge) and takes band and code by the logic's rule. Then one of two forms (a whole run's deck
  starts once the ring has given band, code and lock point, beside the other block benches):
  - whole: one run of the whole transistor deck (WHOLE_AT: tt, M = 10 in CI; every point under `make loop-sweep`),
    then the closed-loop transfer (below);
  - two-run: the other (corner, M) points: a settling run (pfd, cp, lpf, vtoi, bias and refbuf on
    transistors, the ring and divider one fitted phase twin) and ten reference cycles of the whole
    transistor deck started in lock (count, sign of the correction, spur).
- Both forms run the same stimulus: VDD and en ramped, the pump's and filter's nodes held at their operating
  point until the release, the lock window, a reference phase step, then a reference frequency step. The
  model runs the same steps from the run's own state. Every figure names its run.
- WHOLE_AT, the one whole-transistor run in CI: tt at M = 10 (the power row, the README's main job, and the
  one point where the steps meet a transistor ring and divider: Design review, P5). The other fourteen
  (corner, M) points take the two-run form; `make loop-sweep` runs all fifteen whole (MISTY_LOOP_FORM=whole).
- Reference edges: one generator with the model (model/timedomain.py, reference_edges). 50 MHz through
  50 ohm, 200 ps edges (250 ps ramps), duty 50%.
- Lock detector (Logic, Lock): win high LOCK_CYC cycles raises arm, win low UNLOCK_CYC cycles drops it;
  clr = not arm. Two timers on 1 pF and an RS state on 1 pF; behavioural sources only, on no circuit node.
- Operating point: node voltages of bias + cp at the code, pump idle, output at v0 (.op); the loop deck holds
  these nodes there until the release, as the product's start wait lets them settle. Holds: 10 mS to each
  node's start value, fading out from T_HOLD0 to T_HOLD1: the bench's own, no circuit of the PLL, drawing
  nothing from VDD.
- Logic sources: the logic's levels on their own sources (the loop's power excludes them), high ones ramped;
  div_rst falls at t_rel, pfd_rst at t_pfd (default with div_rst; None: held).
- Loop deck: the logic's sources, the reference, the PLL (top: pll or the twin), the lock detector, the holds
  of the filter (x0: cpo, nz, vctrl) and of the pump's operating point. The filter's nodes start at x0 (.ic),
  every other node at 0 V (uic); the holds keep the filter at x0 until the release. No device bypass; KLU.
- Twin: pll with vco, clkbuf and divider replaced by one phase twin, from top/pll.spice. The twin integrates
  the ring's phase against the reference's nominal phase (so its node stays near zero): d ph / dt = f(vctrl)
  - N dU/dt, U the nominal reference cycle count (its slope steps at t_fedge by 1 / (1 - F_STEP)); fdiv =
  tanh of sin 2 pi (U + ph / N + phi0), gated until just before t_first. f(vctrl) is the band's measured
  curve (p.v_curve, p.f_curve: linear between points, straight beyond), scaled by f_scale (the ring at the
  deck's step); held at ph = 0 while div_rst is high.
- setup: the drawn ring's extraction from build/extracted/vco.spice where it exists, as sign-off simulates
  it; --schematic for the drawing. form_of: 'whole' at WHOLE_AT, else 'two'; MISTY_LOOP_FORM=whole makes
  every point whole (make loop-sweep).
- before_pulse: the filter's state there holds none of that comparison's pump pulse, which the model then
  adds (its reference edge at t_div - err).
- Model comparison (model/timedomain.py), from the run's own state:
  - phase step: from the K_START-th divided edge after the release (the start-up before it is the bench's),
    the phase error's response against its mean over the 10 cycles before the step, compared up to the
    frequency step, as a share of T_PHASE;
  - frequency step: from the last divided edge at least half a cycle before the first shortened reference
    period, the output frequency over each reference cycle (f_out: clk_out's N periods in a whole run,
    N / the divided period in a settling run), its largest difference over the rest of the run as a share
    of the output's step N fref F / (1 - F);
  - step_ratio scales the model's ring to the deck's own time step;
  - the model starts at its own static phase plus the run's departure from the run's static phase (the two
    static phases differ by the charge curve's offset, measured with ideal edges; the phase-step comparison
    takes each response from its own mean in the same way).
- whole_deck needs only the band, code and lock point of the ring's measurement, so it runs beside the other
  block benches (start_whole: started['deck'] is its future); it returns the number of held nodes and the
  deck's own wall time.
- Settling run: fitted at the corner (the band's measured curve at the deck's step, the divider's first edge);
  the first divided edge after the release is the middle of the measured spread (its ck-to-fdiv delay
  included).
- Start point (both forms): the filter and the pump's operating point at v0, the lock point of the ring as
  the deck's time step runs it: the predicted lock vctrl moved by f_target (1 / ratio - 1) / Kv, ratio the
  ring at the deck's step over the ring at the osc bench's (ring_steps, start_point). The whole form measures
  the ratio before its deck starts and the 5 ps point after. Started at the osc bench's lock point, C2 lacked
  about 2 mV of charge at sf, which the loop took from the phase error through the lock window (Failures,
  L40).
- Ten cycles: the filter at x0 (the settling run's, in lock before the phase step), the pump at its operating
  point, the reference placed so that the first compared divided edge comes TEN_PHASE late. A first short
  run with the pfd held finds the first divided edge after the release (the same deck, the reference held
  low). Figures: ck periods in each cycle, the pump's net charge of each comparison (the filter's charge
  between the mid-cycles around it, caps = C1, C2, C3) against the error, q = g (err - e0) with g > 0 and e0
  the deck's own static phase, the corrections of the right sign, the spur.
- Closed-loop transfer (whole form only; misty-lock issue 34): the whole transistor deck started in lock from
  the whole run's filter state before its phase step (the pump at its operating point, a first short run
  placing the reference on the first divided edge, as the ten cycles'), the reference's edges shifted by
  three tones of XF_AMP = 10 ps (2.5, 3.5 and 5 MHz, from its first edge). After XF_SETTLE (0.4 us) the
  fdiv and ref edges at the pfd over XF_WIN (1 us) are each fitted by least squares with the tones and a
  quadratic trend (the start's slow tail); |H| at each tone is fdiv's complex amplitude over ref's. The
  gain bench's linear loop (Kv, N, the filter, C3 as the model takes it) with its loop gain scaled is fitted
  to the three |H| in dB: xfer_h_db_2p5mhz, _3p5mhz, _5mhz, xfer_gain_over_ss (the scale against the
  pfd and pump's small-signal gain), xfer_gain_over_icp (against the pump's DC current), xfer_fit_rms_db,
  and that loop's xfer_bw_mhz and xfer_peaking_db (rows loop_bw_transistor and peaking_transistor at tt,
  M = 10). The scale is sought from 0.1 to 10; a fit at either end fails the run.
- mdiv: sign-off passes a row's `at` value as a number, possibly with a decimal point ("10.0").
- Once armed (and clr released, 5 ns after arm), late must stay low through the phase step.
- A comparison that could not be made prints no figure (its row then misses) and says why.
- A whole run is CI's longest (about 35 minutes alone, against about 10 for a two-run point): it runs at
  nice -5, so the shorter runs fill the other cores around it (Runs, run 17). The figures do not depend on
  it; without the right to it (not root) the run goes on at its priority and says so.

## benches/model_bench.py (the model bench)
- The blocks measured on the transistors at one corner, the phase-domain model fitted from them, and the
  model rows for M = 9, 10 and 11.
- Under sign-off it is the command bench `model` (benches/loop.py model calls main()), with every block in
  `cell`; it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD and $SIGNOFF_CORNER as the
  loop bench does. Outside sign-off: `python3 benches/model_bench.py --corner tt` takes
  build/dev/header_CORNER.spice and cells/ (design runs; `--d4` adds the D4 sweep).
- Measured at the corner, on the transistors (benches/blocks.py, leak.py, pfdcp.py, noise.py):
  1. the ring (vtoi + vco with the loop's ck load) at the bands the logic's rule visits for each M, at the
     forced levels vlo, vmid, vhi (counts for band search and gain trim), and at v_lock -+ 25 mV of each M's
     predicted lock point (Kv there);
  2. pump up, down and held current and the force switches' leakage over the control window 0.5 V to
     VDD - 0.5 V at each M's code; the late guard's stop time (one deck);
  3. the pfd + cp charge against phase error at each M's code and lock point (points -120, -40, 0, 40 and
     120 ps; beyond them Q grows with i_up or i_dn): the time-domain model's curve, and its slope within
     +-50 ps (small_signal_gain), the loop's gain in the frequency domain and in the jitter's shaping;
  4. the filter's devices alone, and vtoi's input capacitance (part of C3);
  5. noise: vtoi and the ring's stacks (.noise), the pump (.noise), refbuf's edge jitter, the ring's ISF;
  6. the divider's first edge after div_rst falls, over the prescaler's phase at the release, at each M's
     target clock (blocks.divider_release): where the start and the relock put the first divided edge.
- The model (model/): the rule's band and D from the measured counts, the code from the RTL's K_TRIM, then
  bandwidth, peaking and phase margin (model/freq.py on the pfd and pump's small-signal gain, Kv, N and the
  filter), cold start, relock and warm start (the sequencer twin
  over the event-driven time-domain model: each release at first edges every 1/16 ring period over the
  measured span, the worst reported), pump match over the window, and jitter by source (model/noise.py).
- Printed figures, once for each M (signoff judges every printed value of a row's name): cold_start_us
  relock_us jitter_ps warm_start_us; and, not judged, the frequency domain's lines as the gain bench prints
  them (model_bench.gain_lines: bw_mhz, peaking_db and cp_mismatch_pct, whose rows read the gain bench
  since the shared design review's Q1, pm_deg, bw_mhz_trim_lo/_hi, peaking_db_trim_lo/_hi at trim x0.8 and
  x1.25, band, code, lock point, Kv, pump, C3 as the model takes it with its parts), jitter_<source>_ps,
  the leakage the relock used, the twin's cycle counts and the divider's release span. The datasheet's
  model tables and its noise replay read them here. A simulation that fails exits non-zero.
- Ring by rule: each round measures every point that some N's calibration needs next, at once in the ring's
  ngspice sessions (osc, a blocks.OscPool: the models are read once a session). Returns (cals, cache, rounds)
  with cache {(band, v): f}. One M's rounds hold at most two points (trim at vlo and vhi, Kv at -+ DV_KV).
- predict_lock: a quadratic through the points nearest f_target (the curve bends little), clipped to a margin
  outside the measured span.
- The block benches after the ring are independent of each other: they run at once, each its own ngspice
  process on one thread in its own folder (BLOCK_JOBS at a time, four, so that the five corners' model
  benches share the eight cores when the planted model fault reruns them after the spec check: Runs, CI's
  budget), and a failure of any raises. Ring points: RING_JOBS at once (blocks.OscPool), as many as a round
  usually holds.
- The noise benches (about half of a model run's CPU) run only at the corners of the jitter rows (figure
  model.jitter_ps).
- measure is built of the pieces that the gain bench calls too: measure_ring (the ring by the rule, then Kv
  at each predicted lock point), gain_tasks (the pump over the window, the filter), window (its nine points);
  params_for takes gain_point (one N's band, code, lock point, Kv, pump and filter), and the report prints
  head_lines and gain_lines, the gain bench's own lines. setup and or_exit (sign-off's environment or a
  design run; a failed simulation exits non-zero) serve both benches.
- measure: a charge curve at each M's code and lock point (charge_tasks, run with the other block benches).
  after_ring(cals, lock, pkg), if given, is called once the
  ring is measured (band, code and lock point known) and before the other block benches: the loop bench
  starts its whole transistor deck there.
- loop_params: without the noise benches, the guard and the divider's release, for the loop bench's
  comparison rows (model.timedomain.simulate with the loop run's stimulus).
- Cold start: the twin's windows, then acquisition (the same from vmid at the cold and the warm start).
- D4 sweep: every band at vlo, vmid and vhi is measured (a design run, not in CI); the target's place moves by
  scaling the ring's frequencies by s (as a process shift would) over one band step; each count phase of 8.
  Printed: histograms of bandwidth, peaking and lock vctrl over all cases and M.

## benches/gain.py (the gain bench)
- The model's frequency domain alone (shared design review, Q1): the rows loop_bw, peaking and pump_match
  (figures gain.bw_mhz, gain.peaking_db, gain.cp_mismatch_pct) at the five corners, and their `_fs_cold`
  rows at fs, -40 C, 1.71 V. The two planted faults on them (model_trim_half, pump_up_strong) rerun this
  bench at the row's corners, not the model bench.
- Under sign-off: the command bench `gain` (`python3 benches/gain.py`), every block in `cell`, once per
  corner and row point; it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD and $SIGNOFF_CORNER and
  works in $SIGNOFF_DIR/gain_bench. `make gain CORNER=C` is `signoff sim` at C, which also runs the
  `_fs_cold` rows' -40 C and 1.71 V at C (sign-off runs each row's `at` at the corners it is given).
  Outside sign-off: `make gain-dev CORNER=C` (build/dev/header_C.spice and cells/, so the ring's schematic,
  not its extraction); `GAIN_ARGS="--vdd 1.71 --temp -40"` copies the header with that supply and
  temperature into the run folder (`--dir`; default build/gain/bench_C).
- Measured, with the model bench's own functions on the same points (benches/model_bench.py):
  1. measure_ring: the ring (vtoi + vco with the loop's ck load) where the logic's rule looks for M = 9, 10
     and 11 (ring_by_rule, RING_JOBS sessions), then each M's band at its predicted lock point -+ 25 mV
     (Kv there, the lock vctrl);
  2. then at once (gain_tasks, BLOCK_JOBS): bias + cp over the window 0.5 V to VDD - 0.5 V (9 points) at
     the codes the rule picks (the RTL's K_TRIM): up and down current, and vtoi's input capacitance, part
     of C3 (leak.pump_window, the model bench's deck, which also reads the held pump's and the force
     switches' leakage at the same points); the filter's devices alone (blocks.filter_values); the pfd + cp
     charge at -40, 0 and +40 ps at each M's code and lock point (model_bench.charge_tasks, the model
     bench's deck), whose slope is the loop's gain.
- Left out, since none of its figures takes them: the late guard, the noise benches and the ISF, the
  divider's release, and the time-domain model.
- Printed (model_bench.head_lines and gain_lines, the lines that the model bench prints): the corner,
  rule_rtl_differences, ring_rounds, the filter's devices; for each M the rule's log, band_mM, code_mM,
  rule_code_mM, trim_d_halfcounts_mM, vctrl_lock_v_mM, kv_mhz_per_v_mM, icp_up_ua_mM, icp_dn_ua_mM, C3 and
  its parts, pfdcp_gain_ua_mM (the pfd and pump's small-signal gain) and pfdcp_gain_over_icp_mM (against
  the mean of up and down DC current at the lock point), then bw_mhz and peaking_db after the trim
  (model/freq.py on that small-signal gain, Kv, N and the filter), pm_deg, the loop gain, bandwidth and
  peaking at trim x0.8 and x1.25, the bandwidth and peaking with the DC current in its place (a comment),
  and cp_mismatch_pct (the worst abs(Iup - Idn) / mean over the window at that M's code, with its place).
  Judged: bw_mhz, peaking_db and cp_mismatch_pct, once for each M. Then each part's wall time and the
  ngspice CPU table. A failed simulation, or a name missing from rtl/pll_pkg.sv, exits non-zero.
- Against the model bench on the same cells (commit c163109's) every printed figure of these lines is the
  same at the five corners, and bw_mhz, peaking_db and cp_mismatch_pct are CI's run 44 to the digits its
  results table keeps (Runs, run 49). CPU at tt: 74.0 s (49 s wall) with CI's job counts confined to
  two cores, 81.8 s with two ring sessions beside other sessions' runs (Runs, run 49); the model bench
  took 232.9 s (Runs, run 43). Both before the charge decks of misty-lock issue 34, which add about 52 to 67 s
  of ngspice to a gain run (Runs, runs 76 and 78, several runs at once; not timed alone).

## flow/config.mk, flow/constraint.sdc, flow/lvs.tcl, flow/report.tcl (the logic's flow)
- config.mk: the logic (rtl/) through the stock OpenROAD flow for sky130hd, as installed in $FLOW_HOME. Read by
  the flow's Makefile: `make -C $FLOW_HOME WORK_HOME=... DESIGN_CONFIG=flow/config.mk` (benches/flow.sh; the
  old header named a flow/run.sh that does not exist). SystemVerilog with a package: the flow's slang front end
  reads every file at once. Both Liberty corners of the kit in every timing step (signoff's closing notes):
  slow 1.60 V 100 C and fast 1.95 V -40 C, the kit's corners nearest the PLL's ss (1.71 V, 125 C) and ff
  (1.89 V, -40 C). A small block: a few hundred flops and their logic.
- constraint.sdc, the reasons in full:

| Constraint | Reason |
|---|---|
| ref 20 ns | the 50 MHz reference after refbuf |
| fcnt 7.27 ns | ck / 8 from the divider, ck up to 1.1 GHz |
| uncertainty 0.25 ns | refbuf's and the divider's jitter are ps; the rest is skew before the clock tree |
| derate 0.95 / 1.05 | the 5% derate, both corners |
| fcnt to ref, max/min delay 7.27 / 0 | Gray counts: one bit changes an edge, so the bus is held to one fcnt period of skew rather than cut, and the ref flop's metastability settles in the synchroniser's second stage |
| ref to fcnt, false path | the reference toggle: one bit, two-flop synchroniser in the fcnt domain |
| lost_f to ref, false path | the confirmed loss: only asynchronous set and clear pins in the ref domain (return synchroniser, lock flag, pump hold, sticky bit), which act with no ref edge by design |
| lost_f to ref_lost, false path | a level the converter reads at its own pace |
| enable, false path | asynchronous assertion into both domains' reset synchronisers; their release is synchronous |
| standby, win, late, false path | levels from the analog blocks, asynchronous to ref, through a two-flop synchroniser (u_in) |
| register port, 6 ns in and out | from the converter's own ref-domain logic, a third of the period |
| analog outputs, 15 ns | settled within 5 ns of the ref edge: div_rst and pfd_rst fall on a ref edge and must be low well before the next one, where the pfd's first comparison and the divider's first count start; band, code, sel, force and M are levels that the analog side settles over SETTLE_CYC cycles |
| set_load 0.02, buf_2 drive | the analog blocks' gates and about 100 um of wire each |

- lvs.tcl: LVS of the logic's routed GDS against the flow's netlist, run by benches/flow.sh in its LVS folder
  by three tools in turn, each taking its part:
  - `openroad -exit -no_splash flow/lvs.tcl`: LVS_NETLIST, the flow's netlist written again from its
    6_final.odb (LVS_ODB), with the supply pins and the physical cells (fill, tap) that 6_final.v leaves out;
    the bench checks that its other cells are 6_final.v's;
  - `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/lvs.tcl`:
    LVS_TOP.spice, the devices and connectivity of LVS_GDS (no parasitics; `extract unique` keeps same-named
    labels on unconnected pieces apart, so an open shows up as a mismatch);
  - `netgen -batch source flow/lvs.tcl`: comp.out and comp.json, that against LVS_NETLIST over the cells'
    SPICE (LVS_CELLS), with the kit's setup (LVS_SETUP).
  - Fill and tap cells have no devices: Magic writes no instance of them, and Netgen drops their empty
    subcircuits on the schematic side (the kit's setup ignores them with MAGIC_EXT_USE_GDS=1, which the bench
    sets). The wells still reach the rails only through the taps, so a missing tap is a mismatch. Decap cells
    have devices and would be compared like any other cell (this flow places none).
- report.tcl: worst setup and hold slack of the routed logic at both Liberty corners (openroad), read by
  benches/flow.sh as `openroad -exit -no_splash flow/report.tcl` with FLOW_ODB (the flow's 6_final.odb),
  FLOW_SDC (its 6_final.sdc: derate, propagated clocks), FLOW_SPEF (its 6_final.spef, or empty: then
  global-route estimates from the platform's RC), SLOW_LIB_FILES and FAST_LIB_FILES (the flow's, from
  flow/config.mk) and FLOW_PATHS (worst paths written there). It prints "flow_report: KEY = VALUE" lines; any
  error exits non-zero (openroad -exit stops on it). Corners as the flow's read_liberty.tcl defines them; one
  RCX extraction, the same wires at both corners; worst slack over constrained paths only (false paths and
  unconstrained endpoints have none).
