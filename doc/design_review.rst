Design review table
===================

We keep one row per finding of six reviews: the design review of the plan (D1 to D10), the second
review's cases (R1 to R4), the review of the first cut (C1 to C10), the review of the drawn ring (E1
to E5), the review with the specification built (G1 to G5, P1 to P5) and the review with the repairs
landed (K1 to K6, and the plan's review of them, Q1 to Q5). Severity is *high* when the loop fails a binding row or does not lock, *medium* for a row's margin
or a figure's meaning, *low* for process, time or documentation. The status names the run or entry that
shows it ("Runs, run 33", "Failures, L10", "Notes, vco"); an open row names its line on signoff/pending.
The final figures are CI's sign-off run of commit a846051 (Runs, run 61; README, Results): SIGNOFF OPEN,
every failure on signoff/pending (the second output's rows and the cosim bench's rows, copied with the
locked limits, not built).

The design review (D1 to D10)
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 24 16

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - status
   * - D1
     - the first filter peaks 2.2 dB at best
     - high
     - filter amended: C1 2 pF, C2 50 pF, R2 12 kOhm, R3 18 kOhm, C3 0.2 pF
     - model bench: loop_bw and peaking at every corner and M, and at trim x0.8 and x1.25;
       tests/test_model.py
     - done, Runs, run 33
   * - D2
     - token wire loads run fast; the drawn ring may run at 0.45 to 0.8 of the schematic
     - high
     - every MOSFET with ad, as, pd, ps and every net with its wire load; band plan budgeted on the
       extraction (C8)
     - tools/check-cells.py; osc bench on the extraction, movement table
     - done, Runs, run 12
   * - D3
     - band steps grow at cap high; Kv/f must stay at least 0.20 /V
     - medium
     - the 8% step budget became an overlap budget (at least 40% with steps to about 12%), as C8
     - osc bench: worst overlap of bands 0 to 3 at ss and sf
     - done, Runs, run 12
   * - D4
     - coarse counting makes the trim and search wrong
     - high
     - the rule as built: windows of 16 and 64 cycles counting both edges, a margin check and a
       band-step fallback (Logic: Counting, band search, gain trim)
     - logic bench D4 cases; model's sequencer twin swept (``make model-dev MODEL_ARGS=--d4``)
     - done, Runs, run 28; model sweep at tt only
   * - D5
     - forcing 52 pF from the ladder is too slow
     - medium
     - vforce buffer with a x6 mirror output, 120 to 240 uA into 52 pF
     - bias design deck (``make bias CORNER=ss``) on a plain 52 pF; bias + lpf bench not built
     - done, Notes, cp; Runs, run 15
   * - D6
     - the late guard latches on events that are no loss
     - high
     - a late seen in lock with no confirmed loss realigns (Logic: Lock and reference loss)
     - logic bench D6 cases; model relock at fs
     - done, Runs, run 33
   * - D7
     - no path from the 300 ps window and the late guard to where they act
     - high
     - guard on MOS-gate RC stages; fast stop path in cp; lock flag from ``win``
     - ``make pump-stop CORNER=X`` (pump off within 2 ns); logic bench
     - done, Failures, cp issue 6 item 3
   * - D8
     - frequency per period reads the spur's FM as error
     - medium
     - lock_error_ppm from the frequency per reference cycle; fm_per_period_ppm printed beside it
     - loop bench at tt, M = 10 (benches/edges.py)
     - done, Runs, run 5
   * - D9
     - duty terms add past the limit
     - high
     - buffers balanced on the real ck edges (C5)
     - duty bench, 30 samples, 0.9 and 1.1 GHz, every corner
     - done, Runs, run 33
   * - D10
     - transistor-loop runs could push CI past its limit
     - low
     - see C2 and E3
     - ``.ci/run`` wall time; each bench's time (tools/bench-times.py)
     - done, Runs, run 44: 25.6 min on 8 cores, 185 CPU minutes (the table of run 43: 180.5 alone)

The second review (R1 to R4)
----------------------------

Each case held for the plan as written; the logic takes a rule for each, and the logic bench (rows
logic_verilator and logic_icarus) has a case for each.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 24 16

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - status
   * - R1
     - reference stopped: the lock flag stays high while the ring drifts
     - high
     - a confirmed loss clears the flag at once; it rises only after a new 64-cycle count; ``ref_lost``
       pin
     - r1_reference_stopped_20us, r1_reference_stopped_for_good; fault logic_lock_flag_not_cleared
     - done, Runs, run 33
   * - R2
     - drift after calibration pushes vctrl out of the window, and nothing recalibrates
     - high
     - a lock timeout in every closed-loop state starts a full calibration
     - r2_drift_recalibrates, r2_no_lock_timeout; ``make drift`` on the extracted ring
     - open: review-r2-temperature-drift-recalibration (24 of 30 cases)
   * - R3
     - a reference gap in the trim lengthens the window: a wrong code passes
     - high
     - a confirmed loss in search or trim restarts calibration from the band search
     - r3_gap_in_vhi_window; the gap cases
     - done, Runs, run 28
   * - R4
     - standby exit reuses codes made stale by a write of M or an interrupted calibration
     - high
     - a codes-valid bit; standby exit skips calibration only when it is set
     - r4_write_m_in_standby, r4_standby_during_trim
     - done, Runs, run 33

The review of the first cut (C1 to C10)
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 24 16

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - status
   * - C1
     - ``make run`` stopped at once: SIGNOFF_MDIV arrives as ``10.0``
     - low
     - benches/loop.py reads the value as a number
     - the README's two commands on a clean clone
     - done, issue 6, closing note
   * - C2
     - CI took 105 min with 4 of 22 rows
     - low
     - three attempts: two-run loop form, one osc power-up a band, two jobs a core, decks started early
     - ``.ci/run`` wall time on a clean clone; each bench's time
     - done, Runs, run 44: 25.6 min on 8 cores, 185 CPU minutes (the table of run 43: 180.5 alone)
   * - C3
     - ss settles +72 ps off
     - high
     - cp's up dump switch made equal to the output switch
     - loop bench at ss; ``make pfdcp CORNER=X``
     - done, Runs, run 33; Failures, cp issue 6 item 1
   * - C4
     - the loop at sf, M = 11 stopped at its start, then did not pull in at sf
     - high
     - supply ramp with the filter held (L9); cp's PMOS gate lines through transmission gates (L10)
     - loop bench at sf, M = 9, 10, 11
     - done, Runs, run 33; Failures, L9, L10
   * - C5
     - duty 51.9% at sf before mismatch
     - medium
     - first buffer and clkbuf balanced together on the real ck edges
     - duty bench, 30 samples, every corner, 0.9 and 1.1 GHz
     - done, Runs, run 33
   * - C6
     - the late guard never armed in the loop bench; it set at fs on a 400 ps lead
     - high
     - the bench arms as the logic does; the guard samples DN with no reference edge
     - late_set_after_arm; ``make pfdcp PFDCP_ARGS=--guard``
     - done, Runs, run 21; Failures, cp issue 6 item 4
   * - C7
     - standby: clkbuf idles mid-rail, cp and bias draw current with en low
     - high
     - clkbuf and the ring's first buffer park low; cp sleeps; each div2 holds its dynamic node
     - standby bench: standby_current_tt, standby_current_leaky, standby_clk_out
     - done, Runs, run 33
   * - C8
     - coverage leaves little for extraction and drift
     - medium
     - third cut (no fixed MIM, 2.52 um unit, inverter NMOS 16 um), 44 starving units after the
       extraction (F15 to F17)
     - osc bench on schematic and extraction; ``make drift``
     - done, Runs, run 12
   * - C9
     - the hold-leakage budget in the cp notes was 1000 times too small
     - low
     - budget 26 nA (10 mV over 20 us on 52 pF)
     - relock row prints the leakage and droop it used
     - done, Notes, cp; Failures, cp issue 6 item 9
   * - C10
     - device bypass ran the ring 0.74% fast
     - medium
     - bypass off and KLU on in every transient that gives a figure
     - ring_step_error_pct; vctrl_window_minus_pred_mv
     - done, Runs, run 21

The review of the drawn ring (E1 to E5)
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 24 16

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - status
   * - E1
     - the loop bench's "frequency step" was vctrl 8 mV off its lock point, no reference step
     - medium
     - reference period 0.2% shorter from 1.8002 us, in lock; model from the run's state (L12)
     - freq_step_error_pct at every corner and M; ``make loop-sweep``
     - done, Runs, run 33: 4.3 to 16.6% at every corner and M; Failures, L20
   * - E2
     - the divider's first edge after release comes up to 1.9 ck periods early; the model had it late
     - medium
     - the model takes the measured spread and the logic's release on the 6th or 7th edge
     - benches/div_release.sp; div_first_ck_min/max_m*
     - done, Failures, Model (E2); remeasured on the drawn divider's extraction (Runs, runs 70 and 72: the
       first edge 0.05 to 0.11 ck period later)
   * - E3
     - CI took 95 to 123 min; the 15 whole loop runs were about 70% of it
     - low
     - whole loop at one M a corner, two-run form at the others; shorter osc and model benches
     - ``.ci/run`` wall time; ``make loop-sweep``
     - done, Runs, run 44: 25.6 min on 8 cores, 185 CPU minutes (the table of run 43: 180.5 alone)
   * - E4
     - no circuit fault was listed
     - low
     - pump_up_strong and clkbuf_header_on_en listed beside the logic, trim and layout faults
     - the faults of signoff/pll.toml
     - done, Runs, run 33
   * - E5
     - ``make run`` and every ring target stopped on a fresh clone: no build/gds/vco.gds
     - low
     - build/gds/vco.gds a file target and a prerequisite
     - the README's two commands on a fresh clone
     - done, Failures, V10; Runs, runs 16 and 31

The review with the specification built (G1 to G5, P1 to P5)
-------------------------------------------------------------

G1 to G5 are repaired in issue 19; P1 to P4 concern the drawn divider and the second output, which later
issues build (P4, the drawn divider, is built; signoff/pending: pll:spec:phase_b, pll:spec:duty_b); P5 is
CI's cost.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 24 16

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - status
   * - G1
     - with force low the bias's vforce buffer ran a 113.6 MHz limit cycle (1.08 to 1.25 V peak-to-peak
       on the bench below at every corner); the whole loop run never showed it, since it starts the
       buffer at its operating point
     - medium
     - bias takes force: the buffer off (header and footer) and vforce parked on the tap whenever force
       is low, the buffer x3 with 2 pF and 1 kOhm on vforce; the filter's force switches lvt and wider,
       so C2 settles in 0.4 us at sf
     - benches/bias_force.sp at every corner: rows vforce_pp_force_low, force_settle, vctrl_settle
     - done, Runs, runs 36 and 40; Notes, bias and lpf
   * - G2
     - fcnt was constrained at 7.27 ns, but the ring the logic can command reaches 2.26 GHz at ff
       (3.54 ns); at 3.54 ns the counter's half-adder chain missed by 0.69 ns at the slow Liberty
     - medium
     - fcnt and the Gray buses' max delay at 3.54 ns; each counter bit toggles through its flop's enable
       from a registered look-ahead (no adder); the flow's report names each clock
     - the flow rows: setup at both Liberty corners, clock fcnt named
     - done, Runs, run 41; Logic, The flow
   * - G3
     - the logic kept about 320 flops clocking on ref_clk in standby, left out of the standby row
     - medium
     - the kit's clock gate (dlclkp) on ref_clk, one falling-edge flop before it stays clocked; the
       logic's standby and locked power from OpenROAD's report_power on the routed design with the
       activity stated; the standby row counts the logic; vtoi's copy cut in standby (Failures, F20)
     - the standby bench's post script (standby_ua = analog + logic) at every corner; the flow bench's
       logic_locked_mw and logic_standby_ua; logic cases stby_clock_stopped, stby_write_and_read
     - done, Runs, runs 41, 42 and 44
   * - G4
     - the logic bench printed a window's line after the next calibration's start line, so a write one
       cycle after a decision gave the rule check a false disagreement
     - low
     - the window and end lines printed first
     - logic case g4_write_m_one_cycle_after_decision with the rule check
     - done, Runs, run 41
   * - G5
     - the model and loop benches' own .spiceinit replaced sign-off's: no ``ngbehavior=hsa`` there, while
       the osc, duty and standby decks had it
     - medium
     - every run folder gets sign-off's start-up file (the kit's spinit lines outside sign-off); a log
       without the mode fails the run; ngspice under ``stdbuf -oL``
     - the loop at tt, M = 10 in both modes, the figures that moved
     - done, Runs, run 37; Failures, L23 and L24
   * - P1
     - the second output's corrector as first planned sensed what its actuator cannot change
     - high
     - sense the latch of clk_out's and clk_out_b's rises against half the supply (the plan's section)
     - the duty bench's phase_b and duty_b under 30 samples at every corner
     - open: the second output's issue (pll:spec:phase_b, pll:spec:duty_b)
   * - P2
     - a lightly starved stage cannot move an edge by the 60 ps the duty spread needs
     - medium
     - an actuator of at least 60 ps both ways, its settled position printed
     - the duty bench at sf and fs, 0.9 GHz
     - open: the second output's issue
   * - P3
     - OUT_B_EN beside M would restart calibration; no ready bit; the corrector's park and references
     - medium
     - OUT_B_EN in its own register, OUT_B_READY after a fixed count, the actuator parked mid-range,
       references off in standby
     - logic cases; duty bench with the corrector off and on; standby bench
     - open: the second output's issue
   * - P4
     - the first divider row asked 2.6 GHz at every corner
     - medium
     - one row a corner, 1.3 times that corner's extracted band_high (locked: signoff/divider.limits.toml)
     - ``signoff run signoff/divider.toml``
     - done, Runs, run 70: SIGNOFF PASS; divider_fmax 3.26, 2.58, 3.90, 2.54, 3.50 GHz at tt, ss, ff, sf, fs
       on the extracted cells (the least margin sf, 21%); the layout fault caught
   * - P5
     - CI spent about 358 CPU minutes alone (about 500 under its own load)
     - low
     - the whole loop run at tt, M = 10 only, the two-run form at the other fourteen points; the ring's
       points from power-up with 30 ns to settle and a 26 ns window; the osc bench in six chained
       transients; the duty bench's operating point without a search; the flow's detailed route
       without a second pin access; signoff's -j by measured throughput
     - ``.ci/run`` prints ``ci cpu time``; the CPU table in the runs log
     - done, Runs, runs 43 and 44: 180.5 CPU minutes alone, CI 25.6 min and 185.3 CPU minutes

The review with the repairs landed (K1 to K6, Q1 to Q5)
-------------------------------------------------------

Issue 24 takes K2, K3, K4, Q1, Q2 and Q5; issue 25 (the logic on the transistors) takes K1, K5, Q3 and Q4;
K6 waits for the ring's next layout change. Each open row has its line on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 24 16

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - status
   * - K1
     - the RTL's sel (0 vlo, 1 vmid, 2 vhi) and the bias cell's decoding (00 and 11 vmid, 01 vlo,
       10 vhi) disagree; the transistor benches drive 00 for vmid; lock parks vforce on the V-to-I's
       reference tap
     - high
     - the cell decodes the pin table's encoding (3 as vmid) and every bench drives 01 for vmid; the V to
       I reads a divider of its own and the vforce buffer's tails a bias of their own, so no park and no
       fall of force reaches iref; the RTL in d_cosim on the transistor cells (benches/cosim.py): a pin
       check and a cold start at M = 11 on a 16-band twin; two planted faults (Failures, bias, issue 25)
     - locked rows pins_rtl, force_level_rtl, cold_start_rtl; bias_force's iref_force_fall_pct at every
       corner with the logic's codes; faults cosim_sel_codes_swapped and cosim_code_bus_reversed
     - done, Runs, runs 64, 66, 67 and 68: iref's excursion 0.003 to 0.005% (7.9% before at sf);
       pins_rtl 0 of 18 checks, force_level_rtl 4.06 mV, cold_start_rtl 10.72 us (whole on transistors
       10.76 us, model 10.82 us)
   * - K2
     - the kit's letters name the NMOS second, so no corner had the slow NMOS cold at low supply; there
       vtoi's standby cut (source on nbias) starved the copy into nbias (22.5% short at 1.21 V on this
       project's bench)
     - high
     - the five corners' comments state the kit's letters; the rows that NMOS headroom sets run at fs,
       -40 C, 1.71 V and the hold at ff, 125 C, 1.89 V; vtoi's cut moved into the NMOS diode's gate
       connection, where it carries no DC current (Failures, F21)
     - ``make vtoi-cut`` at every corner and at both points (the copy within 0.001% of an uncut copy);
       the ``_fs_cold`` rows and relock_leaky in sign-off
     - done, Runs, runs 47, 48 and 60: band_high_fs_cold 1.709 GHz, duty_fs_cold 49.86 to 52.54%, loop_bw_fs_cold 2.28 to 2.37 MHz, relock_leaky 1.58 us; the loop sweep, run 52
   * - K3
     - the standby row's logic share came from the Liberty nearest the corner, which stops at 100 C;
       the leakiest point (ff, 125 C) was never judged
     - high
     - standby_current_leaky at ff and fs, 125 C, 1.89 V; the logic's leakage from an .op of its gate
       netlist on the kit's transistor models with the flops at the states that a gate-level run of
       standby entry leaves, its clocked part apart
     - the standby bench at every corner and at ff, 125 C, with the logic's two parts printed
     - done, Runs, runs 55 and 60: 30.44 uA at ff and 19.13 at fs, 125 C, 1.89 V (at most 50); with the kit's ngspice .lib in place of the combined models that sign-off reads, about 45.7 uA (run 58, not one run)
   * - K4
     - the flow bench built once per source digest into a shared folder, CI built it early, and the
       standby bench read that build or waited on its lock
     - medium
     - every bench builds what it reads in its own run folder, every time: no digest, no lock, no early
       build; the standby bench synthesises the logic itself
     - the flow bench's log shows its own build in its run folder; the standby bench's post reads only
       its own folder
     - done, Runs, runs 55 and 60; Logic, The flow bench
   * - K5
     - the logic draws 3.33 mW locked against its 0.5 mW budget (the fcnt counters run while locked)
     - medium
     - the calibration's fcnt counters behind a kit clock gate opened only while pll_cal counts, the loss
       monitor on the free fcnt; pll_cal's flops behind a second gate (Q4); the clock tree step told the
       gated nets (Failures, Logic, K5)
     - the flow's locked power (project row logic_locked_power, at most 0.5 mW) with the activity that
       flow/power.tcl states; the logic bench's loss cases and its eight new cases
     - done, Runs, runs 65 and 67: 0.421 mW, setup slack 0.132 ns, loss confirmed 84 ns after the last
       edge with the counters stopped
   * - K6
     - the band bank's off plates keep their charge, so a band entered from another runs up to 0.6% slow
     - low
     - bias each off plate, at the ring's next layout change
     - the osc bench entering each band from another
     - open: the ring's next layout change (review-k6-band-bank-off-plates)
   * - Q1
     - CI at 185.3 CPU minutes left 14.7 under 200 before this review's additions; the two model faults
       reran the whole model bench ten times
     - low
     - the gain bench (the model's frequency domain alone) for loop_bw, peaking and pump_match, so their
       faults rerun a short bench; each new bench's CPU alone in the runs log's table
     - the runs log's CPU table; CI's ``ci cpu time``
     - done, Runs, runs 59 to 61: 169.6 CPU minutes alone; CI 33.1 min and 193.3 CPU minutes
   * - Q2
     - an .op of the logic misses its clocked standby current (99.7% at tt) and picks the flops'
       states itself
     - medium
     - leakage from the transistor models with the flops' states from a gate-level run as initial
       conditions, plus the clocked part apart
     - the standby bench's logic_leak_ua and logic_clocked_ua at every corner and at ff, 125 C
     - done, Runs, runs 55 to 58; Logic, Standby current on the transistors
   * - Q3
     - a cold start at M = 10 cannot see a bit-order fault on code or M
     - medium
     - a pin check with values that tell each bus's bits apart (band 0001 and 1000, code 1 and 32, M 9
       and 11, each sel, force, hold and en both ways); the cold start at M = 11; two planted faults
     - pins_rtl with both faults caught
     - done, Runs, runs 66 and 67: 18 checks, 0 errors; both faults caught (2 pin errors each)
   * - Q4
     - stopping the fcnt counters leaves 320 ref-domain flops clocked while locked (about 0.74 mW)
     - medium
     - a second kit clock gate on pll_cal outside calibration (224 flops static while locked; its 12 pin
       flops on the ungated clock, static)
     - the flow's locked power with the activity stated
     - done, Runs, runs 65 and 67: 278 of 386 flops static while locked, 0.421 mW
   * - Q5
     - moving fs to -40 C, 1.71 V would drop the hot skewed corner, which binds (lowest Kv/f, worst lock
       error, latest lock flag)
     - medium
     - the five corners kept as the specification lists them; the slow NMOS cold and the fast-and-hot
       leakage carried as points off the corners through the rows' ``at``
     - every row at the five corners; the rows at the two points
     - done, Runs, run 60 (every row at the five corners and at both points)

Issues filed after the reviews
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 24 16

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - status
   * - I34
     - pfd and pump gain near zero phase 1.6 to 3 times the DC current
     - high
     - reset set through its delay: longer pulses
     - gain rows on measured gain; transistor abs(H)
     - done, Runs, runs 76 and 77
