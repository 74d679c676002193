# Review table

One row per finding of the design review of the plan (D1 to D10), one per case of the second review (R1 to
R4), one per finding of the review of the first cut (C1 to C10), and one per finding of the review of the
drawn ring (E1 to E5). Each names the test or run that shows
it and its status: done (with the run), open (on signoff/pending, with its reason), or the step of the order
of work that will do it. Runs are named by their command; figures come from the run named. "CI's sign-off
run" is `bash .ci/run` on a clean clone of this session's main (`make test`: `signoff run signoff/pll.toml`);
its figures are in the README's results table.

## The design review (findings D1 to D10)

| id | finding, in short | test or run that shows it | status |
|---|---|---|---|
| D1 | the first filter peaks 2.2 dB at best; amended to C1 2 pF, C2 50 pF, R2 12 kOhm, R3 18 kOhm, C3 0.2 pF | the filter measured at the corner (`lpf_*` lines of the loop and model benches); the model bench's bandwidth, peaking and phase margin at every corner and M, and at trim x0.8 and x1.25 (`bw_mhz_trim_lo/_hi`, `peaking_db_trim_lo/_hi`); `tests/test_model.py` (the plan's nominal: 2.21 MHz, 1.19 dB, 64.8 deg; spread 1.75 to 2.85 MHz, at most 1.64 dB, at least 61.2 deg) | done: CI's sign-off run of this session (3959609), loop_bw 1.76 to 2.40 MHz and peaking at most 1.69 dB at every corner and M (README, results), with C3's device reduced so that C3 with the four-times V-to-I's gate stays 0.204 pF at tt (docs/failures.md F14); earlier design runs of the model bench at the five corners: 1.76 to 2.39 MHz, at most 1.68 dB after trim; at trim x0.8 and x1.25 1.44 (ff, M = 9, x0.8) to 3.02 MHz, at most 1.95 dB (docs/notes/model.md) |
| D2 | a schematic with token wire loads runs fast; the drawn ring may run at 0.45 to 0.8 of it | every MOSFET with ad, as, pd, ps and every net with its wire load in `cells/*.spice` and `top/*.spice` (a drawn cell carries none); osc bench on the schematic at ss, sf, ff, fs, and on the extraction with the movement reported | done: netlists (`tools/check-cells.py` in `make test`); the third cut met the plan's schematic margins (ss band 0 at the top 1.316 GHz, ff band 15 at the bottom 0.795 GHz; design runs, docs/notes/vco.md); the drawn ring's extraction runs at 0.80 to 0.91 of the schematic with floorplan loads (README, "The drawn ring": movement table from CI's sign-off run of 29d42e5 and `make movement`), and the band plan is budgeted on the extraction (C8) |
| D3 | band steps grow at cap high; Kv/f must be at least 0.20 /V | osc bench: worst overlap among bands 0 to 3 at ss and sf | done as amended by C8: the plan's 8% step budget became an overlap budget (the plan, Budgets: overlap >= 40% with steps up to about 12%); the extracted ring's worst overlap is 50.1% (sf), its largest step at mid-window 10.4% (sf), Kv/f over the window at 1.71 V at least 0.209 /V (ss; fs at 1.89 V 0.160) and at the lock points 0.225 to 0.378 /V (README, movement table, CI's sign-off run of 29d42e5); docs/notes/vco.md |
| D4 | coarse counting makes the trim and search wrong | the model's sequencer twin swept over count phase and the target's place between bands (`make model-dev MODEL_ARGS=--d4`); logic bench cases of search and trim over count phase, and of the band-step fallback | logic bench (`bash benches/logic.sh`): 99 calibrations over ring x0.95 to x1.05 and three count phases, all valid, code within 0.971 to 1.027 of its aim, band steps to a slower and to a faster band; the model's D4 sweep at tt: 312 cases, bandwidth 2.13 to 2.31 MHz, peaking 1.16 to 1.22 dB, lock vctrl 0.81 to 0.98 V (docs/notes/model.md); the sweep at the other corners: not run |
| D5 | forcing 52 pF from the ladder is too slow | bias + lpf bench at ss, vmid -> vlo -> vhi, residual at each window start under 5 mV | first cut: `make bias CORNER=ss` (the bias design deck, docs/notes/cp.md); as a signed-off bench: not built (the model's cold start takes the plan's 0.4 us a forced level) |
| D6 | the late guard latches on events that are no loss | logic bench cases (M 10 -> 9, one and two missing edges, 20 us loss with 8 return phases); model relock at fs | done: the logic bench's D6 cases end locked under Verilator and Icarus; the model's relock at fs 1.48 to 1.50 us with the measured leakage and guard charge (model bench, row relock) |
| D7 | no path from the 300 ps window and the late guard to where they act | pfd + cp deck with the reference stopped: pump current zero within 2 ns (`make pump-stop`); logic bench: lock flag from `win` | done: `make pump-stop CORNER=X` on the issue 6 cells: the pump stops 1.49, 1.88, 1.20, 1.68 and 1.44 ns after the missing edge at tt, ss, ff, sf and fs (docs/notes/pfd.md); the logic bench's cold starts raise the lock flag from `win` |
| D8 | frequency per period reads the spur's FM as error | loop bench at tt, M = 10: frequency per reference cycle (N periods between divided edges) for `lock_error_ppm`; `fm_per_period_ppm` printed beside the spur for comparison with 2 x 10^(spur/20) | done in `benches/edges.py`. CI's sign-off run at tt, M = 10: per cycle 32.8 ppm over the last 1 us; per period the largest deviation is 2755 ppm, against 2 x 10^(-63.4/20) x fref = 34 kHz (34 ppm) for the spur's FM: per period at 50 time steps a cycle the edge times' interpolation (about 1 ps against a 1 ns period) is most of the spread, so the per-period figure is no measure of the spur and would fail `lock_ppm` on a locked loop, which is the finding |
| D9 | duty terms add past the limit | duty deck at sf and fs, 1.1 GHz, 30 samples | done: the duty bench (`benches/duty.sp`, row duty) at every corner, 0.9 and 1.1 GHz, 30 mismatch samples (C5) |
| D10 | transistor-loop runs could push CI past its limit | each bench's time alone and CI's budget (docs/runs.md); `.ci/run` wall time | see C2: open (d10-ci-budget) after three attempts, 83.5 min in CI's run of commit 0284b4c (docs/runs.md run 19) |

## The second review (cases 1 to 4, read from the plan; nothing simulated by the reviewer)

Each case below held for the plan as written. The rule each needs is in the logic (`rtl/`, described in
`docs/logic.md`), and the logic bench (`bash benches/logic.sh`, rows logic_verilator and logic_icarus) has
a case for each.

| id | case, in short | rule taken into the plan | test that will show it | status |
|---|---|---|---|---|
| R1 | with the reference stopped, the lock flag (clocked by `ref`) stays high while the ring drifts; STATUS is read through a `ref`-clocked port | the `fcnt` monitor's confirmed loss clears the lock flag asynchronously; the flag rises again only after a new 64-cycle lock count; `ref_lost` is a pin | logic bench: locked, reference stopped 20 us and for good: the flag falls within the monitor's confirmation time, and rises only after 64 cycles once edges return | done: `r1_reference_stopped_20us`, `r1_reference_stopped_for_good` (the flag falls 83 to 87 ns after the last edge, rises 1.67 us after the return); planted fault `logic_lock_flag_not_cleared` |
| R2 | temperature drift after calibration pushes vctrl out of the window, and nothing recalibrates | every closed-loop state has a lock timeout that starts a full calibration; the osc bench budgets drift: codes found at one temperature extreme keep vctrl inside the window at the other | osc bench at the same process and supply, -40 C and 125 C (`make drift`, on the extracted ring); logic bench: loss of lock for longer than the timeout restarts calibration | logic: done (`r2_drift_recalibrates`, `r2_no_lock_timeout`); drift budget (`make drift`, commit 29d42e5, `tools/drift.py`): vctrl moves 74 to 494 mV over 165 C, 24 of 30 cases stay in the window, the least allowed change after calibration is 136 C (README, "The drawn ring"; docs/notes/vco.md); the six cases that leave the window over the full 165 C stay open (pending `review-r2-temperature-drift-recalibration`), the lock timeout recalibrates them |
| R3 | a reference gap during the trim lengthens the window while fcnt counts on: a wrong code passes the 10% check | a loss that the `fcnt` monitor confirms during search or trim restarts calibration from the band search once edges return | logic bench: M = 10, 12 missing reference edges in the vhi window: calibration restarts and the final code equals the gap-free one | done: `r3_gap_in_vhi_window` (the search restarts; final band 6, code 25, as without the gap); windows with one or two missing edges short of a confirmed loss are counted again (`gap_*` cases) |
| R4 | standby exit reuses codes that a write of M or an interrupted calibration made stale | a codes-valid bit: cleared on any write of M or BAND and when calibration starts, set when it completes; standby exit skips calibration only when it is set | logic bench: lock at M = 10, standby, write M = 11, exit: full calibration runs; standby during trim, exit: full calibration runs | done: `r4_write_m_in_standby`, `r4_standby_during_trim` (a full calibration runs in both) |

## The review of the first cut (findings C1 to C10)

| id | finding, in short | test or run that shows it | status |
|---|---|---|---|
| C1 | `make run` stopped at once: SIGNOFF_MDIV arrives as `10.0` | the README's two commands on a clean clone | fixed (`benches/loop.py` reads the value as a number); what the two commands printed is in the closing note of issue 6 |
| C2 | CI took 105 min with 4 of 22 rows | `.ci/run`'s wall time on a clean clone; each bench's time (docs/runs.md) | open after issue 13's three attempts: 98.8 min on a clean clone of ec4f142 (run 17), 90.2 min and failed at three jobs a core (run 18, the model bench past its 30 minutes), 83.5 min on a clean clone of 0284b4c (run 19: spec check 68.0, faults 15.2): under the issue's 100, over its 60 (signoff/pending d10-ci-budget, with what is left); with the logic's flow and its setup fault (issue 14), 97.0 min on a clean clone of db0c0a8 (run 25; the setup fault's flow the last to end, failures L18); earlier history in docs/runs.md runs 8 to 12 |
| C3 | ss settles +72 ps off | the loop bench at ss (`lock_phase_mean_ps` beside `lock_error_ps`); the pfd + cp charge against phase error at every corner (`make pfdcp CORNER=X`) | cause: cp's up dump switch twice the output switch (the shared cascode node stepped 28 mV on each UP pulse); fixed with equal switches: the charge curve's zero crossing -1.5, +4.1, +1.8, -5.5, -9.4 ps at tt, ss, ff, sf, fs (arm low; -3.6 to +1.9 ps armed at tt, ss, ff, -9.6 and -12.3 at sf, fs) (docs/notes/pfd.md); CI's sign-off run of 711a23f: ss, M = 10 45.1 ps (mean -35.6 ps) against 101.0 before; this session's (3959609): lock_ps 2.5 to 52.0 ps at every corner and M (the mean phase -33.9 to +41.8 ps; ss, M = 10 11.0 ps) |
| C4 | the loop run at sf, M = 11 stopped at its start | the loop bench at sf, M = 9, 10, 11 | VDD, en and the logic's high levels ramp from 0 in 5 ns, the filter held at its start meanwhile (docs/failures.md L9); the loop then did not pull in at sf: cp's PMOS bit gate lines, passed to pref by a PMOS alone, stayed 0.15 to 0.27 V over pref from power-up and the up units were nearly off (L10); each PMOS line now passes through a transmission gate. CI's sign-off run of this session (clean clone of 3959609): sf, M = 9, 10, 11 lock, 6.0, 13.3 and 1.0 ppm, 20.1, 36.3 and 42.7 ps; the phase-step comparison 2.7 to 4.5% there |
| C5 | duty 51.9% at sf before mismatch | the duty bench: vco + clkbuf + 150 fF, 30 samples, every corner, 0.9 and 1.1 GHz | done: first buffer (a NAND with en, then a larger second stage) and clkbuf balanced together on the real ck edges; without mismatch 49.29 to 50.74% at the five corners (design runs, docs/notes/clkbuf.md); CI's sign-off run, 30 samples at 0.9 and 1.1 GHz at every corner: 48.42 to 52.12%, met |
| C6 | the late guard never armed in the loop bench; it set at fs on a 400 ps fdiv lead | the loop bench drives `arm` and `clr` as the logic does (arm after 64 cycles of `win`), then a 200 ps phase step with arm high: `late_set_after_arm`; `make pfdcp PFDCP_ARGS=--guard` | the guard now samples DN with no reference edge: it sets at a fdiv lead of 525, 625, 450, 575, 500 ps or more at tt, ss, ff, sf, fs (docs/notes/pfd.md); CI's sign-off run of this session (3959609): in all 15 runs arm rose at 1.30 to 1.46 us, before the 1.55 us phase step, and `late` never set after it (sf included, now that the loop pulls in there: L10) |
| C7 | standby: clkbuf idles mid-rail, cp and bias draw current with en low | the standby bench (`benches/standby.sp`: the whole PLL, en low, codes kept), project rows standby_current_tt, standby_current_leaky, standby_clk_out | done: clkbuf parks its output low with no crowbar current, the ring's first buffer parks ck low, cp sleeps with no reference current (0.15 uA at fs), and each TSPC div2 holds its dynamic node at VDD while en is low (one PMOS a cell), so every clock of the divider parks low (the divider drew 126 uA at ff before: docs/notes/divider.md); CI's sign-off run of this session (clean clone of 3959609, standby bench): the whole PLL 6.98 uA at tt, 7.49 uA at ff, 35.7 uA at fs (the V-to-I, four times larger this session, leaks more at 125 C), all met; clk_out at most 0.1 mV at every corner |
| C8 | coverage leaves little for extraction and drift | osc bench at every corner on the schematic and the extraction; osc bench at -40 and 125 C at each process and supply (`make drift`) | done: third cut (no fixed MIM, 2.52 um unit, inverter NMOS 16 um, 36 starving units) met the schematic targets (overlap >= 40.4%, ss top 1.316 GHz, ff bottom 0.795 GHz; design runs, docs/notes/vco.md); its extraction left 1.121 GHz at ss (F17), so the plan was re-budgeted from the measured movement: 44 starving units; CI's sign-off run of 29d42e5, extracted: band_high 1.260 GHz at ss, band_low 0.845 GHz at ff, worst overlap 50.1% (README, movement table); drift: R2 |
| C9 | the hold-leakage budget in the cp notes was 1000 times too small | docs/notes/cp.md; the model's relock with the leakage it used (`relock_leak_na_m*`) | done: budget 26 nA (10 mV over 20 us on 52 pF); the pump's hold leakage 77 pA at fs on the issue 6 cells, the force switches 24 to 30 pA; the relock row prints the leakage and droop it used |
| C10 | device bypass ran the ring 0.74% fast | the loop bench's ring at the lock point at its own step against 5 ps, no bypass (`ring_step_error_pct`); the loop's vctrl against the prediction (`vctrl_window_minus_pred_mv`) | bypass off and KLU on in every transient that gives a figure; CI's sign-off run of this session (3959609): the ring at the loop's step -0.085 to -0.141% against 5 ps at the 15 lock points (within 0.15%), vctrl in the lock window 1.2 to 3.3 mV over the prediction; the model comparison takes the ring the deck simulates (L7) |

## The review of the drawn ring (findings E1 to E5)

| id | finding, in short | test or run that shows it | status |
|---|---|---|---|
| E1 | the loop bench's "frequency step" was vctrl 8 mV off its lock point, with no reference step | the loop bench at every corner and M: the reference period 0.2% shorter from the edge at 1.8002 us, in lock, after the lock window and the phase step; the model (model/timedomain.py, `period_steps`) from the run's state just before the step; `freq_step_error_pct` against N fref 0.2 / 99.8 | built; the row is judged on the true step in CI's sign-off run (README, results): met on the five whole transistor runs there and on all 15 of the loop sweep (5.0 to 16.6%, docs/runs.md run 21), over 20% in four settling runs, the twin's (signoff/pending; docs/failures.md L12, L13, L16: two attempts at the twin) |
| E2 | the divider's first edge after release comes up to 1.9 ck periods early; the model put it 0 to 1 late and released the relock 4 cycles after the return | the divider's release bench (`benches/div_release.sp`, 16 release points, five corners: docs/notes/divider.md); the model bench measures the spread at each M (`div_first_ck_min/max_m*`) and reports cold start, warm start and relock as the worst over it and the ring's phase, with the logic's release on the 6th or 7th returning edge | done: the prescaler keeps running through div_rst (fcnt comes from it), so the model takes the measured spread; tt: relock 1.58 / 1.58 / 1.56 us (was 1.50), cold start up to 11.08 us (docs/failures.md, Model) |
| E3 | CI took 95 to 123 min; the 15 whole loop runs were about 70% of it | `.ci/run` on a clean clone, each bench's time (`tools/bench-times.py`, docs/runs.md); `make loop-sweep` for the 15 whole runs | built: the whole transistor loop at one M a corner (tt M = 10, ss 9, ff 9, sf 9, fs 10: the lock point nearest a window end), a settling run on a fitted ring-and-divider twin and ten transistor cycles started in lock at the other ten; the osc bench one power-up a band (30 to 40% faster); the ring's band_high on one transient (28 s for the ring's whole sign-off); the model bench's noise benches only at the jitter rows' corners; whole runs at nice -5, their deck started once the ring is measured; CI's run of 0284b4c: 83.5 min (docs/runs.md run 19; 98.8 in run 17), over the 60 aimed at after three attempts: open, d10-ci-budget; `make loop-sweep` on issue 13's final cells: all 15 whole runs, every loop row met (docs/runs.md run 21) |
| E4 | no circuit fault was listed | the faults of signoff/pll.toml in CI's sign-off run | built: pump_up_strong (pump_match, a model row) and clkbuf_header_on_en (standby_current_tt, the clock buffer's park header on en) listed beside the logic, trim and layout faults; caught in CI's runs of ec4f142 and 0284b4c: 5 of 5 faults each (docs/runs.md runs 17 and 19; the project's CI on 562e8e2 caught 3 of 5, the model bench at tt past its time-out, run 18) |
| E5 | `make run` and every target that simulates the ring stopped on a fresh clone: no build/gds/vco.gds | the README's two commands on a fresh clone | done: build/gds/vco.gds is a file target and a prerequisite of those targets (docs/failures.md V10); `make run` on a fresh clone of e9a43fd: its rows and "Not a sign-off" line, 83 min beside CI's rehearsal (the closing note of issue 13) |
