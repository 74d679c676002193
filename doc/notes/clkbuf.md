# clkbuf: output clock buffer

We drive the converter's sampling clock with `cells/clkbuf.spice`: ck, the ring's buffered clock, is
AC-coupled into a self-biased inverter and four more inversions drive the 150 fF pin. Its duty is set
together with the ring's first buffer (the last devices of `cells/vco.spice`, n1 -> nb -> ck), so both are
described here.

## Ports

| port | direction | what it is | levels |
|---|---|---|---|
| in | in | the ring's buffered clock ck | rail to rail, 0.9 to 1.1 GHz; parked low in standby |
| en | in | high: run; low: park, out low, no current | logic, 0 / VDD |
| out | out | the converter's sampling clock, ck inverted | rail to rail into 150 fF (at the level above) |
| VDD, VSS | supply | | 1.8 V |

## Structure

- AC coupling: Cc, a 7 x 7 um cap_mim_m3_1, about 102 fF at tt (89 to 117 fF over the cap corners), ten
  times I1's input: ac swings 1.79 V at tt with edges as steep as ck's. The load on ck is about I1's gate
  (9.5 fF measured, bottom plate included); the bottom plate is taken to face the driven side.
- Self-bias: Rf, a 0.35 x 60 um res_high_po, about 61 kOhm at tt (52 to 71 kOhm), from I1's output to its
  input. ac relaxes with Rf (Cc + 10 fF) = 6.8 ns (about 23 MHz; droop 0.12 V over a half period at tt);
  small-signal, I1's gain divides Rf (Miller) and the corner is 0.2 GHz. The narrowest width for the
  shortest resistor: a longer Rf loads s1 enough to upset the delay balance (Failures, clkbuf 5).
- Five inversions, all at L 0.15 (speed, not flicker, in this open-loop chain):

| stage | NMOS / PMOS um | fanout | role |
|---|---|---|---|
| I1 | 1.2 / 3.9, with a 7.8 um park header | about 1.5 | fast; a NOR with enb; its P/N sets the duty offset |
| I2 | 1.5 / 3.9 | 3 | slow (even) |
| I3 | 4.5 / 11.7 | 1 | fast (odd) |
| I4 | 4.5 / 11.7 | 3.3 | slow (even) |
| I5 | 15 / 39 | about 2 into 150 fF | driver: 20-80% edges 28 to 50 ps; 10 to 12 fingers when drawn |

- Sizing rule: an input edge reaches `out` through the odd stages on one device type and through the even
  stages on the other; at a skewed corner each stage's rise/fall imbalance is a roughly fixed share of its
  delay, so the imbalances cancel when the odd stages' delays add up to the even stages'.
- I2 to I5 are 1.5 times the smallest sizes that met the corners: mismatch sets their width (duty sigma
  0.32% -> 0.25% at ss for 0.2 mW; Failures, clkbuf 4).
- I1's PMOS sets the chain's duty offset, about 1.2 points a um (the self-bias does not cancel it:
  Failures, clkbuf 6): 3.9 um centres it (Failures, clkbuf 9).
- Diffusion: one finger per device in the schematic (ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29) um).
- Wire loads (floorplan estimate): 2 fF on ac, s1, s4 and on `in` (Cc's bottom plate), 1 fF on the others.

## Park and standby (design review, C7)

With `en` low:
- vco: the ring stops with n1 held at VDD; the first buffer's first stage is a NAND with `en` (series
  footer, small pull-up), so nb goes high and **ck parks low**. Low, not high, because the divider's TSPC
  prescaler draws about 58 uA at tt with ck held high and 0.1 uA with ck held low (Failures, clkbuf 8).
- clkbuf: I1 is a NOR with `enb` (series PMOS header, small NMOS pull-down on s1); s1 low, so I2..I5
  settle to `out` low. Rf takes `ac` to s1 = 0 V with no current, so no stage has both devices on. `ac`
  parks at VSS to match ck parked low: Cc holds no charge, and the first rising ck edge at restart lifts
  `ac` to about VDD, inside the rails (ck parked high with `ac` at VSS would kick `ac` to about -1.6 V).

## Duty (design review, C5)

n1's edges are slow (about 300 ps), so the first buffer's first stage reads them at a trip point that
moves with the corner's N/P skew; with the first cut's buffer ck spanned 47.6 to 49.8% and the pin 50.6 to
51.6% at sf and fs (Failures, clkbuf 10). We balance the chain on the real ck edges:
- the first stage's P/N lowered (PMOS over a 1.04 um NMOS with a 3.12 um footer) with its gate on n1 kept
  (2.84 um then), so the ring's tuning is unchanged (band 0 at VDD/2, sf: 1.354 GHz before, 1.356 after);
- a larger second stage: its gate slows nb, and nb's slower edges move ck's edges the other way at a
  skewed corner, cancelling much of the first stage's skew;
- clkbuf's I1 PMOS 3.9 um with a 7.8 um park header sets the chain's offset.

The sizes now (first stage PMOS 1.7 um, second stage 8.4 / 3.2 um) were set on the extracted third-cut
ring (Failures, F18). The duty and standby tables below predate them: the second cut's ring, first stage
PMOS 1.8 um, second stage 9.6 / 4 um (4.8 um left sf 1.7 points under fs in ck's duty, 14.4 um put it
1.4 points over).

## Duty bench (`benches/duty.sp`, the sign-off row `duty`)

vtoi + vco + clkbuf into 150 fF; ck loaded as in the loop (prescaler div2 with 10 fF on its output, 10 fF
on ck and on each bias line). Untrimmed: band and control voltage are found in the deck from one search
transient (band 0 and band 8 at VDD/2, then band 8 at 0.6 VDD; 1/f taken linear in the band code, Kv/f
from the step), then one measuring transient holds the 1.1 GHz point to 56 ns and the 0.9 GHz point after
it. Duty is the high time of `clk_out` at VDD/2 summed over 10 (8) whole periods. VDD and en ramp from 0 in
2 ns in both transients. trap, 18.18 ps steps (50 a 1.1 GHz cycle), KLU, no bypass. Without mismatch the
ring lands within 3.1% of the targets (ss at 0.9 GHz: 0.928 GHz); under mismatch ff's lower point spans
0.869 to 0.937 GHz (band 15 meets the window's bottom there). Informative lines: `freq_f1p1_ghz`,
`freq_f0p9_ghz`, `band_*`, `vctrl_*`, `ck_duty_*`, `p_clkbuf_*`, and each measure's own line.

### Without mismatch (`tools/dev-sim CORNER benches/duty.sp`, committed cells)

| corner | band, vctrl V (1.1 / 0.9 GHz) | freq GHz | ck duty % | pin duty % 1.1 / 0.9 GHz | clkbuf power mW 1.1 / 0.9 GHz |
|---|---|---|---|---|---|
| tt | 4, 0.860 / 9, 0.953 | 1.105 / 0.906 | 49.19 / 49.44 | 50.31 / 50.20 | 1.26 / 1.03 |
| ss | 0, 1.207 / 2, 0.853 | 1.119 / 0.928 | 49.56 / 48.78 | 50.22 / 50.74 | 1.18 / 0.98 |
| ff | 13, 1.007 / 15, 0.500 | 1.115 / 0.883 | 50.39 / 49.77 | 49.29 / 49.79 | 1.38 / 1.09 |
| sf | 2, 0.751 / 5, 0.804 | 1.119 / 0.913 | 49.92 / 49.63 | 49.64 / 49.71 | 1.12 / 0.91 |
| fs | 5, 0.907 / 12, 0.929 | 1.109 / 0.897 | 50.24 / 50.31 | 50.08 / 50.05 | 1.47 / 1.19 |

Pin: 49.29 to 50.74% (budget for ring and buffer without mismatch: +-1.5%). ck (ring and first buffer):
48.78 to 50.39% (budget +-1%: ss at 0.9 GHz is 0.22 points outside it; the pin holds its budget).

Step check (a copy of the deck at 4.545 ps, 200 steps a 1.1 GHz cycle, no mismatch): the pin reads 50.26 /
50.77% at ss (bench: 50.22 / 50.74) and 49.76 / 49.77% at sf (bench: 49.64 / 49.71): the bench's 50 steps
a cycle read up to 0.12 points low.

### 30 mismatch samples (`signoff sim signoff/pll.toml duty --corner C --samples 30 -j 2`)

Each sample's run keeps its mismatch across both transients; the mismatch covers every device of vtoi, vco,
clkbuf and div2.

| corner | pin 1.1 GHz: min / max, mean, sigma % | pin 0.9 GHz: min / max, mean, sigma % | ck 1.1 / 0.9 GHz sigma % | wall, 30 runs at -j 2 |
|---|---|---|---|---|
| tt | 49.33 / 51.72, 50.38, 0.55 | 49.26 / 51.63, 50.39, 0.58 | 0.89 / 0.85 | 195 s |
| ss | 49.07 / 51.41, 50.33, 0.51 | 49.59 / 52.12, 50.89, 0.57 | 0.84 / 0.87 | 202 s |
| ff | 48.42 / 50.75, 49.48, 0.55 | 48.70 / 51.18, 49.94, 0.65 | 0.80 / 0.86 | 205 s |
| sf | 48.48 / 50.93, 49.72, 0.70 | 48.53 / 50.97, 49.89, 0.73 | 1.40 / 1.29 | 148 s |
| fs | 49.22 / 51.41, 50.21, 0.45 | 49.12 / 51.27, 50.14, 0.44 | 0.64 / 0.60 | 150 s |

All 300 values are in 48.42 to 52.12% (limit 47 to 53): the row is met at every corner, 0.88 points from
the upper limit (ss, 0.9 GHz) and 1.42 from the lower (ff, 1.1 GHz). The pin's sigma is about 0.55 to
0.75 of ck's: the self-biased chain passes part of ck's error (see below).

Where the mismatch comes from (sf, 8 seeds of a copy of the deck with MC_MM_SWITCH=1, Failures,
clkbuf 11): ck's sigma is about 1.5% with the first stage as drawn and about 1.05% with it four times wider;
the same seeds stay the extremes. About 1% of ck's sigma at sf is the ring's N/P current balance, which the
vtoi mirror diodes set (5 mV on pbias moves ck's duty 0.6 points at sf); the rest is the first stage. The
first stage cannot grow without slowing the ring (the band plan's margin, finding C8).

## clkbuf alone on ideal edges (`tools/dev-sim CORNER benches/clkbuf_dev.sp`)

Ideal input, 60 ps edges, 150 fF, 200 steps a 1.1 GHz cycle, trap; one cycle near 57 ns.

| corner | duty % at 1.0 / 1.1 GHz (50% in) | 1.0 GHz, 48% / 52% in | delay in rise -> out fall / in fall -> out rise, ps | 20-80% rise / fall, ps | power mW 1.0 / 1.1 GHz | load on ck, fF | idle mW |
|---|---|---|---|---|---|---|---|
| tt | 49.54 / 49.50 | 50.88 / 48.20 | 216.2 / 220.8 | 40.6 / 36.7 | 1.16 / 1.27 | 10.1 | 0.30 |
| ss | 49.57 / 49.53 | 50.77 / 48.37 | 274.8 / 279.1 | 49.2 / 47.0 | 1.07 / 1.17 | 10.2 | 0.20 |
| ff | 49.39 / 49.34 | 50.86 / 47.92 | 163.0 / 169.1 | 32.9 / 27.8 | 1.26 / 1.38 | 10.1 | 1.18 |
| sf | 49.22 / 49.18 | 50.35 / 48.05 | 238.7 / 246.6 | 49.8 / 35.7 | 1.02 / 1.12 | 10.1 | 0.06 |
| fs | 49.94 / 49.93 | 51.37 / 48.52 | 212.4 / 213.1 | 39.1 / 40.0 | 1.35 / 1.48 | 10.1 | 0.74 |

- The buffer's power at 1.0 GHz, tt: 1.16 mW with the 150 fF load's 0.49 mW (budget 2.0 mW). The duty
  bench's supply of clkbuf alone reads 1.26 / 1.03 mW at 1.1 / 0.9 GHz on the real ck.
- On ideal edges the buffer is 0.1 (fs) to 0.8 (sf) points low: the offset is chosen to centre the pin with
  the real ck (the first buffer leaves ck 0.4 to 1.2 points under 50% at tt and ss).
- Duty out ~= duty_out(50% in) - k (duty_in - 50), k = 0.57 to 0.74 (from the 48% and 52% columns): the
  self-bias loop holds the mean of `ac` at the mean of `s1`, so part of ck's error is taken back.
- Idle (`p_idle_mw`): `en` high, `in` held low, I1 at its trip point. With `en` low see Standby.

## Standby bench (`benches/standby.sp`, `tools/dev-sim CORNER benches/standby.sp RUNDIR`)

The whole PLL (top/pll.spice) with the logic inputs as the logic leaves them in standby: en = 0, band 6
and code 32 kept, hold = 1, force = 0, sel = 00, M = 10, div_rst = pfd_rst = 1, arm = 0, clr = 1. One
transient: reference stopped (ref_in low) 20 to 40 ns, then running at 50 MHz (200 ps edges) 40 to 80 ns;
the figure is the larger of the two averages. An operating point alone does not converge at sf (floating
dynamic nodes of the divider, the held filter), so both cases come from the transient.

Running it: the deck `.include`s `../top/divider.spice` and `../top/pll.spice` for sign-off, which reads
them relative to `benches/`; tools/dev-sim includes them itself (the `* top:` line), and its run folder's
parent needs a link `top` to the project's `top/` (e.g. `ln -s ../../top build/clkbuf/top` and RUNDIR
`build/clkbuf/standby_CORNER`). Under sign-off it ran at tt (a scratch configuration adding the bench):
8.03 uA, the same as tools/dev-sim.

| corner | reference stopped, uA | reference running, uA | standby_ua | clk_out, V | plan's budget |
|---|---|---|---|---|---|
| tt | 0.115 | 8.03 | 8.03 | 2e-7 | under 10 uA: met |
| ss | 0.50 | 7.41 | 7.41 | 5e-6 | (not stated) |
| ff | 125.8 | 132.8 | 132.8 | 3e-8 | under 50 uA: **not met** (divider) |
| sf | 10.2 | 16.7 | 16.7 | 7e-8 | (not stated) |
| fs | 13.0 | 20.7 | 20.7 | 1e-4 | under 50 uA: met |

- clk_out is parked low at every corner (0.1 mV at most).
- The running reference adds about 7 uA (refbuf and the pfd's input path toggling at 50 MHz).
- ff: all of it is the divider: with ck parked low, the prescaler div2 draws 79 uA and the two fcnt div2s
  17 and 29 uA (a scratch deck of the divider alone at ff, operating point): each TSPC stage keeps one
  dynamic node in either clock level, and at ff it sits near mid-rail. Since fixed by the divider's
  standby hold (the divider note, Standby hold; Failures, clkbuf 12).
- Per block at fs, reference stopped (operating point of a copy of `top/pll.spice` with one ammeter a
  block, with the first park cut: vco second stage 14.4 / 6 um, clkbuf I1 4.2 um): vtoi 5.1,
  clkbuf 2.2, pfd 2.0, divider 1.9, cp 1.5, bias 0.8, vco 0.6, refbuf 0.2 uA (leakage at 125 C).

## Run times (one run alone, this machine shared with other work, load about 5)

- `tools/dev-sim tt benches/duty.sp`: 14.4 s (model load included; 9.8 to 14.6 s at the five corners two at a
  time). Under sign-off: 30 samples in 148 to 205 s at -j 2, about 10 to 14 s a run.
- `tools/dev-sim tt benches/standby.sp`: 40 s; under sign-off at tt: 27 s.
- `tools/dev-sim tt benches/clkbuf_dev.sp`: 22 s.

## What was not done

- No PNG plot; no layout (the buffer is not drawn).
- The duty bench at 1.0 GHz (the plan's Benches row names 0.9, 1.0 and 1.1 GHz; we ran 0.9 and 1.1). Figures barely move between them.
- Jitter of the buffer (1 ps in the plan's budget) was not simulated; nb's slower edge (the second stage
  twice as wide) adds to the first buffer's share.
- The standby current at ff was over its budget here (divider); the divider's hold fixed it (the divider
  note). ss and sf have no budget in the plan.

Design failures of this block: Failures, clkbuf 1 to 12, and F18.
