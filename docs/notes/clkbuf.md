# clkbuf: design notes

The converter's sampling-clock driver: `cells/clkbuf.spice`, ports `in out VDD VSS`. The plan's clkbuf row
(the plan (architecture), Blocks) and finding D9 of the design review set the topology: `in` AC-coupled by
a 7 x 7 um cap_mim_m3_1 (102 fF at tt) to inverter I1, self-biased by a 0.35 x 60 um res_high_po (61 kOhm
at tt) from its output to its input, then four more inversions I2..I5, all with P/N = 2.6. Five inversions:
`out` is `ck` inverted, so the duty at the pin is 100 minus the ring's duty, plus the buffer's own error.

Sizing rule for duty: an input edge reaches `out` through the odd stages (I1, I3, I5) on one device type and
through the even stages (I2, I4) on the other. At a skewed corner each stage's rise/fall imbalance is a
roughly fixed share of its delay, so they cancel when the odd stages' delays add up to the even stages'.
With an odd count, equal fanouts leave one stage uncancelled, hence the uneven fanouts: I1, I3, I5 fast
(1.25, 1, about 2), I2 and I4 slow (3 and 3.3).

## Results (deck `benches/clkbuf_dev.sp`, run with `tools/dev-sim CORNER`)

Ideal input, 60 ps edges, exactly 50% duty, 150 fF load, 200 steps a 1.1 GHz cycle, trap. Figures come from
one cycle near 57 ns, after the coupling node has settled (`settle_ps` within 0.11 ps everywhere).

| corner | duty % at 1.0 / 1.1 GHz | delay in rise -> out fall / in fall -> out rise, ps (1.0 GHz) | 20-80% rise / fall, ps | power mW at 1.0 / 1.1 GHz | swing V | load on ck, fF | idle mW |
|---|---|---|---|---|---|---|---|
| tt | 50.11 / 50.13 | 212.7 / 211.6 | 40.6 / 36.7 | 1.16 / 1.27 | 1.90 | 9.5 | 0.33 |
| ss | 50.27 / 50.29 | 269.6 / 266.9 | 49.2 / 47.0 | 1.07 / 1.17 | 1.81 | 9.6 | 0.22 |
| ff | 49.71 / 49.68 | 160.7 / 163.6 | 32.9 / 27.8 | 1.26 / 1.38 | 1.99 | 9.4 | 2.47 |
| sf | 50.16 / 50.20 | 235.4 / 233.8 | 49.7 / 35.8 | 1.01 / 1.11 | 1.83 | 9.5 | 0.06 |
| fs | 50.30 / 50.32 | 208.6 / 205.6 | 39.2 / 40.1 | 1.34 / 1.47 | 1.98 | 9.5 | 0.85 |

- Duty, no mismatch: 49.68 to 50.32% over the five corners and both frequencies, inside the plan's +-0.5%
  for the buffer. Power at tt, 1.0 GHz: 1.16 mW of the 2.0 mW budget, the 150 fF load's 0.49 mW included.
- Swing is max minus min of `out` over a cycle (overshoot included): rail to rail at 1.1 GHz everywhere.
- Load on ck (`cin_ff`): charge drawn from the ideal source over its rising edge, divided by VDD; includes
  the 2 fF bottom-plate estimate. Under the 15 fF asked.
- Idle (`p_idle_mw`): supply power at the operating point with `in` held low. See failure 7.

Coupling corner (scratch deck in build/, not committed; tt / ss / ff): Rf = 60.7 / 70.9 / 52.0 kOhm,
Cc = 102 / 117 / 89 fF. Switching, I1 is driven hard and `ac` relaxes with Rf (Cc + about 10 fF) = 6.8 ns at
tt, about 23 MHz; the droop at `ac` over a half period at 1.0 GHz is 0.12 V (tt), on a 1.79 V swing. Small
signal at the self-biased point, I1's gain divides Rf (Miller) and the high-pass corner from `in` to `ac` is
0.20 / 0.15 / 0.25 GHz; the gain from `in` to `ac` at 1 GHz is 0.986 or more. So the corner is "a few tens of
MHz" only in the switching sense; see failure 5 for why Rf is not longer.

### Mismatch (copies of the runs' top.sp)

What was run: for each corner, a copy of `build/dev/clkbuf_dev_CORNER/top.sp` with `.param MC_MM_SWITCH=1`
after the header and the header's `.option seed=1` replaced by seed 1 to 15 (a second `.option seed` line is
ignored by ngspice 45 with a warning, so it must be replaced, not added). 15 runs a corner; every run has six
clkbuf copies, each with its own mismatch draws: 30 samples at 50% input (15 at 1.0 GHz, 15 at 1.1 GHz) and
90 copies in all for the spread. The kit's mismatch covers the MOSFETs, the MIM and the resistor.

| corner | 30 samples at 50% in: min / max duty % | shift from nominal over 90 copies: sigma / largest, % |
|---|---|---|
| tt | 49.74 / 50.44 | 0.18 / 0.43 |
| ss | 49.78 / 50.71 | 0.25 / 0.56 |
| ff | 49.46 / 49.90 | 0.12 / 0.30 |
| sf | 49.61 / 50.67 | 0.23 / 0.64 |
| fs | 49.98 / 50.57 | 0.17 / 0.36 |

All 150 samples lie in 49.46 to 50.71% with an ideal input. 3 sigma of the buffer alone is 0.4 to 0.75%,
against the plan's 3-sigma mismatch line of +-1% for ring and buffer together. The duty deck of sign-off
(ring + clkbuf, 30 samples) has not been run: it needs the vco cell.

### Duty at the pin against the ring's duty

Output duty for 48% and 52% at the input (same deck, copies f10d48, f10d52, f11d48, f11d52):

| corner | 1.0 GHz: 48 -> / 52 -> | 1.1 GHz: 48 -> / 52 -> | slope |
|---|---|---|---|
| tt | 51.48 / 48.73 | 51.44 / 48.81 | -0.69 / -0.66 |
| ss | 51.51 / 49.03 | 51.46 / 49.12 | -0.62 / -0.59 |
| ff | 51.19 / 48.23 | 51.10 / 48.25 | -0.74 / -0.71 |
| sf | 51.34 / 48.93 | 51.31 / 49.04 | -0.60 / -0.57 |
| fs | 51.75 / 48.86 | 51.71 / 48.93 | -0.72 / -0.70 |

duty_out ~= duty_out(50% in) - k (duty_in - 50), k = 0.57 to 0.74 (inverted by the odd chain). The
buffer passes 57 to 74% of the ring's duty error: the self-bias loop holds the mean of `ac` at the mean
of `s1`, so a longer high time at `in` lowers `ac`'s level against I1's trip point and shortens it again.
The ring's +-1% line in the plan's duty budget becomes at most +-0.74% at the pin.

## What was not done

- No PNG plot; no layout (the buffer is not drawn in this task).
- The sign-off duty deck (ring + clkbuf) and its 30 samples: not run here.
- Input edges of 100 ps (the slow end of ck) were run only on the five-inversion sizing before failure 4's
  widening (duty 49.69 to 50.45%), not on the final cell.
- 0.9 GHz was not run; the figures barely move from 1.0 to 1.1 GHz.
- Jitter of the buffer (1 ps in the plan's budget) was not simulated.

Design failures of this block are in docs/failures.md.
