# Record of design runs

Runs made while building the first cut, in the order they were made, each with its command and what it
printed. They are design runs, outside sign-off (its own figures are in `build/signoff/pll/spec/values.csv`
after `make test`, and the README's results table names which is which). Raw files and logs stay in
`build/`, which is not committed.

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
still about 45 ps off at 3 us: the `lock_ps` row misses at every M. Cause and fix: docs/failures.md,
"Loop and benches" and "Oscillator: vco and vtoi".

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

The loop settles within 0.2 us of an 8 mV start, so the run was cut to 2.0 us with the step at 1.55 us
(the lock window 1.05 to 1.55 us). The static +35 ps is the offset of C3 at tt (cp's unequal up switches,
fixed in this issue: docs/notes/pfd.md). In the same run the first comparison after the release left vctrl
16 mV under its start at the next divided edge, against 7.5 mV in the model started from the same state
(the pump's bias still settling 60 ns after power-up): the model comparison starts 4 divided edges after
the release, from the transistor run's filter state there (benches/loop.py, compare_with_model;
docs/failures.md L7).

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

The loop bench sets the budget: 15 runs of about 33 minutes on 8 cores make two waves, about 70 minutes,
with the osc and model benches (about 8 minutes) before them and the duty, standby and logic benches in
the second wave's free core. The spec check took 79.4 minutes and the faults 23 more (1380 s: 4 of 4
caught), 102.6 minutes from the start of `.ci/run` to its end (the ninth job included). Without the pump
fault (built, caught in that run, and left out of the list: signoff/pending) the faults take about 14.5
minutes, so CI is about 94 minutes on this machine, over the plan's 90 (pending d10-ci-budget). That run's
verdict was SIGNOFF FAIL, for one row only: ref_spur stood on signoff/pending and was met everywhere (a
pending row under which nothing fails fails the run); the row is removed, and every other failure of that
run is on signoff/pending. What would take it under: a faster model bench (the fault reruns it at
five corners), and a loop deck with fewer MOSFETs (cp and bias are 184 of its 501).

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
The loop decks ran 10 to 20% longer than in run 8. The cells' changes of this session do not explain it:
the first 300 ns of the tt, M = 10 deck of each run (run 8's deck and this run's, taken from the two runs'
folders and cut to 300 ns), run side by side on an otherwise idle machine, took 292 s (run 8's cells) and
286 s (this session's). What the block benches' threads cost the loop decks beside them in the first wave
was not measured. So CI stays over the plan's 90 minutes after three attempts, by 7.3 minutes, inside the
issue's 100 (pending `d10-ci-budget`).

## 11. The drawn ring (issue 7): layout, extraction and the band plan re-budgeted

Design runs of this issue, on the machine shared with two helpers (times are wall times under that load):
| run | command | time | note |
|---|---|---|---|
| layout | `make layout` (Magic in batch) | about 3 s | writes build/gds/vco.gds |
| drc, lvs, pex | `signoff run signoff/vco.toml --only drc,lvs,pex` | about 25 s | vco.area_um2 12230, vco.wiring_fF 759.6 on the final sizes |
| osc, schematic with floorplan loads | `tools/dev-sim CORNER benches/osc.sp` | 5 to 9 min | the band helper's third-cut runs (36 starving units) |
| osc, extracted | `signoff sim signoff/pll.toml osc --corner X` with the vco's layout key | 8.7 to 10 min | 112 transients a corner; the extraction adds 91 devices' worth of wiring capacitors |
| duty, extracted | `signoff sim -j 2 ... duty --samples 30` | about 5 min at -j 2, 8 min at -j 1 | F18's attempts, fs and sf |
| model, extracted | `signoff sim signoff/pll.toml model --corner sf` | about 5.5 min | loop_bw 2.17 to 2.33 MHz, peaking at most 1.06 dB, jitter 7.8 to 9.0 ps, code 22 at M = 9 |

The band plan's steps (docs/notes/vco.md, third cut; docs/failures.md F15 to F17): the 36-unit cut met the
plan's schematic targets (ss band 0 at VDD - 0.5 V 1.316 GHz, ff band 15 at 0.5 V 0.795 GHz, worst overlap
40.4% at sf); its extraction ran at 0.847 of it at tt's fmax and reached 1.121 GHz at ss (`signoff sim
signoff/pll.toml osc --corner ss` on a scratch copy with the layout key); 44 starving units, extracted: tt
1.693 / 0.607 GHz (fmax / fmin), ss 1.260 / 0.447, ff 2.257 / 0.845, sf 1.606 / 0.451 (overlap 50.1%), fs
1.616 / 0.746 (the ss and ff runs on a scratch copy with the same cells before the buffer's F18 change).

## 12. CI's sign-off run of commit 29d42e5 (the drawn ring in every bench): over CI's time

`bash .ci/run` (CI=true, empty HOME) on a clean clone of commit 29d42e5 with the shared folder beside it,
started 05:21:51 on this session's 8-core machine. There, `make test` ran the drawn ring's sign-off
(`signoff run -j 3 signoff/vco.toml`) beside the PLL's (`-j 8`). The ring's sign-off ended SIGNOFF PASS
(DRC 24 s, LVS 6 s, pex 5 s, spec 1636 s, its LVS fault caught in 16 s). Of this run, read from its folders:
| bench | runs | time of one run | note |
|---|---|---|---|
| osc (pll) | 5 | 25.5 to 27.7 min | 10.6 min in run 10; the extraction (about 27% slower alone, docs/notes/vco_layout.md) and the ring's own three osc runs beside them |
| model | 5 | 10.1 to 11.6 min | 286 to 334 s in run 10 |
| loop, first wave | 8 | 45.6 to 56.7 min | 28 to 43 min in run 10; tt, M = 10: 105130 time points against 105322, 2731 s of analysis against 2091 |
| loop, second wave | 7 | about 45 to 56 min (from their progress) | started 06:25 to 06:42 |
Two osc runs of the drift study (`make drift`, fs at -40 and 125 C) ran beside the second wave from 06:32
to about 06:50 at normal priority (before that at nice 19). The loop decks' time points are those of run
10 to 0.2%, so the decks cost more a point: the first wave ran beside eight osc runs for its first 16 to 28
minutes, and the extraction adds 15 MOSFETs (46 against 31) and its wiring capacitors to the ring. How much
of the 31% at tt, M = 10 is the extraction and how much the load was not measured. The PLL's spec check
ended after 7387 s (123.1 min; 20 of 25 items passed, the five others on signoff/pending), at 07:25; its
faults were still running at this writing, so the whole run takes over 125 min, over CI's 120. The README's test command now runs
the ring's sign-off first, alone (about 10 min: three osc runs at once), then the PLL's; that order was
not run.

## Oscillator benches, one power-up a band (issue 13)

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
