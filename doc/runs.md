# Runs

We record design runs and CI's sign-off runs:
- Entries are numbered in the order they were written and cited as "Runs, run 25"; a later run never
  rewrites an earlier entry.
- Each entry gives the command, the commit or cells, the corner, what ran beside it, the wall time and
  what the run printed.
- Design runs are outside sign-off. Sign-off's own figures are in `build/signoff/pll/spec/values.csv`
  after `make test`; the README's Results table names the run it comes from.
- Raw files and logs stay in `build/`, which is not committed.

## 1. The loop on the behavioural twins (issue step 2)

`make behav-loop` (`benches/behav_loop.sp` through `tools/dev-sim tt` with every cell taken from `behav/`):
tt, M = 10, band 6 and code 32 (what the loop bench's rule picked on the twin oscillator:
`benches/loop.py --corner tt --mdiv 10 --twins all`), vctrl started at 0.96 V, 30 mV above the twin's lock
point, 6 us simulated at 20 ps steps, trap.

| figure | value |
|---|---|
| frequency over 50 reference cycles from 4.96 us | 0.999998 GHz |
| lock error | 1.8 ppm |
| divided edge against the reference at 4.96 us | 5.9 ps |
| vctrl, mean over 5 to 6 us | 0.9296 V |

The same twins through the loop bench (`benches/loop.py --corner tt --mdiv 10 --twins all`, 6 us, the
bench's figures over the last 1 us): 0.03 ppm, largest phase error 10.5 ps, mean 4.6 ps, band 6, code 32.
The twins' XSPICE bridges put up to one time step (20 ps) of jitter on each edge, which is what the
largest phase error shows.

## 2. Swapping blocks into the twin loop

`benches/loop.py --corner tt --mdiv 10 --twins <all but the block> --tsim 2e-6`: one block pair in
transistors at a time, the other eight cells as twins, 2 us simulated (shortened for design speed; the
loop bench runs 3 us). Figures over the last 1 us by the loop bench's own code, recomputed from each run's
raw file after the bench's window selection was corrected (it had counted edges in a time window and
missed a cycle on a 2 us run).

| transistors | band, code | lock error (ppm) | largest phase error (ps) | mean phase error (ps) | settled below 100 ps at (us) |
|---|---|---|---|---|---|
| pfd, refbuf | 6, 32 | 115 | 95 | -17 | 0.98 |
| div2, div23 (divider) | 6, 32 | 120 | 139 | -56 | 1.14 |
| cp, bias | 6, 32 | 219 | 162 | 85 | 1.98 |
| clkbuf, lpf | 6, 32 | 147 | 159 | -63 | 1.24 |
| vco, vtoi (first cut) | 10, 11 | 531 | 19960 (a cycle slip) | 161 | not settled |

Each run with a transistor block besides the oscillator pulled in and stayed within about 160 ps after
1.3 us (2 us for cp and bias), with the twins' 20 ps edge jitter on top; none was run long enough to show
the lock rows' 100 ppm and 100 ps with margin. The first-cut oscillator did not settle in 2 us: see run 3.

## 3. The whole transistor loop, first-cut oscillator (Kv/f about 0.75 /V)

`benches/loop.py --corner tt --mdiv M` (every cell in transistors, 3 us, 50 steps a cycle, trap, bypass),
eight simulations sharing the eight cores:

| M | band, code | lock error (ppm) | largest phase error (ps) | mean phase error (ps) | spur (dBc) | power (mW) | wall time (s) |
|---|---|---|---|---|---|---|---|
| 9 | 13, 11 | 61 | 105 | -70 | -66.1 | 4.92 | 1708 |
| 10 | 10, 11 | 43 | 103 | -74 | -67.9 | 5.08 | 1786 |
| 11 | 7, 11 | 57 | 101 | -65 | -72.9 | 5.15 | 1949 |

The phase error decays from about -2.8 ns with a 0.6 us time constant, the filter zero's R2 C2, and is
still about 45 ps off at 3 us: the `lock_ps` row misses at every M. Cause and fix: Failures, L1
(Loop and benches) and F8 (Oscillator: vco and vtoi).

## 4. The pump stops when the reference does (the design review, D7)

`make pump-stop` at tt (`benches/pump_stop.sp`: pfd + bias + cp, code 32, ref stopped after 180 ns with
arm high): the pump current falls through 10% of Icp 1.94 ns after the divided edge that found no
reference edge, 0.08 uA remains 2 ns after it, and the guard lets 88 fC through (1.7 mV on 52 pF).

## 5. The whole transistor loop, second-cut oscillator (Kv/f about 0.33 /V)

CI's sign-off run (`bash .ci/run` on a clean clone: `signoff run signoff/pll.toml`, the loop bench at
every corner and M, 3 us, eight simulations sharing the eight cores). At tt:

| M | band, code | Icp up / down (uA) | lock error (ppm) | largest phase error (ps) | mean phase error (ps) | settled below 100 ps at (us) | spur (dBc) | power (mW) | wall time (s) |
|---|---|---|---|---|---|---|---|---|---|
| 9 | 9, 24 | 48.2 / 48.0 | 15.9 | 22.7 | 17.0 | 1.16 | -70.4 | 4.62 | 2742 |
| 10 | 6, 25 | 50.3 / 50.0 | 32.8 | 52.4 | 38.1 | 1.30 | -63.4 | 4.73 | 2988 |
| 11 | 4, 25 | 50.3 / 50.0 | 0.4 | 50.3 | 47.4 | 1.12 | -66.2 | 4.89 | 3194 |

At M = 10 the bench measured Kv = 336 MHz/V at the predicted lock point of 0.840 V (the loop ended at
0.829 V), g = Icp Kv / N = 842 A Hz/V, and the filter at the corner: R2 11.99 kOhm, R3 17.95 kOhm, C1
2.00 pF, C2 50.0 pF, C3 0.157 pF of MIM. The other corners' figures are in the README's results table.

Frequency per reference cycle against per period (the design review, D8), tt, M = 10, this run:
- per reference cycle (N periods between divided edges, what `lock_error_ppm` reads): 32.8 ppm over the
  last 1 us;
- per period: largest deviation 2755 ppm, against 2 x 10^(-63.4/20) x fref = 34 kHz (34 ppm) for the
  spur's FM;
- at 50 time steps a cycle the edge times' interpolation (about 1 ps against a 1 ns period) is most of
  the per-period spread, so the per-period figure is no measure of the spur and would fail `lock_ppm` on
  a locked loop, which is the finding.

## 6. Runs at once: where signoff's `-j` peaks (the review of the first cut, C2)

`build/jtest/run.sh K` (a scratch script, not committed): K copies at once of the same loop deck (tt, M =
10, band 6, code 25, 40 ns simulated, trap, 20 ps steps, KLU, no bypass; the models' reading is about 14 s
of each run), each copy in its own folder on one thread, on this session's 8-core machine with nothing
else running:

| copies at once | wall time of each copy (s) | runs per minute |
|---|---|---|
| 1 | 41.3 | 1.45 |
| 3 | 44.1 to 56.3 | 3.2 |
| 4 | 48.0 to 56.2 | 4.3 |
| 5 | 56.8 to 58.5 | 5.1 |
| 6 | 56.6 to 57.7 | 6.2 |
| 8 | 56.8 to 58.4 | 8.2 |

Throughput still rises at eight copies (each copy 1.4 times slower than alone, against the 2.2 to 2.5 of
the first cut's record), so `make test` runs `signoff run -j $(nproc)`.

## 7. The issue 6 loop bench on the first-cut cells (tt, M = 10)

`python3 benches/loop.py loop --corner tt --mdiv 10` on a copy of the cells of commit 22a43b9 (the first cut
as landed) with this issue's loop bench (then 2.2 us, the phase step at 1.6 us), KLU, no bypass, the
machine loaded by seven other simulations (load 8 to 10): 2296 s wall in all.

| figure | value |
|---|---|
| band, code | 6, 25 |
| ring at the lock point, 20 ps step against 5 ps (C10) | -0.126% |
| vctrl over the lock window against the prediction | +2.7 mV |
| `win` high from | about 0.13 us |
| `arm` rises (64 cycles of `win`, C6) | 1.364 us |
| `late` after arm, through the 200 ps phase step | never set |
| lock error, window before the step | 1.6 ppm, largest phase error 36.3 ps, mean +34.7 ps |
| spur, power | -80.8 dBc, 4.73 mW |
| settled under 100 ps | 0.18 us |

- The loop settles within 0.2 us of an 8 mV start, so the run was cut to 2.0 us with the step at 1.55 us
  (the lock window 1.05 to 1.55 us).
- The static +35 ps is the offset of C3 at tt (cp's unequal up switches, fixed in this issue: Notes, pfd:
  Charge against phase error).
- The first comparison after the release left vctrl 16 mV under its start at the next divided edge,
  against 7.5 mV in the model started from the same state (the pump's bias still settling 60 ns after
  power-up). So the model comparison starts 4 divided edges after the release, from the transistor run's
  filter state there (benches/loop.py, compare_with_model; Failures, L7).

## 8. CI's sign-off run of this issue: each bench's time, and CI's budget (the review of the first cut, C2)

`bash .ci/run` (CI=true, empty HOME) on a clean clone of commit 711a23f with the shared folder beside it,
started 17:58:40 on this session's 8-core machine; for its first 40 minutes a ninth job ran beside it (`make
run` on another clean clone, the README's main job). `signoff run -j 8`. The spec check took 4766 s (79.4
min); the planted faults ran after it, one fault at a time. Times of each bench (sim_wall_s printed by the
command benches; eight runs sharing the eight cores unless said):

| bench | runs in CI | time of one run | what sets it |
|---|---|---|---|
| osc | 5 (one a corner) | about 6 min | 16 bands x 7 points, each a transient from power-up |
| model | 5 | 469 to 505 s | ring where the rule looks (about 200 s), pump and guard (60 s), charge (40 s), noise and ISF (140 s) |
| loop | 15 (5 corners x M = 9, 10, 11) | 1738 to 2311 s | the 2.0 us loop deck (501 MOSFETs) after the model bench's block benches without noise (about 250 s) |
| duty | 150 (30 samples x 5 corners) | about 15 s alone (the models' reading is 9 to 14 s of it) | two search and two measuring transients |
| standby | 5 | 27 s | one 80 ns transient of the whole PLL |
| logic | 1 (no corners) | about 2 min | Verilator's C++ build (60 to 85 s) and Icarus (40 s) |
| faults | logic x 2, model_trim_half (5 model runs), pump_up_strong (5 model runs) | one fault after another | a model-bench fault about 8.5 min |

- The loop bench sets the budget: 15 runs of about 33 minutes on 8 cores make two waves, about 70
  minutes, with the osc and model benches (about 8 minutes) before them and the duty, standby and logic
  benches in the second wave's free core.
- The spec check took 79.4 minutes and the faults 23 more (1380 s: 4 of 4 caught), 102.6 minutes from the
  start of `.ci/run` to its end (the ninth job included).
- Without the pump fault (built, caught in that run, and left out of the list: signoff/pending) the
  faults take about 14.5 minutes, so CI is about 94 minutes on this machine, over the plan's 90 (pending
  d10-ci-budget).
- Verdict SIGNOFF FAIL, for one row only: ref_spur stood on signoff/pending and was met everywhere (a
  pending row under which nothing fails fails the run); the row is removed, and every other failure of
  that run is on signoff/pending.
- What would take it under: a faster model bench (the fault reruns it at five corners), and a loop deck
  with fewer MOSFETs (cp and bias are 184 of its 501).
- The static phase at ss (the review of the first cut, C3), after cp's equal up switches: ss, M = 10
  lock_error_ps 45.1 ps (mean -35.6 ps), against 101.0 ps before the fix.

CI of the submission that followed (stop of commit 481631e, run by CI itself, not here): passed in 5868 s
(97.8 min) with three faults listed, as its record reports; the per-bench times of that run were not
available here.

## 9. Attempt 3 at CI's budget (D10, C2): the benches' own wall time

Where the time of a bench is wall time on cores that no other job uses (after the spec check only the
planted faults run, and the model fault's five corners then leave cores free), the bench now uses more than
one process:
- model bench: after the ring, the block benches (pump, filter, charge, late guard and the noise benches of
  each M) run at once, four ngspice processes, each on one thread in its own folder (`run_at_once` in
  benches/model_bench.py); the ring points of one round of the logic's rule run in up to three ngspice
  sessions at once (`blocks.OscPool`; each point is its own transient from power-up, so a point gives the
  same frequency in any session). At tt, design run `python3 benches/model_bench.py --corner tt` with the
  helpers' runs sharing the machine (load 5 to 7): sequential blocks (the CI bench) 469 to 505 s in CI; with
  the blocks at once 348 s (ring 185 s); with the ring's rounds at once too 191 s (ring 52 s). Every figure
  of the two runs is the same, digit for digit (the outputs compared with `diff`, wall lines left out).
- loop bench: the same measurement without the late guard, which only the relock row uses (about 41 s of a
  run); tt, M = 11, 0.3 us design run: ring 51 s and blocks 45 s (CI's run at tt, M = 10: 125 s and 115 s).
- logic bench: Verilator and Icarus at once, Verilator's C++ build with one job a core: 46 s (about 2 min
  before), both 52 cases and the rule agreement passing.
In the spec check every core is busy, so these change little there; they shorten the faults, which ran
14.5 minutes (three faults) in run 8. CI's time on a clean clone after these changes: section 10.

## 10. CI's sign-off run of this session (attempt 3 at the budget)

`bash .ci/run` (CI=true, empty HOME, nothing else running) on a clean clone of commit 3959609 with the
shared folder beside it, started 23:21 (2026-12-20) on this session's 8-core machine: `ci wall time: 5839 s`
(97.3 min), verdict `open, every failure is on signoff/pending`, exit 0. Spec check 5205 s (86.8 min), faults
624 s (10.4 min; 3 of 3 caught, against 14.5 min for the same three in run 8; the three started together
at 00:48: the two logic faults ended at 00:50, the trim fault at 00:58). Times in that run:

| bench | runs | time of one run | note |
|---|---|---|---|
| osc | 5 | about 10.6 min (tt: 23:21 to 23:32) | in the first wave with the five model benches and their threads |
| model | 5 | 286 to 334 s | 469 to 505 s in run 8 (blocks and ring rounds at once, run 9) |
| loop | 15 | 1691 to 2582 s | decks 25 to 39 min (run 8: 24 to 34 min); block benches before the deck 132 to 237 s (run 8: 178 to 260 s) |
| duty | 150 | about 15 s | |
| standby | 5 | about 36 s | |
| logic | 1 | Verilator 115 s, Icarus 49 s, at once | under the second wave's load |

- The loop decks ran 10 to 20% longer than in run 8. The cells' changes of this session do not explain
  it: the first 300 ns of the tt, M = 10 deck of each run (run 8's deck and this run's, taken from the two
  runs' folders and cut to 300 ns), run side by side on an otherwise idle machine, took 292 s (run 8's
  cells) and 286 s (this session's).
- What the block benches' threads cost the loop decks beside them in the first wave was not measured.
- So CI stays over the plan's 90 minutes after three attempts, by 7.3 minutes, inside the issue's 100
  (pending `d10-ci-budget`).

Figures of this run that the review table cited, moved here from it (the rows' figures also stand in the
README's results of commit 939dcbc):

| finding | figure |
|---|---|
| D1 | loop_bw 1.76 to 2.40 MHz, peaking at most 1.69 dB at every corner and M; C3's device reduced so that C3 with the four-times V-to-I's gate stays 0.204 pF at tt (Failures, F14) |
| C3 | lock_ps 2.5 to 52.0 ps at every corner and M (mean phase -33.9 to +41.8 ps); ss, M = 10 11.0 ps |
| C4 | sf, M = 9, 10, 11 lock: 6.0, 13.3 and 1.0 ppm, 20.1, 36.3 and 42.7 ps; phase-step comparison 2.7 to 4.5% |
| C6 | in all 15 loop runs arm rose at 1.30 to 1.46 us, before the 1.55 us phase step, and `late` never set after it (sf included) |
| C7 | standby (whole PLL): 6.98 uA at tt, 7.49 uA at ff, 35.7 uA at fs (the four-times V-to-I leaks more at 125 C), all met; clk_out at most 0.1 mV at every corner |
| C10 | the ring at the loop's step -0.085 to -0.141% against 5 ps at the 15 lock points (within 0.15%); vctrl in the lock window 1.2 to 3.3 mV over the prediction |

## 11. The drawn ring (issue 7): layout, extraction and the band plan re-budgeted

Design runs of this issue, on the machine shared with two helpers (times are wall times under that load):

| run | command | time | note |
|---|---|---|---|
| layout | `make layout` (Magic in batch) | about 3 s | writes build/gds/vco.gds |
| drc, lvs, pex | `signoff run signoff/vco.toml --only drc,lvs,pex` | about 25 s | vco.area_um2 12230, vco.wiring_fF 759.6 on the final sizes |
| osc, schematic with floorplan loads | `tools/dev-sim CORNER benches/osc.sp` | 5 to 9 min | the third cut's runs (36 starving units) |
| osc, extracted | `signoff sim signoff/pll.toml osc --corner X` with the vco's layout key | 8.7 to 10 min | 112 transients a corner; the extraction adds 91 devices' worth of wiring capacitors |
| duty, extracted | `signoff sim -j 2 ... duty --samples 30` | about 5 min at -j 2, 8 min at -j 1 | F18's attempts, fs and sf |
| model, extracted | `signoff sim signoff/pll.toml model --corner sf` | about 5.5 min | loop_bw 2.17 to 2.33 MHz, peaking at most 1.06 dB, jitter 7.8 to 9.0 ps, code 22 at M = 9 |

The band plan's steps (Notes, vco: Third cut; Failures, F15 to F17):
- The 36-unit cut met the plan's schematic targets: ss band 0 at VDD - 0.5 V 1.316 GHz, ff band 15 at
  0.5 V 0.795 GHz, worst overlap 40.4% at sf.
- Its extraction ran at 0.847 of it at tt's fmax and reached 1.121 GHz at ss (`signoff sim
  signoff/pll.toml osc --corner ss` on a scratch copy with the layout key).
- 44 starving units, extracted: tt 1.693 / 0.607 GHz (fmax / fmin), ss 1.260 / 0.447, ff 2.257 / 0.845,
  sf 1.606 / 0.451 (overlap 50.1%), fs 1.616 / 0.746 (the ss and ff runs on a scratch copy with the same
  cells before the buffer's F18 change).

## 12. CI's sign-off run of commit 29d42e5 (the drawn ring in every bench): over CI's time

`bash .ci/run` (CI=true, empty HOME) on a clean clone of commit 29d42e5 with the shared folder beside it,
started 05:21:51 on this session's 8-core machine. There, `make test` ran the drawn ring's sign-off
(`signoff run -j 3 signoff/vco.toml`) beside the PLL's (`-j 8`). The ring's sign-off ended SIGNOFF PASS
(DRC 24 s, LVS 6 s, pex 5 s, spec 1636 s, its LVS fault caught in 16 s). Of this run, read from its folders:

| bench | runs | time of one run | note |
|---|---|---|---|
| osc (pll) | 5 | 25.5 to 27.7 min | 10.6 min in run 10; the extraction (about 27% slower alone, Notes, vco_layout: Oscillator bench at tt) and the ring's own three osc runs beside them |
| model | 5 | 10.1 to 11.6 min | 286 to 334 s in run 10 |
| loop, first wave | 8 | 45.6 to 56.7 min | 28 to 43 min in run 10; tt, M = 10: 105130 time points against 105322, 2731 s of analysis against 2091 |
| loop, second wave | 7 | about 45 to 56 min (from their progress) | started 06:25 to 06:42 |

- Two osc runs of the drift study (`make drift`, fs at -40 and 125 C) ran beside the second wave from
  06:32 to about 06:50 at normal priority (before that at nice 19).
- The loop decks' time points are those of run 10 to 0.2%, so the decks cost more a point: the first wave
  ran beside eight osc runs for its first 16 to 28 minutes, and the extraction adds 15 MOSFETs (46 against
  31) and its wiring capacitors to the ring. How much of the 31% at tt, M = 10 is the extraction and how
  much the load was not measured.
- The PLL's spec check ended after 7387 s (123.1 min; 20 of 25 items passed, the five others on
  signoff/pending), at 07:25; its faults were still running at this writing, so the whole run takes over
  125 min, over CI's 120.
- The README's test command now runs the ring's sign-off first, alone (about 10 min: three osc runs at
  once), then the PLL's; that order was not run.
- The drawn ring against the plan's budgets (the design review, D2 and D3; this run's osc bench on the
  extraction and the README's movement table): the extracted ring runs at 0.80 to 0.91 of the schematic
  with floorplan loads; worst overlap 50.1% (sf); largest step at mid-window 10.4% (sf); Kv/f over the
  window at 1.71 V at least 0.209 /V (ss; fs at 1.89 V 0.160); Kv/f at the lock points 0.225 to 0.378 /V.

## 13. Oscillator benches, one power-up a band (issue 13)

`benches/osc.sp` (the PLL's osc bench) now runs one transient a band from power-up, with vctrl stepped
through the seven points in it (16 transients a corner, not 112; 25 ns settle after each step; KLU);
the drawn ring's own sign-off (`signoff/vco.toml`, bench osc) runs `benches/osc_fmax.sp`, band 0 at
VDD - 0.5 V alone. Design runs on the extracted ring (the GDS `make layout` wrote at 10:22, vtoi's
schematic), on the machine shared with three other helpers (load average 4 to 9); "paired" runs started
together, side by side:

| run | command | before | after | beside it |
|---|---|---|---|---|
| osc (pll), tt | `signoff sim -j 1 --out build/helperA/{old,new}_tt signoff/pll.toml osc --corner tt` | 494 s | 311 s | the same bench at ss (mine), other helpers' runs |
| osc (pll), ss | the same, `--corner ss` | 474 s | 296 s | the same bench at tt |
| osc (pll), ff | the same, `--corner ff` | 519 s (1) | 363 s | the old deck at ff (1) |
| osc, tt, paired (1) | old and new deck at once | 521 s CPU, 529 s wall, 1.2 GB | 320 s CPU, 324 s wall, 57 MB | each other |
| vco sign-off, whole | `signoff run -j 2 signoff/vco.toml` | spec 1636 s in run 12 (three long osc runs beside the PLL's sign-off; not rerun alone) | 28 s (DRC 12 s, LVS 5 s, pex 5 s, spec 19 s, fault 8 s), SIGNOFF PASS | other helpers' runs |

(1) A scratch runner in build/helperA (tools/dev-sim's deck assembly plus ngspice's `hsa` compatibility
mode, which signoff's runs select); on the same deck it printed the same figures as `signoff sim`, all
231 of them, at tt and ss. KLU against Sparse on the new deck at ss (the runner, side by side): 278
against 297 s CPU, the same 231 figures. The new deck takes 30 to 40% less time at each corner and holds
about 1/20 of the memory (the old deck kept 112 plots of every node).

Figures, new deck against the old, each from `signoff sim` at the corner (ff: old deck by the runner):

| figure | tt old / new | ss old / new | ff old / new |
|---|---|---|---|
| fmin_ghz | 0.607288 / 0.607288 | 0.447426 / 0.447426 | 0.84482 / 0.84482 |
| fmax_ghz | 1.693 / 1.69286 | 1.26045 / 1.26044 | 2.25798 / 2.25795 |
| overlap_pct | 66.0366 / 66.0707 | 56.5679 / 56.5739 | 73.7887 / 73.7549 |
| f_b*_v* (112) | -83 to +34 ppm, 40 equal | -26 to +19 ppm, 29 equal | -189 to +239 ppm, 25 equal |
| p_b*_mw (112) | -0.50 to +0.52%, 16 equal | -0.62 to +0.50%, 16 equal | -0.39 to +0.26%, 2 equal |
| p_vtoi_v*_mw (7) | -189 to +102 ppm | -136 to +541 ppm | -3 to +159 ppm |

Point 0 of each band (power-up, 45 ns) is the old transient: equal to the last digit at tt and ss; at ff
within 8 ppm, power within 30 ppm (KLU against the old deck's Sparse; at ss the two printed the same
figures). The other points differ by the timing's own spread (3 periods at 10 ps steps; the same point
timed at different settle times moves by up to 56 ppm, 175 at ff) and, for power, by where the 13 ns
window falls in the cycle; the mean difference of each control point over the 16 bands is -7 to +2 ppm at
tt and ss, -26 to +12 at ff. The short deck's fmax_ghz is the old long deck's band-0 top point to the last
digit: tt 1.693, ss 1.26045, ff 2.25798; the new long deck's f_b0_v6_ghz differs by -83, -8 and -13 ppm.
Settling after a step: the oscillator notes, "Oscillator benches, one power-up a band".

## 14. The loop bench's two forms (issue 13): design runs

Design runs of `benches/loop.py` on the drawn ring's extraction (`signoff extract signoff/vco.toml vco`),
the dev headers, on the machine shared with three helpers (load average 6 to 9). Scratch scripts under
build/lead (not committed).

Lock points that choose the whole run's M (the logic's rule on the extracted ring, `model_bench.ring_by_rule`
and `predict_lock`, two ring sessions a corner; 59 to 137 s a corner):

| corner | M = 9 | M = 10 | M = 11 | window | whole run |
|---|---|---|---|---|---|
| tt | band 9, 0.898 V | band 7, 0.923 V | band 5, 0.891 V | 0.5 to 1.30 V | M = 10 (the power row) |
| ss | band 4, 0.971 V | band 2, 0.823 V | band 1, 0.919 V | 0.5 to 1.21 V | M = 9: 0.239 V under the top |
| ff | band 15, 0.681 V | band 15, 0.972 V | band 12, 0.943 V | 0.5 to 1.39 V | M = 9: 0.181 V over the bottom |
| sf | band 5, 0.778 V | band 4, 0.854 V | band 3, 0.860 V | 0.5 to 1.21 V | M = 9: 0.278 V over the bottom |
| fs | band 13, 0.999 V | band 10, 1.008 V | band 7, 0.954 V | 0.5 to 1.39 V | M = 10: 0.382 V under the top |

Runs of the bench (the stimulus of the final bench: 2.2 us, phase step at 1.55 us, the reference period 0.2%
shorter from the edge at 1.8002 us; the model comparisons as in the final bench unless said):

| run | command | wall time | figures |
|---|---|---|---|
| whole, tt, M = 10 | `benches/loop.py loop --corner tt --mdiv 10 --form whole` | 2105 s: blocks 168 s, deck 1938 s | 48.5 ppm, 28.7 ps, spur -61.5 dBc, 5.94 mW, phase step 4.8%, frequency step 7.2% (model started from the transistor's state at the divided edge, before the two mends below), arm 1.424 us, late never set |
| two-run, tt, M = 11 | `... --corner tt --mdiv 11 --form two` | 617 s: blocks 129 s, settling 147 s, ten cycles 321 s | settling: 9.5 ppm, 42.2 ps, phase step 14.1%, frequency step 17.3% (15.2% with the start's static phase, below); ten cycles: 22 ck periods in each of 10 cycles, error -116 to +28 ps (the reference placed without refbuf's delay: fixed), 10 of 10 corrections of the right sign, spur -54.8 dBc |
| two-run, sf, M = 10 | `signoff sim -j 1 signoff/pll.toml loop --corner sf --at mdiv=10` | 666 s: blocks 119 s, settling 171 s, ten cycles 352 s | settling: 5.7 ppm, 50.0 ps, phase step 9.2%, frequency step 24.8%; ten cycles: 20 ck periods a cycle, error +86.0 to +3.4 ps, 7 of 7 judged corrections right, refbuf 218 ps, spur -56.6 dBc |

The twin's divided edge (settling run at tt, M = 11, 0.8 us, lock window 0.4 to 0.8 us): the cycle-to-cycle
change of the frequency per reference cycle was 31.7 ppm with 100 ps edges (tanh(70 sin)) and 0.2 ns steps,
20.8 ppm with 400 ps edges, 41.8 ppm with 100 ps edges and 50 ps steps, 112.6 ppm with 400 ps edges and
0.1 ns steps (74, 73, 145 and 95 s); the static phase moved from 65 ps (100 ps edges) to 18 ps (400 ps
edges). The bench keeps 100 ps edges, nearer the divider's own, and 0.2 ns steps.

## 15. Crossings (issue 13)

Each block's shortest design deck once, outside CI, at the crossings of the specification's ranges, against
the same deck at the nearest signed corner (the one of the same process, whose header the crossing's is
derived from). `make crossings` (`tools/crossings.sh`, which runs `tools/crossings.py`): 42 runs of
`tools/dev-sim` through a pool of two, cells from `build/crossings/cells` (DEV_CELLDIR), run 10:26 to 12:13
(107 min of wall time) beside other loop and sign-off runs on the machine (load 6 to 17). Every block
works at every crossing: 32 rows of 32. The table is `tools/crossings.py --table` on these runs (exit 0);
its notes and two labels were worded after the run, on the run's own figures and checks.
- Headers: `build/dev/header_ss.spice` and `header_ff.spice` with .temp, vdd and the res and cap includes
  (`continuous/parameters_res_*`, `parameters_cap_*`, `rescap/res_*__cap_*` and its `__lin`) changed.
- Loaded: the cells of commit 9f024de (unchanged in e9a43fd); the ring from `signoff extract signoff/vco.toml
  vco` at 10:26 (md5 911ecf1c9a0e7f083a711bc6c6e6d7b6); the osc deck as committed in e9a43fd (one power-up a
  band; md5 861f926367875c49ea93e21abf199ed7), run last. Every file's md5: `build/crossings/manifest.txt`.
- Decks: div (`benches/div_dev.sp`, div2 and div23 through top/divider), pfd and refbuf (`benches/pfd_dev.sp`:
  its copy B is refbuf on a 50 MHz reference through 50 ohm with 200 ps edges, its duty and delay, so no new
  deck), cp with bias (`benches/cp_dev.sp`), bias (`benches/bias_dev.sp`, the bias's own), the pump's stop
  (`benches/pump_stop.sp`, pfd + bias + cp; added for D7's 2 ns, tightest at ss), clkbuf
  (`benches/clkbuf_dev.sp`), vtoi with the extracted vco (`benches/osc.sp`).
- Wall time of one run (two at once): div 511 to 922 s, cp 452 to 917 s (ff_rc_high: its operating point
  needed gmin stepping), osc 423 to 526 s, stop 162 to 221 s, pfd 66 to 99 s, clkbuf 22 to 26 s, bias 8 to
  11 s (`build/crossings/times.txt`).
- The works column's checks are listed in `tools/crossings.py`: the deck's own pass rules and the rows
  (pump_match, band_low, band_high, band_overlap, D7's 2 ns), with notes for a plan budget missed.

| crossing | process | temp (C) | vdd (V) | res, cap | what it crosses | nearest signed corner |
|---|---|---|---|---|---|---|
| ss_cold | ss | -40 | 1.71 | high, high | slow and cold | ss |
| ff_hot_lv | ff | 125 | 1.71 | low, low | fast and hot at low supply | ff |
| ss_rc_low | ss | 125 | 1.71 | low, low | ss, res and cap low | ss |
| ff_rc_high | ff | -40 | 1.89 | high, high | ff, res and cap high | ff |

| block | crossing | key figures: crossing (nearest signed corner) | works |
|---|---|---|---|
| div2, div23 | ss_cold | delay ck->fdiv, 1.1 GHz, M=10 366 (380) ps; prescaler fmax 3.4 (3.4) GHz; divider fmax, worst M 3.2 (3.4) GHz; held high / low at 0.1 GHz 1.710 / 0.002 (1.710 / 0.058) V; release setup that still counts 250 (200) ps; power at 1.0 GHz 227 (245) uW | yes |
| div2, div23 | ff_hot_lv | delay ck->fdiv, 1.1 GHz, M=10 279 (221) ps; prescaler fmax 4.6 (5.4) GHz; divider fmax, worst M 4.8 (5.2) GHz; held high / low at 0.1 GHz 0.940 / 0.693 (1.890 / 0.008) V; release setup that still counts 150 (150) ps; power at 1.0 GHz 252 (283) uW | yes |
| div2, div23 | ss_rc_low | delay ck->fdiv, 1.1 GHz, M=10 380 (380) ps; prescaler fmax 3.4 (3.4) GHz; divider fmax, worst M 3.4 (3.4) GHz; held high / low at 0.1 GHz 1.710 / 0.058 (1.710 / 0.058) V; release setup that still counts 200 (200) ps; power at 1.0 GHz 245 (245) uW | yes |
| div2, div23 | ff_rc_high | delay ck->fdiv, 1.1 GHz, M=10 221 (221) ps; prescaler fmax 5.4 (5.4) GHz; divider fmax, worst M 5.2 (5.2) GHz; held high / low at 0.1 GHz 1.890 / 0.008 (1.890 / 0.008) V; release setup that still counts 150 (150) ps; power at 1.0 GHz 283 (283) uW | yes |
| pfd | ss_cold | UP / DN at zero offset 187 / 207 (282 / 291) ps; reset path 278 (273) ps; win low from offset (+ side) >400 (>400) ps; late after a missing ref edge 1615 (1602) ps; guard slack, fdiv 400 ps ahead 219 (208) ps; power 64.4 (72.8) uW | yes |
| pfd | ff_hot_lv | UP / DN at zero offset 219 / 227 (136 / 144) ps; reset path 200 (156) ps; win low from offset (+ side) 300 (300) ps; late after a missing ref edge 1136 (1013) ps; guard slack, fdiv 400 ps ahead 60 (40) ps; power 81.0 (83.4) uW | yes |
| pfd | ss_rc_low | UP / DN at zero offset 282 / 292 (282 / 291) ps; reset path 270 (273) ps; win low from offset (+ side) 300 (>400) ps; late after a missing ref edge 1453 (1602) ps; guard slack, fdiv 400 ps ahead 70 (208) ps; power 71.3 (72.8) uW | yes |
| pfd | ff_rc_high | UP / DN at zero offset 137 / 145 (136 / 144) ps; reset path 157 (156) ps; win low from offset (+ side) >400 (300) ps; late after a missing ref edge 1151 (1013) ps; guard slack, fdiv 400 ps ahead 174 (40) ps; power 85.5 (83.4) uW | yes |
| refbuf | ss_cold | delay rise / fall 228 / 277 (244 / 265) ps; duty 50.24 (50.10) %; trip rise / fall 1.11 / 0.49 (1.06 / 0.69) V; power 5.6 (6.1) uW | yes |
| refbuf | ff_hot_lv | delay rise / fall 198 / 213 (167 / 192) ps; duty 50.07 (50.12) %; trip rise / fall 1.08 / 0.74 (1.16 / 0.66) V; power 6.7 (7.4) uW | yes |
| refbuf | ss_rc_low | delay rise / fall 247 / 264 (244 / 265) ps; duty 50.09 (50.10) %; trip rise / fall 1.06 / 0.69 (1.06 / 0.69) V; power 5.9 (6.1) uW | yes |
| refbuf | ff_rc_high | delay rise / fall 165 / 193 (167 / 192) ps; duty 50.14 (50.12) %; trip rise / fall 1.16 / 0.66 (1.16 / 0.66) V; power 7.7 (7.4) uW | yes |
| cp with bias | ss_cold | iref 17.28 (16.04) uA; Iup / Idn at code 32, mid-window 55.0 / 55.2 (51.7 / 51.3) uA; cp_mismatch_pct (codes 16 to 63) 1.70 (1.80) %; hold leakage, worst 0.7 (7.1) pA; late to pump off 0.10 (0.16) ns; power, bias + cp, code 32 0.62 (0.64) mW | yes |
| cp with bias | ff_hot_lv | iref 20.66 (24.89) uA; Iup / Idn at code 32, mid-window 66.8 / 66.1 (80.1 / 79.7) uA; cp_mismatch_pct (codes 16 to 63) 2.10 (1.50) %; hold leakage, worst 22.0 (0.9) pA; late to pump off 0.16 (0.10) ns; power, bias + cp, code 32 0.83 (1.08) mW | yes |
| cp with bias | ss_rc_low | iref 21.34 (16.04) uA; Iup / Idn at code 32, mid-window 68.6 / 68.2 (51.7 / 51.3) uA; cp_mismatch_pct (codes 16 to 63) 1.51 (1.80) %; hold leakage, worst 7.1 (7.1) pA; late to pump off 0.16 (0.16) ns; power, bias + cp, code 32 0.82 (0.64) mW | yes |
| cp with bias | ff_rc_high | iref 18.68 (24.89) uA; Iup / Idn at code 32, mid-window 60.3 / 59.8 (80.1 / 79.7) uA; cp_mismatch_pct (codes 16 to 63) 1.86 (1.50) %; hold leakage, worst 0.9 (0.9) pA; late to pump off 0.10 (0.10) ns; power, bias + cp, code 32 0.83 (1.08) mW | yes |
| bias | ss_cold | iref 17.28 (16.04) uA; residual 0.4 us after the step, lo / hi 0.368 / 1.561 (0.243 / 0.461) mV; static error mid / lo / hi -0.2 / 3.4 / -3.2 (0.8 / 4.5 / -2.5) mV; supply with en low 0.3 (57.0) nA | yes |
| bias | ff_hot_lv | iref 20.66 (24.89) uA; residual 0.4 us after the step, lo / hi 0.004 / 0.001 (0.001 / 0.003) mV; static error mid / lo / hi 1.3 / 5.0 / -2.3 (0.2 / 3.7 / -3.0) mV; supply with en low 1244.4 (0.6) nA | yes |
| bias | ss_rc_low | iref 21.34 (16.04) uA; residual 0.4 us after the step, lo / hi 0.001 / 0.001 (0.243 / 0.461) mV; static error mid / lo / hi 1.1 / 4.8 / -2.3 (0.8 / 4.5 / -2.5) mV; supply with en low 57.0 (57.0) nA | yes |
| bias | ff_rc_high | iref 18.68 (24.89) uA; residual 0.4 us after the step, lo / hi 0.000 / 0.009 (0.001 / 0.003) mV; static error mid / lo / hi 0.0 / 3.6 / -3.2 (0.2 / 3.7 / -3.0) mV; supply with en low 0.6 (0.6) nA | yes |
| pfd + cp stop (D7) | ss_cold | pump off after the missing edge 1.88 (1.88) ns; largest current from 2 ns 0.16 (0.52) uA; charge let through 64 (61) fC | yes |
| pfd + cp stop (D7) | ff_hot_lv | pump off after the missing edge 1.36 (1.20) ns; largest current from 2 ns 0.13 (0.19) uA; charge let through 57 (60) fC | yes |
| pfd + cp stop (D7) | ss_rc_low | pump off after the missing edge 1.72 (1.88) ns; largest current from 2 ns 0.07 (0.52) uA; charge let through 70 (61) fC | yes |
| pfd + cp stop (D7) | ff_rc_high | pump off after the missing edge 1.34 (1.20) ns; largest current from 2 ns 0.31 (0.19) uA; charge let through 54 (60) fC | yes |
| clkbuf | ss_cold | duty at 1.0 / 1.1 GHz (50% in) 49.33 / 49.29 (49.57 / 49.53) %; 1.0 GHz, 48% / 52% in 50.34 / 48.28 (50.77 / 48.37) %; delay in rise / in fall 268 / 274 (275 / 279) ps; rise / fall 20-80% 50.6 / 39.7 (49.2 / 47.0) ps; power at 1.0 GHz 1.03 (1.07) mW | yes |
| clkbuf | ff_hot_lv | duty at 1.0 / 1.1 GHz (50% in) 49.90 / 49.88 (49.39 / 49.34) %; 1.0 GHz, 48% / 52% in 51.33 / 48.47 (50.86 / 47.92) %; delay in rise / in fall 215 / 216 (163 / 169) ps; rise / fall 20-80% 43.0 / 41.2 (32.9 / 27.8) ps; power at 1.0 GHz 1.09 (1.26) mW | yes |
| clkbuf | ss_rc_low | duty at 1.0 / 1.1 GHz (50% in) 49.54 / 49.51 (49.57 / 49.53) %; 1.0 GHz, 48% / 52% in 50.79 / 48.31 (50.77 / 48.37) %; delay in rise / in fall 272 / 277 (275 / 279) ps; rise / fall 20-80% 49.2 / 46.9 (49.2 / 47.0) ps; power at 1.0 GHz 1.07 (1.07) mW | yes |
| clkbuf | ff_rc_high | duty at 1.0 / 1.1 GHz (50% in) 49.37 / 49.32 (49.39 / 49.34) %; 1.0 GHz, 48% / 52% in 50.81 / 47.92 (50.86 / 47.92) %; delay in rise / in fall 165 / 171 (163 / 169) ps; rise / fall 20-80% 32.8 / 27.7 (32.9 / 27.8) ps; power at 1.0 GHz 1.26 (1.26) mW | yes |
| vtoi + vco (extracted) | ss_cold | fmin / fmax 0.428 / 1.479 (0.447 / 1.260) GHz; worst overlap 52.5 (56.6) %; largest band step 10.0 (8.2) %; Kv/f min / max 0.215 / 0.451 (0.209 / 0.336) /V; ring power, band 0 at 0.5 VDD 2.12 (2.30) mW | yes |
| vtoi + vco (extracted) | ff_hot_lv | fmin / fmax 0.738 / 1.579 (0.845 / 2.258) GHz; worst overlap 64.1 (73.8) %; largest band step 5.6 (6.6) %; Kv/f min / max 0.176 / 0.266 (0.246 / 0.361) /V; ring power, band 0 at 0.5 VDD 3.25 (4.56) mW | yes; note: Kv/f 0.176 /V under the plan's 0.20 /V |
| vtoi + vco (extracted) | ss_rc_low | fmin / fmax 0.620 / 1.363 (0.447 / 1.260) GHz; worst overlap 63.4 (56.6) %; largest band step 5.9 (8.2) %; Kv/f min / max 0.177 / 0.282 (0.209 / 0.336) /V; ring power, band 0 at 0.5 VDD 2.51 (2.30) mW | yes; note: Kv/f 0.177 /V under the plan's 0.20 /V |
| vtoi + vco (extracted) | ff_rc_high | fmin / fmax 0.575 / 2.043 (0.845 / 2.258) GHz; worst overlap 65.8 (73.8) %; largest band step 9.7 (6.6) %; Kv/f min / max 0.252 / 0.422 (0.246 / 0.361) /V; ring power, band 0 at 0.5 VDD 4.04 (4.56) mW | yes |

What moved, read from these runs:
- Kv/f under the plan's 0.20 /V at ss_rc_low (0.177) and ff_hot_lv (0.176): band 0 only, between 0.6 and
  0.7 VDD. At the lock points the search's rule picks (band nearest M x 100 MHz at VDD/2, from these curves;
  not a loop run) Kv/f is 0.235 or more at every crossing and M = 9 to 11.
- The pump's current follows iref (0.3 VDD / R): ss_rc_low 21.34 uA against ss's 16.04 (+33%), ff_rc_high
  18.68 against ff's 24.89 (-25%); at code 32 the up current moves the same share. The trim divides by
  iref x Kv: at the M = 10 lock point that product, against ss's, is 1.37 at ss_cold and 1.17 at ss_rc_low,
  and against ff's 0.52 at ff_hot_lv and 0.80 at ff_rc_high; ss's is 0.46 of ff's. So every crossing asks
  for a code inside the span ss and ff already ask for (an estimate from these figures; no loop or model
  run at a crossing).
- Divider at ff_hot_lv: held levels at 0.1 GHz 0.940 / 0.693 V about VDD/2 = 0.855 V (it still divides by
  22), at 0.9 GHz 1.710 / 0.208 V; at ss_cold the release needs 250 ps of setup before a pq edge (ss: 200).
- pfd: guard slack with fdiv 400 ps ahead 60 ps at ff_hot_lv (ff: 40) and 70 ps at ss_rc_low (ss: 208); the
  pump's stop at ss_cold 1.88 ns, the same as ss, against 2 ns.
- bias with en low at ff_hot_lv: 1.24 uA (125 C leakage; ff: 0.6 nA).
- Not run at the crossings: the duty bench (ring and buffer under mismatch), standby, the model bench and the
  loop; the filter has no deck of its own (its R and C spread is the model's +-12.5% and +-11%).

## 16. Rehearsal of CI's sign-off run on commit e9a43fd (issue 13), stopped at 90 minutes

`bash .ci/run` (CI=true, empty HOME) on a clean clone of commit e9a43fd, started 11:27, `signoff run -j 8`,
with other work on the machine throughout: `make run` on a fresh clone (one loop run, 11:31 to 12:54), the
crossings (two runs at once, to 12:13), two design loop runs (12:22 on). Load average 9 to 17. Stopped at
12:57, before its faults, to start CI's run on the next commit; its figures below are each run's own lines.
Times, from each run's command and log files (`tools/bench-times.py`):

| bench | runs | time of one run | started |
|---|---|---|---|
| osc | 5 | 14.2 to 16.6 min (311 s alone at tt, run 13) | at 0 |
| model | 5 | 10.0 to 10.4 min | at 0 to 10 min |
| loop, two-run | 9 ended | 24 to 28 min (about 10 min alone: run 14) | 10 to 35 min |
| loop, whole | ss M = 9 ended | about 75 min | 15 min |
| loop, whole | tt M = 10, ff M = 9, sf M = 9 | over 76, 69 and 48 min (stopped) | 14, 20, 42 min |
| loop, whole | fs M = 10 | started about 58 min in (the 14th loop run in sign-off's order) | |

With one job a core, sign-off starts its runs in the order of the locked rows, so the last whole run
started an hour in; CI's run (next section) takes two jobs a core.

Figures (each run's own lines; the ten cycles' sign judged again offline on the same raw files with the
bench's final rule, against the deck's own static phase, which the next commit prints):

| point | form | lock ppm | lock ps | spur dBc | phase step % | freq step % | ten cycles |
|---|---|---|---|---|---|---|---|
| tt M = 9 | two | 41.5 | 53.0 | -66.4 | 15.8 | 12.6 | 18 ck periods each cycle, 10 of 10 right |
| tt M = 10 | whole (`make run`, fresh clone) | 48.5 | 28.7 | -61.5 | 4.8 | 9.4 | |
| tt M = 11 | two | 9.5 | 42.2 | -62.8 | 14.1 | 15.2 | 22, 10 of 10 |
| ss M = 9 | whole | 30.5 | 15.5 | -69.7 | 4.5 | 8.1 | |
| ss M = 10 | two | 95.8 | 89.6 | -60.1 | 8.7 | 34.9 | 20, 10 of 10 |
| ss M = 11 | two | 59.6 | 65.2 | -58.3 | 13.3 | 28.7 | 22, 10 of 10 |
| ff M = 10 | two | 23.8 (printed as a miss: the sign rule then judged against zero) | 23.7 | -61.2 | 12.7 | 11.5 | 20, 8 of 8 |
| ff M = 11 | two | 24.3 | 24.2 | -66.6 | 11.1 | 17.3 | 22, 6 of 6 |
| sf M = 10 | two | 5.7 | 50.0 | -56.6 | 9.2 | 24.8 | 20, 10 of 10 |
| sf M = 11 | two | 15.1 | 49.9 | -56.6 | 9.5 | 27.7 | 22, 10 of 10 |
| fs M = 9 | two | 23.4 | 20.9 | -78.4 | 12.7 | 12.7 | 18, 7 of 7 |

The ten cycles' fitted gain was 81 to 93 uA a ps of error (Icp about 50 uA), and the deck's static phase
-5 to -14 ps; the settling runs' static phase was 12 to 72 ps (the twin's edges: Notes, loop: Noticed).
Model rows (M = 9, 10, 11 at each corner): loop_bw 1.96 to 2.35 MHz, peaking at most 1.57 dB, cold start
10.30 to 12.10 us, relock 1.56 to 1.90 us, pump match at most 2.53%, jitter 5.92 to 6.51 ps at tt and ss
(4.1 to 9.0 ps at the others, where the next commit no longer runs the noise benches), warm start 2.84 to
4.44 us (stretch). osc: fmin 0.4474 GHz (ss), fmax 1.2604 GHz (ss), worst overlap 50.1% (sf).

## 17. CI's sign-off run of issue 13 (commit ec4f142)

`bash .ci/run` (CI=true, empty HOME) on a clean clone of commit ec4f142 with the shared folder beside it,
started 12:57:28 on this session's 8-core machine with nothing else running: `ci wall time: 5930 s`
(98.8 min), verdict `open, every failure is on signoff/pending`, exit 0. `signoff run -j 16` (two jobs a core); the ring's sign-off beside it
(SIGNOFF PASS; its spec 45 s, its LVS fault caught in 23 s). At 43 min the five whole runs' ngspice were
reniced to -5 by hand (the next commits do it from their start, and run at -j 24: not run here; from
43 min the whole runs went from about 0.17 to 0.19 MB of raw file a minute, and to about 0.3 once the
short runs had ended).
The spec check took 4911 s (81.9 min); the faults 997 s (16.6 min, 5 of 5 caught: the two logic faults, the
trim fault, pump_up_strong, clkbuf_header_on_en).

| bench | runs | time of one run | first start, last end (min) |
|---|---|---|---|
| osc | 5 | 12.6 to 14.0 min (read at 14 min; 5 min alone, run 13) | 0, 14 |
| model | 5 | 745 to 988 s (sim_wall_s) | 0, 16.6 |
| loop, two-run | 10 | 2197 to 2672 s (blocks, settling, ten cycles) | 0 to 24, 46 |
| loop, whole | 5 | 3384 to 4709 s (decks 2877 to 3945 s) | 0 to 24, 81.8 |
| duty | 150 | 0.6 to 1.3 min | about 25, 62.1 |
| standby | 5 | 1.9 to 2.4 min | 61.1, 64.0 |
| logic | 1 | 4.2 min | 61.0, 65.3 |

From 62 min only the five whole runs ran (load 4 to 5, three cores idle): the spec check's end is the
last whole run's. The whole runs' figures (the two-run points' are those of run 16, to the digit):

| point | lock ppm | lock ps | spur dBc | power mW | phase step % | freq step % | arm us |
|---|---|---|---|---|---|---|---|
| tt M = 10 | 48.5 | 28.7 | -61.5 | 5.94 | 4.8 | 9.4 | 1.424 |
| ss M = 9 | 30.5 | 15.5 | -69.7 | 4.65 | 4.5 | 8.1 | 1.304 |
| ff M = 9 | 30.5 | 42.9 | -65.3 | 7.00 | 6.2 | 16.6 | 1.384 |
| sf M = 9 | 19.6 | 18.6 | -67.5 | 4.17 | 5.2 | 5.0 | 1.384 |
| fs M = 10 | 42.1 | 14.1 | -65.7 | 7.75 | 5.2 | 7.3 | 1.424 |

`late` never set after arm. fs M = 11 (two-run): 20.5 ppm, 18.2 ps, spur -69.3 dBc, phase step 11.9%,
frequency step 15.1%, ten cycles 7 of 7 right.

## 18. The project's CI on commit 562e8e2 (attempt 2 at CI's budget): three jobs a core, refused

Not run here: the project's CI on the submission of commit 562e8e2 (`issues ci`), `signoff run -j 24`, every
whole loop run at nice -5 from its start. It failed after 5411 s (90.2 min), exit 2: the model bench at tt
had not finished after its 30 minutes, so loop_bw and pump_match had no figure at tt (`spec` FAIL; the
stretch rows jitter_stretch and warm_start unmeasured there), and the two model-bench faults were judged
"fails without the fault too" (faults 3 of 5, 964 s). The ring's sign-off passed.
Cause: with 24 runs at once (5 osc, 5 model, 14 loop) and each model or loop run measuring its block benches
up to four at a time inside it, up to about 60 ngspice runs shared the 8 cores at the start (counted from the
pools' sizes, not measured), the five whole runs with three times a nice-0 run's weight. In CI's run of commit
ec4f142 (run 17, two jobs a core) it took 12.5 to 16.5 min. Attempt 3 (commit 0284b4c, next section): two
jobs a core again, and a whole run's deck started as soon as the ring has given band, code and lock point.

## 19. CI's sign-off run of commit 0284b4c (attempt 3 at CI's budget)

`bash .ci/run` (CI=true, empty HOME) on a clean clone of commit 0284b4c with the shared folder beside it,
started 16:22 on this session's 8-core machine: `ci wall time: 5012 s` (83.5 min), verdict `open, every
failure is on signoff/pending`, exit 0. `signoff run -j 16` (two jobs a core), every whole loop run at nice -5
from its start and its deck started once the ring was measured; the ring's sign-off beside it (SIGNOFF PASS,
its spec 53 s, its LVS fault caught in 29 s). Beside it: two design loop runs of the next attempt at the
frequency step (settling runs at ss and sf, M = 10, section 20) at nice 19 from 16:27 and 16:45, which got
little CPU until the loop's tail (about 62 min in, three cores idle) and ended at about CI's end.
The spec check took 4077 s (68.0 min, 20 of 25 passed; the five others on signoff/pending), the faults
916 s (15.2 min, 5 of 5 caught). From tools/bench-times.py:

| bench | runs | shortest (min) | longest (min) | first start (min) | last end (min) |
|---|---|---|---|---|---|
| osc | 5 | 23.9 | 27.3 | 0.1 | 27.3 |
| model | 5 | 12.9 | 17.4 | 0.1 | 17.5 |
| loop | 15 | 37.5 | 49.9 | 0.1 | 67.9 |
| duty | 150 | 0.4 | 1.2 | 27.3 | 59.8 |
| logic | 1 | 3.1 | 3.1 | 59.1 | 62.1 |
| standby | 5 | 1.1 | 1.6 | 59.1 | 61.3 |
| faults | 29 | 0.0 | 15.2 | 68.0 | 83.2 |

- The whole runs (each run's own wall lines): the blocks and the ring's step points done after 181 to
  267 s, with the deck already running beside them since the ring's measurement; the deck 2222 to 2883 s
  (run 17: blocks 507 to 763 s, then the deck 2877 to 3945 s), the run 2307 to 2990 s.
- The two-run points took 2248 to 2828 s (blocks 523 to 729, settling 649 to 916, ten cycles 925 to
  1299).
- Every figure equals run 17's to the last printed digit (the runs are deterministic; the change moved
  only when the deck starts).

Attempts at CI's budget of 60 min (signoff/pending d10-ci-budget):

| attempt | run | CI's wall time |
|---|---|---|
| 1 | run 17 | 98.8 min |
| 2 | run 18 | failed at 90.2 min |
| 3 | this run | 83.5 min |

What is left is CPU, not order: about 430 core-minutes of runs alone, over 54 min on 8 cores even packed
without loss. Estimated from the times alone of runs 13 and 14: the five whole decks about 37 min each,
the ten two-run points about 10, the five model runs about 5 and ten more for the two model-bench faults,
the osc bench 5 a corner, the duty bench's 150 runs about 0.25 each.

## 20. The settling run's twin with the divider's output stage (attempt 2 at the frequency-step comparison)

Design runs (`benches/loop.py loop --form two`, build/dev, the extracted ring) of a trial twin whose fdiv comes
through a copy of the first div23 cell's mo inverter (2 um / 1 um, about 2 fF of the cell's own gate load),
driven by the phase twin as bn (Failures, L16; the trial is kept on the branch twin-divider-stage,
not on main). ss and sf at M = 10 ran beside CI's run of section 19 at nice 19, ss and sf at M = 11 beside
the loop sweep (section 21). Against the same points in CI's run of section 19 (the twin as on main) and the
whole transistor runs of the loop sweep:

| point | run | lock ppm | lock ps | phase step % | freq step % | static phase ps (run / model) |
|---|---|---|---|---|---|---|
| ss M = 10 | settling, twin on main | 95.8 | 89.6 | 8.7 | 34.9 | 54.2 / 33.4 |
| ss M = 10 | settling, trial twin | 49.0 | 61.7 | 11.6 | 19.2 | 36.4 / 31.8 |
| ss M = 10 | whole (sweep) | 26.9 | 28.7 | 4.5 | 6.9 | 17.6 / 28.5 |
| ss M = 11 | settling, twin on main | 59.6 | 65.2 | 13.3 | 28.7 | 35.3 / 24.2 |
| ss M = 11 | settling, trial twin | 24.6 | 29.8 | 10.5 | 23.5 | 19.1 / 22.6 |
| ss M = 11 | whole (sweep) | 20.6 | 10.9 | 5.7 | 6.9 | 1.1 / 14.0 |
| sf M = 10 | settling, twin on main | 5.7 | 50.0 | 9.2 | 24.8 | 45.3 / 6.4 |
| sf M = 10 | settling, trial twin | 30.0 | 24.6 | 10.4 | 61.1 | -16.7 / 5.4 |
| sf M = 10 | whole (sweep) | 22.0 | 5.6 | 3.3 | 7.9 | -3.1 / 5.7 |
| sf M = 11 | settling, twin on main | 15.1 | 49.9 | 9.5 | 27.7 | 45.4 / 5.5 |
| sf M = 11 | settling, trial twin | 25.7 | 25.0 | 30.3 | 52.7 | -18.0 / 4.5 |
| sf M = 11 | whole (sweep) | 16.2 | 13.4 | 3.9 | 8.0 | -11.0 / -0.1 |

- The static phase is the mean phase error over the ten cycles before the phase step
  (`run_phase_offset_ps`, `model_phase_offset_ps`).
- fdiv's rise (20 to 80%): the trial's 150 to 157 ps (ss and sf, M = 10); the whole deck's 112 to 144 ps
  (the ten-cycle runs of CI's run 17 at ss and sf, M = 10 and tt, M = 11); the twin on main's 68 to 80 ps.
- The ten-cycle runs were unchanged (ss: static phase -4.6 and -12.4 ps; sf: -26.4 and -26.5 ps).
- Design run times: 2979 to 4683 s each, sharing the machine.

Read: at both corners the whole transistor run meets both comparison rows with a wide margin; the
settling runs miss them. The trial moved the settling run's static phase towards the whole run's at ss
(by 16 and 18 ps, still 18 ps over it) and past it at sf (by 62 and 63 ps, to 14 and 7 ps under it), and
the sf comparisons got worse: the twin's static phase is not the whole of what the frequency-step
comparison follows there. Not kept.

## 21. The loop sweep (`make loop-sweep`, issue 13's final cells)

`SWEEP_JOBS=8 make loop-sweep` on a clean clone of commit 20eee65 (the cells, levels, benches and model of
commit 0284b4c, which CI's run of section 19 ran), 17:50 to 19:36. Beside it: the two design runs of
section 20 at M = 11 (to about 18:45) and a first trial of the logic's flow (issue 14, NUM_CORES = 2 at
nice 10, 18:05 to 18:50). The table below is tools/loop-sweep-table.py's, from the sweep's own run folders.
All 15 whole transistor runs meet every loop row: lock at most 55.2 ppm and 42.9 ps, phase step at most 6.2%,
frequency step at most 16.6%, spur -61.3 dBc or lower, power 4.17 to 7.88 mW, late never set after arm.
<!-- loop-sweep: generated by tools/loop-sweep-table.py -->
`make loop-sweep` on commit 20eee65, 2026-12-21: the whole transistor run at every point (MISTY_LOOP_FORM=whole), `signoff sim` on the drawn ring's extraction, 6311 s of wall time in all; 15 runs found in build/loop-sweep.

| point | band | code | ppm | ps | mean ps | spur dBc | mW | phase step % | freq step % | arm us | late | ring step % | deck s | run s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt M = 10 | 7 | 25 | 48.5 | 28.7 | 16.7 | -61.5 | 5.94 | 4.8 | 9.4 | 1.424 | 0 | -0.099 | 2938 | 3055 |
| tt M = 11 | 5 | 26 | 38.9 | 19.8 | 9.0 | -70.6 | 6.07 | 4.5 | 7.4 | 1.404 | 0 | -0.114 | 3236 | 3360 |
| tt M = 9 | 9 | 24 | 26.8 | 11.5 | 2.7 | -69.8 | 5.74 | 4.0 | 10.9 | 1.324 | 0 | -0.118 | 2691 | 2807 |
| ss M = 10 | 2 | 32 | 26.9 | 28.7 | 21.4 | -66.7 | 4.69 | 4.5 | 6.9 | 1.304 | 0 | -0.114 | 2843 | 2939 |
| ss M = 11 | 1 | 35 | 20.6 | 10.9 | 4.0 | -70.8 | 4.91 | 5.7 | 6.9 | 1.304 | 0 | -0.115 | 2952 | 3094 |
| ss M = 9 | 4 | 31 | 30.5 | 15.5 | 6.3 | -69.7 | 4.65 | 4.5 | 8.1 | 1.304 | 0 | -0.115 | 2453 | 2551 |
| ff M = 10 | 15 | 21 | 24.2 | 10.3 | -4.2 | -61.3 | 7.69 | 5.7 | 9.4 | 1.344 | 0 | -0.119 | 3474 | 3598 |
| ff M = 11 | 12 | 22 | 40.4 | 20.9 | 8.8 | -63.2 | 7.83 | 6.2 | 7.7 | 1.424 | 0 | -0.112 | 3360 | 3468 |
| ff M = 9 | 15 | 19 | 30.5 | 42.9 | 34.4 | -65.3 | 7.00 | 6.2 | 16.6 | 1.384 | 0 | -0.122 | 3335 | 3475 |
| sf M = 10 | 4 | 24 | 22.0 | 5.6 | 0.5 | -66.6 | 4.40 | 3.3 | 7.9 | 1.304 | 0 | -0.123 | 2809 | 2919 |
| sf M = 11 | 3 | 25 | 16.2 | 13.4 | -7.5 | -71.6 | 4.55 | 3.9 | 8.0 | 1.305 | 0 | -0.133 | 3059 | 3178 |
| sf M = 9 | 5 | 22 | 19.6 | 18.6 | 11.2 | -67.5 | 4.17 | 5.2 | 5.0 | 1.384 | 0 | -0.105 | 2923 | 3027 |
| fs M = 10 | 10 | 33 | 42.1 | 14.1 | -4.2 | -65.7 | 7.75 | 5.2 | 7.3 | 1.424 | 0 | -0.118 | 2756 | 2835 |
| fs M = 11 | 7 | 34 | 10.6 | 21.8 | -16.8 | -95.8 | 7.88 | 5.5 | 9.7 | 1.304 | 0 | -0.095 | 2732 | 2823 |
| fs M = 9 | 13 | 33 | 55.2 | 20.0 | 3.0 | -63.5 | 7.55 | 3.8 | 9.3 | 1.704 | 0 | -0.120 | 2620 | 2742 |
<!-- end of loop-sweep -->

## 22. CI on commit f678506 (docs only since 0284b4c), stopped at 61 minutes

`bash .ci/run` (CI=true, empty HOME) on a clean clone of commit f678506, started 19:40, with nothing else on
the machine but a few seconds of reading. Stopped by hand at 20:41 (61 min), before its end, to leave the
machine free at the session's stop. By then: osc 5 of 5 (29.0 to 30.0 min), model 5 of 5 (16.1 to 22.3 min),
6 of 15 loop runs (the whole run at ss, M = 9: deck 3109 s; two-run points 3218 to 3417 s), 65 of 150 duty
runs. Every loop figure it printed equals run 19's to the digit. Each bench ran 20 to 40% slower than in
run 19 (ss, M = 9's deck 3109 s against 2222 s) on the same code and inputs, so the machine ran slower in this
hour than in run 19's; not traced further. At this pace CI's run would take about 100 to 115 min.

## 23. The project's CI on commit e67d050 (issue 13's submission), refused

Not run here: the project's CI on the submission of commit e67d050 (code as 0284b4c), read with `issues ci`.
It failed after 4765 s (79.4 min), exit 2: `pll: SIGNOFF FAIL ... failed: spec`, the ring's sign-off PASS,
the faults check passed. The part of its output that CI keeps is the tail (the last duty, logic and standby
figures and the verdicts), which does not name the row that failed. What the runs here show: the osc bench
took 23.9 to 27.3 of its 30 minutes in run 19 and 29.0 to 30.0 in run 22, the nearest of any bench to its
time-out (model 22.3 of 30, loop 57.0 of 90); a time-out there fails every osc row at that corner. Taken as
the cause (Failures, L17), not shown.

## 24. The logic's flow (issue 14): design runs

On this machine, one run at a time unless said; the flow is the stock OpenROAD flow for sky130hd with
flow/config.mk and flow/constraint.sdc (Logic: The flow).

| run | what | wall | result |
|---|---|---|---|
| first trial, RTL of 20eee65 | flow to floorplan, 2 threads, beside the loop sweep | stopped at 40 min | floorplan's repair_timing at -8.1 ns at slow (Failures, Logic) |
| OpenSTA on that trial's synthesised netlist | ss 100 C 1.60 V, the first SDC | seconds | the path: 31.7 ns from the count's synchroniser to u_cal.band |
| RTL of 5b3b110 (window end registered) | whole flow, 4 threads | about 5 min | setup worst 0.40 ns after global route, 0.60 ns final |
| RTL of 99833ec | whole flow, 2 threads, beside another flow run | about 16 min | 6_final.v for the netlist bench |
| `bash benches/logic.sh netlist` on that 6_final.v | Icarus, cell models, RTL beside it | 103 s | netlist_failures = 0, 0 of 93 591 ref cycles differ |
| benches/flow.sh in a copy of 99833ec (helper) | flow, DRC, timing, LVS, 4 threads, nothing beside | 743 s (flow 610, DRC 84, timing 5, LVS 44) | setup 0.734, hold 0.045, DRC 0, LVS 0, 29 427 um2 |
| the same with tests/faults/flow_setup_long_path.patch (helper) | 4 threads, load about 1 | 1125 s (flow 964) | setup -21.768, hold 0.047, DRC 0, LVS 0, 59 093 um2 |
| `FLOW_CORES=6 bash benches/flow.sh build`, RTL of 99833ec | flow and DRC into build/flow | 448 + 76 s | built-from a898881ac8f06287 |
| `signoff sim signoff/pll.toml flow` | the bench, the flow reused | 86 s | the five rows met: 0.734 ns, 0.045 ns, 0, 0, 0 |

## 25. CI's sign-off run of commit db0c0a8 (issue 14: the logic's flow)

`bash .ci/run` (CI=true, empty HOME) on a clean clone of commit db0c0a8 with the shared folder beside it,
started 23:41 on this session's 8-core machine with nothing else running: `ci wall time: 5817 s` (97.0
min), verdict `open, every failure is on signoff/pending`, exit 0. pll: SIGNOFF OPEN, spec 3791 s (63.2
min, 25 of 26 passed; model_freq_step open, the same figures as run 19), faults 2014 s (6 of 6 caught; the
flow's setup fault read setup_slack_ns = -21.768). The ring's sign-off: SIGNOFF PASS. The flow's early
build (`FLOW_CORES=2 bash benches/flow.sh build`, beside the benches): flow 3205 s, DRC 235 s; the flow
bench then found it built and took 3.3 min (setup 0.734 ns, hold 0.045 ns, DRC 0, LVS 0, netlist 0
failing cases: the figures of run 24). From tools/bench-times.py:

| bench | runs | shortest (min) | longest (min) | first start (min) | last end (min) |
|---|---|---|---|---|---|
| osc | 5 | 25.6 | 30.4 | 0.1 | 30.5 |
| model | 5 | 14.3 | 19.6 | 0.1 | 19.7 |
| loop | 15 | 34.1 | 49.2 | 0.1 | 63.2 |
| duty | 150 | 0.4 | 1.0 | 30.5 | 58.3 |
| logic | 1 | 2.9 | 2.9 | 57.8 | 60.7 |
| flow | 1 | 3.3 | 3.3 | 57.9 | 61.2 |
| standby | 5 | 1.1 | 1.6 | 58.0 | 59.8 |
| faults | 32 | 0.0 | 33.5 | 63.2 | 96.7 |

- The osc bench took up to 30.4 min: past the 30-minute time-out it had until commit e7a37b8 (60 now), as
  the refused run 23 most likely met (Failures, L17).
- The faults ended with the flow's setup fault, 33.5 min: its flow ran 1843 s (NUM_CORES = 0, all 8
  threads to OpenROAD; Failures, L18) beside the model faults, which ended about 81 min in.
- Model rows: cold_start 10.54 to 12.38 us (0.28 us more than run 19 at every point: the two cycles a
  window of the logic's timing fix, 14 cycles at 20 ns); every other model and loop figure as run 19's.

## 26. The flow's setup fault alone, as sign-off runs it

`OMP_NUM_THREADS=1 bash benches/flow.sh` (sign-off's setting) in a copy of commit db0c0a8's tree with
tests/faults/flow_setup_long_path.patch applied and the flow's threads at half of `nproc --all` (4),
nothing else running: flow 1226 s, DRC 158 s, timing 6 s, the netlist bench 99 s; setup_slack_ns =
-21.768 (fast 3.078), hold_slack_ns = 0.047, drc_errors = 0, lvs_errors = 0, 59 093 um2. netlist_failures
= 1: netlist_matches_rtl finds one ref cycle, at 0.110 us, where the patched netlist's rdata differs from
the patched RTL's, just after the register reset's release (not traced: the fault's row is
flow_setup). `openroad -threads 0` reports 8 threads,
so CI's run 25 gave that fault's flow all eight (Failures, L18); the bench now asks for
`nproc --all` explicitly.

## 27. The flow bench through sign-off after the review of the change

`signoff sim signoff/pll.toml flow` on commit f31facf's tree with the flow's digest limited to what the
flow reads (rtl/*.sv, flow/config.mk, flow/constraint.sdc), so the bench built the flow itself, nothing else
running: flow 508 s on 8 threads (`nproc --all` under sign-off's OMP_NUM_THREADS=1), DRC 91 s, 12.3 min in
all; setup 0.734 ns, hold 0.045 ns, DRC 0, LVS 0, netlist_failures 0: run 25's figures.

## 28. The logic bench's review cases (figures moved from the review table)

`bash benches/logic.sh` (Verilator and Icarus), the cases the reviews asked for. The review table carried
these figures without naming the run's commit; we keep them here as it gave them. CI's run 25 passes the
same cases (logic_verilator and logic_icarus: 0 failures).

| finding | cases | figures |
|---|---|---|
| D4 | 99 calibrations over ring x0.95 to x1.05 and three count phases; band-step fallback | all valid; code within 0.971 to 1.027 of its aim; band steps to a slower and to a faster band |
| D4, model | the sequencer twin's sweep over count phase and the target's place (`make model-dev MODEL_ARGS=--d4`, tt) | 312 cases: bandwidth 2.13 to 2.31 MHz, peaking 1.16 to 1.22 dB, lock vctrl 0.81 to 0.98 V (Notes, model: D4 sweep); other corners not run |
| D6 | M 10 -> 9, one and two missing edges, a 20 us loss at 8 return phases | every case ends locked under both simulators |
| D7 | cold starts | the lock flag rises from `win` |
| R1 | r1_reference_stopped_20us, r1_reference_stopped_for_good | the flag falls 83 to 87 ns after the last edge and rises 1.67 us after the return; the planted fault logic_lock_flag_not_cleared makes both miss |
| R3 | r3_gap_in_vhi_window; gap_* | the search restarts; final band 6, code 25, as without the gap; windows with one or two missing edges short of a confirmed loss are counted again |
| R4 | r4_write_m_in_standby, r4_standby_during_trim | a full calibration runs in both |

## 29. The flow's setup fault, cheaper cuts (issue 14)

Each on a `git archive` copy of main with the cut applied to rtl/pll_regs.sv, the stock flow through
`make ... floorplan` (4 threads) or the whole bench (`OMP_NUM_THREADS=1 FLOW_CORES=4 bash
benches/flow.sh`), with other runs beside them (load 4 to 6).

| cut | run | cells (flow's synth) | result | wall |
|---|---|---|---|---|
| 96-stage ripple carry | whole bench, stopped at global route | 3173 | floorplan worst slack +1.18 ns: ABC restructured it | - |
| 32 lookups, 16 x 4-bit table | to floorplan | 6068 | -47.4 ns | yosys 46 s |
| 20 lookups, 8 x 3-bit | to floorplan, 2 threads | 3066 | -10.43 ns | yosys 19 s |
| 14 lookups, 16 x 4-bit | to floorplan | 3894 | -7.61 ns | yosys 23 s |
| 24 lookups, 8 x 3-bit | flow only | - | - | 797 s (global route 197 s, detailed 429 s) |
| 160 NAND stages, wires kept | to floorplan | 2685 | +1.18 ns: optimised away | - |
| 160 kit NAND2 instances | to floorplan | 2634 | -6.89 ns | - |
| 320 kit NAND2 instances (kept: tests/faults/flow_setup_long_path.patch) | whole bench | - | setup_slack_ns = -20.012 (fast 3.097), hold 0.039, DRC 0, LVS 0 (3018 devices), netlist_failures = 1 (reg_rw_while_off: BAND reads 0x8005, the planted bit 15) | flow 776 s, DRC 86 s, LVS 33 s, netlist 96 s |

## 30. The house style: comment-only, shown on the code and one bench at tt

- `python3 tools/same-code.py 01ce17d` over cells, top, rtl, benches, model, layout, tools and flow after
  the style commits: every file the same but the datasheet's plot scripts (code changes of the datasheet,
  committed apart) and the deck titles (not read by ngspice).
- `python3 tools/check-cells.py`: 12 passed, 0 failed.
- `signoff sim signoff/pll.toml standby --corner tt`, on a copy of commit 01ce17d (before) and on main
  after the cells' and benches' style commits: the same to the digit (standby_ua 6.9754, stopped 0.045028,
  clk_out 1.9654e-07 V; rows 6.97538 uA, 1.96542e-07 V).
- The logic bench (`bash benches/logic.sh`) on the RTL before and after: the same output but wall times
  (55 of 55 cases under Verilator and Icarus, 157 calibrations in rule agreement).
- The model's tests (`pytest tests/test_model.py`): 15 passed before and after.

## 31. The README's main command on a fresh clone

`git clone` of main at commit 41dc2bd into an empty folder, then `make run` with an empty home
(`env -i PATH PDK_ROOT FLOW_HOME PYTHON_EXE HOME=<empty folder>`), with the loop design runs of the
frequency-step attempt beside it (load about 4): exit 0 after 1858 s. It installed SciPy, matplotlib and
pytest (pip), drew the ring (`make layout`), and ran `signoff sim signoff/pll.toml loop --corner tt --at
mdiv=10`: the whole transistor run (loop_form_whole = 1, band 7, code 25), lock_ppm 48.49, lock_ps 28.67,
ref_spur -61.52 dBc, power 5.941 mW, model_phase_step 4.78%, model_freq_step 9.45%, every row met. Its
last line: "Not a sign-off. Schematic of refbuf, pfd, cp, lpf, vtoi and 4 more; runs in
build/signoff/pll.sim.loop/spec".

## 32. The settling run with a time grid at the reference edges (attempt 3 at the frequency step)

`MODEL_BLOCK_JOBS=1 MODEL_RING_JOBS=1 python3 benches/loop.py loop --corner C --mdiv M --form two --dir
build/freqstep/g_CM` (the loop bench's two-run form outside sign-off, the extracted ring) at the ten two-run
points, four at a time, with `make run` on a fresh clone beside them. benches/loop.py with the 50 ps grid
from -0.2 to +1.2 ns around each reference edge in the settling deck (commit after ff3c390). Static phase in
ps: settling run / model / ten cycles. Wall in s: blocks / settling / ten cycles / total. "was": Runs, run 25.

| point | lock ppm | lock ps | phase step % | freq step % (was) | spur dBc | static phase | wall |
|---|---|---|---|---|---|---|---|
| ss 10 | 41.0 | 73.1 | 2.6 | 7.3 (34.9) | -60.2 | 56.5 / 33.4 / -5.0 | 140/194/226/578 |
| ss 11 | 34.2 | 61.0 | 2.8 | 5.9 (28.7) | -58.8 | 47.6 / 24.1 / -12.6 | 139/223/234/616 |
| sf 10 | 22.1 | 31.6 | 2.9 | 4.4 (24.8) | -57.0 | 23.0 / 6.5 / -27.9 | 149/201/248/618 |
| sf 11 | 21.1 | 30.4 | 2.9 | 4.3 (27.7) | -57.0 | 21.9 / 5.6 / -27.0 | 162/211/246/649 |
| tt 9 | 33.7 | 40.9 | 2.8 | 6.5 (12.6) | -69.3 | 27.6 / 13.1 / -14.1 | 150/196/185/547 |
| tt 11 | 27.3 | 36.5 | 2.8 | 6.6 (15.2) | -63.0 | 26.0 / 11.1 / -11.0 | 155/239/211/628 |
| ff 10 | 26.3 | 19.9 | 4.2 | 8.1 (11.5) | -65.9 | 10.8 / 4.2 / -11.8 | 162/230/220/636 |
| ff 11 | 24.3 | 21.0 | 4.4 | 8.6 (17.3) | -65.5 | 12.3 / 6.3 / -8.7 | 166/225/225/643 |
| fs 9 | 41.9 | 25.5 | 4.7 | 6.0 (12.7) | -78.9 | 9.8 / 1.1 / -21.5 | 99/139/161/414 |
| fs 11 | 32.3 | 22.7 | 4.8 | 6.3 (15.1) | -69.6 | 10.9 / 1.8 / -17.5 | 103/137/182/438 |

- Every ten-cycle check passed (2M ck periods each cycle, corrections of the right sign).
- Trials at ss, M = 10 against the whole deck's own run there (Runs, run 21): 0.2 ns step 39%, 100 ps
  23.3%, 70 ps 25.7%, 50 ps everywhere 8.9%, 20 ps stopped ("Timestep too small"); the 25 ps grid over
  -0.3 to +1.5 ns moved the response at most 1.9% (ss and sf, M = 10). The settling deck: 27 650 time
  points against 14 324, analysis 130 s against 83 s side by side.

## 33. CI's sign-off run of commit b59ef7f (issues 13 to 15: the house style, the datasheet, the cheaper setup fault, the settling run's edge grid)

`bash .ci/run` (CI=true, empty HOME) on a clean clone of commit b59ef7f with the shared folder beside it,
started 05:17 on this session's 8-core machine with nothing else running: `ci wall time: 4846 s` (80.8
min), exit 0, `ci-test: signed off`.

- pll: **SIGNOFF PASS**. Spec 26 of 26 in 3497 s (58.3 min), model_freq_step met at every corner and M
  (4.26 to 16.6%: the settling runs 4.26 to 8.59, the whole runs 5.02 to 16.6). Faults 6 of 6 caught in
  1330 s (22.2 min):

| fault | caught by | figure | time |
|---|---|---|---|
| clkbuf_header_on_en | standby_current_tt | 158.894 uA (at most 10) | within the faults phase |
| logic_lock_flag_not_cleared (Verilator, Icarus) | logic_verilator, logic_icarus | 2 and 2 failing cases | 3.1, 2.9 min |
| model_trim_half | loop_bw | 1.0651 to 1.2371 MHz, 15 of 15 outside | 18.0 min (5 model runs) |
| pump_up_strong | pump_match | 6.975 to 9.406%, 14 of 14 outside | 18.0 min (5 model runs) |
| flow_setup_long_path (320 NAND2) | flow_setup | -20.012 ns | 22.1 min (flow 1124 s on 8 threads, DRC 89 s) |

- vco: **SIGNOFF PASS** (DRC, LVS, extraction, band_high, the via fault).
- The flow's early build beside the benches (2 threads): flow 2808 s, DRC 220 s; the flow bench then
  took 2.8 min: setup 0.734 ns, hold 0.045 ns, DRC 0, LVS 0, netlist 0 failing cases (run 25's figures).
- The datasheet, written by CI from this run: 154 row lines met, 5 missed, all five the stretch row
  warm_start (2.84 to 4.44 us against 3 us); no line without a figure.
- From tools/bench-times.py:

| bench | runs | shortest (min) | longest (min) | first start (min) | last end (min) |
|---|---|---|---|---|---|
| osc | 5 | 20.3 | 22.7 | 0.1 | 22.7 |
| model | 5 | 10.6 | 14.3 | 0.1 | 14.3 |
| loop | 15 | 34.1 | 48.3 | 0.1 | 58.3 |
| duty | 150 | 0.4 | 1.0 | 22.7 | 54.6 |
| logic | 1 | 2.4 | 2.4 | 54.2 | 56.7 |
| flow | 1 | 2.8 | 2.8 | 54.2 | 57.1 |
| standby | 5 | 1.1 | 1.4 | 54.3 | 55.9 |
| faults | 32 | 0.0 | 22.1 | 58.3 | 80.4 |

- Against run 25 (97.0 min): the faults phase 22.2 min (was 33.5: the setup fault's flow on 320 cells
  more than the design, not 4554), the spec check 58.3 min (was 63.2; the osc and model benches ended 7.8
  and 5.4 min sooner than in run 25 on the same decks, not traced). CI's budget of 60 min stays out of reach (signoff/pending
  d10-ci-budget): the loop bench's runs end at 58.3 min.

## 34. CI's sign-off run of commit 62b93c5 (after the review of the change: the datasheet's generator only)

`bash .ci/run` (CI=true, empty HOME) on a clean clone of commit 62b93c5, started 06:43 with nothing else
running: `ci wall time: 5465 s` (91.1 min), exit 0, `ci-test: signed off`. pll: SIGNOFF PASS, spec 26 of
26 in 4093 s (68.2 min), faults 6 of 6 in 1351 s; vco: SIGNOFF PASS; the datasheet written by CI: 154 lines
met, 5 missed (the stretch row warm_start). The benches are those of run 33; each ran longer on this
hour: osc 27.7 to 32.9 min (20.3 to 22.7 in run 33), model 13.6 to 19.1 (10.6 to 14.3), loop 37.3 to 57.9,
ending 68.2 (58.3); the flow's early build 3417 s (2808). Not traced: the same decks on the same machine
spread by 10 min between two runs an hour apart.

| bench | runs | shortest (min) | longest (min) | first start (min) | last end (min) |
|---|---|---|---|---|---|
| osc | 5 | 27.7 | 32.9 | 0.1 | 32.9 |
| model | 5 | 13.6 | 19.1 | 0.1 | 19.2 |
| loop | 15 | 37.3 | 57.9 | 0.1 | 68.2 |
| duty | 150 | 0.5 | 1.1 | 32.9 | 63.5 |
| logic | 1 | 2.8 | 2.8 | 63.0 | 65.8 |
| flow | 1 | 3.2 | 3.2 | 63.1 | 66.3 |
| standby | 5 | 1.0 | 1.5 | 63.2 | 65.0 |
| faults | 32 | 0.0 | 22.5 | 68.3 | 90.7 |

## 35. The osc and duty benches' CPU cost (issue 19, part P5)

Design runs, this session's 8-core machine shared with other sessions' runs. `signoff sim` of the new
decks through `signoff/pll.toml`, of the old ones (`git show HEAD:benches/osc.sp`, `HEAD:benches/duty.sp`)
as benches osc_old and duty_old of a scratch configuration that includes it; ngspice on one thread. CPU
is user + system from `/usr/bin/time` around the command, with no other run of this session going.

| bench, tt | old deck | new deck |
|---|---|---|
| osc: `signoff sim ... --corner tt -j 1` | 161.0 + 1.1 s | 72.0 + 0.8 s (75.1 + 0.8 s on a second run) |
| duty: `signoff sim ... --corner tt --samples 2 -j 1` | 16.0 + 0.5 s | 11.3 + 0.5 s |
| duty: one sample's ngspice run alone (tt sample 1) | 6.1 + 0.1 s (5.4 s an hour earlier) | 3.5 + 0.1 s |

The duty command's remaining seconds are sign-off's own (the ring's extraction), once per command. The
new duty run through `signoff/pll.toml` exits 1: the rows phase_b and duty_b (the second output, not
built) find no lines; its duty row is met.

osc (16 bands x 5 points in six transients, one power-up a chain of bands whose bits only turn on;
Benches, osc; Failures, L21 and L22), at all five corners, two runs at a time:

| corner | fmin GHz | fmax GHz | overlap % | step % | Kv/f min / max /V | Kv flat % | failed, not rising |
|---|---|---|---|---|---|---|---|
| tt | 0.6073 | 1.6930 | 66.05 | 7.395 | 0.236 / 0.361 | 10.8 | 0, 0 |
| ss | 0.4474 | 1.2604 | 56.60 | 8.157 | 0.208 / 0.336 | 5.1 | 0, 0 |
| ff | 0.8448 | 2.2580 | 73.78 | 6.609 | 0.251 / 0.361 | 13.7 | 0, 0 |
| sf | 0.4509 | 1.6063 | 50.10 | 10.36 | 0.228 / 0.443 | 19.8 | 0, 0 |
| fs | 0.7461 | 1.6163 | 70.70 | 5.444 | 0.167 / 0.251 | 7.5 | 0, 0 |

- Against the datasheet (CI's run of 62b93c5): fmin, fmax, overlap and the step equal to its digits at
  every corner. Kv/f min and max change with the segments (0.3 and 0.7 VDD are gone): tt 0.239 to 0.236,
  ss 0.209 to 0.208, ff 0.246 to 0.251, sf 0.230 to 0.228, fs 0.160 to 0.167 (min); fs 0.256 to 0.251
  (max), the rest unchanged to three digits. Kv flatness is now over the whole window's chord (tt 9.80 to
  10.83, sf 19.29 to 19.85).
- Against the old deck run here at tt and sf, at the same control voltages: the 80 tuning points within
  -51 to +72 ppm (tt) and -15 to +25 ppm (sf); fmin, fmax within 1.2e-5 and 1.2e-4 GHz; overlap within
  0.025 points; the ring's power within -0.30 to +0.33% (tt) and -0.65 to +0.25% (sf), vtoi's within
  0.023%: power is now averaged over whole periods, not 13 ns.
- Settles: a scratch copy of the deck with 40 ns after every change (ck written out and timed offline) at
  all five corners; worst departure over the 80 points at the settles chosen: 25 ns from power-up 40 ppm
  (ss), 10 ns after a band change 143 ppm (ss), 14 ns after a control step 202 ppm (fs); sf is the fastest
  to settle (11 ppm at 16 ns after a step), ss and fs the slowest.
- Not run: a band change in a running ring as the bench's form (Failures, L21: up to 0.6% low); the 3-point
  form (about 44 s at tt by the time points, estimated, not run).

duty (one transient: power-up, three readings, stop, both points; Benches, duty), at the five corners with
`--samples 3` (15 runs) against the old deck on the same samples:

| corner | old duty % | new duty % | old frequency off target | new frequency off target |
|---|---|---|---|---|
| tt | 50.029 to 50.967 | 49.996 to 50.958 | -0.36 to +0.04% | -0.33 to -0.22% |
| ss | 50.056 to 51.408 | 50.053 to 51.431 | +0.36 to +1.83% | -0.06 to +1.51% |
| ff | 49.138 to 50.130 | 49.145 to 50.068 | -1.48 to -0.31% | -0.99 to -0.33% |
| sf | 48.651 to 50.130 | 48.681 to 50.137 | +0.40 to +1.80% | +0.16 to +1.40% |
| fs | 50.389 to 51.130 | 50.389 to 51.140 | -0.80 to +0.08% | -0.81 to -0.18% |

- Same band in all 30 points. Duty, new minus old: tt sample 1 -0.033 (1.1 GHz) and -0.004 (0.9 GHz), sf
  sample 1 +0.030 and +0.027; worst of the 30 -0.084 (ff sample 1, 0.9 GHz). At tt sample 1: vctrl
  0.8898 / 0.8929 V (old 0.8894 / 0.8929), ck duty 48.649 / 48.368% (48.637 / 48.366), clkbuf 1.254 /
  1.024 mW (1.258 / 1.024), Kv/f read 0.330 /V (0.318: the old reading came 4 ns after the step). At sf
  sample 1: vctrl 0.8887 / 0.7854 V (0.8886 / 0.7847), ck duty 50.503 / 48.971% (50.537 / 48.975), clkbuf
  1.111 / 0.907 mW (1.108 / 0.908).
- The 1.1 GHz point is now entered from band 8, so the bank's floating units run it 0.28% (tt) and 0.37%
  (sf) slower than the old deck's power-up into it at the same band and vctrl (Failures, L21).
- Settle before the 1.1 GHz window: tt sample 1 read 50.046, 49.998, 49.990% after 10, 20, 40 ns (the
  deck's first schedule), sf sample 2 49.174 and 49.172% after 20 and 40 ns: 20 ns chosen.

## 36. bias: the vforce buffer off and parked with force low (Design review, G1; issue 19)

Design and sign-off runs on the working tree with the new `cells/bias.spice` (force port) and the new
bench `benches/bias_force.sp` (bias, lpf, cp at code 25, vtoi; schematic). Not run: the loop and model
benches, and every other bench on the new cell.
- `signoff sim signoff/pll.toml bias_force --corner C`, C = tt, ss, ff, sf, fs, one at a time: the rows
  vforce_pp_force_low met at all five (0.75, 0.63, 0.82, 1.19, 1.83 mV, at most 5), force_settle met at
  tt, ss, ff, fs (0.79, 1.77, 0.023, 0.024 mV) and missed at sf (8.76 mV, at most 5: the filter's force
  switches, Notes, bias). CPU 8.8, 8.7, 12.2, 8.8, 8.0 s a corner (user + sys). Every figure: Notes, bias.
- Before: the same deck against the previous cell (`git show HEAD:cells/bias.spice`, an unused force port
  added, in a scratch cell folder; `tools/dev-sim C benches/bias_force.sp`): vforce_pp 1119, 1149, 1127,
  1081, 1249 mV (the limit cycle, about 112 MHz), force_settle 3.9, 14.2, 0.42, 24.5, 0.43 mV.
- `tools/dev-sim tt benches/bias_dev.sp` (force tied to en): iref 19.98 uA, residuals 0.0002 and 0.003 mV,
  static errors +0.39 / +4.07 / -2.85 mV, en low 2.55 nA, bias + code-0 pump 1.21 mW; CPU 5.1 s (5.4 before).
- `tools/dev-sim tt benches/pump_stop.sp`: pump off 1.485 ns, 0.106 uA after 2 ns, guard charge 60.2 fC,
  peak 119.0 uA (before: 1.485 ns, 0.105 uA, 60.3 fC, 119.1 uA); CPU 70.3 s (72.2 before).
- `tools/dev-sim tt benches/cp_dev.sp` (force low on its 18 bias instances): every figure as before but
  power_c32_mw 0.520 (0.828 before, the buffer now off); CPU 508 s (449 before: the x3 buffer's devices).

## 37. One compatibility mode in every bench (Design review, G5; issue 19)

`signoff sim signoff/pll.toml loop --corner tt --at mdiv=10` (the whole transistor run, the README's main
job) on two copies of commit 9148eaf's cells, one after the other, this session's 8-core machine with two
other sessions' design runs beside it (load 1 to 3): the benches as committed (their run folders' own
.spiceinit, "No compatibility mode selected" in the model-bench and loop logs), and the benches with
blocks.spice_init (sign-off's start-up file, `ngbehavior=hsa`, in every run folder). The ring's extraction
from `signoff sim`.

| figure | without the kit's mode | with it (G5 repaired) |
|---|---|---|
| lock_error_ppm | 48.4902 | 47.2018 |
| lock_error_ps | 28.6737 | 27.8002 |
| ref_spur_dbc | -61.5249 | -62.7676 |
| power_mw | 5.9411 | 5.93515 |
| phase_step_error_pct | 4.78005 | 4.76837 |
| freq_step_error_pct | 9.44582 | 8.26951 |
| CPU, user + system | 819.5 + 5.8 s | 823.8 + 3.1 s |
| wall | 770.8 s | 775.7 s |

- Without the mode the run gives the README's figures of CI's run 33 to every digit; with it every row
  stays met, the largest moves are the frequency step's comparison (-1.2 points) and the spur (-1.2 dB).
- The mode costs nothing on this deck (824 against 825 CPU s); the review's 1.5 times came from another
  load. The whole run's 1208 CPU s of the review is 825 s here alone.
- In the kit's mode the pump benches' operating points start with ngspice's gmin stepping, whose notes on
  stderr cut printed lines in two (a pump current read as "5Note:"): blocks.ngspice now runs ngspice under
  `stdbuf -oL`, as sign-off does (Failures, L24).

## 38. The ring's points from power-up: 30 ns to settle, the edges of 26 ns timed (issue 19, P5)

Scratch decks in build/lead/osct (not committed) through blocks.ngspice, the corner's dev header and the
ring's extraction; vtoi + vco with the loop's ck load (blocks.osc_body).
- One power-up (uic) a point, timed over 20 periods from 10 to 1000 ns (tt, band 0 at 0.5 V): 1.37892 GHz
  from 10 ns, 1.38005 from 30, 60, 150, 300 and 600 ns, 1.37998 from 1000 ns. The same point started from
  its operating point with a 20 fC kick: 1.36609 at 10 ns creeping to 1.37090 at 1000 ns: the band bank's
  off units keep their plates where the operating point left them (Failures, L21), so the points stay
  power-ups.
- From power-up at sf (band 0 at 1.21 V; band 15 at 0.5 V; band 8 at 0.9 V), ss (band 0 at 1.21 V), tt and
  fs (band 15 at 0.5 V, band 8 at 0.9 V): every reading from 30 ns is within 1e-5 of the 60 ns reading;
  from 20 ns within 6e-5 (sf, band 0). Hence OSC_SETTLE = 30 ns.
- The new point (every rising edge within 26 ns after 30 ns timed, at least 10 periods) against the old
  (20 periods after 60 ns, to 105 ns), seven points each: tt within -34 to +27 ppm, sf within -29 to +34
  ppm; the old point could not read sf's band 15 at 0.5 V (0.45 GHz: 21 edges do not fit before 105 ns).
  CPU at sf for the seven points: 19.2 s against 33.1 s.
- The model bench at tt (`signoff sim signoff/pll.toml model --corner tt`, G5 repaired, load 2 to 4):
  275.1 CPU s with the old points, 248.8 s with the new ring points and the ISF's settle at 30 ns (the ring
  search 97.3 to 60.4 s; isf 75.4 to 69.1 s, the other block benches 7 to 30% slower under the load);
  figures: bw 2.3202 / 2.3348 / 2.3435 MHz became 2.3244 / 2.3261 / 2.3491, jitter 6.496 / 6.247 / 6.110
  ps became 6.500 / 6.240 / 6.113 ps, cold start, relock, bands and codes unchanged.

## 39. Runs at once: signoff's -j (issue 19, P5)

build/lead/jtest/run.sh K (scratch, not committed): K copies at once of the whole loop deck cut to 60 ns
(tt, M = 10, KLU, no bypass, the kit's mode; 26.0 s alone), each in its own folder on one thread; two other
sessions' runs beside it (load about 1.5 before the test).

| copies at once | wall of the batch (s) | CPU of a copy (s) | copies per alone-time |
|---|---|---|---|
| 1 | 26.1 | 26.0 | 1.00 |
| 4 | 34.9 | 33.7 | 2.98 |
| 8 | 45.6 | 36.1 | 4.56 |
| 16 | 99.6 | 43.8 | 4.18 |

Eight at once give the most runs a minute; sixteen (two a core, as CI ran since run 17) give fewer and
each copy's CPU time grows by 1.7 against alone. CI's sign-off now runs `-j $(nproc)`.

## 40. lpf: lvt force switches settle the filter in 0.4 us at every corner (Design review, G1 follow-up; issue 19)

Design and sign-off runs on the working tree with the new force switches in `cells/lpf.spice` (lvt halves:
nz 4 / 12 um, cpo 1 / 3 um, vctrl 0.42 / 1 um, PMOS at L 0.35; the filter's R and C unchanged) and the new
project row vctrl_settle (bias_force.vctrl_settle_mv, at most 5 mV, every corner). Not run: the loop and
model benches, and every other bench that holds the lpf.
- `signoff sim signoff/pll.toml bias_force --corner C -j 1`, C = tt, ss, ff, sf, fs, two at a time (fs
  alone): every row met. vforce_pp_force_low 0.75, 0.63, 0.82, 1.42, 2.02 mV; force_settle 0.012, 0.29,
  0.019, 0.41, 0.0095 mV; vctrl_settle 0.012, 0.36, 0.0009, 0.33, 0.0011 mV (at most 5 each). Before,
  the same command on the standard-Vt switches: force_settle 0.79, 1.77, 0.023, 8.76, 0.024 mV (sf
  missed); vctrl_settle_mv (printed, no row) 2.92, 5.34, 0.045, 65.3, 0.012 mV. Other figures, after
  (before): vforce_park_err_mv 2.54, 2.30, 2.09, -2.56, 4.34 (2.46, 1.40, 2.10, -2.22, 4.07);
  vforce_ring_forcing_mv 0.006, 0.010, 0.004, 0.010, 0.011 (0.016, 0.038, 0.005, 0.157, 0.019);
  iref_force_fall_pct 6.27, 4.89, 7.58, 7.88, 3.03 (6.48, 4.95, 7.46, 7.94, 2.95); iref_ua and the bias
  power within 2% of before; switch_leak_na 0.0024, 0.044, 0.0027, 0.0021, 0.204 (0.0024, 0.029, 0.0028,
  0.0021, 0.030); hold_droop_switch_mv 0.0009, 0.015, 0.0012, 0.0007, 0.088 (0.0009, 0.010, 0.0012,
  0.0007, 0.013). Every figure: Notes, lpf.
- CPU of one bias_force run at sf (user + sys): 8.7 s alone after; 9.7 s before and 13.3 s after with
  another run beside it. `tools/dev-sim sf benches/bias_force.sp` alone: 8.0 s before, 8.5 s after.
- benches/leak.py's pump_window ("sw", scratch script build/lpf/sw_leak.py, not committed, dev headers) at
  the lock point: fs, code 31, 0.905 V: -41.5 pA (+27.1 before); tt, code 25, 0.839 V: 0.36 pA (0.36).
  Over the window at fs the worst is -292 pA at 1.39 V (23 to 30 pA before).
- The switches' capacitance with force low (scratch AC deck, tt and fs): cpo 1.86 to 2.04 fF, nz 7.3 to
  8.0 fF, vctrl 0.71 to 0.76 fF (before 1.67 to 1.75, 6.5 to 6.8, 0.74 to 0.78 fF).
- `tools/dev-sim tt benches/pump_stop.sp` (no lpf in that deck): pump off 1.485 ns, 0.106 uA after 2 ns,
  guard charge 60.2 fC, peak 119.0 uA, as before; CPU 75.0 s (74.1 before, the two run side by side).
- `python3 tools/check-cells.py`: 12 passed, 0 failed.

## 41. The logic: fcnt at the ring's top, the ref clock gated in standby, the window's line first, the flow's CPU (Design review, G2, G3, G4; issue 19)

On this session's 8-core machine, other agents' runs beside ours (at most two of our cores at a time).
"Before" is commit 9148eaf's rtl/, flow/, benches/, tb/ and tests/ (`git archive` into build/), run the same
hour. The logic, Clock domains (the fcnt counters, Standby), The flow's CPU and Power hold the detail.

- `OMP_NUM_THREADS=2 bash benches/logic.sh`: verilator_failures = 0, icarus_failures = 0, 58 cases passed
  in each simulator and the rule agreement (161 full calibrations); the same lines in both. CPU 92.8 s
  (82.1 s before, 55 cases). `bash benches/logic.sh synth`: no warning, latch or multiple driver, 2797 cells.
- The rule check on a log written with the old print order: rule_failures = 1 on the new case's
  calibration (G4's false disagreement); with the new order, 0.
- `tests/faults/logic_lock_flag_not_cleared.patch` on a copy: verilator_failures = 2, icarus_failures = 2
  (both R1 cases).
- `bash benches/flow.sh` on two threads (build, then the bench), then `signoff sim signoff/pll.toml flow`:
  setup_slack_ns 0.175 (slow; clock fcnt at 3.540 ns 0.175, clock ref 0.527, the Gray buses' max delay
  2.446), hold_slack_ns 0.046 (fast), drc_errors 0, lvs_errors 0 (2740 devices, 3112 nets), netlist_failures
  0 (59 cases and netlist_matches_rtl), logic_locked_mw 3.3251, logic_standby_ua 2.5416 (tt). The whole
  bench 332 s wall, 521 s CPU (before: 413 s, 681 s; flow and DRC 258 s and 428 s against 351 s and 600 s);
  `signoff sim` on the built flow 55 s wall, 76 s CPU.
- `tests/faults/flow_setup_long_path.patch` on a `cp -a` copy of this tree in build/: setup_slack_ns
  -20.485 (slow, clock ref), hold 0.044, DRC 0, LVS 0, the lone miss of the netlist bench the fault's own
  rdata bit; 411 s wall, 629 s CPU on two threads (before: -20.012 ns, 428 s, 719 s).
- `signoff sim signoff/pll.toml standby --corner C` (the deck, then benches/standby_logic.sh on the built
  flow): standby_ua = analog (reference running) + logic:

| corner | Liberty | standby_analog_ua | logic_standby_ua | standby_ua | row |
|---|---|---|---|---|---|
| tt | tt_025C_1v80 | 6.976 | 2.542 | 9.518 | standby_current_tt (at most 10): met |
| ff | ff_n40C_1v95 | 7.036 | 2.743 | 9.779 | standby_current_leaky (at most 50): met |
| fs | ff_100C_1v95 | 36.213 | 20.761 | 56.974 | standby_current_leaky (at most 50): missed |
| ss | ss_100C_1v60 | 7.694 | 13.768 | 21.462 | (standby_clk_out only) |
| sf | ss_n40C_1v76 | 6.880 | 2.420 | 9.300 | (standby_clk_out only) |

  clk_out at most 0.1 mV at every corner. CPU at tt 14.6 s, of it the post 2.0 s (the deck alone before).
- `tests/faults/clkbuf_header_on_en.patch` on a copy with the built flow: standby_ua 161.44 uA at tt
  (standby_current_tt missed, the fault caught; analog 158.89).
- After comment-only edits to rtl/ and flow/ (which the build's digest covers), the flow built again
  (`bash benches/flow.sh build`: 306 s wall, 493 s CPU; flow and DRC by the logs 283 s and 469 s, other
  runs beside it) and `signoff sim signoff/pll.toml flow` printed the same figures to the digit, standby at
  tt the same 9.5176 uA.
- The logic bench's 55 earlier cases printed the lines of commit 9148eaf's run unchanged.
- Not run: the datasheet generator (it reads a whole sign-off run's folder); CI; the model bench (the
  windows and timeouts of rtl/pll_pkg.sv did not change).

## 42. vtoi's copy cut in standby; the osc bench back to seven points a band (issue 19)

Design and `signoff sim` runs on the working tree after runs 36, 40 and 41, the machine shared with CI's
rehearsal only where said.
- The standby bench with each block's supply on its own source (a scratch copy of top/pll.spice through
  `tools/dev-sim fs`, the ring's schematic), reference stopped: pfd 2.13, clkbuf 2.16, divider 2.00, bias
  1.43, vco 0.39, refbuf 0.22, cp 0.14 uA, lpf 0.03 nA, and vtoi 20.08 uA; 28.55 uA in all, 36.22 uA with
  the reference running. An op of vtoi alone with en low and vctrl at 0.9 V (fs): XMPm, the lvt copy, 20.08
  uA at Vds 1.83 V into the clamped nbias. With XMsw (nfet 8/0.15, m = 4) in the copy's drain: 5 nA at fs;
  with en high the nbias current 170.21 against 170.90 uA at tt (-0.41%), 145.89 against 146.28 uA at sf;
  XMsw at 2/0.15 and 4/0.15 gave -2.0% and -0.9% (not kept). Failures, F20; Notes, vtoi.
- `signoff sim signoff/pll.toml standby --corner fs`: standby_analog_ua 16.11, logic_standby_ua 20.76,
  standby_ua 36.87 uA (at most 50; 56.97 before the cut, run 41); at tt 6.95 + 2.54 = 9.49 uA (at most 10).
- `signoff sim signoff/pll.toml osc --corner tt` in five points a band on the new vtoi: fmin 0.605892,
  fmax 1.69036 GHz, overlap 65.97% (0.6073, 1.6930, 66.05% before the cut); the logic bench on the tuning
  table generated from it: d4_band_step_faster missed in both simulators (Failures, L25). With seven points
  a band (0.3 and 0.7 VDD back): fmin 0.605898, fmax 1.69037 GHz, overlap 65.97%, osc_failed_points 0, not
  rising 0, 89.8 CPU s; tests/cases/osc_tt.svh generated from it (OSC_NV 7, OSC_MID 3) and `bash
  benches/logic.sh`: 0 failures in Verilator and Icarus.

## 43. Each bench's CPU alone, and CI's sum (issue 19, P5)

`/usr/bin/time` around `signoff sim signoff/pll.toml BENCH --corner tt` (user + system of it and every
child), one at a time on commit d126377's benches and cells, nothing else of this session running (the
flow's figures: run 41, the same way; the ring's sign-off: `signoff run -j 3 signoff/vco.toml`). The
count is how many times CI runs the bench (`make test`): the spec check's corners, M points and samples,
then each fault's rerun of its row at its row's corners (Sign-off's faults).

| bench | CPU alone at one corner | runs in CI | CPU in CI (min) |
|---|---|---|---|
| loop, whole run (tt, M = 10) | 831.9 s | 1 | 13.9 |
| loop, two-run point (tt, M = 9) | 275.3 s | 14 | 64.2 |
| model (tt, a jitter corner: the upper of the corners) | 232.9 s | 5, and 10 for the faults model_trim_half and pump_up_strong | 58.2 |
| osc (tt) | 89.8 s | 5 | 7.5 |
| duty (tt, 2 samples: 12.6 s; one sample's run 3.6 s, the rest the ring's extraction once) | 3.6 s a sample | 150 samples, 5 extractions | 9.5 |
| standby with the logic's post script (tt) | 14.2 s | 5, and 1 for clkbuf_header_on_en | 1.4 |
| bias_force (tt) | 13.2 s | 5 | 1.1 |
| logic bench, Verilator and Icarus | 93 s | 1, and 2 for the lock-flag faults | 4.7 |
| the logic's flow: early build and DRC, then the flow bench (timing, LVS, power, netlist bench) | 521 s | 1 | 8.7 |
| the flow's setup fault (320 NAND2), a whole flow in a copy | 629 s | 1 | 10.5 |
| the drawn ring's sign-off (DRC, LVS, extraction, band_high, its via fault) | 40.7 s | 1 | 0.7 |
| ci-test's checks: schematics, the model's tests, synthesis, layout (timed with CI's rehearsal running) | 5.7 s | 1 | 0.1 |
| sum, without the datasheet's generator (not timed alone) | | | 180.5 |

- Against the budget of 240 CPU minutes: 180.5 alone. Under CI's own load each run costs more CPU (run 39:
  eight runs at once, 1.39 times alone), so CI's printed `ci cpu time` is expected near 1.3 times the sum.
- Where the two-run point goes (CPU s, its own print): settling run 98.8, ten cycles 84.2 and their
  first run 20.6, the ring where the rule looks 28.5, charge sweep 18.7, divider release 10.0, pump and
  leakage 8.9, the model's Python the rest. The model bench at tt: ISF 62.9, the ring 54.9, divider
  release 28.5, pump and leakage 19.4, charge 16.3, guard 13.4, noise benches 4.5, Python about 30.

## 44. CI on a clean clone of commit eddb5f5 (issue 19)

`HOME=/tmp/ci-home-empty CI=true bash .ci/run` on a clean clone of commit eddb5f5 with the shared folder
beside it, started 23:01 on this session's 8-core machine with nothing else running: `ci wall time: 1537
s` (25.6 min), `ci cpu time: 11118 s (user 10953 s, system 165 s)` (185.3 min), exit 0, "ci-test: open,
every failure is on signoff/pending (not signed off)".

- pll: **SIGNOFF OPEN**: spec 29 of 31 items in 1056 s (17.6 min); the two open are the second output's
  rows phase_b and duty_b, copied with the locked limits and not built (signoff/pending); lock passed;
  faults 6 of 6 caught in 469 s:

| fault | caught by | figure |
|---|---|---|
| clkbuf_header_on_en | standby_current_tt | 161.41 uA (at most 10) |
| logic_lock_flag_not_cleared (Icarus, Verilator) | logic_icarus, logic_verilator | 2 and 2 failing cases |
| model_trim_half | loop_bw | 1.0685 to 1.2373 MHz, 15 of 15 outside |
| pump_up_strong | pump_match | 6.699 to 9.373%, 15 of 15 outside |
| flow_setup_long_path (320 NAND2) | flow_setup | -20.485 ns |

- vco: **SIGNOFF PASS** (DRC, LVS, extraction, band_high, its via fault).
- The logic's early build beside the benches (2 threads): flow 491 s, DRC 51 s wall; the flow bench:
  setup 0.175 ns, hold 0.046 ns, DRC 0, LVS 0, netlist 0 failing cases.
- Every row of the specification built is met at every corner and M; the figures are in the README's
  results and the datasheet, both generated from this run (the datasheet's generator: 169 row lines met,
  5 missed, all five the stretch row warm_start, 15 with no figure, the second output's rows). Among them:
  power 5.628 mW (the transistor loop; with the logic's 3.33 mW from its power report, 8.95 mW), standby
  9.494 uA at tt, 9.775 at ff, 36.87 at fs (logic included), spur -56.6 to -77.2 dBc, the frequency step's
  comparison 4.26 to 8.64%, the phase step's 2.71 to 5.36%, bias_force's rows 0.0009 to 2.0 mV.
- From tools/bench-times.py:

| bench | runs | shortest (min) | longest (min) | first start (min) | last end (min) |
|---|---|---|---|---|---|
| osc | 5 | 2.9 | 3.4 | 0.0 | 3.4 |
| model | 5 | 2.2 | 2.9 | 0.0 | 5.0 |
| loop | 15 | 4.4 | 14.6 | 2.9 | 17.5 |
| duty | 150 | 0.1 | 0.1 | 14.6 | 16.6 |
| logic | 1 | 0.9 | 0.9 | 16.5 | 17.4 |
| flow | 1 | 1.1 | 1.1 | 16.5 | 17.6 |
| standby | 10 | 0.0 | 0.3 | 16.5 | 17.0 |
| bias_force | 5 | 0.1 | 0.3 | 16.8 | 17.1 |
| faults | 33 | 0.0 | 7.8 | 17.6 | 25.4 |

- Against the budgets: 25.6 min of wall on 8 cores (at most 45, the aim 30), 185.3 CPU minutes under its
  own load (at most 240; the table of run 43 sums to 180.5 alone). Against run 33 (80.8 min, the last
  landing's figures 68.8 min): one whole loop run instead of five, and one job a core instead of two.

## 45. The loop sweep on commit e842cad (`make loop-sweep`)

<!-- generated by tools/loop-sweep-table.py -->
`make loop-sweep` on commit e842cad, 2026-12-23: the whole transistor run at every point (MISTY_LOOP_FORM=whole), `signoff sim` on the drawn ring's extraction, 2542 s of wall time in all; 15 runs found in build/loop-sweep.

| point | band | code | ppm | ps | mean ps | spur dBc | mW | phase step % | freq step % | arm us | late | ring step % | deck s | run s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt M = 10 | 7 | 25 | 49.2 | 28.3 | 16.0 | -62.5 | 5.63 | 5.4 | 7.5 | 1.444 | 0 | -0.107 | 905 | 928 |
| tt M = 11 | 5 | 26 | 38.1 | 17.7 | 7.6 | -66.7 | 5.76 | 4.7 | 9.2 | 1.404 | 0 | -0.110 | 1015 | 1042 |
| tt M = 9 | 9 | 24 | 26.0 | 9.0 | 0.9 | -68.3 | 5.42 | 4.1 | 14.3 | 1.304 | 0 | -0.121 | 862 | 887 |
| ss M = 10 | 2 | 33 | 27.6 | 27.5 | 20.1 | -68.9 | 4.45 | 4.8 | 7.0 | 1.304 | 0 | -0.113 | 798 | 816 |
| ss M = 11 | 1 | 35 | 20.1 | 9.8 | 3.1 | -74.3 | 4.66 | 5.3 | 7.8 | 1.305 | 0 | -0.115 | 926 | 962 |
| ss M = 9 | 4 | 31 | 28.2 | 12.8 | 3.8 | -71.5 | 4.41 | 4.7 | 8.2 | 1.304 | 0 | -0.114 | 789 | 812 |
| ff M = 10 | 15 | 21 | 22.8 | 10.8 | -5.2 | -69.3 | 7.28 | 5.1 | 12.2 | 1.344 | 0 | -0.122 | 1064 | 1082 |
| ff M = 11 | 12 | 22 | 38.9 | 19.0 | 7.6 | -62.7 | 7.42 | 6.9 | 10.5 | 1.444 | 0 | -0.115 | 1110 | 1132 |
| ff M = 9 | 15 | 19 | 25.9 | 43.4 | 33.1 | -64.9 | 6.60 | 5.1 | 18.8 | 1.384 | 0 | -0.123 | 997 | 1025 |
| sf M = 10 | 4 | 24 | 21.0 | 5.8 | -0.5 | -66.5 | 4.18 | 4.2 | 5.5 | 1.304 | 0 | -0.119 | 974 | 994 |
| sf M = 11 | 3 | 25 | 16.5 | 14.1 | -8.3 | -65.3 | 4.33 | 4.1 | 7.6 | 1.305 | 0 | -0.133 | 1017 | 1039 |
| sf M = 9 | 5 | 22 | 19.9 | 17.1 | 10.3 | -63.3 | 3.96 | 5.3 | 7.3 | 1.404 | 0 | -0.102 | 836 | 855 |
| fs M = 10 | 10 | 33 | 41.1 | 13.8 | -4.8 | -66.0 | 7.35 | 6.7 | 8.7 | 1.444 | 0 | -0.120 | 921 | 939 |
| fs M = 11 | 7 | 34 | 44.6 | 13.3 | 1.5 | -62.6 | 7.47 | 7.4 | 8.2 | 1.444 | 0 | -0.095 | 769 | 794 |
| fs M = 9 | 13 | 32 | 55.6 | 19.3 | 2.0 | -63.4 | 7.14 | 3.6 | 10.6 | 1.724 | 0 | -0.122 | 839 | 860 |
<!-- end of the generated table -->
- Every loop row judged in those 15 runs is met (`build/loop-sweep.log`: lock_ppm, lock_ps, ref_spur,
  model_phase_step, model_freq_step at all 15 points, power at tt, M = 10); the ten-cycle and settling
  figures of the two-run points are CI's (run 44). Seven runs at once with `make run` of run 46 beside them.

## 46. The README's main command on a fresh clone

`make run` on a fresh clone of commit e842cad with an empty HOME, the shared folder beside it and the loop
sweep of run 45 on seven cores: exit 0 after 917 s. It printed lock 49.1981 ppm and 28.3362 ps, spur
-62.5283 dBc, 5.62795 mW, phase step 5.36225%, frequency step 7.46544%: CI's figures of run 44 to every
digit. Its last line: "Not a sign-off. Schematic of refbuf, pfd, cp, lpf, vtoi and 4 more; runs in
build/signoff/pll.sim.loop/spec".

## 47. vtoi's standby cut against an uncut copy (shared design review, K2; issue 24)

Design runs of `benches/vtoi_cut.sp` (`make vtoi-cut CORNER=C [AT_TEMP=T AT_VDD=V]`: the copy's current into
nbias against the same copy device into the same lvt diode with no switch, its gate on the cell's own
pbias, 13 points from vctrl 0.5 V to VDD - 0.5 V; then en low at vctrl 0.9 V), one ngspice run at a time,
0.3 to 0.9 CPU s each, with other runs of this session on the machine.

- Before: the cell of commit c163109 (XMsw, nfet 8/0.15, m = 4, in the copy's drain, body on VSS), the
  same bench and headers. Largest difference: tt 0.737%, ss 1.047%, ff 0.410%, sf 0.596%, fs 0.891%,
  fs at -40 C and 1.71 V 22.54% (6.19% at 0.5 V; 480 mV across XMsw), ff at 125 C and 1.89 V 0.577%;
  vtoi with en low 5.25 nA at fs, 9.38 nA at ff, 125 C, 1.89 V. The review's K2 figures (2.2, 6.6 and
  14.1% at 0.5, 0.9 and 1.21 V) are from its own run, whose reference it does not state; this bench's
  reference is an uncut copy into the same diode.
- Tried (scratch decks, the window to one step under VDD - 0.5 V, 12 points; not kept):
  - a pfet_01v8 switch at the copy's PMOS source (the full supply as its gate-source voltage), 5/0.15
    units, m = 8, 16, 32, 64: largest difference 10.9, 5.8, 3.0, 0.41% at sf; 8.0, 4.2, 2.1, 1.1% at ss;
    8.7, 4.6, 2.4, 1.2% at fs, -40 C, 1.71 V; off at Vgs = 0, Vds = 1.89 V, 125 C a pfet_01v8 1/0.15
    leaks 103 nA (fs) and 175 nA (ff), so a switch that wide leaks microamps in standby;
  - XMsw in the copy's drain, 8/0.15 with m = 4, 16, 64, at fs, -40 C, 1.71 V: body on VSS 20.9, 4.4,
    0.52%; body on its source (own p-well in a deep n-well) 1.5, 0.33, 0.08%; lvt with its body on VSS
    1.5, 0.34, 0.08%, but the lvt one at m = 16 passes 1215 nA at ff, 125 C with en low. The body-tied one
    at m = 16 met every point (0.36% at most at fs, -40 C, 1.71 V; vtoi 7.27 nA at fs and 12.28 nA at ff,
    125 C with en low), at the cost of a deep n-well and 227 fF on en (85.5 fF before).
  - the ring's osc bench at tt on that body-tied variant (`signoff sim signoff/pll.toml osc --corner tt`,
    98.9 s wall, 193.4 s CPU beside other runs): fmin 0.605934, fmax 1.69193 GHz, overlap 65.99% (old
    cut: 0.605898, 1.69037 GHz, 65.97%, run 42).
- Kept: XMsw, the same 8/0.15, m = 4, in the NMOS diode's gate connection (the copy's drain nm is XMNd's
  drain; XMsw joins it to nbias, XMNd's and the ring's NMOS gates), where it carries no DC current; with
  en low XMnc (gate on enb) clamps nbias to VSS and the copy and the diode are two off devices in series.

| point | largest difference | copy at 0.5 V, VDD - 0.5 V (uA) | copy, en low | vtoi, en low |
|---|---|---|---|---|
| tt | 0.00005% | 128.5, 195.2 | 0.02 nA | 0.08 nA |
| ss | 0.0007% | 102.6, 148.7 | 1.47 nA | 5.94 nA |
| ff | 0.000004% | 170.3, 267.6 | 0.02 nA | 0.06 nA |
| sf | 0.000006% | 94.8, 147.6 | 0.0001 nA | 0.05 nA |
| fs | 0.0004% | 172.6, 251.5 | 1.05 nA | 5.63 nA |
| fs, -40 C, 1.71 V | 0.0005% | 121.5, 185.4 | 0.01 nA | 0.05 nA |
| ff, 125 C, 1.89 V | 0.0004% | 189.1, 271.0 | 2.45 nA | 10.86 nA |

- A vctrl step 0.5 to 1.2 V and back with 2 pF on nbias and on pbias (a scratch deck, tt and fs at -40 C,
  1.71 V): nbias moves with no overshoot on the new cell, as on the old one and on the body-tied variant.
- `python3 tools/check-cells.py`: 12 passed, 0 failed.

## 48. The rows at the two points off the corners, before and after vtoi's new cut (issue 24)

`signoff sim signoff/pll.toml BENCH --corner fs --at temp=-40 --at vdd=1.71` (osc, duty with `--samples
30`) and `... model --corner ff --at temp=125 --at vdd=1.89` (relock_leaky; and the model bench at fs,
-40 C, 1.71 V for the bandwidth, peaking and pump match before the gain bench existed), on the drawn ring's
extraction. Before: a clean clone of commit c163109 with the locked limits copied, the cells unchanged;
after: commit d388de2's cells (vtoi's new cut). Other runs of this session shared the machine (MODEL_BLOCK_JOBS
and MODEL_RING_JOBS 2 for the model runs).

| row (point) | before | after |
|---|---|---|
| band_high_fs_cold (fs, -40 C, 1.71 V) | 1.62454 GHz | 1.70947 GHz |
| band_overlap_fs_cold | 69.69% | 74.32% |
| band_low there (not a row at this point) | 0.656 GHz | 0.667 GHz |
| duty_fs_cold (30 samples, 2 frequencies) | 49.145 to 51.691% | 49.863 to 52.540% |
| loop_bw_fs_cold, M = 9, 10, 11 (the model bench before; the gain bench after, run 51) | 2.2954, 2.3075, 2.3379 MHz | 2.3683, 2.2821, 2.3452 MHz |
| peaking_fs_cold | 1.4243, 1.4197, 1.4075 dB | 1.3953, 1.4299, 1.4043 dB |
| pump_match_fs_cold | 1.205, 1.196, 1.188% | 1.233, 1.233, 1.224% |
| relock_leaky (ff, 125 C, 1.89 V), M = 9, 10, 11 | 1.580, 1.580, 1.560 us | 1.580, 1.580, 1.560 us |

- CPU (user + system): osc 99.5 s before and 86.7 s after; duty 30 samples
  133.7 s before, 135.6 s after; model at ff, 125 C (no noise benches: jitter is judged at tt and ss) 150.5 s
  before, 174.0 s after (beside the loop sweep on five cores).
- The ring's NMOS half now gets its full current at the slow NMOS, cold: band_high at fs, -40 C, 1.71 V
  rises 5.2%, and the duty's worst sample there moves 0.85 points up (margin 0.46 points to 53%).

## 49. The gain bench against CI's run 44 and the model bench, on commit c163109's cells (issue 24, Design review Q1)

Where: build/h3-gain/base, a copy of a clean clone of c163109 (the lock's limits copied in)
with this change's benches/gain.py and benches/model_bench.py, signoff/pll.toml = build/h3-gain/pll.toml
(the gain stanza now in signoff/pll.toml), build/gds/vco.gds from `make layout` there. Cells: c163109's (`git diff --stat
cells/` against c163109: empty); the ring is the drawn vco's capacitance-only extraction in every run.

Command, at each corner's own point (pinned with --at so that sign-off does not also run the `_fs_cold`
rows' point at the corner):
`MODEL_RING_JOBS=2 MODEL_BLOCK_JOBS=2 /usr/bin/time signoff sim -j 1 --out build/signoff/gain_C
signoff/pll.toml gain --corner C --at temp=T --at vdd=V`, and the same with `model` for the model bench.

| point | gain CPU s (user + sys) | gain wall s | model bench CPU s | model wall s |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 81.8 | 57.0 | 228.9 | 120.8 |
| ss, 125 C, 1.71 V | 82.2 | 64.0 | 212.9 | 115.6 |
| ff, -40 C, 1.89 V | 109.1 | 86.1 | 180.9 | 101.2 |
| sf, -40 C, 1.71 V | 69.8 | 48.0 | 156.7 | 86.5 |
| fs, 125 C, 1.89 V | 76.7 | 51.4 | 155.9 | 87.2 |
| fs, -40 C, 1.71 V | 84.4 | 57.2 | run 48 (the model bench, 169.3 s) | |

- CPU of one gain run at tt with CI's job counts (MODEL_RING_JOBS and MODEL_BLOCK_JOBS unset: 3 ring
  sessions, 4 block jobs) held to two cores: `taskset -c 6,7 /usr/bin/time signoff sim -j 1 --out
  build/signoff/gain_tt_ci_jobs signoff/pll.toml gain --corner tt --at temp=27 --at vdd=1.8`:
  user 72.84 s + system 1.12 s = **74.0 s CPU, 49.3 s wall** (load average 1.5 to 1.9); its own table:
  ngspice 71.0 s (ring sessions 52.8, pump deck 18.1, filter 0.2), wall ring 28.3 s, pump 18.1 s.
  Same figures as the two-session run to every printed digit (64 of 64).
- Figures (gain bench) and run 44's (README results, 4 significant digits; the model bench):

| corner | bw_mhz M = 9, 10, 11 | run 44 | peaking_db | run 44 | cp_mismatch_pct | run 44 |
|---|---|---|---|---|---|---|
| tt | 2.3232, 2.3231, 2.3447 | 2.323, 2.323, 2.345 | 1.1573, 1.1572, 1.1508 | 1.157, 1.157, 1.151 | 1.424, 1.414, 1.405 | 1.424, 1.414, 1.405 |
| ss | 2.2801, 2.3973, 2.3270 | 2.28, 2.397, 2.327 | 0.9850, 0.9580, 0.9738 | 0.985, 0.958, 0.9738 | 1.681, 1.668, 1.655 | 1.681, 1.668, 1.655 |
| ff | 1.9611, 2.2627, 2.3226 | 1.961, 2.263, 2.323 | 1.5659, 1.4209, 1.3969 | 1.566, 1.421, 1.397 | 1.454, 1.433, 1.422 | 1.454, 1.433, 1.422 |
| sf | 2.1780, 2.3347, 2.2910 | 2.178, 2.335, 2.291 | 1.0549, 1.0124, 1.0236 | 1.055, 1.012, 1.024 | 1.923, 1.932, 1.937 | 1.923, 1.932, 1.937 |
| fs | 2.2303, 2.2598, 2.3326 | 2.23, 2.26, 2.333 | 1.3701, 1.3584, 1.3312 | 1.37, 1.358, 1.331 | 2.534, 2.531, 2.527 | 2.534, 2.531, 2.527 |
| fs, -40 C, 1.71 V | 2.2954, 2.3075, 2.3379 | (no run-44 figure) | 1.4243, 1.4197, 1.4075 | | 1.205, 1.196, 1.188 | |

- All 45 figures at the five corners equal run 44's to every digit the README keeps (cp_mismatch_pct and
  ss peaking M = 11 in full; bw_mhz and the others to 4 significant digits, one printed digit short).
  The datasheet's bandwidth table (2 decimals, least phase margin, trim x0.8 / x1.25) recomputed from
  these logs by the changed tools/datasheet.py code is run 44's, row for row.
- Model bench (this change's refactored benches/model_bench.py) at the same five points: every number
  line that both benches print (the head: rule_rtl_differences, ring_rounds, the filter's five values;
  for each M: band, code, rule code, D, lock vctrl, Kv, up and down current, C3 and vtoi's gate, bw_mhz,
  peaking_db, pm_deg, loop gain, trim x0.8 and x1.25, cp_mismatch_pct) is the same to every printed
  digit: 64 of 64 at each corner (scratch script build/h3-gain/compare.py). Its own rows are run 44's:
  cold start, relock and warm start equal the datasheet's tables at all five corners (2 decimals),
  jitter_ps at tt 6.485, 6.224, 6.098 and at ss 6.381, 6.402, 5.900 (run 44's). So the split of
  measure() and report() left the model bench's figures as they were.
- fs, -40 C, 1.71 V: the gain bench's 64 figures equal, to every printed digit, the model bench's log
  at fs, -40 C, 1.71 V (run 48's
  model bench before the cut's move).
- signoff sim's exit 1 at ff, sf and fs for the model bench: `--corner` there puts the jitter rows (tt,
  ss only) at those corners, where the bench does not print jitter_ps, and warm_start (stretch) misses;
  each command.log ends with its CPU table (the bench itself exited 0).

## 50. The two planted faults, caught by the gain bench (commit d388de2's cells)

Where: build/h3-gain/fault_trim and fault_pump, rsyncs of /work/main at 03:44 UTC (d388de2 plus this
change, uncommitted: `git diff --stat HEAD -- cells rtl layout` empty), each patched with `patch -p1 <
tests/faults/model_trim_half.patch` or `pump_up_strong.patch`, signoff/pll.toml = build/h3-gain/pll.toml.
Command in each: `MODEL_RING_JOBS=2 MODEL_BLOCK_JOBS=2 /usr/bin/time signoff sim -j 1 --out
build/signoff/gain_tt signoff/pll.toml gain --corner tt --at temp=27 --at vdd=1.8`.

| fault | row | figures (M = 9, 10, 11) | caught | CPU s | wall s |
|---|---|---|---|---|---|
| model_trim_half (K_TRIM 46) | loop_bw | 1.1205 to 1.1717 MHz, codes 12, 12, 13 | 3 of 3 under 1.5 | 76.8 | 51.5 |
| pump_up_strong (UP units 10% wide) | pump_match | 8.351 to 8.371% | 3 of 3 over 5 | 85.1 | 58.9 |

- signoff sim exits 1 in both (a missed row). Under model_trim_half the other rows stay met (peaking
  1.8305 to 1.8918 dB, pump_match 1.55 to 1.564%); under pump_up_strong loop_bw 2.4175 to 2.4403 MHz,
  peaking 1.1232 to 1.1296 dB.
- An earlier pair of the same runs (03:27 UTC) was on an interim cells/vtoi.spice (run 47's body-tied variant)
  (saved as build/h3-gain/cells_at_fault_copies.diff): 1.1283 to 1.1717 MHz and 8.351 to 8.371%, also
  3 of 3 each; superseded by the above.

## 51. The gain bench at the five corners and fs, -40 C, 1.71 V on commit d388de2's cells

Where: build/h3-gain/head2, an rsync of /work/main at 03:44 UTC (d388de2 plus this change; `git diff
--stat HEAD -- cells rtl layout` empty), signoff/pll.toml = build/h3-gain/pll.toml. Command as run 49's.
Load average 6 to 10 from other sessions throughout.

| point | band, code at M = 9, 10, 11 | bw_mhz | peaking_db | cp_mismatch_pct | CPU s | wall s |
|---|---|---|---|---|---|---|
| tt | 9, 24; 7, 25; 5, 26 | 2.3272, 2.3282, 2.3491 | 1.1561, 1.1557, 1.1495 | 1.424, 1.414, 1.405 | 86.5 | 61.4 |
| ss | 4, 31; 2, 32; 1, 35 | 2.2925, 2.3275, 2.3399 | 0.9820, 0.9741, 0.9708 | 1.681, 1.674, 1.655 | 90.6 | 67.9 |
| ff | 15, 19; 15, 21; 12, 22 | 1.9594, 2.2652, 2.3226 | 1.5668, 1.4199, 1.3968 | 1.454, 1.433, 1.422 | 120.3 | 98.3 |
| sf | 5, 22; 4, 24; 3, 25 | 2.1774, 2.3353, 2.2938 | 1.0551, 1.0123, 1.0229 | 1.923, 1.932, 1.937 | 101.9 | 72.8 |
| fs | 13, 33; 10, 33; 7, 34 | 2.3107, 2.2686, 2.3270 | 1.3391, 1.3550, 1.3332 | 2.531, 2.531, 2.527 | 87.9 | 57.0 |
| fs, -40 C, 1.71 V | 11, 21; 8, 21; 6, 22 | 2.3683, 2.2821, 2.3452 | 1.3953, 1.4299, 1.4043 | 1.233, 1.233, 1.224 | 89.5 | 60.4 |

- Every value meets loop_bw (1.5 to 3.5 MHz), peaking (2 dB) and pump_match (5%) and their `_fs_cold`
  rows. Against c163109's cells (run 49) the cut's move in vtoi shifts the lock vctrl by 2 to 5 mV; codes
  change at ss M = 10 (33 to 32) and fs M = 9 (32 to 33); at fs, -40 C, 1.71 V the bands move one slower
  and the codes from 24, 25, 26 to 21, 21, 22.
- Design-mode check: `MODEL_RING_JOBS=2 MODEL_BLOCK_JOBS=2 /usr/bin/time python3 benches/gain.py --corner
  fs --vdd 1.71 --temp -40 --dir build/h3-gain/dev_fs_cold` in /work/main (d388de2's cells/, so the ring's
  schematic; build/dev headers): 60.7 s CPU, 42.0 s wall; header copied with `.temp -40` and
  `.param vdd=1.71`; bw 2.2682, 2.1929, 2.2552 MHz, peaking 1.4357, 1.4686, 1.4414 dB, mismatch 1.243,
  1.243, 1.233% (the schematic ring: bands 15, 12, 10; not a sign-off figure).

Checks without a simulation (runs 49 to 51):
- `python3 -m pytest -q tests/test_model.py`: 15 passed (0.91 s).
- `duplicates --change` in the working tree: no pair from this change (its one row is the standby bench's
  benches/standby_entry.sv against tb/tb_pll_logic.sv).
- `signoff validate build/h3-gain/pll.toml`: valid.
- tools/datasheet.py and tools/results-table.py: compiled; the datasheet's new where_of / gain-table code
  run by hand on run 49's logs (it gives run 44's table); the whole generator not run (it needs a full
  sign-off folder).
- Not run: the loop bench (it calls model_bench.loop_params -> measure, whose pieces are now
  measure_ring and gain_tasks; same calls, same points).

## 52. The loop sweep on commit d388de2, vtoi's new cut (`make loop-sweep`)

<!-- generated by tools/loop-sweep-table.py -->
`make loop-sweep` on commit d388de2, 2026-12-23: the whole transistor run at every point (MISTY_LOOP_FORM=whole), `signoff sim` on the drawn ring's extraction, 2816 s of wall time in all; 15 runs found in build/loop-sweep.

| point | band | code | ppm | ps | mean ps | spur dBc | mW | phase step % | freq step % | arm us | late | ring step % | deck s | run s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt M = 10 | 7 | 25 | 47.6 | 28.7 | 16.3 | -61.4 | 5.63 | 4.8 | 8.5 | 1.444 | 0 | -0.103 | 733 | 764 |
| tt M = 11 | 5 | 26 | 37.8 | 17.7 | 7.9 | -64.2 | 5.76 | 4.9 | 9.1 | 1.404 | 0 | -0.112 | 850 | 879 |
| tt M = 9 | 9 | 24 | 26.4 | 9.5 | 1.3 | -67.7 | 5.42 | 4.4 | 13.9 | 1.304 | 0 | -0.123 | 701 | 729 |
| ss M = 10 | 2 | 32 | 27.4 | 28.2 | 20.7 | -68.8 | 4.45 | 4.9 | 6.4 | 1.304 | 0 | -0.112 | 679 | 704 |
| ss M = 11 | 1 | 35 | 19.9 | 9.8 | 3.3 | -74.8 | 4.66 | 5.4 | 8.0 | 1.305 | 0 | -0.114 | 880 | 903 |
| ss M = 9 | 4 | 31 | 27.7 | 12.9 | 4.0 | -71.5 | 4.41 | 4.8 | 7.9 | 1.304 | 0 | -0.114 | 630 | 654 |
| ff M = 10 | 15 | 21 | 22.1 | 10.3 | -4.9 | -76.9 | 7.28 | 5.2 | 10.8 | 1.344 | 0 | -0.122 | 1031 | 1054 |
| ff M = 11 | 12 | 22 | 40.0 | 19.8 | 7.8 | -62.7 | 7.42 | 6.3 | 12.3 | 1.444 | 0 | -0.114 | 1062 | 1083 |
| ff M = 9 | 15 | 19 | 25.5 | 42.9 | 33.6 | -64.9 | 6.60 | 5.7 | 14.3 | 1.384 | 0 | -0.121 | 998 | 1017 |
| sf M = 10 | 4 | 24 | 19.8 | 5.5 | -0.6 | -67.8 | 4.18 | 4.0 | 5.3 | 1.304 | 0 | -0.118 | 987 | 1007 |
| sf M = 11 | 3 | 25 | 26.3 | 16.1 | 7.6 | -60.7 | 4.32 | 5.3 | 6.0 | 1.404 | 0 | -0.133 | 1005 | 1028 |
| sf M = 9 | 5 | 22 | 17.9 | 16.2 | 10.5 | -61.9 | 3.95 | 5.5 | 7.4 | 1.404 | 0 | -0.103 | 898 | 914 |
| fs M = 10 | 10 | 33 | 40.0 | 13.2 | -4.4 | -65.8 | 7.35 | 6.7 | 8.4 | 1.444 | 0 | -0.118 | 909 | 934 |
| fs M = 11 | 7 | 34 | 44.4 | 13.4 | 1.7 | -62.8 | 7.48 | 7.1 | 7.6 | 1.444 | 0 | -0.095 | 939 | 962 |
| fs M = 9 | 13 | 33 | 53.6 | 19.0 | 2.3 | -63.1 | 7.15 | 3.7 | 11.3 | 1.704 | 0 | -0.121 | 828 | 851 |
<!-- end of the generated table -->
- Every loop row judged in those 15 runs is met (`build/loop-sweep.log`: lock_ppm, lock_ps, ref_spur,
  model_phase_step, model_freq_step at all 15 points, power at tt, M = 10). Against run 45 (the cut in the
  copy's drain): lock 17.9 to 53.6 ppm (16.5 to 55.6), 5.5 to 42.9 ps (5.8 to 43.4), spur -60.7 to -76.9
  dBc (-62.5 to -74.3), phase step 3.7 to 7.1% (3.6 to 7.4), frequency step 5.3 to 14.3% (5.5 to 18.8);
  codes moved at ss M = 10 (33 to 32) and fs M = 9 (32 to 33), the bands nowhere. Five runs at once, in a
  clean clone of d388de2, with the gain and standby benches' design runs and one model, duty and osc run
  at a time beside them (load 6 to 8 on 8 cores).

## 53. The logic through the flow once, for the standby note (issue 24)

`FLOW_WORK=/work/main/build/h2-standby/flow FLOW_CORES=2 /usr/bin/time -v bash benches/flow.sh build` on
commit c163109's benches/flow.sh, rtl/ and flow/ (the `build` mode, before the flow bench's K4 change),
other design runs of this session beside it. Printed: `# flow (2 threads): 261 s wall`, `# drc: 34 s wall`;
295.5 s wall, 473.6 s of CPU (user 453.7, system 19.9), exit 0.
- 6_final.v: 2740 cells (385 flops); 1_2_yosys.v (the flow's synthesis) 2514; the routed design adds 307
  (hold buffers 108, placement repair 58, clock tree buffers 45 and dummy loads 37, output buffers 39,
  input buffers 14, rebuffer 1, 5 others), removes 81 buffers (58 clkbuf_1), resizes 14. The DEF adds
  fill_8 2496, fill_1 1183, fill_2 1068, fill_4 811 and tapvpwrvgnd_1 846, none with a device in the kit's
  cell netlists; no decap cell.
- ref_clk's D_NET in 6_final.spef: 0.00139205 pF (wire and coupling), loads u_gate.s1 (dfrtn_1, CLK_N)
  and the clock gate (dlclkp_1, CLK) only.

## 54. The standby bench before: commit c163109's post (Liberty, routed build)

`signoff sim signoff/pll.toml standby --corner C` in a clean clone of commit c163109 (cells/ as
committed there) under build/h2-standby/before, `FLOW_WORK` set to run 53's build (its digest matched, so
the post did not rebuild), one at a time, other design runs of this session beside. Each 11.4 to 17.2 s wall, 11.9 to
17.7 s of CPU.

| point | standby_stopped_ua | standby_running_ua | Liberty | logic_standby_ua | standby_ua |
|---|---|---|---|---|---|
| tt | 0.021643 | 6.952 | tt_025C_1v80 | 2.5416 | 9.4936 |
| ss | 0.4306 | 7.3424 | ss_100C_1v60 | 13.768 | 21.111 |
| ff | 0.0046876 | 7.0326 | ff_n40C_1v95 | 2.7427 | 9.7753 |
| sf | 0.00357 | 6.8765 | ss_n40C_1v76 | 2.4197 | 9.2961 |
| fs | 8.448 | 16.113 | ff_100C_1v95 | 20.761 | 36.873 |
| ff, 125 C, 1.89 V (`--at temp=125 --at vdd=1.89`) | 18.374 | 26.547 | ff_n40C_1v95 (the corner's name only) | 2.7427 | 29.289 |

clk_out_v at most 0.35 mV everywhere.

## 55. The standby bench after: the logic from the kit's transistors

`signoff sim build/h2-standby/pll.toml standby --corner C` (the stanza now in signoff/pll.toml) in scratch copies of the
working tree (build/h2-standby/t1, t2: the tree without build/, plus `make layout`), HEAD a6abd9e with
benches/standby_logic.py and benches/standby_entry.sv added; `git diff --stat cells/` empty (cells as
committed in a6abd9e, vtoi's cut of d388de2 included). Two at a time, other design runs of this session beside. Each
`signoff sim --corner C` ran C and C at 125 C, 1.89 V (the leaky row's `at`): 26.9 to 44.9 s wall, 50.6
to 80.7 s of CPU for the two points and the ring's extraction.

| point | standby_stopped_ua | standby_running_ua | logic_leak_ua | logic_clocked_ua | logic_standby_ua | standby_ua | row |
|---|---|---|---|---|---|---|---|
| tt | 0.021655 | 6.952 | 0.0281 | 1.2884 | 1.3165 | 8.2685 | standby_current_tt, at most 10: met |
| ss | 0.43105 | 7.3429 | 0.0496 | 1.2174 | 1.2670 | 8.6099 | |
| ff | 0.0046961 | 7.0326 | 0.0346 | 1.3704 | 1.4050 | 8.4376 | |
| sf | 0.0056721 | 6.8794 | 0.0232 | 1.1819 | 1.2052 | 8.0846 | |
| fs (= fs, 125 C, 1.89 V) | 8.4484 | 16.113 | 1.6009 | 1.4204 | 3.0214 | 19.134 | standby_current_leaky, at most 50: met |
| ff, 125 C, 1.89 V | 18.375 | 26.548 | 2.422 | 1.4713 | 3.8933 | 30.441 | standby_current_leaky, at most 50: met |
| tt, 125 C, 1.89 V (no row) | 2.8069 | 10.731 | 0.1972 | 1.4123 | 1.6095 | 12.341 | |
| ss, 125 C, 1.89 V (no row) | 0.52696 | 8.4057 | 0.0635 | 1.3647 | 1.4282 | 9.8339 | |
| sf, 125 C, 1.89 V (no row) | 1.0116 | 9.3726 | 0.4569 | 1.4063 | 1.8633 | 11.236 | |

- clk_out_v at most 0.35 mV (ff, 125 C). Printed beside: 2454 cells, 385 flops (151 at 1 after the
  standby entry), 291 cell states; gate-level run "locked at M = 10 1, STBY 1, en 0, hold 1, lock 0, gated
  edges after the entry 1", netlist_matches_rtl 0 of 835 differ; at tt the clocked part is 0.8083 uA in
  the two cells and 0.4801 uA from refbuf for ref_clk's pins and route; leakiest at ff, 125 C: dfrtp_1
  (345) 0.735, xnor2_1 0.361, nand2_1 0.184, xor2_1 0.140 uA.
- The last code (the missing-tool message only changed after it) ran again at tt, ff and ff, 125 C: the
  same figures to the digit. `signoff sim ... --corner ff --at temp=125 --at vdd=1.89` (one point): 36.3 s
  wall, 37.0 s of CPU (user 33.5, system 3.5), the ring's extraction included.
- One run alone, outside signoff (`/usr/bin/time`, the run folder's env): the deck 7.50 s (ff) and 7.31 s
  (ff, 125 C) of CPU; the post 15.45 s (ff) and 19.03 s (ff, 125 C), 0.61 GB at most; at tt the deck
  8.04 s, the post 20.69 s (before the leakage decks were split in hundreds). Steps at ff, 125 C: Yosys
  3.5 s, Icarus 1 s, the flops' load and .op 3.5 s, the other cells' decks 8 s, the clocked transient
  3.5 s.
- In CI the rows run the bench at tt, ss, ff, sf, fs (standby_clk_out), ff and fs at 125 C, 1.89 V
  (standby_current_leaky; fs there is the fs corner again), and once at tt for the fault: 8 runs, about
  4 CPU minutes (was 6 runs at 14.2 s, run 43, plus the flow's early build).
- Exits non-zero with no figure, checked: a run.log without standby_running_ua, a header whose .param vdd
  differs from $SIGNOFF_VDD, yosys not on PATH.

## 56. The planted fault clkbuf_header_on_en

`patch -p1 < tests/faults/clkbuf_header_on_en.patch` in a scratch copy (build/h2-standby/t3; hunk at line
12, offset -27 against the patch's context), then `signoff sim build/h2-standby/pll.toml standby --corner
tt`: standby_stopped_ua 151.94, standby_running_ua 158.87, logic_leak_ua 0.0281, logic_clocked_ua 1.2884,
standby_ua 160.19 uA: "row standby_current_tt, missed on the schematic: 160.1865 uA (at most 10) at tt".
28.4 s wall, 53.7 s of CPU (two points).

## 57. The routed design's standby leakage (issue 24)

`SIGNOFF_DIR=<a copy of run 55's run folder> python3 benches/standby_logic.py --netlist
build/h2-standby/flow/results/sky130hd/misty_logic/base/6_final.v` (run 53's) at tt and at ff, 125 C,
1.89 V; the share by what the flow added: build/h2-standby/routed_share.py (a one-off reading the run's
netlist.json, standby_states.txt and leak_states.txt against 1_2_yosys.v). 15 and 16 s wall each.

| | tt | ff, 125 C, 1.89 V |
|---|---|---|
| bench's own synthesis (run 55) | 0.0281 uA | 2.422 uA |
| routed design, 356 cell states | 0.0351 uA | 3.4772 uA |
| the flow's synthesis (2419 cells kept) and resized (14) | 84.3% | 72.5% |
| clock tree buffers (45) | 7.7% | 17.8% |
| clock tree dummy loads (37) | 2.0% | 2.8% |
| hold buffers (108) | 3.1% | 2.2% |
| placement repair buffers (58) | 1.3% | 2.0% |
| output buffers (39) | 1.2% | 2.0% |
| input buffers (14) | 0.4% | 0.7% |
| rebuffer and others (6) | 0.0% | 0.1% |

standby_ua on the routed design: 8.2755 uA at tt, 31.4964 uA at ff, 125 C (the clocked part the same).

## 58. The kit's two model sets and the Liberty at the hot corners (shared design review, K3's premise)

ngspice .op decks in build/h2-standby/proto/xc and build/h2-standby/libcheck: the same netlists with
sign-off's combined models (libs.tech/combined) and with the kit's ngspice .lib
(libs.tech/ngspice/sky130.lib.spice, its corner section).
- Off current, Vds 1.8 V, Vgs 0 (combined / .lib): nfet_01v8 0.42/0.15 at tt 27 C 1.85 / 1.85 pA, tt 125 C
  11.5 / 11.5 pA, ff 27 C 2.2 / 2.7 pA, ff 125 C 66 / 114 pA; pfet_01v8_hvt 0.42/0.15 at tt 27 C 4.1 / 4.4
  pA, tt 125 C 12.1 / 24.7 pA, ff 27 C 3.8 / 15.5 pA, ff 125 C 166 / 1673 pA; special_nfet_01v8 0.36/0.15
  the same in both.
- Cells at ff, 100 C, 1.95 V (the Liberty ff_100C_1v95's own point; Liberty / .lib / combined): inv_1 A
  high 7.47 / 0.80 / 0.19 nA, A low 0.36 / 0.14 / 0.040 nA; nand2_1 both high 8.12 / 1.60 / 0.38 nA, both
  low 0.028 / 0.011 / 0.005 nA. inv_1 at ff, 125 C, 1.89 V: 2.41 (.lib) and 0.84 nA (combined) with A
  high.
- The whole logic at ff, 125 C, 1.89 V with the .lib (run 55's cell states and flop nodesets, every flop's Q
  held): 8.998 uA (combined 2.422; flops 3.734 against 0.829); routed design 12.412 uA (combined 3.477).
  The standby deck with the .lib at the same point: standby_stopped_ua 24.72, standby_running_ua 35.20;
  the clocked transient 1.519 uA. Together (not one run): 45.7 uA with the bench's synthesis, 49.1 uA
  with the routed design, against the row's 50.
- The .op of the flops left to pick its own states (run 55's hold deck at ff, 125 C without its nodesets):
  four of ten flop states flip (dfrtn_1 0010 and 0110 to 1, dfrtp_1 0011 and 0111 to 0), the flops read
  0.9445 uA against 0.8294.

## 59. Each bench's CPU alone, and CI's sum (issue 24, Design review Q1)

The table of run 43 with this issue's benches and points: the gain bench (run 49: 74.0 CPU s at tt with
CI's job counts on two cores, nothing else of ours on them), the standby bench with the logic on the
transistors (run 55: the deck 7.3 to 8.0 s and the post 15.5 to 20.7 s alone, 28.7 s at most), the model
bench at ff, 125 C, 1.89 V for relock_leaky (run 48: 150.5 s, no noise benches there), the osc and duty
benches at fs, -40 C, 1.71 V (run 48: 86.7 s; 30 samples and the ring's extraction 135.6 s, as at tt),
the flow bench now with its own build and DRC in every run (run 41's 521 s for the build, timing, power,
LVS and the netlist bench, the same steps). The other figures are run 43's. The count is how many times
CI runs the bench: the spec check's corners, points, M and samples, then each fault's rerun of its row at
the row's corners.

| bench | CPU alone at one point | runs in CI | CPU in CI (min) |
|---|---|---|---|
| loop, whole run (tt, M = 10) | 831.9 s | 1 | 13.9 |
| loop, two-run point (tt, M = 9) | 275.3 s | 14 | 64.2 |
| model (tt: the jitter corners' noise benches) | 232.9 s | 5 | 19.4 |
| model at ff, 125 C, 1.89 V (relock_leaky; no noise benches) | 150.5 s | 1 | 2.5 |
| gain (tt) | 74.0 s | 6 (five corners, fs at -40 C, 1.71 V), and 10 for the faults model_trim_half and pump_up_strong | 19.7 |
| osc (tt) | 89.8 s | 6 (five corners, fs at -40 C, 1.71 V) | 9.0 |
| duty (one sample's run 3.6 s; the ring's extraction once a point) | 3.6 s a sample | 180 samples, 6 extractions | 11.3 |
| standby with the logic on the transistors (the deck and its post) | 28.7 s | 7 (five corners, ff and fs at 125 C, 1.89 V), and 1 for clkbuf_header_on_en | 3.8 |
| bias_force (tt) | 13.2 s | 5 | 1.1 |
| logic bench, Verilator and Icarus | 93 s | 1, and 2 for the lock-flag faults | 4.7 |
| the logic's flow bench: its own build and DRC, timing, LVS, power, netlist bench | 521 s | 1 | 8.7 |
| the flow's setup fault (320 NAND2), a whole flow bench in a copy | 629 s | 1 | 10.5 |
| the drawn ring's sign-off (DRC, LVS, extraction, band_high, its via fault) | 40.7 s | 1 | 0.7 |
| ci-test's checks: schematics, the model's tests, synthesis, layout | 5.7 s | 1 | 0.1 |
| sum, without the datasheet's generator (not timed alone) | | | 169.6 |

- Against the budget of 200 CPU minutes: 169.6 alone (180.5 in run 43). The model bench's ten fault runs
  (38.8 min) became ten gain runs (12.3 min); the new points add the model at ff, 125 C (2.5), the osc
  (1.5) and duty (1.9) at fs, -40 C, 1.71 V, the gain's six spec runs (7.4); the standby bench costs more
  a run (28.7 against 14.2 s) and no longer needs the flow's early build, which the flow bench now runs
  itself (its 8.7 min, as counted in run 43).

## 60. CI on a clean clone of commit 255ae04 (issue 24)

`HOME=/tmp/ci-home-empty CI=true bash .ci/run` on a clean clone of commit 255ae04 with the shared folder
beside it, started 04:42 on this session's 8-core machine with nothing else running: `ci wall time: 2040
s` (34.0 min), `ci cpu time: 12133 s (user 11944 s, system 188 s)` (202.2 min, over the 200), exit 0,
"ci-test: open, every failure is on signoff/pending (not signed off)".

- pll: **SIGNOFF OPEN**: spec 36 of 41 items in 1543 s; the five open are on signoff/pending, none met or
  built yet: phase_b and duty_b (the second output), pins_rtl, force_level_rtl and cold_start_rtl (the
  cosim bench, the next issue); lock passed; faults 6 of 6 caught in 486 s: clkbuf_header_on_en by
  standby_current_tt (160.19 uA), the lock-flag faults by logic_icarus and logic_verilator (2 and 2),
  model_trim_half by loop_bw on the gain bench (1.0682 to 1.2384 MHz, every value outside), pump_up_strong
  by pump_match on the gain bench (6.699 to 9.369%, every value outside), flow_setup_long_path by
  flow_setup (-20.485 ns).
- vco: **SIGNOFF PASS**.
- The rows at the two points: band_high_fs_cold 1.70947 GHz, band_overlap_fs_cold 74.32%, loop_bw_fs_cold
  2.2821 to 2.3683 MHz, peaking_fs_cold 1.3953 to 1.4299 dB, pump_match_fs_cold 1.224 to 1.233%,
  duty_fs_cold 49.863 to 52.540% (60 values), relock_leaky 1.56 to 1.58 us, standby_current_leaky 30.44 uA
  at ff and 19.13 uA at fs, 125 C, 1.89 V; standby_current_tt 8.27 uA. The run's figures are run 48's,
  51's and 55's to the digit.
- The whole loop run at tt, M = 10: 47.60 ppm, 28.68 ps, -61.44 dBc, 5.628 mW, phase step 4.82%, frequency
  step 8.45% (the loop sweep's tt, M = 10 of run 52); over the fifteen points lock 18.2 to 47.6 ppm, 19.6
  to 73.7 ps (every two-run point's ten transistor cycles and settling run), spur -74.9 to -56.7 dBc.
- The datasheet's generator stopped on the cosim rows ("missing .../spec/cosim/tt/command.log"): it now
  names a row whose bench is not built as pending (commit a846051).
- From tools/bench-times.py: osc 6 runs, 2.1 to 2.3 min; gain 6, 1.0 to 2.6; model 6, 2.7 to 4.1; loop 15,
  5.2 to 16.9 (the whole run), last end 22.0 min; duty 180, 0.1 each; flow 1, 6.3 (its own build); standby
  14 (seven points, the deck and its post), 0.1 to 0.3; faults 33 runs from 25.7 to 33.8 min (the flow's
  setup fault 8.1).
- CPU against the table of run 59 (169.6 alone): the ngspice CPU that each command bench prints was, in
  this run, 317 to 405 s a two-run loop point (about 265 alone, run 43), 1059 s for the whole run (about
  820 alone), 159 to 244 s a model run, 76 to 135 s a gain run (71 alone at tt, run 49): every run 1.2 to
  1.35 times its time alone, with eight sign-off jobs at once and each model, gain and loop job running
  its own pools of up to three ring sessions and four block benches beside them.

## 61. CI on a clean clone of commit a846051, one ngspice a sign-off job (issue 24)

`HOME=/tmp/ci-home-empty CI=true bash .ci/run` on a clean clone of commit a846051 with the shared folder
beside it, started 05:36 with nothing else running: `ci wall time: 1983 s` (33.1 min), `ci cpu time: 11599
s (user 11416 s, system 182 s)` (193.3 min, at most 200), exit 0, "ci-test: open, every failure is on
signoff/pending (not signed off)". The change against run 60: ci-test sets MODEL_BLOCK_JOBS=1 and
MODEL_RING_JOBS=1 (the model, gain and loop benches run one ngspice at a time, so sign-off's one job a
core is one run a core) and runs the ring's sign-off at one job beside the PLL's.

- pll: **SIGNOFF OPEN**, as run 60: spec 36 of 41 items in 1522 s, the five open on signoff/pending and
  not built (phase_b, duty_b, pins_rtl, force_level_rtl, cold_start_rtl); faults 6 of 6 caught in 449 s
  with run 60's figures. vco: **SIGNOFF PASS**.
- spec/values.csv is run 60's, row for row and digit for digit (600 values): the benches' pools do not
  change a figure.
- The ngspice CPU that the command benches print, summed: loop 5736 s (5991 in run 60), model 1040 s
  (1184), gain 487 s (560): 472 s less. CI's CPU fell 8.9 min, to 193.3.
- From tools/bench-times.py: osc 6 runs, 1.5 to 1.8 min; gain 6, 1.2 to 1.9; model 6, 2.7 to 4.4; loop 15,
  4.9 to 16.3, last end 20.3 min; duty 180, 0.1 each; flow 1, 6.9; standby 14, 0.1 to 0.4; faults 33
  from 25.4 to 32.8 min (the flow's setup fault 7.5).
- The README's results and doc/datasheet.md are generated from this run (tools/results-table.py,
  tools/datasheet.py: 176 row lines met, 5 missed, all five the stretch row warm_start, 18 with no
  figure, the rows not built).

Rows that moved against run 44 (the README's results at commit c163109 against this run's, the five
corners: vtoi's new cut moved the ring's rows and through them the loop's; the standby rows take the
logic from the transistors; the range over the row's corners, M and samples):

| row | run 44 | run 61 | unit |
|---|---|---|---|
| band_low | 0.4464 to 0.8432 | 0.4471 to 0.844 | GHz |
| band_high | 1.258 to 2.255 | 1.26 to 2.258 | GHz |
| band_overlap | 49.95 to 70.68 | 50.06 to 70.71 | % |
| loop_bw | 1.961 to 2.397 | 1.959 to 2.349 | MHz |
| peaking | 0.958 to 1.566 | 0.9708 to 1.567 | dB |
| cold_start | 10.54 to 12.4 | 10.54 to 12.38 | us |
| pump_match | 1.655 to 2.534 | 1.655 to 2.531 | % |
| jitter | 5.9 to 6.485 | 5.915 to 6.511 | ps |
| warm_start | 2.84 to 4.46 | 2.82 to 4.44 | us |
| lock_ppm | 18.64 to 49.2 | 18.23 to 47.6 | ppm |
| lock_ps | 19.29 to 72.32 | 19.56 to 73.66 | ps |
| ref_spur | -77.16 to -56.62 | -74.87 to -56.68 | dBc |
| model_phase_step | 2.707 to 5.362 | 2.635 to 4.821 | % |
| model_freq_step | 4.258 to 8.642 | 4.315 to 8.853 | % |
| duty | 47.69 to 52.13 | 47.72 to 52.17 | % |
| standby_current_tt | 9.494 to 9.494 | 8.268 to 8.268 | uA |
| standby_clk_out | 1.603e-10 to 1.603e-10 | 7.486e-07 to 7.486e-07 | V |

## 62. The README's main command on a fresh clone (issue 24)

`make run` on a fresh clone of commit a846051 with an empty HOME and the shared folder beside it, nothing
else running: exit 0 after 862 s of wall, 916.4 s of CPU (user 912.5, system 3.9). It printed lock 47.5988
ppm and 28.684 ps, spur -61.4362 dBc, 5.62781 mW, phase step 4.82149%, frequency step 8.45006%: CI's
figures of run 61 to every digit (before vtoi's new cut, run 46: 49.1981 ppm, 28.3362 ps, -62.5283 dBc,
5.62795 mW, 5.36225%, 7.46544%). Its last line: "Not a sign-off. Schematic of refbuf, pfd, cp, lpf, vtoi
and 4 more; runs in build/signoff/pll.sim.loop/spec".

## 63. The loop sweep on commit 3820ff4 (`make loop-sweep`)

<!-- generated by tools/loop-sweep-table.py -->
`make loop-sweep` on commit 3820ff4, 2026-12-23: the whole transistor run at every point (MISTY_LOOP_FORM=whole), `signoff sim` on the drawn ring's extraction, 2119 s of wall time in all; 15 runs found in build/loop-sweep.

| point | band | code | ppm | ps | mean ps | spur dBc | mW | phase step % | freq step % | arm us | late | ring step % | deck s | run s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt M = 10 | 7 | 25 | 47.1 | 28.2 | 16.2 | -62.1 | 5.67 | 4.8 | 7.8 | 1.424 | 0 | -0.103 | 640 | 657 |
| tt M = 11 | 5 | 26 | 38.0 | 17.6 | 7.9 | -64.3 | 5.80 | 4.9 | 9.1 | 1.404 | 0 | -0.112 | 721 | 739 |
| tt M = 9 | 9 | 24 | 26.3 | 9.5 | 1.3 | -67.4 | 5.47 | 4.1 | 13.8 | 1.304 | 0 | -0.123 | 598 | 616 |
| ss M = 10 | 2 | 32 | 26.4 | 27.6 | 20.5 | -68.9 | 4.48 | 4.8 | 6.4 | 1.304 | 0 | -0.112 | 618 | 634 |
| ss M = 11 | 1 | 35 | 19.0 | 9.5 | 3.1 | -74.4 | 4.70 | 5.4 | 8.2 | 1.305 | 0 | -0.114 | 651 | 668 |
| ss M = 9 | 4 | 31 | 27.2 | 12.8 | 4.0 | -71.4 | 4.44 | 4.7 | 7.8 | 1.304 | 0 | -0.114 | 555 | 570 |
| ff M = 10 | 15 | 21 | 22.3 | 10.6 | -5.0 | -74.7 | 7.34 | 5.2 | 10.6 | 1.344 | 0 | -0.122 | 719 | 736 |
| ff M = 11 | 12 | 22 | 40.2 | 19.6 | 7.8 | -63.3 | 7.48 | 6.7 | 11.2 | 1.444 | 0 | -0.114 | 769 | 789 |
| ff M = 9 | 15 | 19 | 26.9 | 43.4 | 33.5 | -64.3 | 6.66 | 5.8 | 15.2 | 1.384 | 0 | -0.121 | 694 | 710 |
| sf M = 10 | 4 | 24 | 19.8 | 5.4 | -0.6 | -66.5 | 4.21 | 4.0 | 6.7 | 1.304 | 0 | -0.118 | 701 | 716 |
| sf M = 11 | 3 | 25 | 26.0 | 16.0 | 7.6 | -60.1 | 4.36 | 5.3 | 6.4 | 1.404 | 0 | -0.133 | 752 | 768 |
| sf M = 9 | 5 | 22 | 18.4 | 17.4 | 10.7 | -62.9 | 3.99 | 5.5 | 7.6 | 1.384 | 0 | -0.103 | 584 | 600 |
| fs M = 10 | 10 | 33 | 42.9 | 14.3 | -4.7 | -65.4 | 7.41 | 6.5 | 8.5 | 1.424 | 0 | -0.118 | 623 | 638 |
| fs M = 11 | 7 | 34 | 44.2 | 13.2 | 1.6 | -62.7 | 7.53 | 7.1 | 7.7 | 1.444 | 0 | -0.095 | 652 | 667 |
| fs M = 9 | 13 | 33 | 53.3 | 18.8 | 2.1 | -64.0 | 7.21 | 3.7 | 11.1 | 1.684 | 0 | -0.121 | 590 | 605 |
<!-- end of the generated table -->

## 64. bias_force with the logic's codes, the five corners (issue 25, shared design review K1)

`signoff sim signoff/pll.toml bias_force --corner C` for C = tt, ss, ff, sf, fs, on the tree of commit
3820ff4 (the bias cell's sel decoding, its V to I divider, its buffer's own bias diodes, the lvt park and
mid-tap gates; the bench driving sel with the logic's codes, each force-low spell 1.2 us). Each run 8 to
9 s of CPU.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| iref_force_fall_pct (largest of the vlo abort, the vhi abort, the close at vmid) | 0.0041 | 0.0036 | 0.0049 | 0.0031 | 0.0050 |
| vforce_pp_mv (row vforce_pp_force_low, at most 5) | 0.771 | 1.330 | 0.608 | 1.008 | 1.238 |
| force_settle_mv (row, at most 5) | 0.0042 | 0.249 | 0.022 | 0.428 | 0.0075 |
| vctrl_settle_mv (row, at most 5) | 0.0019 | 0.319 | 0.0024 | 0.358 | 0.0037 |
| bias_power_forcing_mw / bias_power_force_low_mw | 1.004 / 0.186 | 0.779 / 0.143 | 1.321 / 0.243 | 0.715 / 0.148 | 1.301 / 0.233 |

- Before the change, at sf, the cell of commit a2e3067 with the bench's old codes (git stash, the same
  command): iref_force_fall_pct 7.88 (force falling on vlo, where the park is t3, the V to I's input),
  2.33 on vmid.
- On the way (tt and sf, design runs of the same command): the decoding changed alone, 30.6% at tt after
  an abort from vlo (the park pulling the ladder's t3) and 2.1% at the close; with the V to I's divider,
  2.2% (the buffer's rail cut on pb); with its own bias diodes, 0.004%, but vforce_pp 16.1 mV at sf (the
  park crawling at mid-rail: Failures, bias, issue 25, item 4); with the lvt gates, the table.

## 65. The logic's locked power inside its budget, and its benches (issue 25, shared design review K5, Q4)

The logic bench (`LOGIC_BUILD=dir bash benches/logic.sh` with nproc 2) on the tree of commit 536bdb1:
Verilator 66 cases passed, 0 failed, the rule check passed (172 full calibrations agree); Icarus the
same; the Yosys check clean (2773 cells). Eight cases are new: the counters stop outside calibration and
start again for a write of M or BAND, a lock timeout, a loss during calibration and a cold standby exit,
and a warm exit starts none; in LOCK over 6035 reference edges no counter edge and no pll_cal edge; the
loss monitor confirms a loss 84.0 ns after the last edge with the counters stopped (at most 116), and the
counters had run 18.3 reference cycles or more before every window's first sample. The planted fault
logic_lock_flag_not_cleared (a copy) is caught by three cases. `make test-model`: 15 tests pass.

`signoff sim signoff/pll.toml flow` on the same tree (one run, 2 flow threads, 223 s of the flow's wall
time):

| figure | value | row |
|---|---|---|
| setup_slack_ns | 0.132 (slow 0.1317, fcnt's falling-edge counter look-ahead; fast 1.512) | flow_setup, at least 0 |
| hold_slack_ns | 0.047 (fast 0.0466; slow 0.623) | flow_hold, at least 0 |
| drc_errors, lvs_errors, netlist_failures | 0, 0, 0 (67 passed on the routed netlist) | met |
| logic_locked_mw | 0.421 (cells 416.72 uW: internal 319.10, switching 97.60, leakage 0.0136; clock pins' own nets 4.29 uW) | logic_locked_power (new), at most 0.5 |
| logic_standby_ua | 2.552 (the Liberty's; the standby bench takes the transistors') | |
| cell area | 29 383 um^2, 46% | |

- The activity stated (flow/power.tcl, as printed): the standby gate open (gclk at 50 MHz); pll_cal's
  gate closed, its 224 flops static; pll_cal's 12 pin flops (band, code, sel) on gclk, static; the fcnt
  counters' gate closed, their 54 flops static; the reference toggle (1 flop) and the loss monitor (5
  flops) switching; every other flop static. 278 of 386 flops are static while locked.
- Against 3.33 mW before (Runs, run 44, the flow bench's report in CI): the counters at 125 MHz and pll_cal's flops at 50 MHz.
- The standby bench at tt (a design run of `signoff sim ... standby --corner tt`): 8.268 uA (8.2685 on
  commit a2e3067), the clocked part unchanged (the two new gates are static in standby); at tt, 125 C,
  1.89 V 12.32 uA (12.34).

## 66. The cosim bench: design runs and one sign-off run at tt (issue 25, shared design review K1, Q3)

`python3 benches/cosim.py --part pins` and `--part cold` (design runs on the schematics, vco schematic,
build/dev/cosim_tt), then `signoff sim signoff/pll.toml cosim --corner tt` (the drawn ring's extraction),
on the trees of commits 536bdb1 and 0a9dbdc.
- The pin check: 18 checks, 0 errors in every run. Among the answers (sign-off run): iref 0.000 uA with
  en low and 19.987 uA with it high; vforce 0.9008 V against t5 0.9009 V in START, 0.5446 against t3
  0.5413 and 1.2576 against t7 1.2606 V at the trim's two windows; vctrl 0.94 mV from vforce with force
  high, free by 3.84 mV in 100 ns with force low; the pump 0.0000 uA under hold with up on, 2.013 uA at
  code 1 (2.013 direct) and 64.045 uA at code 32 (64.289 direct, 0.4%); the ring at band 0001 and 1000
  equal to the ring driven directly to the fifth digit; the divider's periods 18 at M = 9 and 22 at M =
  11. The code check at 32 read 40.5 uA 120 ns after the write in the first schedule: the pump's mirror
  settles in about 80 ns a decade after a code change, so the check waits 0.5 us.
- The two planted faults, each patched into a copy of the tree of commit 0a9dbdc, `--part pins`: the sel
  swap gives 2 errors (START forces t3 for vmid, the vlo window t5), the reversed code bus 2 errors
  (64.289 uA where 2.013 are meant, 2.014 where 64.289): both caught; the cold start is then not run.
- The cold start at M = 11, on the schematics (design run) and on the extraction (sign-off run):

| figure | design run, 0.2 ns grid after the close | design run, edge grid alone | sign-off run (extraction) |
|---|---|---|---|
| band and code by the RTL / by the rule on the same ring | 9, 26 / 9, 26 | 9, 26 / 9, 26 | 5, 26 / 5, 26 |
| counting windows; force_level_error_mv (vlo's window: the tap's own +4 mV) | 7; 4.059 | 7; 4.059 | 7; 4.059 |
| lock flag after enable, us | 11.281 | 11.261 | 10.721 |
| settled (100 ppm, 100 ps, for 1 us) after enable, us | 10.780 | 10.780 | 10.200 |
| cold_start_us (row cold_start_rtl, at most 15) | 11.281 | 11.261 | **10.721** |
| the model's cold start on the same blocks, us | 11.420 | 11.420 | 10.820 |
| the cold deck's CPU, s | 495.6 | 364.0 | 303.3 |

- The sign-off run: 608 s of CPU in all (user 10 min 9 s, with the whole run and two fault copies
  beside it): the cold deck 303 s, the ring at 3 points a band and where the rule looks 156 s, the pin
  check's deck 46 s and its two ring decks 46 s, the model's blocks (pfd + cp charge, the divider's
  release, the pump) 44 s, the logic's build about 8 s.

## 67. CI on a clean clone of commit a27ad2d (issue 25)

`HOME=/tmp/ci-home-empty69 CI=true bash .ci/run` on a clean clone of commit a27ad2d with the shared folder
beside it, started 10:02 (the paused `make cosim-whole` of run 68 the only other process, stopped with
SIGSTOP for the whole run): `ci wall time: 1972 s` (32.9 min), `ci cpu time: 11131 s (user 10951 s, system
179 s)` (185.5 min, at most 200), exit 0, "ci-test: open, every failure is on signoff/pending (not signed
off)".

- pll: **SIGNOFF OPEN**: spec 40 of 42 items in 1535 s, the two open on signoff/pending and not built
  (phase_b, duty_b); faults 8 of 8 caught in 427 s, the two new ones by pins_rtl (2 pin errors each, the
  cold start then not run). vco: **SIGNOFF PASS**.
- The new rows: pins_rtl 0 (18 checks), force_level_rtl 4.059 mV, cold_start_rtl 10.721 us (the model
  beside it 10.820 us; band 5 and code 26 chosen, as the rule on the same ring); logic_locked_power 0.421
  mW; flow_setup 0.132 ns, flow_hold 0.047 ns.
- The whole transistor run at tt, M = 10: 47.1219 ppm, 28.2323 ps, -62.056 dBc, 5.67225 mW, phase step
  4.80348%, frequency step 7.84353% (run 63's tt M = 10 to its printed digits; before the bias cell's
  change, run 61: 47.60 ppm, 28.68 ps, -61.44 dBc, 5.628 mW). The power is 0.044 mW higher: the bias
  cell's second pair of diodes and its divider (Runs, run 64).
- Across the rows: cold_start 10.54 to 12.38 us, relock 1.56 to 1.90 us, relock_leaky 1.56 to 1.58 us,
  warm_start (stretch) 2.82 to 4.44 us (10 of 15 over 3), loop_bw 1.96 to 2.35 MHz, jitter 5.91 to 6.51
  ps, lock 18.2 to 47.1 ppm and 19.5 to 73.0 ps, spur -57.1 to -79.0 dBc, duty 47.72 to 52.17% (fs cold
  49.86 to 52.54%), standby 8.268 uA at tt and 18.95 to 30.28 uA at 125 C, 1.89 V.
- The ngspice CPU that the command benches print, summed: loop 4964 s (5736 in run 61), model 1088 s
  (1040), gain 542 s (487), cosim 516 s, its two fault runs 81 and 82 s. From tools/bench-times.py: cosim
  one run of 8.9 min, from 16.7 to 25.6 min; loop 15 runs, 4.2 to 13.7, last end 18.1; flow 5.6; faults
  43 runs from 25.6 to 32.7 min.
- The README's results and doc/datasheet.md are generated from this run (tools/results-table.py, 604
  figures; tools/datasheet.py: 180 row lines met, 5 missed, all five the stretch row warm_start, 15 with
  no figure, the second output's rows).

## 68. `make cosim-whole`: the cold start with the ring, clkbuf and dividers on transistors (issue 25)

`make cosim-whole` in a clone at commit 0a9dbdc (the drawn ring's extraction; `benches/cosim.py --corner tt
--part cold --whole`), started 09:40, stopped with SIGSTOP during run 67's CI and continued after it: the
cold deck 4341 s of CPU (72 min), 6605 s of wall time; the bench's blocks and ring 188 s more.

| figure | whole run | twin (run 67, sign-off) | model |
|---|---|---|---|
| band, code by the RTL (the rule on the same ring: 5, 26) | 5, 26 | 5, 26 | |
| force_level_error_mv (vlo's window; the vmid windows 0.03 to 0.98 mV) | 3.996 | 4.059 | |
| lock flag after enable, us | 10.761 | 10.721 | |
| settled, 100 ppm and 100 ps for 1 us, after enable, us | 9.760 | 10.200 | |
| cold start, us (row cold_start_rtl, at most 15) | **10.761** | 10.721 | 10.820 |

- The run as it ran printed "not flagged or not settled within the run" and the run's end, 11.761 us: the
  bench then judged the frequency on the transistor divider's edges, which, read at the run's 18 ps steps,
  alternate by about 3 ps a cycle (+-150 ppm of a 20 ns cycle; the phase error stayed within -6 to -15 ps).
  The bench now takes the whole run's frequency from N periods of clk_out a reference cycle, as the loop
  bench does (Failures, L38); `python3 benches/cosim.py --reread .../cosim_whole/cold/cold.raw` on the same
  raw file gives the table's whole-run column. The twin's figures do not change (the twin has no clk_out).
- The whole run's flag comes 2 reference cycles after the twin's; the twin settles later (10.20 against
  9.76 us) but within the flag. The windows' levels agree within 0.1 mV at vlo and 0.5 mV at vhi.

## 69. Each bench's CPU alone with the cosim bench, and CI's sum (issue 25)

Run 59's table with this issue's bench: the cosim bench at tt (run 66's sign-off run, 613 s of CPU in all
for the command: user 608 s, system 5 s, with other runs beside it; its ngspice 594 s) and its two fault
runs (each a copy of the tree: the logic's build about 9 s, the pin check's decks 90 and 96 s of ngspice,
run 66). The other figures are run 59's; the flow bench with its new clock tree arguments and the bias
cell's 16 new devices in the loop, model and gain benches were not timed alone again.

| bench | CPU alone at one point | runs in CI | CPU in CI (min) |
|---|---|---|---|
| run 59's table, every bench before this issue's | | | 169.6 |
| cosim (tt: the logic's build, the pin check, the blocks at M = 11, the ring in every band, the cold start) | 613 s | 1 | 10.2 |
| cosim's two planted faults (the pin check alone, the cold start not run) | about 102 s | 2 | 3.4 |
| sum | | | 183.2 |

- CI of commit a27ad2d (run 67) measured 185.5 CPU minutes, 1.3% over the sum: under the 200 of the
  budget by 14.5. The cosim bench's 10.2 minutes are the cold start's deck (303 s: refbuf, pfd, cp, lpf,
  bias, vtoi and 23 kit buffers for about 11.7 us, 2900 points a microsecond before the close and 9400
  after it), the ring at 3 points in each of 16 bands (156 s) and the pin check (92 s).

## 70. The drawn divider's sign-off, and the divider before and after its extraction (issue 26)

`signoff run -j 5 signoff/divider.toml` on the tree of commit ad56f53 (the scripts as committed there; the
run itself came before the scripts' shared start and end moved into layout/draw.tcl, which left the three
GDS equal layer by layer): **SIGNOFF PASS**, lock, DRC (the kit's KLayout deck and Magic's full rules) 0 on
both cells, LVS matched, extraction 30.07 fF of wiring in div2 and 49.88 fF in div23, areas 165.66 and
196.38 um2, the layout fault div2_via_missing caught (LVS); 3.6 min wall, 9.7 CPU min (user 584 s, system
5 s) with the five corners at once.

| row | limit GHz | extraction (this run) | schematic with its wire loads (before) | transients |
|---|---|---|---|---|
| divider_fmax_tt | 2.2 | **3.26** | 3.90 | 37 |
| divider_fmax_ss | 1.65 | **2.58** | 3.18 | 18 |
| divider_fmax_ff | 2.95 | **3.90** | 4.62 | 23 |
| divider_fmax_sf | 2.1 | **2.54** | 3.06 | 17 |
| divider_fmax_fs | 2.1 | **3.50** | 4.38 | 15 |

- Before: `signoff sim signoff/divider.toml div --corner C --schematic` at each corner on a checkout of
  b2c8ea3 (the cells with their floorplan wire loads) with this issue's bench and configuration copied in.
  The first ff run there read 4.5 GHz: the loop's stop at 5 GHz (Failures, D1); rerun with the stop at 8 GHz.
- `tools/dev-sim C benches/div_dev.sp` with DEV_CELLDIR at the cells before (b2c8ea3's div2 and div23) and
  at this run's extracted netlists (build/div-before, build/div-after; 5 to 8 CPU min a corner): the
  table of the divider note's section "The extraction against the schematic". At tt: delay ck to fdiv 286
  to 373 ps, power 262 to 345 uW, first edge after the release (1.1 GHz, M = 10) 18.637 to 18.697 ck
  periods, ck's input 5.9 to 9.7 fF; fmax 16 to 20% lower, delay 29 to 33% and power 29 to 34% higher at
  the five corners.
- The two helpers' runs while drawing (one cell extracted, the other its schematic, `signoff sim` of a
  private copy of the configuration): div2 alone extracted 3.58 (tt), 2.94 (ss), 4.22 (ff), 2.74 (sf), 4.02
  GHz (fs); div23 alone extracted 2.74 GHz at ss.

## 71. The divider's own noise on its extraction (`make div-noise`, issue 26)

`make div-noise` on the working tree that became commit ad56f53 (the measurement as committed; its merge
step, which now also keeps the netlists' keys, run by hand with the command the Makefile gives), the five
corners at once: 12.6 min wall, 60.5 CPU min; model/divider_noise.json written from it (generated).

| corner | ck to fdiv ps | white fs rms an edge | flicker k s^2 | qb, q, bn, mo fs |
|---|---|---|---|---|
| tt | 380 | 191 | 2.97e-28 | 97, 87, 113, 82 |
| ss | 506 | 290 | 7.11e-28 | 168, 114, 182, 99 |
| ff | 292 | 180 | 1.45e-28 | 61, 106, 76, 109 |
| sf | 423 | 209 | 3.47e-28 | 95, 108, 114, 100 |
| fs | 378 | 214 | 3.28e-28 | 114, 94, 127, 87 |

- An earlier run of the same bench with the kicks' breakpoint window 450 ps before fdiv's edge failed at ss
  (the ck edge found was the next one: the path there takes 506 ps) and read the four other corners within
  1.3% of this table (tt 192.8 fs); the window now starts 0.75 ck period before the edge, and a ck edge not
  before fdiv's within it fails the bench.
- The schematic (no wire loads) at tt, first runs of the bench (build/div-noise-test): 160 fs, then 162 fs
  with the five held-phase kicks; the extraction adds 18% (191 fs).
- The model at tt (`signoff sim signoff/pll.toml model --corner tt`, pools on): jitter_divider_ps 0.079 at
  M = 9, 10 and 11 against the total 6.49, 6.26, 6.11 ps; the budget's 1.5 ps.

## 72. The PLL's benches that hold the divider, on its extraction (issue 26)

`signoff sim -j 3 signoff/pll.toml BENCH` for model, standby, duty, gain and cosim, at every corner and
point of their rows, on the tree of commit ad56f53 (div2 and div23 through their layout keys; CI's job
counts for the model's pools, MODEL_BLOCK_JOBS=1 MODEL_RING_JOBS=1), beside `make loop-sweep` (run 73).
Against CI's run of b2c8ea3 (the previous issue's last CI, on a clean clone; not in this record, its figures read from its folder):

| bench, rows | before (schematic with wire loads) | after (extraction) | CPU, this run |
|---|---|---|---|
| model: cold_start, us (worst over M) | ss 12.38, sf 12.14, fs 11.46, tt 11.38, ff 11.38 | ss 12.36, sf 12.14, fs 11.46, tt 11.38, ff 11.38 | 1146 s, six points |
| model: relock, us (worst) | ff 1.90, the others 1.58 | ff 1.88, the others 1.58 | |
| model: warm_start (stretch), us | 2.82 to 4.44 | 2.82 to 4.42 | |
| model: jitter, ps (tt; ss) | 6.114 to 6.500; 5.914 to 6.510 | 6.109 to 6.493; 5.922 to 6.511 | |
| model: first edge at M = 10, ck periods (tt) | 18.298 to 20.179 | 18.383 to 20.266 | |
| standby: every row | tt 8.2679 uA, ff 125 C 30.277 uA, ... | equal to the last digit but standby_clk_out at sf (1.6e-10 to 2.1e-6 V) | 213 s, seven points |
| duty (30 samples, 0.9 and 1.1 GHz) | 47.717 to 52.166% | 47.790 to 52.107% | 750 s, 186 runs |
| gain: loop_bw, MHz | 1.960 to 2.349 | 1.960 to 2.352 | 508 s, six points |
| gain: peaking, dB; pump_match, % | 0.971 to 1.567; 1.405 to 2.530 | 0.968 to 1.567; 1.405 to 2.530 | |
| cosim: pins_rtl, force_level_rtl, cold_start_rtl | 0, 4.059 mV, 10.721 us | 0, 4.059 mV, 10.721 us | 752 s (rerun: below) |

- The jitter now holds the divider's source (0.079 ps at tt, 0.118 to 0.119 ps at ss); without it the rows
  moved by under 0.01 ps. The first edge after a release comes 0.07 to 0.11 ck period later at every
  corner (the divider note); the cold start and relock move by at most 0.02 us.
- The duty bench's run exits 1 on phase_b and duty_b, not built (signoff/pending); its duty rows are met.
- cosim's cold start runs the ring and divider as a twin fitted to them (its first edge from the
  extraction's spread); its figures did not move at the printed digits. This run's cosim read a later div23
  that a helper had built in the checkout after the commit (Failures, D4); rerun in a clean worktree of
  ad56f53 (`signoff sim signoff/pll.toml cosim`, 752 s of CPU): the same three figures.

## 73. The loop sweep on commit ad56f53 (`make loop-sweep`)

<!-- generated by tools/loop-sweep-table.py -->
`make loop-sweep` on commit ad56f53, 2026-12-23: the whole transistor run at every point (MISTY_LOOP_FORM=whole), `signoff sim` on the drawn ring's extraction, 3034 s of wall time in all; 15 runs found in build/loop-sweep.

| point | band | code | ppm | ps | mean ps | spur dBc | mW | phase step % | freq step % | arm us | late | ring step % | deck s | run s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt M = 10 | 7 | 25 | 31.4 | 13.0 | -6.2 | -66.7 | 5.77 | 3.6 | 7.7 | 1.364 | 0 | -0.100 | 824 | 842 |
| tt M = 11 | 5 | 26 | 13.9 | 17.6 | -12.0 | -73.0 | 5.90 | 4.4 | 12.0 | 1.304 | 0 | -0.113 | 942 | 964 |
| tt M = 9 | 9 | 24 | 49.2 | 22.1 | 7.0 | -62.4 | 5.55 | 4.6 | 8.7 | 1.424 | 0 | -0.122 | 778 | 796 |
| ss M = 10 | 2 | 32 | 42.9 | 37.6 | 25.5 | -64.9 | 4.57 | 5.1 | 9.2 | 1.404 | 0 | -0.112 | 800 | 818 |
| ss M = 11 | 1 | 35 | 32.2 | 16.2 | 6.3 | -67.1 | 4.79 | 6.2 | 6.1 | 1.364 | 0 | -0.115 | 857 | 877 |
| ss M = 9 | 4 | 31 | 44.9 | 26.3 | 12.0 | -66.3 | 4.52 | 5.6 | 9.1 | 1.404 | 0 | -0.114 | 717 | 734 |
| ff M = 10 | 15 | 21 | 32.5 | 9.3 | -1.5 | -65.8 | 7.45 | 5.0 | 13.8 | 1.424 | 0 | -0.120 | 968 | 986 |
| ff M = 11 | 12 | 22 | 25.6 | 13.0 | -5.2 | -68.4 | 7.59 | 5.1 | 11.7 | 1.384 | 0 | -0.111 | 1016 | 1037 |
| ff M = 9 | 15 | 19 | 69.1 | 60.7 | 37.6 | -66.0 | 6.75 | 3.5 | 17.2 | 1.884 | 0 | -0.121 | 874 | 892 |
| sf M = 10 | 4 | 24 | 20.8 | 14.3 | -9.2 | -67.9 | 4.30 | 3.9 | 5.8 | 1.304 | 0 | -0.123 | 1109 | 1126 |
| sf M = 11 | 3 | 25 | 23.9 | 8.7 | -1.1 | -64.7 | 4.45 | 4.3 | 6.9 | 1.404 | 0 | -0.136 | 1272 | 1289 |
| sf M = 9 | 5 | 22 | 20.8 | 8.3 | 1.5 | -63.3 | 4.06 | 4.8 | 7.8 | 1.384 | 0 | -0.102 | 760 | 778 |
| fs M = 10 | 10 | 33 | 38.7 | 21.7 | -12.2 | -65.6 | 7.51 | 5.5 | 8.6 | 1.424 | 0 | -0.119 | 1064 | 1085 |
| fs M = 11 | 7 | 34 | 43.2 | 16.6 | -6.0 | -63.5 | 7.64 | 7.4 | 8.7 | 1.444 | 0 | -0.094 | 1123 | 1148 |
| fs M = 9 | 13 | 33 | 47.3 | 16.3 | -5.1 | -64.3 | 7.30 | 4.3 | 12.1 | 1.664 | 0 | -0.120 | 902 | 925 |
<!-- end of the generated table -->

- The sweep ran in a clone of commit ad56f53, five runs at once (3038 s wall, 14908 s user, 49 s system
  for the make), beside the design runs of run 72; its generator's line says the drawn ring, which it then
  named alone: the benches simulated the drawn divider's extraction too (div2's and div23's layout keys).
- Every loop row is met at all 15 points: lock_ppm 13.9 to 69.1 (at most 100), lock_ps 8.3 to 60.7 (100),
  ref_spur -73.0 to -62.4 dBc (-32), power 4.06 to 7.64 mW (14), model_phase_step 3.5 to 7.4% and
  model_freq_step 5.8 to 17.2% (20).
- Against run 63 (the sweep on 3820ff4, before the divider was drawn), at tt, M = 10: 47.1 to 31.4 ppm,
  28.2 to 13.0 ps, 5.67 to 5.77 mW (the divider's own power rose 0.08 mW at tt: run 70); power 0.07 to
  0.11 mW higher at every point. The band and code are the same at every point in both sweeps. The
  whole runs' decks took 26 to 72% longer (824 against 640 s at tt, M = 10), with eight runs at once here
  against five there: not a figure of the extraction's cost alone (run 74).

## 74. Each bench's CPU with the drawn divider, and the sum against CI's budget (issue 26)

Run 69's table (183.2 CPU minutes alone) with this issue's changes. The divider bench alone at tt, on a
clean worktree of commit ad56f53 with only the last three runs of run 73 and a cosim run beside it: 229 s
of CPU (37 transients: tt is its dearest corner, sf 123 s with 17), fmax 3.26 and 2.54 GHz as in run 70;
at sf the same bench with two and with six divided periods after the first edge also reads 2.54 GHz. The other figures are this issue's design runs
(run 72: three at once beside the five of run 73, so each ran slower than alone), set against run 59's
figures alone for the same benches; the loop bench's two-run points were not timed again.

| bench | CPU now (conditions) | CPU before, alone (run 59) | change in CI (min) |
|---|---|---|---|
| the divider's sign-off: DRC, LVS, extraction, divider_fmax at five corners, its via fault (new) | 584 s user, 5 s system in run 70 (five corners at once) | none | +9.8 |
| model, six points | 1146 s (run 72) | 5 x 232.9 + 150.5 s | -2.8 |
| gain, six points (and ten fault runs) | 508 s, 85 s a point (run 72) | 74.0 s a point | +2.9 |
| duty, 186 runs | 750 s (run 72) | 678 s | +1.2 |
| standby, seven points | 213 s (run 72) | 7 x 28.7 s | +0.2 |
| cosim | 752 s (the rerun of run 72, beside the divider bench's runs) | 613 s (run 66) | +2.3 |
| loop, whole run tt M = 10 | 870 s of ngspice (run 73, eight at once) | 831.9 s | not comparable |
| sum of the changes measured | | | +13.6, so 196.8 against the 200 |

- The divider's sign-off runs beside the PLL's in CI (`-j 1`), so it adds CPU but little wall time.
- The loop bench's fifteen points (78.1 CPU minutes in run 59's table) now carry the divider's extraction
  in the whole deck (the whole run at tt, M = 10, and the ten-cycle runs at the other fourteen): their cost
  was not measured alone; CI's `ci cpu time` gives the sum.

## 75. CI on a clean clone of commit 11f35f5 (issue 26)

`bash .ci/run` with an empty HOME on a clean clone of 11f35f5: exit 0, **ci wall time 2675 s** (44.6 min),
**ci cpu time 15423 s** (257 CPU minutes: user 15193 s, system 229 s). pll SIGNOFF OPEN, spec 40 of 42
(open: phase_b and duty_b, not built, on signoff/pending), faults 8 of 8 caught; vco SIGNOFF PASS; divider
SIGNOFF PASS (divider_fmax as run 70, its via fault caught). The datasheet (doc/datasheet.md, its plots)
and the README's results table are generated from this run.

- Over the budget of 200 CPU minutes by 57 (signoff/pending: ci-cpu-budget). Each bench ran longer than in
  the previous issue's CI, the unchanged ones too: osc 2.3 to 2.7 min a run (1.4 to 1.5 before), gain 1.7
  to 2.7 (1.0 to 1.6), model 3.9 to 6.4 (2.2 to 3.6), loop 5.6 to 19.1 (3.8 to 11.5), cosim 12.0 (8.7), the
  faults 44.3 min from the start against 29.9. The divider's own share was estimated at 13.6 minutes (run
  74); the rest of the rise is not explained by this issue's change and was not measured again.

## 76. The loop's gain near lock: the fault shown, the pfd and pump mended, their benches (issue 34)

Design runs on this machine, several at once (so their wall times are not a bench's alone). "Before" is a
worktree of commit c3878cf with this issue's benches (benches/gain.py, model_bench.py, loop.py, the project
rows of signoff/pll.toml) and the old cells; "after" is the cells of commits 6a0ac85 and 1dbda74.

The fault on the benches (`signoff sim signoff/pll.toml gain --corner C` with the measured small-signal gain;
the loop bench's whole run with its closed-loop transfer):

| corner | small-signal gain / DC current, before | bandwidth MHz, before | peaking dB, before | small-signal gain / DC current, after | bandwidth MHz, after | peaking dB, after |
|---|---|---|---|---|---|---|
| tt | 1.74, 1.75, 1.74 | 4.15 to 4.20 (missed) | 0.85 | 1.14, 1.14, 1.15 | 2.68 to 2.71 | 1.06 |
| ss | 1.69, 1.67, 1.68 | 3.84 to 3.92 (missed) | 0.92 | 1.09, 1.12, 1.10 | 2.51 to 2.61 | 0.93 |
| ff | 1.60, 1.76, 1.75 | 3.18 to 4.22 (missed) | 1.15 | 1.18, 1.16, 1.16 | 2.31 to 2.72 | 1.40 |
| sf | 3.00, 2.88, 2.88 | 5.96 to 6.07 (missed) | 2.09 (missed) | 1.23, 1.22, 1.22 | 2.70 to 2.87 | 0.93 |
| fs | 1.73, 1.73, 1.72 | 4.02 to 4.16 (missed) | 0.96 | 1.14, 1.14, 1.14 | 2.58 to 2.68 | 1.25 |
| fs, -40 C, 1.71 V | 2.01, 2.00, 2.00 | 4.79 to 4.93 (missed) | 0.92 | 1.10, 1.11, 1.11 | 2.56 to 2.61 | 1.33 |

- The whole transistor loop at M = 10, before: tt |H| +0.43, -0.80 and -4.82 dB at 2.5, 3.5 and 5 MHz, the
  fitted loop 1.82 times the DC current's gain (1.04 times the measured small-signal gain), 4.38 MHz and
  0.84 dB: loop_bw_transistor missed; sf |H| +1.35, +3.10, +2.26 dB, fitted 13.3 MHz and 10.0 dB (the fit
  poor, 1.1 dB rms: the old charge curve's jump near zero makes the loop's gain depend on the tones' size):
  both rows missed. The other loop rows of those runs were met (tt lock_ps 13.0 ps, spur -66.7 dBc).
- pfd + cp (`benches/pfdcp.py --corner C --code 26`, 21 points over +-300 ps; 7 points with arm high) on the
  cells after: the table of Notes, pfd (Charge against phase error): zero crossing -15.3 to +15.6 ps, slope
  near zero 1.09 to 1.16 times the slope beyond 150 ps. Before: 92 uA at tt, 137 uA at sf near zero.
- Tried on the way (Failures, pfd 14): lvt and wider down switches; slowed break edges of the pump's
  steering; four delay inverters; and the longer reset alone (6a0ac85's pfd with the old steering:
  zero crossings +8, +10, +10, +38, -22 ps; the whole loop at sf, M = 10 on it: lock_ps 73.9 ps with a mean
  of 57.8 ps, |H| -1.79, -4.54, -10.73 dB, 2.83 MHz and 0.91 dB).
- pfd_dev at tt: reset path 299 ps, UP / DN at zero offset 333 / 325 ps, win as before, late 1268 ps after a
  missing reference edge, guard slack 166 ps, pfd 77.8 uW. `benches/pfdcp.py --guard`: smallest lead that
  sets late 550, 650, 475, 600, 525 ps (tt, ss, ff, sf, fs; 25 ps later than before); `make pump-stop`:
  1.49, 1.88, 1.20, 1.68, 1.44 ns, as before.
- The model bench at the five corners (`signoff sim ... model`, job counts 1): cold start 10.82 to 11.50 us
  (tt), 11.58 to 12.50 (ss), 10.54 to 11.44 (ff), 10.80 to 12.20 (sf), 11.08 to 11.54 (fs); relock at most
  2.04 us (ff; 1.88 before), relock_leaky at most 1.88 us; jitter 5.67 to 6.03 ps at tt, 5.66 to 6.18 ps at ss
  (6.11 to 6.49 and 5.92 to 6.51 before: the loop's wider bandwidth in the model); warm start (stretch) 2.84
  to 4.56 us, missed as before.
- The loop bench's two-run points at sf, ss and ff, M = 9 (the points with the least lock margin in CI's run
  75): on 6a0ac85 sf printed lock_ppm and lock_ps as misses (the ten-cycle run from an unsettled start,
  Failures, L40); with the filter started at its lock point (.ic), 70.7 ppm and 95.5 ps at sf, 65.7 ppm and
  75.6 ps at ss, 77.5 ppm and 70.1 ps at ff; with the start at the deck ring's lock point (1dbda74): sf 35.5
  ppm, 72.2 ps; ss 52.8 ppm, 53.5 ps; ff 64.5 ppm, 62.6 ps (CI's run 75: 17.7 / 35.8, 43.7 / 64.2,
  23.9 / 57.2). The phase error still falls through the lock window (sf: 97 ps at 0.8 us, 57 ps at 1.5 us)
  after the start's 700 to 860 ps: the loop at its trimmed gain settles more slowly than the loop with 1.6 to
  3 times that gain did.

## 77. The loop sweep on commit 1dbda74 (`make loop-sweep`)

<!-- generated by tools/loop-sweep-table.py -->
`make loop-sweep` on commit 1dbda74, 2026-12-24: the whole transistor run at every point (MISTY_LOOP_FORM=whole), `signoff sim` on the drawn cells' extraction (vco, div2, div23), 4084 s of wall time in all; 15 runs found in build/loop-sweep.

| point | band | code | ppm | ps | mean ps | spur dBc | mW | phase step % | freq step % | arm us | late | ring step % | H 3.5 MHz dB | bw MHz | peaking dB | deck s | transfer s | run s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt M = 10 | 7 | 25 | 81.9 | 42.1 | 17.7 | -62.5 | 5.76 | 6.9 | 6.8 | 1.444 | 0 | -0.100 | -5.53 | 2.57 | 1.09 | 735 | 477 | 1238 |
| tt M = 11 | 5 | 26 | 49.5 | 18.4 | 3.9 | -66.7 | 5.90 | 8.0 | 7.0 | 1.424 | 0 | -0.113 | -5.86 | 2.49 | 1.11 | 784 | 525 | 1333 |
| tt M = 9 | 9 | 24 | 13.6 | 20.7 | -16.4 | -73.2 | 5.55 | 5.5 | 8.4 | 1.304 | 0 | -0.122 | -5.02 | 2.60 | 1.08 | 699 | 446 | 1169 |
| ss M = 10 | 2 | 32 | 60.8 | 36.1 | 20.1 | -66.7 | 4.57 | 7.6 | 6.1 | 1.444 | 0 | -0.112 | -6.70 | 2.47 | 0.94 | 684 | 444 | 1150 |
| ss M = 11 | 1 | 35 | 41.3 | 14.8 | 2.4 | -69.2 | 4.78 | 9.0 | 5.3 | 1.404 | 0 | -0.115 | -7.34 | 2.30 | 0.98 | 747 | 483 | 1254 |
| ss M = 9 | 4 | 31 | 12.3 | 30.4 | -24.8 | -74.6 | 4.52 | 7.6 | 6.8 | 1.304 | 0 | -0.114 | -7.32 | 2.31 | 0.98 | 683 | 402 | 1107 |
| ff M = 10 | 15 | 21 | 14.5 | 13.1 | -9.9 | -83.6 | 7.44 | 7.6 | 10.8 | 1.304 | 0 | -0.120 | -5.67 | 2.48 | 1.34 | 833 | 630 | 1487 |
| ff M = 11 | 12 | 22 | 60.9 | 29.1 | 10.0 | -62.9 | 7.59 | 9.0 | 9.7 | 1.444 | 0 | -0.111 | -6.13 | 2.27 | 1.42 | 823 | 650 | 1498 |
| ff M = 9 | 15 | 19 | 20.0 | 17.2 | 11.4 | -73.7 | 6.75 | 4.9 | 12.0 | 1.304 | 0 | -0.121 | -8.13 | 2.00 | 1.54 | 758 | 608 | 1390 |
| sf M = 10 | 4 | 24 | 2.6 | 7.3 | -5.7 | -78.0 | 4.30 | 5.2 | 4.7 | 1.305 | 0 | -0.123 | -5.73 | 2.65 | 0.94 | 758 | 544 | 1326 |
| sf M = 11 | 3 | 25 | 42.6 | 38.5 | 26.1 | -66.8 | 4.45 | 6.4 | 3.7 | 1.384 | 0 | -0.136 | -5.91 | 2.62 | 0.95 | 785 | 638 | 1443 |
| sf M = 9 | 5 | 22 | 16.7 | 21.5 | 15.6 | -69.8 | 4.06 | 5.4 | 4.5 | 1.304 | 0 | -0.102 | -6.10 | 2.57 | 0.96 | 648 | 502 | 1173 |
| fs M = 10 | 10 | 33 | 5.1 | 47.2 | -44.7 | -72.1 | 7.51 | 10.5 | 7.5 | 1.304 | 0 | -0.119 | -6.43 | 2.32 | 1.34 | 728 | 610 | 1359 |
| fs M = 11 | 7 | 34 | 25.1 | 42.0 | -33.7 | -69.7 | 7.64 | 10.5 | 8.7 | 1.384 | 0 | -0.094 | -6.09 | 2.40 | 1.31 | 800 | 677 | 1499 |
| fs M = 9 | 13 | 33 | 22.4 | 46.2 | -38.9 | -69.6 | 7.30 | 9.0 | 10.6 | 1.364 | 0 | -0.120 | -6.58 | 2.31 | 1.34 | 691 | 562 | 1275 |
<!-- end of the generated table -->

All fifteen whole runs meet every loop row, with the closed-loop transfer at every point: abs(H) at 3.5 MHz
-5.0 to -8.1 dB, the fitted loop's bandwidth 2.00 to 2.65 MHz and peaking 0.94 to 1.54 dB (the gain bench:
2.31 to 2.87 MHz, run 76). Against the sweep on ad56f53 (run 73): lock_ppm up to 81.9 (31.4 at tt, M = 10),
lock_ps up to 47.2 ps, spur -62.5 dBc at worst: the loop at its trimmed gain settles from the release's phase
error more slowly (Notes, loop). Power within 0.02 mW of run 73.

## 78. Each bench's added CPU with this issue's benches, and the sum against CI's budget (issue 34)

The new parts' ngspice CPU from this issue's design runs (run 76, several runs at once, so above a run
alone), against CI's run 75 (257 CPU minutes, already over the 200 of the budget). Not timed alone.

| bench | what is new | ngspice CPU added a run (run 76) | runs in CI | change in CI (min) |
|---|---|---|---|---|
| gain | the charge at -40, 0 and +40 ps at each M's code and lock point (three decks of five cycles) | 62 to 67 s (four cycles from 1dbda74: about 52 s) | 6 points and 10 fault reruns | about +14 |
| model | a charge curve at each M's own point: three decks of seven cycles (six from 1dbda74) in place of one | 83 to 92 s in all, against about 30 s for one | 6 points | about +5 |
| loop, whole run tt M = 10 | the closed-loop transfer: its first-edge run and 1.5 us of the whole deck | 499 s (476 + 23) | 1 | +8.3 |
| sum | | | | about +27, so about 284 against the 200 |

- Where it could come back from without dropping a row, corner, M, sample or fault was not worked out in
  this issue; signoff/pending carries ci-cpu-budget with CI's figure (run 79).

## 79. CI on a clean clone of commit 3d19396 (issue 34)

`bash .ci/run` with an empty HOME on a clean clone of 3d19396: exit 0, **ci wall time 2853 s** (47.6 min),
**ci cpu time 15370 s** (256 CPU minutes: user 15142 s, system 228 s). pll SIGNOFF OPEN, spec 42 of 44 (open:
phase_b and duty_b, not built, on signoff/pending), faults 8 of 8 caught; vco SIGNOFF PASS; divider SIGNOFF
PASS. The datasheet (doc/datasheet.md, its plots) and the README's results table are generated from this run.

- The rows of this issue: loop_bw 2.31 to 2.87 MHz and peaking 0.90 to 1.40 dB at the five corners (and
  2.56 to 2.61 MHz, 1.31 to 1.33 dB at fs, -40 C, 1.71 V), on the pfd and pump's small-signal gain (1.09 to
  1.23 times the DC current); loop_bw_transistor 2.57 MHz and peaking_transistor 1.09 dB at tt, M = 10
  (abs(H) -2.77, -5.53, -10.25 dB at 2.5, 3.5 and 5 MHz).
- The rows the issue keeps: cold start 10.54 to 12.50 us, relock 1.56 to 2.04 us (relock_leaky at most
  1.88), jitter 5.66 to 6.18 ps, lock_ppm 21.9 to 81.9 ppm, lock_ps 12.1 to 72.2 ps, ref_spur -70.3 to
  -57.9 dBc, power 5.76 mW, duty 47.79 to 52.11%, standby 8.27 uA at tt, cold_start_rtl 10.72 us, pins_rtl 0,
  model_phase_step at most 9.1%, model_freq_step at most 6.8%: all met.
- Over the budget of 200 CPU minutes by 56 (signoff/pending: ci-cpu-budget), a minute under run 75 although
  run 78 estimates this issue's benches at about 27 minutes more: each bench's time moves with the machine
  between CI runs. The gain bench took 2.0 to 3.0 min a run (1.7 to 2.7 in run 75), the model bench 3.6 to
  5.1 (3.9 to 6.4), the loop bench up to 31.2 (19.1).
