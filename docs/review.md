# Review table

One row per finding of the design review of the plan (D1 to D10), and one per case of the second review
(R1 to R4). Each names the test or run that shows it and its status: done (with the run), or the part of
the work that will do it. Runs are named by their command; figures come from the run named.

## The design review (findings D1 to D10)

| id | finding, in short | test or run that shows it | status |
|---|---|---|---|
| D1 | the first filter peaks 2.2 dB at best; amended to C1 2 pF, C2 50 pF, R2 12 kOhm, R3 18 kOhm, C3 0.2 pF | the filter values in the netlist (`cells/lpf.spice`) and as measured at the corner by the loop bench (`lpf_*` lines of `make loop`); bandwidth, peaking and phase margin at every corner and M, and at trim x0.8 and x1.25, from the model bench | values: done (see README, results); model bench: to do with the model (order of work, step 2), pending |
| D2 | a schematic with token wire loads runs fast; the drawn ring may run at 0.45 to 0.8 of it | every MOSFET with ad, as, pd, ps and every net with its wire load in `cells/*.spice` and `top/*.spice`; osc bench on the schematic at ss, sf, ff, fs | netlists: done (`tools/check-cells.py` in `make test`); osc bench on the schematic: see README, results; the plan's margins are not met at ss and only just at ff (pending `d2-coverage-margins`); extraction: the layout step |
| D3 | band steps grow at cap high; Kv/f must be at least 0.20 /V | osc bench: worst overlap among bands 0 to 3 at ss and sf | osc bench (`make osc CORNER=sf`): overlap at least 58% at every corner, Kv/f at least 0.214 /V at 1.71 V; the largest step at sf is 8.78% (pending `d3-band-steps-sf`); docs/notes/vco.md |
| D4 | coarse counting makes the trim and search wrong | the model's sequencer twin swept over count phase, corner, M and target place; logic bench case of the band-step fallback | to do with the model and the logic (pending); the rule itself is in `benches/rule.py`, used by the loop bench |
| D5 | forcing 52 pF from the ladder is too slow | bias + lpf bench at ss, vmid -> vlo -> vhi, residual at each window start under 5 mV | first cut: `make bias CORNER=ss` (the bias design deck, docs/notes/cp.md); as a signed-off bench: pending |
| D6 | the late guard latches on events that are no loss | logic bench cases (M 10 -> 9, one and two missing edges, 20 us loss with 8 return phases); model relock at fs | to do with the logic and the model (pending) |
| D7 | no path from the 300 ps window and the late guard to where they act | pfd + cp deck with the reference stopped: pump current zero within 2 ns (`make pump-stop`); logic bench: lock flag from `win` | deck, tt: the pump current falls through 10% of Icp 1.94 ns after the divided edge that found no reference edge, 0.08 uA left after 2 ns, 88 fC let through (docs/runs.md, run 4); at ss and sf the guard alone takes 2.12 ns (docs/notes/pfd.md), so the 2 ns holds at tt only: pending `d7-late-guard-at-ss-sf`; logic bench: pending |
| D8 | frequency per period reads the spur's FM as error | loop bench at tt, M = 10: frequency per reference cycle (N periods between divided edges) for `lock_error_ppm`; `fm_per_period_ppm` printed beside the spur for comparison with 2 x 10^(spur/20) | done in `benches/edges.py`. CI's sign-off run at tt, M = 10: per cycle 32.8 ppm over the last 1 us; per period the largest deviation is 2755 ppm, against 2 x 10^(-63.4/20) x fref = 34 kHz (34 ppm) for the spur's FM: per period at 50 time steps a cycle the edge times' interpolation (about 1 ps against a 1 ns period) is most of the spread, so the per-period figure is no measure of the spur and would fail `lock_ppm` on a locked loop, which is the finding |
| D9 | duty terms add past the limit | duty deck at sf and fs, 1.1 GHz, 30 samples | clkbuf design deck (`make clkbuf`, docs/notes/clkbuf.md); the duty bench: pending |
| D10 | transistor-loop runs could push CI past its limit | the loop bench at tt, M = 11 timed; `.ci/run` wall time | the loop bench at tt, M = 11 in CI's sign-off run: 3194 s wall with eight simulations sharing the eight cores (3 us simulated, 167,000 steps); 15 runs in two waves of eight make the loop bench about 100 minutes, over the plan's 75 and inside CI's 120 (pending `d10-ci-budget`); a 2-core machine could not run it in time. The `.ci/run` wall time is in the closing note |

## The second review (cases 1 to 4, read from the plan; nothing simulated by the reviewer)

Each case below held for the plan as written; none is built yet, because the logic is the next step of the
order of work. The rule each needs is written into the logic's description (`docs/logic.md`) and the case
stands on the pending list until the logic bench shows it.

| id | case, in short | rule taken into the plan | test that will show it | status |
|---|---|---|---|---|
| R1 | with the reference stopped, the lock flag (clocked by `ref`) stays high while the ring drifts; STATUS is read through a `ref`-clocked port | the `fcnt` monitor's confirmed loss clears the lock flag asynchronously; the flag rises again only after a new 64-cycle lock count; `ref_lost` is a pin | logic bench: locked, reference stopped 20 us and for good: the flag falls within the monitor's confirmation time, and rises only after 64 cycles once edges return | not built yet (pending `review-r1-lock-flag-on-reference-loss`) |
| R2 | temperature drift after calibration pushes vctrl out of the window, and nothing recalibrates | every closed-loop state has a lock timeout that starts a full calibration; the osc bench budgets drift: codes found at one temperature extreme keep vctrl inside the window at the other | osc bench at the same process and supply, -40 C and 125 C; logic bench: loss of lock for longer than the timeout restarts calibration | not built yet (pending `review-r2-temperature-drift-recalibration`) |
| R3 | a reference gap during the trim lengthens the window while fcnt counts on: a wrong code passes the 10% check | a loss that the `fcnt` monitor confirms during search or trim restarts calibration from the band search once edges return | logic bench: M = 10, 12 missing reference edges in the vhi window: calibration restarts and the final code equals the gap-free one | not built yet (pending `review-r3-reference-gap-during-calibration`) |
| R4 | standby exit reuses codes that a write of M or an interrupted calibration made stale | a codes-valid bit: cleared on any write of M or BAND and when calibration starts, set when it completes; standby exit skips calibration only when it is set | logic bench: lock at M = 10, standby, write M = 11, exit: full calibration runs; standby during trim, exit: full calibration runs | not built yet (pending `review-r4-stale-codes-at-standby-exit`) |
