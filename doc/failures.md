# Design failures

We keep one note per design failure met on the way: what failed, its cause, its fix, or why it stays
open. Entries keep their first wording; a later fix is a new entry or a line added under the old one.

Sections go by block; entries are named by section and number, as other documents cite them:

| section | entries | cited as |
|---|---|---|
| Oscillator: vco and vtoi | F1 to F20 | "Failures, F14" |
| Divider: div2, div23 | 1 to 11 (8 to 11: div23 on TSPC registers) | "Failures, divider 8" |
| Phase detector and reference buffer: pfd, refbuf | 1 to 14 | "Failures, pfd 7" |
| Charge pump and bias: cp, bias | 1 to 9, then issue 6's 1 to 9, issue 19's 1 to 5 | "Failures, cp 5", "Failures, cp issue 6 item 3" |
| Output buffer: clkbuf | 1 to 12 | "Failures, clkbuf 6" |
| Loop and benches | L1 to L40 | "Failures, L10" |
| Logic: rtl/, tb/; the two Model sections | unnumbered bullets | "Failures, Logic", "Failures, Model" |
| Layout: vco | V1 to V10 | "Failures, V10" |
| Layout: divider | W1 to W8 | "Failures, W3" |
| Divider's sign-off bench and noise | D1 to D4 | "Failures, D2" |

The runs named are design runs (`tools/dev-sim`, `benches/loop.py`) at the corner given, unless an
entry names CI's run; "Runs, run N" is that run's entry in the record of runs.

## Oscillator: vco and vtoi

- F1. First cut (starving devices L 0.5, mirror x14, inverters 10/0.35 and 4/0.3, 8 fixed MIM units a
  node): band 0 ran 0.58 to 0.69 GHz at tt and band 15 ran too slowly to time (under 0.5 GHz); vctrl moved the
  frequency only 1.10:1 for a 1.44:1 change of current. Cause: two long-L PMOS in series could not carry
  the current, so the ring was limited by its devices, not by the starving current; too much fixed MIM.
  Fix: starving devices at the short L of their diodes (0.35/0.3) and 2 to 4 times wider (small Vdsat),
  inverters 30/10, fixed MIM down to one unit (the inverter gates make most of the 150 fF node).
- F2. vtoi input NMOS: nfet_01v8_lvt at L 0.5 to 1 has Vt about 0.55 V (tt) and conducts a few uA at
  vctrl 0.54 V, so Kv would vanish at the bottom of the window (worse at sf, -40 C). Cause: threshold
  near the window's lower edge. Fix: 40/0.15, Vgs about 0.4 V at a few uA, and R1 large against 1/gm there.
- F3. Coverage at ff: with a 32 uA floor, band 15 at 0.5 V ran 1.02 GHz at ff (limit 0.88). Cause:
  the ff/ss spread of the whole band plan is about 1.8:1 (R and C both low, cold, 1.89 V), more than the
  band ratio (about 1.9) times the window's ratio at ss could hold. Fix: floor to 21 uA (Rf 39 -> 60
  kOhm), which stretches each band downwards, and one fixed MIM unit instead of two (band ratio up).
- F4. Deck: at sf (cold, floor current only) the bias lines (about 1.5 pF of starving gates on pbias)
  had not settled 22 ns after power-up: bands 4 and 9 read 14 to 16% low at the window's bottom. Fix:
  45 ns of settling (checked at sf band 4: 0.885 GHz at 30 ns, 0.896 at 45 ns, 0.896 at 70 ns).
- F5. Kv bends over: without the knee, Kv at tt fell 2:1 from the bottom to the top of the window.
  Cause: as the starving current rises the ring nears its unstarved ceiling (about 2.5 GHz tt, 1.75 GHz
  ss in band 0), set by the inverters' gate load, which the 8% step rule keeps at 150 fF or more a node
  for a 9.2 fF unit. With an earlier, softer knee (and mirror 36) the same ring deviated 34% at tt; the
  final knee gives 21%, not +-15%. Open.
- F6. Deck mechanics (ngspice): vectors made with `let` before a transient are not seen after it, and
  a vector named like a node (vh) was read as the node; summary figures came out as garbage and failed
  measures left placeholder values in the table. Fix: results kept in the const plot, VDD/2 passed as a
  shell variable, the table zeroed first and failed points counted and made to fail every summary figure.
- F7. Band steps at sf: with one fixed MIM unit a node the largest mid-window step at sf (cap high,
  -40 C) was 8.67%, against 6.86% at ss. Cause: at sf the node's effective capacitance is lower (cold,
  slow NMOS), so one unit is a larger share. Fix: two fixed units (mid-window 8.00% at sf, ss band 0
  down from 1.425 to 1.326 GHz). At the window's bottom sf steps still reach 10.4%: open.
- F8. Oscillator gain 3.75 times the budget: the first cut (vtoi R1 15 kOhm, floor 21 uA, strong knee)
  gave Kv/f about 0.75 /V at the tt lock points (budget: 0.20 /V at least, with g = Icp Kv / N = 800 A Hz/V
  reached at pump codes 23 to 40). The gain trim then picked code 11 (22 uA), and the transistor loop,
  started 30 mV off its lock point, settled far too slowly: the phase error's tail (area C2 x 30 mV / Icp,
  C2 = 50 pF) decayed from about 3 ns with the filter zero's 0.6 us and was still over 100 ps after 2 us
  (`benches/loop.py --corner tt --mdiv 9`). Cause: most of vtoi's current came from the vctrl branch (about
  25 of 47 uA at 0.9 V, 38 to 79 uA/V), so I(vctrl) changed 3:1 over the window. Fix: the floor carries most
  of the current (Rf 60 -> 41 kOhm, about 28 uA at tt), R1 15 -> 47 kOhm (about 21 uA/V), knee device
  0.6/2 -> 0.42/6: Kv/f 0.32 to 0.34 /V at the tt lock points (`benches/osc.sp`, tt), so Icp = 800 N / Kv is 47
  to 50 uA: codes about 23 to 25 at tt instead of 11.
- F9. Lower gain against coverage. With Kv/f about 0.3 /V (R1 47 kOhm, Rf 34 kOhm, knee 0.42/3; scratch
  runs of the osc deck's points) band 15 at 0.5 V ran 0.97 GHz at ff (spec 0.9) and band 0 at VDD - 0.5 V
  1.18 GHz at ss (plan 1.30), while sf (1.60 GHz) and fs (0.80 GHz) had room. Cause: with a small window
  ratio the bank and the corners must cover alone, and both spread: the floor current is (VDD - Vgs)/Rf,
  and the current at 0.5 V (mostly floor) was
  1.64 times larger at ff than at ss (supply and res_high_po); the 2 x 2 um MIM unit spreads 7.35 to
  11.7 fF between cap low and high (perimeter term 0.03 to 0.35 fF/um), so the bank ratio at mid-window is
  1.77 at ff and 1.57 at fs against 2.37 at sf, where the 8% step rule binds. Partial fix: floor lowered
  until ff band 15 at 0.5 V met 0.88 GHz (0.876, Rf 41 kOhm) and the knee kept, weak, to widen the window at the
  top (ss band 0 at VDD - 0.5 V 1.12 GHz, over the spec's 1.1, under the plan's 1.30). Open: the plan's
  schematic margins at ss need the band plan re-budgeted (see the notes, Unmet).
  - The knee's size: at W/L 0.14 (0.42/3) it raised Kv/f to about 0.37 /V; with no knee the ss band 0
    top fell under 1.1 GHz. Fix: the knee at W/L 0.07 (0.42/6).
- F10. A faster ring did not help coverage: inverter NMOS L 0.3 -> 0.15 with three fixed MIM units a node
  (scratch) raised ss band 0 at the top to 1.40 GHz but ff band 15 at 0.5 V to 1.19 GHz: the ratio of the
  two, which the plan's margins need at 1.48 (1.30 / 0.88) or more, fell from 1.22 to 1.18, since at cap low the extra MIM weighs
  less. Not kept; the vco is unchanged.
- F11. A regular-Vt floor device (nfet_01v8 4/1, Rf 28 kOhm), meant to make the floor rise with
  temperature (ss hot, ff cold), raised ff's floor against tt (1.37 times, against 1.31 with lvt): its
  process shift outweighs the cold shift. Not kept.
- F12. Deck mechanics: a scratch deck that skipped points with `continue` inside nested `while` loops in
  .control stalled (four points in ten minutes; each point alone takes 3.5 s). Fix: a flat list of
  (band, control) pairs with no `continue`.
- F13. Band steps and Kv flatness at sf with the lower-gain cut: 8.78% at mid-window (9.60% at 0.5 V) and
  21.0% (`benches/osc.sp`, sf), against 8.00% and 10.4% on the first cut. Likely cause: with less current
  the sf ring is less limited by its inverters, so f follows 1/C (steps) more closely, and the knee's
  share of the slope grows at the cold corner. Not fixed: one more fixed MIM unit a node would cost the
  ss top, which has 1.8% left over the spec's 1.1 GHz. Open, with F7 and F9.
- F14. The V-to-I's noise set the jitter (the model notes, Results).
  - What failed: at k = 1 vtoi gave 11.59 of the 11.99 ps total at tt and 11.44 of 12.20 ps at ss (M = 9;
    `signoff sim signoff/pll.toml model --corner tt|ss`), over the 12 ps limit at ss and three times the
    plan's 4 ps.
  - Cause: the ring's starving devices are 32 x the diodes' unit, so they copy the noise current of the
    diodes and the PMOS copy (95% of vtoi's noise at 1 MHz, tt) with a gain of 32 on top of the 36 uA
    signal.
  - Fix: vtoi scaled by k = 4 (every device of the three branches, both diodes, the copy and the series
    enable switches m = 4 of its unit, each resistor m = 4 units): every node voltage and the ring's
    current stay, the gain from the diodes to the ring falls to 8 and the relative noise power 4 x.
  - Same benches after: vtoi 5.78 ps at tt and 5.69 ps at ss (M = 9), totals 6.53 and 7.08 ps (all M:
    6.47 to 6.56 tt, 5.64 to 7.08 ss); loop bandwidth within 0.5%, peaking within 0.01 dB, phase margin
    within 0.3 deg of before, cold start the same, relock the same or 0.02 us shorter.
  - After, at the other corners (the k = 1 cut was not run there with the present cells): jitter 5.72 to
    8.24 ps at ff, 7.40 to 8.98 ps at sf (vtoi 7.97 ps at M = 9), 4.49 to 4.55 ps at fs, and loop_bw,
    peaking, cold_start, relock and pump_match met there.
  - The osc bench at the five corners: band edges within 0.15% and Kv/f at mid-window within 0.6% (ss band
    0 top 1.12125 -> 1.12135 GHz; ff band 15 at 0.5 V 0.87564 -> 0.87614 GHz).
  - The duty bench at sf, 30 samples: the pin's sigma 0.70 -> 0.53 points at 1.1 GHz and 0.73 -> 0.60 at
    0.9 GHz, ck's 1.40 -> 1.03 and 1.29 -> 0.97; all values 48.48 to 50.97 -> 48.15 to 51.31% (limit 47 to
    53). The pin's mean at 1.1 GHz 0.21 points lower although ck's rose 0.13 (the bench's search now reads
    Kv/f 0.39 /V after its vctrl step, 0.31 before, most likely as the bias lines settle faster, and picks
    other control voltages; not analysed further).
  - Costs: vtoi's supply 0.128 -> 0.513 mW at 0.9 V, tt (+0.39 mW); its gate on vctrl 37 -> 147 fF (ac,
    1 MHz, 0.9 V, tt), so the filter's C3 device shrank from 8.7 to 4.65 um square to keep C3's total at
    0.204 pF at tt (0.209 pF at ss against 0.225: the MOS gate does not follow the cap corner).
  - Standby (`signoff sim signoff/pll.toml standby --corner X`): +18 nA at tt, the same at ff, 20.67 ->
    35.66 uA at fs (limit 50). The PMOS copy XMPm, off with its gate and source at VDD and its drain on the
    clamped nbias, passes about 5 uA a unit at fs, 125 C (a design deck of vtoi alone: 20.1 uA of its
    22.0 uA off current at k = 4). An NMOS switch on en in series with its drain cut that to 5 nA in the
    same deck but left the copy 0.3 to 0.6% short at W = 10 um x 4 (the ring's NMOS side, and the ss top
    with it, would move): not done.
  - Limits: k stops near 5 here: vtoi's gate (37 fF a unit) and the 10 fF route must stay under C3's
    0.204 pF. Units (m), not W x 4: one 20 um diode would fall in another model bin than the 5 um unit and
    move the 32:1 ratio the tuning was set on.
  - The nbias clamp XMpd, the same SPICE name as the PMOS diode XMPd, is now XMnc.
  - At k = 4 the nbias clamp XMnc, not scaled, holds nbias at about 55 mV at fs, 125 C against the copy's
    off current (14 mV at k = 1), with the ring's PMOS side off. Accepted.
- F15. Third cut (the design review, finding C8), a larger bank unit alone: no fixed MIM units, the bank's
  unit 2.4 to 2.5 um square, inverter NMOS 10 um, 32 to 35 starving units (a scratch deck of bands 0, 1, 2,
  7, 8 and 15 at 0.5 V, 0.5 VDD and VDD - 0.5 V, at ss, ff and sf) reached ss band 0 at VDD - 0.5 V 1.24 to
  1.29 GHz and ff band 15 at 0.5 V 0.76 to 0.79 GHz, but the worst overlap at sf fell to 21 to 28% (bands 0
  and 1; target 40). Cause: at sf (the kit's sf is fast NMOS, slow PMOS; this entry first read the letters the other way, shared design review, K2; cap high, -40 C) band 0 ran 1.46 to 1.79 GHz with a
  span of only 16 to 17% while the step from band 0 to band 1 was 12.8 to 13.4%, close to the unit's full
  share of the node; a wider inverter NMOS widened that span, so the inverter's NMOS edge is the likely limit
  (not analysed further). Fix: inverter NMOS 10 -> 16 um: the same scratch deck gave 41.7% at sf with ss band 0
  at the top and ff band 15 at the bottom almost unchanged (1.293 -> 1.298 GHz, 0.787 -> 0.786 GHz).
- F16. Third cut, other ways that did not pay (same scratch deck): both inverters 33% wider (40/13.3 um)
  slowed ss band 0 at the top from 1.293 to 1.165 GHz (gate load); the PMOS alone wider (40/10 um) slowed
  it to 1.140 GHz and left the sf overlap at 27%; 27% more starving current (44.8 units) with the wider
  inverters lowered the ratio of ss band 0 at the top to ff band 15 at the bottom from 1.58 to 1.47 (ss band
  0 near its ceiling while ff band 15 follows the current); an inverter NMOS of 22 um raised the overlap but
  slowed ss band 0 at the top by 4.8%. Not kept.
- F17. The third cut with 36 starving units met the band plan on the schematic with its floorplan wire
  loads (ss band 0 at VDD - 0.5 V 1.316 GHz), but its drawn and extracted ring reached only 1.121 GHz there
  (`signoff sim signoff/pll.toml osc --corner ss` with the vco's layout key, on a scratch copy), 1.9% over
  band_high's 1.1 GHz: the same thin margin as the second cut (C8). Cause: the extraction put 49 to 53 fF
  of wiring on each ring node against the 12 fF estimate (the ring channel's VSS shield tracks, the banks'
  metal 4 bars, the inverters' gates contacted at both ends; Notes, vco_layout), and 35 fF on each
  starving drain against 3 fF; the extracted ring ran at 0.85 of the schematic at band 0's top (tt 0.847,
  ss 0.852). Fix, the band plan re-budgeted from the measured movement: 44 starving units (PMOS 220 um,
  NMOS 82.5 um): extracted, ss band 0 at the top 1.260 GHz, ff band 15 at 0.5 V 0.845 GHz (limit 0.9), sf
  overlap 50.1% (the same bench at ss and ff on a scratch copy, at tt, sf and fs on this tree). The ring's
  share of power grows by about a fifth.
- F18. Duty after the third cut.
  - What failed: with the 16 um inverter NMOS and the extracted ring, the duty bench (`signoff sim
    signoff/pll.toml duty --samples 30`, with the vco's layout key) gave 50.79 to 53.17% at fs, 2 of 60
    values over the 53% limit (the second cut's schematic: 48.16 to 52.13% over the five corners).
  - Cause: the first buffer was balanced on the second cut's n1 edges (C5); the wider inverter NMOS and
    the extraction's load change them, and fs moved up.
  - Attempts, each at fs and sf with 30 samples (first stage PMOS XMb1p / second stage PMOS XMb2p, um):

| XMb1p / XMb2p (um) | result |
|---|---|
| 2.0 / 9.6 and 2.2 / 9.6 | raised the duty (fs up to 53.86 and 54.45%): a wider first-stage PMOS raises the trip point of nb, but ck's high time grew; the direction was guessed wrong |
| 1.6 / 9.6 and 1.5 / 9.6 | lowered fs and sf alike (sf 46.97 and 45.84% at the bottom) |
| 1.6 and 1.7 / 12 | lowered sf more than fs (sf down to 45.11%) |
| 1.6 / 7.2 | fs at 53.36% |
| 1.7 / 8.4 | fs 50.85 to 52.91%, sf 48.65 to 51.50%; then tt 50.34 to 52.56%, ff 49.58 to 52.32% and ss 50.65 to 53.08% (one value over): the duty sat high at every corner but sf |
| 1.6 / 8.4 and 1.65 / 8.4 | sf at 47.66 and 47.54% |

  - The second stage's NMOS XMb2n moves all corners alike: 4.8 um (from 4) raised ss to 51.40 to 54.26%
    and sf to 49.10 to 52.32%; 3.2 um lowered ss to 49.23 to 51.93% and sf to 47.51 to 50.65%.
  - Fix: XMb1p 1.7, XMb2p 8.4, XMb2n 3.2 um; tt, ff and fs were not run on this last size before CI's
    sign-off run, which runs the row at the five corners (its figures: README).
  - The ring's N/P mismatch sets about 1% of sigma (the clkbuf notes). (1.5 um for XMb1p did not pass the
    layout's DRC as drawn; not pursued.)
  - XMb1p at 1.8 um (the second cut's size): with the third cut's ring and its extraction, n1's edges put
    fs 0.2 points over the duty limit. Cause: the buffer was balanced on the second cut's n1 edges. Fix:
    1.7 um, as above.
  - XMb2p at 12 um on the extracted third-cut ring lowered sf's duty 1.9 points and fs's 1.1. Cause: a
    wider second stage slows nb and shifts the skew cancellation toward sf. Fix: 8.4 um (9.6 um on the
    second cut's schematic).
- F19. Comments out of date in cells/vtoi.spice: they said the ring's starving devices were 32 x the
  diode unit and copied the diodes' noise with a gain of 32 / 4 = 8; since the third cut's 44 units (F17)
  they are 44 x the unit, a gain of 11 at k = 4. Cause: comments not updated with the cuts. Fix: the
  comments and the notes give the present figures.

- F20. The standby row at fs failed once the logic's current was counted (issue 19, Design review G3):
  56.97 uA against 50 (analog 36.2, logic 20.8 from the ff 100 C Liberty). Cause: vtoi's lvt copy XMPm,
  gate and source at VDD and drain on the clamped nbias, leaked 20.08 uA at fs, 125 C. Fix: XMsw, an NMOS
  on en in series with the copy's drain: vtoi 5 nA with en low, the row 36.87 uA at fs and 9.49 uA at tt
  (Notes, vtoi: Standby).
- F21. vtoi's standby cut starved the copy into nbias at the slow NMOS, cold and low supply (shared design
  review, K2): at the kit's fs, -40 C, 1.71 V the copy was 6.19% short at vctrl 0.5 V and 22.54% at 1.21 V
  against an uncut copy, and 1.05% at ss, 0.89% at fs (`make vtoi-cut`, Runs, run 47), so the ring's NMOS
  half ran weaker than its PMOS half near the window's top. Cause: F20's XMsw carried the copy's current
  with its source on nbias, near 0.8 V, its gate at VDD and its body on VSS: VDD - nbias less a threshold
  raised by the body effect left it near threshold there (480 mV across it). Tried: a PMOS at the copy's
  source (degenerates the copy: 320 um still 1.1 to 1.2% short; leaks microamps hot), XMsw 128 um with its
  body on its source (0.36% short, a deep n-well). Fix: XMsw moved into the NMOS diode's gate connection,
  where it carries no DC current: the copy within 0.001% of an uncut copy at every point, vtoi 5.6 nA with
  en low at fs and 10.9 nA at ff, 125 C, 1.89 V (Notes, vtoi: Standby).

## Divider: div2, div23

1. **Reset to all zeros put the first edge at a fixed 8 pq cycles for every M.** The first cut reset
   both flip-flops of every cell to 0; after rst fell the first fdiv edge came 15 to 16 ck periods
   later for M = 9, 10 and 11 (tt), 2 to 6 ck periods before the next reference edge, so a realignment
   would start 2 to 6 ns off. Cause: the all-zero state is not a state of the running chain just after
   an output edge. Fix: a bit-level model of the chain over all 64 reset states showed that a = 0,
   b = 1 in every cell gives the first edge at exactly M pq edges for M = 9, 10, 11; flip-flop B was
   made settable (master NOR with rst, slave NAND with rstb). Now 9 / 10 / 11 pq edges at all five
   corners.
2. **Odd-M periods alternating by +-6.7 ps (tt) with the first-cut prescaler** (figures in this item
   from first-cut runs of the deck, before items 1 and 7). Cause: the
   state-dependent ck load of the counting div2 on pq (see above). Fix: the prescaler's output
   inverter made 1.5 times stronger (3/1.5 um) and the register narrowed by a quarter: +-3.7 ps at tt,
   prescaler fmax 5.3 -> 5.0 GHz at tt, 4.2 -> 3.8 GHz at ss, ck input 8.4 -> 5.9 fF, power 350 -> 339 uW.
3. **Bench: every measure failed after the second analysis.** Vectors made with `let` belong to the
   plot of the analysis that made them, so VDD/2 and M were gone after the next `tran`. Fix: recompute
   them after each run; carry values across runs in shell variables (`set`).
4. **Bench: the modulus parameter vanished from the dev headers.** The deck took M from the header's
   `mdiv`, which the regenerated headers no longer define (`Undefined parameter [mdiv]`). Fix: the deck
   sets M itself (`.param mdev`, then `alter` of the p sources for 9, 10, 11 in one run).
5. **Bench: the fmax search took about 16 s a step.** `alterparam` plus `reset` re-reads the models at
   each step. Fix: `alter @vck[pulse]` changes the clock without a re-read, and the search goes in
   0.4 GHz then 0.1 GHz steps.
6. **Bench: the ck drive read as 1.7 uW.** The average power of an ideal source into a gate is near zero
   (the charge comes back); fix: report the switched capacitance (charge over 2 VDD a cycle) and
   C VDD^2 f from it.
7. **Bench: at sf the first fdiv edge came after M - 1 pq edges.** rst fell (50%) at 5.025 ns, 0.1 ns
   after a pq rising edge; the 2/3 cells see fi through two inverters, so they took that edge as the
   first after release, while the bench counted from rst's 50% point. Cause: a release inside the edge's
   window, not a fault of the cells; it is the asynchronous-release uncertainty noted above. Fix: the
   bench releases rst 0.6 of a ck period after a ck rising edge, clear of the pq edges at every corner.

Div23 on TSPC registers (issue 6; the review of the first cut, C2):

8. First TSPC cut: a release of rst while fi was high counted the edge before it. The first cut
   (30 MOSFETs) reset only the register outputs (a = 0, bn = 0) and cut their stage-3 pull-ups; its
   stage 1 and 2 kept evaluating in the first cell, whose fi (pq) runs during reset. Its tt run of the
   old deck divided correctly (18 / 20 / 22, 9 / 10 / 11 pq edges), but that release fell while pq was
   low; read through the circuit, a release while fi is high lets stage 3 take the value evaluated at
   that fi edge at once, so the first fdiv edge would come one pq period early for half of the release
   phases. Cause: the reset did not stop evaluation. Fix: rst also pulls ga and gb low and cuts both
   stage-1 pull-ups (one shared PMOS, two NMOS: 32 MOSFETs), so nothing is evaluated in reset and
   stage 1 cannot raise ga or gb before fi falls; the bench now releases rst in both halves of pq
   (run 1 and run 1b).
9. Bench: every measure of the new deck failed at first. The deck named a vector `ne`, which is
   ngspice's not-equal operator (`let tstop = trel + (2*9*ne + 6)/f`: syntax error, no tstop, no
   transient). Fix: renamed `nedg`.
10. A release of rst lifted the later cells' held a to 0.38 V (tt). The second cut (32 MOSFETs) cut
   both stage-1 pull-ups with one PMOS at their VDD end. In reset its shared node discharged into the
   grounded ga through MPA1 (gate a, on with a = 0); at the release it rose to VDD and coupled through
   MPA1's channel onto a, which floats in the later cells until their first fi edge: 0.38 V on a held 0
   in the last cell at 0.9 GHz (the bench's hold sample; seen in a transient of a, xd2). Cause: a reset
   device above a device gated by a floating node. Fix: one reset PMOS per register, below the logic
   pair and above the fi device (MPRA, MPRB; 33 MOSFETs), so the nodes under a's gate stay at VDD in
   reset: the same sample reads 0.001 V.
11. Bench: the divider's fmax at ss read 1.6 GHz at M = 10 with a pass that also required M pq edges
   from the release to the first fdiv edge (the 32-MOSFET cut); the periods were right (20.000 ck
   periods) up to the highest step tried, 1.8 GHz. Cause: the bench releases rst half a ck period before
   a pq edge, 0.29 ns at 1.7 GHz, shorter than that cut's stage 1 needed after the release to raise ga
   (four PMOS in series, the shared reset PMOS among them): that edge was not counted and the first fdiv
   edge came one pq period later. That is the release's setup time, not a division failure (the
   33-MOSFET cell's: 150 to 200 ps at ss, 1.1 GHz, run 6). Fix: the fmax pass is the three periods (the first from the reset state); the pq
   edge count is printed at each step, and the setup time is reported with the release figures.

## Phase detector and reference buffer: pfd, refbuf

1. **Bench too slow.** Ten pfd copies (one per offset) at a 5 ps maximum step reached 16 ns in
   4 minutes, and the run was terminated.
   - Cause: about 2000 BSIM4 devices at a step forced well below what the edges need.
   - Fix: one copy whose fdiv offset changes every two cycles (PWL), a 100 ps maximum step (200
     steps a cycle), with the edges refined by the truncation-error control. One corner now runs
     in about 50 s.
2. **The window flops were clocked on the wrong edge.** The 300 ps lines had three inversions
   (input inverter, RC receiver, clock driver), so the window flops clocked on falling edges.
   - Fix: two inversions; the RC receiver is the clock driver.
3. **Control-block measures failed.** In `.control`, `{vdd}` is not visible and `( a, b )` is not
   a vector literal.
   - Fix: `v(vdda)[0]` and `compose`.
4. **late high from t = 0 with arm low.**
   - Cause: the operating point put the late flop in its set state, and nothing cleared it until
     clr.
   - Fix: the bench holds clr with rst at start. The logic must hold clr while disabled; this is
     noted in the cell header and above.
5. **Reset path too long: 457 ps at tt, 530 ps pulses.** The path was a NAND, an inverter, an RC
   stage (12 kOhm, 9 fF), another inverter and the reset NAND, and every gate cost about 80 to
   120 ps with its wire loads.
   - Fix: NAND to NAND, with no inverters and in the end no RC.
6. **Double pulses once the reset got short.** With the RC gone, rr fell before the masters had
   been reset through rrb. The flops set again after reset: 13 to 56 ps slivers at ss, and widths
   read from the wrong pulse.
   - Cause: the same race as the kit flops' need for a delay in their reset (known traps,
     Circuits).
   - Fix: rr = NAND3(nq, nq delayed by two inverters, rstb), a fast set and a delayed release.
7. **False late at tt in the -400 ps cycle** when the guard was shortened to 1.16 ns with a
   minimum-size AOI. DN fell at 0.96 ns and the AOI output at 1.175 ns, which was 10 ps after the
   late-flop clock.
   - Fix: AOI P devices 2x, and the guard at 1.31 ns at tt. It still fails at fs (above).
8. **30 ps static offset between qu and qd.**
   - Cause: the AOI's gate load on qd only.
   - Fix: a balance inverter of the same size on qu; now 2 to 6 ps.
9. **34 ps asymmetry in the window.**
   - Cause: fi drove both the 300 ps line and the 1.5 ns line.
   - Fix: the 1.5 ns line has its own input inverter (gi).
10. **RC delay lines do not follow the corners less than gates do.** The assumption behind them
    was wrong: R and C are both high at ss and sf and both low at ff and fs, res_high_po has a
    positive temperature coefficient (+0.5e-3/K, hot at ss), and the receivers' trip points move at
    sf and fs. The lines spread 1.8 to 2.3x. This is not fixed: see the win and late items above.
11. **Hysteresis comment was wrong.** The refbuf comment claimed about +-0.1 V of hysteresis; the
    measured width is 0.45 V at tt (0.35 to 0.60 V over the corners).
    - Fix: the comment now gives the measured figures. With 200 ps edges the wide hysteresis costs
      only delay (199 ps rise at tt), and the duty stays at 50.0 to 50.2%.
12. **Guard comment out of date.** cells/pfd.spice called the guard line "the 1.5 ns line" after it
    became about 1.2 ns. Cause: the comment not updated with the cut. Fix: the comment and the notes give
    the present figure.
13. **Loop gain far above the trim's (misty-lock issue 34).** The transistor loop ran at about 3.8 MHz at tt
    and above 5 MHz with at least 2.2 dB of peaking at sf, where the gain bench gave 1.96 to 2.36 MHz: near
    zero phase error the pfd and pump gave 1.6 to 3.0 times more charge per unit of phase than the pump's
    DC current, which the trim sets and the gain bench took (Runs, run 76: the gain bench with the measured
    slope on the cells before this fix, 3.2 to 6.1 MHz at the five corners, 2.0 to 2.4 dB at sf and at ss,
    -40 C, 1.71 V).
    - Cause: the pulses were too short for the pump. At tt the reset gave about 200 ps pulses; the down
      pump's current took about 100 ps to rise and had not settled when the later pulse ended (its steering
      node sd dips when the gates cross and recovers through the switch, about 0.5 pF behind 1 to 2 kOhm),
      so its charge grew 1.5 times faster than its width near 200 ps, and 3 to 4 times near 170 ps. The
      later flop's output also fell about 10 ps sooner than the earlier one's after the same reset, so the
      width difference grew 1.28 times as fast as the phase error. The reset NAND's slower set when both
      inputs rise together (a cusp of about 8 ps at zero) cancels in the charge while the pump is linear.
    - Fix: rr = NAND(nqd, rstb): the reset is set, as well as released, through the two delay inverters;
      pulses of about 320 ps at tt (240 at ff, 440 at ss). The slope near zero came to 1.15 to 1.24 times
      the DC current, but the zero crossing moved to +38 ps at sf and -22 ps at fs: at those corners one
      side's dump switch turned off before its out switch turned on, and the steering node's dip came back
      from out during the now longer pulse. Second fix: the dump switches' turn-off devices a quarter of
      their stack partners (cp's XAu3, XBd1), so each side's out switch is on first, and the pfd's balance
      inverter on qu at minimum size. Zero crossing -15 to +16 ps; slope near zero 1.09 to 1.23 times the
      DC current at each M's code and lock point (the gain bench at the five corners and fs, -40 C, 1.71 V;
      Runs, run 76).
14. **Tried for item 13 and not kept** (pfdcp at code 26, tt and sf; slope near zero and offset):
    - the down pump's steering switches lvt (2 um, then 4 um): 89.7 and 98.8 uA at tt, 140 and 161 uA at sf
      (91 and 131 before): the switch's threshold was not what held its current back;
    - the steering gates' break edges slowed and the down switch's make edge sped up (cp's NAND and NOR
      sizes): the down pump alone grew within 2% (tt) and 8% (sf) of its DC current from 150 ps on, but with the pfd the
      offset went to -28 to -108 ps and the slope stayed at 88 to 148 uA;
    - four delay inverters (pulses of 363 ps at tt, 497 at ss): 1.14 times at tt, but offsets of +46 ps at sf
      and -24 ps at fs; two inverters (kept) give +38 and -22 ps.

## Charge pump and bias: cp, bias

1. **V-to-I stuck at 14 uA (tt).** The first Iu stage was an NMOS follower (gate from the OTA, source on RI)
   under a PMOS diode. Cause: the PMOS-input OTA's output cannot rise above its tail node (about t3 + Vsg, 1.2
   to 1.3 V), and the follower needed t3 + Vgs + body effect, more than that. The narrow PMOS diode also
   pushed the follower into triode. Fix: the OTA drives the gate of a PMOS (MP) that sources Iu into RI
   directly, and PO copies it on the same gate. The gate then sits at 0.4 to 0.8 V, inside the OTA's range.
2. **MP too narrow (W/L 2).** Its Vsg of 1.5 V put the OTA output at 0.1 to 0.4 V, near its floor: vs was 6 to
   23 mV short of t3. Fix: W = 32 um, L = 2 um. vs is now within 2 to 7 mV of t3 at every corner; the
   remaining error is the 5-transistor OTA's systematic offset.
3. **First cp_dev deck did not run.** Cause: vectors and `$&` values defined in one plot are lost after
   `reset` and a new analysis, and `alterparam` loops left the sweep limits undefined. Fix: one DC sweep over
   parallel copies (one bias + cp per case) with a normalised sweep variable, so all figures come from one
   plot.
4. **gmin = 1e-15 to read pA leakage.** The DC sweep fell into gmin stepping at every point and did not finish
   in 5 min. Fix: the default gmin. The leakage reading then has a floor of about 1 pA, which is far below the
   hold budget (26 nA: 10 mV over 20 us on 52 pF; the review of the first cut, C9).
5. **Up current fell 3% at the top of the window; code-63 mismatch 3.95% (tt).** Cause: the 4 um lvt up
   switch dropped 150 mV at 64 uA, and the PMOS mirror kept 0.27 V, so at out = VDD - 0.5 V the cascode had
   about 70 mV and was in triode. Fix: switches W 12 um, PMOS mirror unit W 2 -> 3 um, PMOS cascode L 0.5 -> 1
   um. Worst at tt is now 1.5%.
6. **vforce static error +-6 mV (tt).** Cause: channel-length modulation in the x6 output mirrors of the
   vforce buffer (L = 1 um), while one input pair is cut off at each end. Fix: L = 2 um on all its mirror
   devices; the error is now +4 / -3 mV.
7. **Iup 1.2 uA high at fs (125 C); mismatch 5.03% at code 16.** Cause: the lvt PMOS units of the bits that
   are off leak at Vsg = 0 (the lvt PMOS threshold is about 0.15 V at fs, 125 C). Fix: a standard-Vt PMOS
   supply switch per bit, W/L 2 / 0.5 per unit (at L = 0.15 um these leaked 0.38 uA themselves), and an
   always-on copy of it over the PMOS reference. Code-0 leakage is now 4.8 nA, and the worst mismatch at fs
   is 2.6%.
8. **Hold leakage 80 pA at fs near out = VDD - 0.5 V.** Cause: in hold, su sits above out by the drop of the
   conducting dump switch, and the off lvt out switch leaks in subthreshold with that voltage across it.
   A standard-Vt out switch was tried: it removed the subthreshold leak but added 69 pA of drain-junction
   leakage at every out. Fix: keep the lvt out switch and make the dump switch twice as wide (24 um), halving
   su - out. Worst now 11.7 pA at fs.
9. **3.5 uA drawn with en low at fs.** Cause: the lvt mirror gates of the vforce buffer float to about 0.3 V
   (NMOS) and VDD - 0.07 V (PMOS) with no bias, and the x6 output copies conduct. Fix: four minimum pull
   devices on en and enb hold those gates at their rails. 2.5 uA remains at fs (0.8 uA bias, 1.7 uA pump):
   it is open, see "What was not run".

Issue 6 (the review of the first cut, C3, C6, C7, C9; the design review, D7):

1. Static phase offset at ss (C3). The loop settled about +72 ps off at ss. The charge curve
   (`benches/pfdcp.py --corner ss --code 26`, out held at 0.855 V) gave -2.88 fC per cycle at zero phase
   error and its zero crossing at +51.6 ps, while UP and DN at the pfd differed by only 5 ps (300 / 305 ps).
   - Cause: cp's up dump switch (XSud) was twice the width of the up output switch (XSuo). So the up
     side's source node su sat 28 mV lower when the current went to dump than when it went to out
     (op at ss, code 26: su 0.886 V against 0.914 V). su carries the drains of all 63 PMOS cascodes
     (about 0.5 pF), so every UP pulse first recharged su from the pump current and delivered less charge
     to out. The DN side has equal switches and no such step.
   - Fix: XSud equal to XSuo (12 um). The charge at zero phase became +0.04 fC and the zero crossing
     -0.6 ps at ss (same command, 7 points). The off XSuo now sits twice as far below su in hold, so the
     hold leakage at fs, code 63, rose from 11 pA to 77 pA (op sweep over the window), still far under
     the 26 nA budget.
   - Before the fix (first cut): the charge curve's slope was 40 uA on the UP side against 47 uA on the
     DN side (`benches/pfdcp.py --corner ss --code 26`, 21 points); the reset pulse (300 ps at ss), the
     UP/DN width difference (5 ps) and the pump's static up and down currents at the lock point (under 1%
     apart) were ruled out as causes. The first cut's loops settled +38 ps off at tt and +72 ps at ss.
2. Charge-curve bench too slow. The first deck ran three cycles per phase point at a 10 ps maximum
   step: 17 s a point, 6 minutes for 21 points. A 50 ps maximum step ran in 6 s a point but moved the
   charge by up to 1.5 fC.
   - Cause: the whole cycle was stepped at the step that only the edges need.
   - Fix: one transient with one cycle per point and a breakpoint grid: 10 ps steps from 0.1 ns before
     each cycle's earlier edge to 1.6 ns after the later one, 100 ps elsewhere. It agrees with a 5 ps run
     to 0.005 fC at ss, and 21 points ran in 138 s on the shared machine (load 7 to 9).
3. Pump stop 2.64 ns at ss (D7). `benches/pump_stop.sp` at ss, after fix 1: pump_off_ns = 2.636.
   - Cause: the guard delay (res_high_po on MIM) spread 1.9x over the corners (fdiv to the guard clock:
     949 ps at ff, 1800 ps at ss), so ss sat at the top of the spread. In cp the stop path was slow:
     a minimum NMOS pulled ph down and a 1.68 um PMOS raised pb into four gates (0.49 ns from late to the
     pump off at ss).
   - Fix: the guard's RC stages use res_high_po into MOS gate capacitors (NMOS and PMOS, 2 x 2 um). The
     thin oxide spreads only a few %, so the RC product spreads 1.3x instead of 1.9x (op and ac scratch
     deck of single devices at the five corners). The stop path in cp has 4x NMOS in the NOR and a 4x
     pb inverter (0.28 ns from late to pump off at ss). With fix 4, `make pump-stop` gave 1.49, 1.88,
     1.20, 1.68 and 1.44 ns at tt, ss, ff, sf and fs.
   - Stop path sizes before the fix: NOR(hold, late) pull-downs 0.42 um and the pb inverter 0.84 / 1.68 um
     (0.49 ns from late to the pump current through 10% at ss); after: 1.68 um pull-downs and a 1.68 /
     3.36 um pb inverter (about 0.28 ns at ss, `make pump-stop`).
   - The deck (benches/pump_stop.sp) stopped the reference after the 180 ns edge; it now stops it after
     the 60 ns edge, starting from its operating point with two locked cycles after clr falls (same event,
     same 5 ps step).
4. Guard set on a 400 ps fdiv lead at fs (C6). The guard sampled DN itself, so its threshold was
   G - (reference to flop + reset path + DN's fall + gate + set-up). That is 520 to 890 ps of logic that
   spreads 1.7x between ff and ss, and the stop limit leaves G no room for it at ss.
   - Fix: the guard samples qd AND nq (DN high while no reference edge has set qu), so the reset path and
     DN's fall leave its timing.
   - Two failed tries on the way:
     - qd AND qub: at ss it set on a 500 ps lead. At the reset qd fell after qub had risen, and the
       glitch reached the sampling edge.
     - qd AND nqd (nq delayed two inverters): at ss it set on a 400 ps lead. The delayed nq and a
       two-PMOS-stack AOI put 500 ps between qu rising and ld falling.
   - Final form: gx = NAND3(arm, qd, nq) and ld = NAND2(gx, lqb). The critical edge passes one parallel
     PMOS and one NMOS stack, and the nq pull-down is 1.5x wider for its added load. The smallest fdiv
     lead that sets late (`benches/pfdcp.py --guard`) is now 525, 625, 450, 575 and 500 ps at tt, ss, ff,
     sf and fs.
5. MOS capacitors wired as drains. The first MOS-capacitor guard line had gate and drain swapped (the
   line on a drain), and the guard set at every lead. Fix: gate on the line; source, drain and body on the
   rail.
6. Standby current of cp (C7). With bias en low (iref = 0) cp drew 2.43 uA at fs (125 C, 1.89 V), code
   63, hold high (scratch op deck).
   - Cause: the enabled bits' supply switches stay on, so their lvt PMOS units and the buffer's lvt PMOS
     tail leak at Vsg = 0, and the buffer's x6 output mirrors multiply that leakage. After a header
     fixed that, 0.73 uA remained: each minimum-length static inverter (the code inverters) leaked
     83 nA through its off device.
   - Fix: a sleep level read from iref (two reference units against a weak pull-up). It drives two
     standard-Vt L = 0.5 um headers, one over the PMOS units and reference and one over the dump
     buffer's PMOS side. The static inverters get L = 0.5 um. Result: 0.15 uA at fs and 0.26 nA at ff.
7. Guard deck stopped: "timestep too small". The scratch guard deck (pfd alone, fdiv leads in 25 ps
   steps, 10 ps maximum step) stopped at all five corners at the falling corner of fdiv's PWL of the
   375 ps cycle, with or without KLU. ngspice blamed the branch of a source that does not move there.
   - Cause: not found. A Bsource that gated ref by time failed the same way at 69.6 ns.
   - Fix: ref as a PWL, and fdiv's corners moved 1.3 ps off the 25 ps grid (leads unchanged). The run then
     went through at every corner. As a precaution, `benches/pfdcp.py` leaves out any point of its
     breakpoint grid that falls within 1 ps of a source corner.
8. DN wider than UP at zero phase: 5 ps at ss before the guard's NAND3 loaded qd, 9 to 18 ps after
   (pfdcp at the five corners). Cause: the guard's NAND3 on qd. Not fixed (the offsets stay -12.3 to
   +4.1 ps).
9. Hold-leakage budget 1000 times too small (C9). The cp notes once gave it as 25 pA; 10 mV over 20 us on
   52 pF is 26 nA. Cause: not recorded. Fix: the notes and the review table give 26 nA.

Issue 19 (the review with the specification built, G1; `benches/bias_force.sp`, design runs unless named):

1. **Limit cycle of the vforce buffer with force low.** With the filter's force switches open, the
   buffer ran a limit cycle: 0.159 to 0.876 V at 113.6 MHz in the review's bias + lpf + cp deck, 1.1 V
   peak-to-peak at about 112 MHz at every corner in bias_force (Runs, run 36).
   - Cause: its only compensation was the 52 pF it forces; with the switches open about 25 fF (0.8 pF
     with the output banks' drains) is left, so its unity gain lies far above the mirror poles. The whole
     loop run never showed it: it starts the buffer at its operating point, an unstable equilibrium that a
     noiseless simulator can hold.
   - Fix: the buffer on only while force is high (the cell takes force). With force low a header and a
     footer cut its rails, clamps hold its output banks' gates at the rails, and vforce is parked on the
     selected tap. No oscillation remains: at most 1.8 mV peak-to-peak 150 ns after a 10 fC kick.
2. **Forcing missed with the real switches, both cells.** vforce was 14 mV (ss) and 25 mV (sf) from its
   level 0.4 us after force rose, on the old cell as on the first off-state cell (bias_dev's plain 52 pF
   had shown 2.3 mV at most).
   - Cause: the filter's switches put kOhms between vforce and C2, and the buffer's 20 uA tails gave too
     little slew and gain.
   - Fix, in part: three units of every buffer device, so 60 uA tails and x18 banks: ss 1.8 mV.
   - Open: at sf the switches themselves are the limit (about 9 kOhm near 1.0 to 1.2 V): 8.8 mV on vforce
     and 65 mV on vctrl. With lvt NMOS halves and 4x PMOS halves in a scratch filter: 1.0 and 1.8 mV. The
     filter is not this task's file (Notes, bias).
3. **The buffer's cut lvt banks leaked into the ladder.** With gate clamps alone (no header), vforce sat
   28 mV above its tap at fs with force low and t3 moved 1.9%, so iref in lock would differ from the trim.
   - Fix: standard-Vt header and footer on the buffer's rails: 0.19% at fs.
4. **Force falling kicked iref.** The switches open with the buffer still on (the limit cycle's
   condition) for a few ns: vforce swung 0.3 V, and through the park and the ladder iref dipped 18% at sf.
   Slow rail cuts after the clamps made it worse (the floating NMOS rail rose to 0.9 V); clamps on the
   force pins directly gave 3 to 9%.
   - Fix: 2 pF and 1 kOhm from vforce to VSS: 2.1 to 2.9% for about 50 ns when force falls at vmid (the
     logic's CLOSE), 5 to 8% at vlo, whose tap is the V to I's own input (only when the loop does not close
     next).
5. **The filter's force switches did not settle the filter at sf (item 2's open part; lpf).** 0.4 us after
   force rose, vforce was 8.76 mV and vctrl 65.3 mV from the forced level at sf (vhi), vctrl 5.34 mV at ss
   (bias_force, the standard-Vt switches).
   - Cause: at sf (-40 C, 1.71 V) the standard NMOS half is off at 0.7 VDD and neither standard half
     conducts well near 0.6 VDD (about 3.1 kOhm for the 8 um PMOS at vhi, tens of kOhm below it), so C2's
     50 pF lagged; vctrl, behind R3 and a 0.84 um PMOS of about 29 kOhm at vhi, kept a large share of nz's
     residual while vforce itself stood near its level.
   - Fix: lvt halves on all three switches, the PMOS at L 0.35: nz 4 / 12 um, cpo 1 / 3 um, vctrl
     0.42 / 1 um. sf 0.41 mV on vforce and 0.33 mV on vctrl, every corner under 0.41 mV; hold droop of the
     switches at most 0.13 mV over 20 us at fs (Notes, lpf).

Issue 25 (one sel encoding, shared design review K1; `benches/bias_force.sp` with the logic's codes):

1. **The cell and the RTL disagreed on sel.** The RTL drives 0 vlo, 1 vmid, 2 vhi (the pin table); the cell
   decoded 00 and 11 as vmid, 01 as vlo, 10 as vhi, and every transistor bench drove 00 for vmid, so no
   bench saw it. On a chip the search would have counted at 0.30 VDD and lock parked vforce on t3, the V
   to I's own input (5 to 8% of iref at each fall of force). Fix: the cell decodes the pin table's
   encoding, every bench drives 01 for vmid, and the cosim bench reads each code at the cell.
2. **A park on t5 pulled the V to I's t3.** With the logic's codes an abort parks vforce on t5 from vlo or
   vhi; through the ladder that moved t3 and iref by 30% at tt (abort from vlo). Fix: the V to I reads a
   divider of its own (tv, 5 uA).
3. **The buffer's rail cut kicked iref by 2.1%.** When force falls the buffer's header and footer open and
   its x6 tails' gates kick pb and nb (pb down 0.1 V for about 15 ns); the V to I's tail sits on pb. Fix:
   the buffer's tails on bias diodes of their own (nbf, pbf): 0.003 to 0.005% at the five corners.
4. **The park crawled at sf.** After an abort from vhi, vforce stood 55 mV above t5 1 us later at sf,
   -40 C (vforce_pp 16.1 mV against 5): minimum standard transmission gates barely conduct at mid-rail
   there. Fix: the park gate and the mid tap's gate lvt, W 1 (PMOS 2 / 0.35): 1.0 mV.

## Output buffer: clkbuf

1. First cut (three inversions, Cc 5 x 5 um, Rf 100 kOhm, I1 0.5 / 1.5 um, equal fanouts): 220 ps delay
   and 150 ps edges at I1's output. Cause: I1 too small for I2 plus Rf's end. Fix: I1 1.2 um NMOS and a
   7 x 7 um Cc (10 x I1's gate) so the full ck edge reaches I1.
2. Three inversions with equal fanouts (P/N 3): 48.5% at sf, 51.7% at fs (1.0 GHz). Cause: with an odd
   count one stage's rise/fall imbalance is not cancelled (I1's was 17 ps at sf). Fix: the odd/even delay
   rule above (even stages slow).
3. Best three-inversion chain by that rule (grid over sizes and P/N): 49.55 to 50.43% with ff the outlier,
   49.40 to 50.59% with 100 ps input edges. Cause: too few stages to balance the corners' different
   load-dependent skews. Fix: five inversions (I1 + four), 49.82 to 50.24% on the same grid.
4. Mismatch at the smallest sizes that met the corners (I2 1.0 / 2.6 um, I5 10 / 26 um): sigma 0.32% at ss,
   0.28% at sf (10 seeds, 60 copies each). Cause: Vt mismatch of the small stages that see slow edges.
   Fix: I2..I5 1.5 times wider (I1 kept, for the load on ck): 0.25% and 0.23%, for 0.2 mW more.
5. Rf three times longer (180 kOhm, to lower the small-signal corner): duty 49.0% at ss and sf. Likely cause
   (not isolated): its 6 fF of poly capacitance loads I1's output and breaks the odd/even delay balance. Kept 60 kOhm; the
   small-signal corner stays at 0.2 GHz.
6. Finding D9's premise does not hold: "its threshold mismatch moves no edge". Under a rail-to-rail drive the
   self-bias loop holds the mean of `ac` at the mean of `s1`, that is duty x VDD, not at I1's trip point.
   Test (tt, scratch copies of the cell): changing I1's PMOS from 3.12 to 4.5 um (or 2.0 um) moved the duty
   by +1.16 (-1.76) points AC-coupled and +1.17 (-1.81) points with `in` wired straight to I1: the same. An
   offset dV at I1 moves the duty by about dV / (s T / 2 + VDD), s the slope at `ac`; the steep edge at `ac`
   is what keeps it small. What the AC coupling does give is independence of ck's DC level. So the review
   table does not count on the self-bias for threshold rejection.
7. With `in` stopped, I1 settles at its trip point and every stage sits mid-rail: 0.33 mW at tt, 2.47 mW at
   ff, and `out` undefined. Cause: self-bias with no enable. Open: the plan's port list has no enable; a
   park switch (e.g. an `en` that pulls `ac` low and cuts I1) would fix it (done: the buffer has an en port now, entry 8 below).

8. Park of the first try (I1 and I2 as NANDs with en, ac parked at VDD, ck held high by the ring): the whole
   PLL drew 58 uA in standby at tt (benches/standby.sp). Cause: not the buffer; the divider's TSPC
   prescaler, with ck held high, has a dynamic node that the operating point puts near mid-rail (div2 alone:
   19 uA at tt with ck high, 0.03 uA with ck low). Fix: the ring's first buffer parks ck LOW (nb = NAND(n1,
   en)), and clkbuf parks ac at VSS to match (I1 = NOR(ac, not en)), so the first rising ck edge at restart
   takes ac to about VDD and never outside the rails.
   - Before it (the ring's first buffer, first cut): two inverters (0.84/2 um, then 2/4.8 um), P/N 2.4 in
     the second stage, ck parked high with en low. Cause: no park on en and an unbalanced duty (C5, C7).
     Fix: nb = NAND(n1, en), then a larger second stage (10), ck parked low.
9. The park header in series with I1's PMOS (twice its width, I1 kept at 1.2 / 3.12 um) moved the pin's
   duty by -1.3 to -1.8 points at every corner (duty bench, five corners). Cause: I1's P/N sets the
   chain's offset (note 6: the self-bias does not cancel it), and the header weakens the pull-up. Fix: I1's
   PMOS 3.9 um with a 7.8 um header (4.2 um left the means of 30 mismatch samples 0.35 points high).
10. Duty at the pin balanced on the first buffer alone (P/N of its first inverter, no change to its second):
    ck spanned 47.6 to 49.8% over the corners with the first cut's buffer; lowering the trip point to centre
    it moved fs and ff more than sf (A: 49.1 to 50.7% at the pin, ff 48.6). Cause: the first inverter reads
    n1's slow edges at a trip point that moves with the corner's N/P skew. Fix: a larger second inverter
    (nb's slower edges move ck's edges the other way at a skewed corner): at twice the first cut's width
    the pin spans 49.29 to 50.74% without mismatch (five corners, 0.9 and 1.1 GHz, final cells); at three
    times sf went over (ck 51.5% at 1.1 GHz, pin 49.2%).
11. Mismatch at sf (8 seeds, copies of the deck with MC_MM_SWITCH=1; second stage then 14.4 / 6 um): ck's
    duty has a sigma of about 1.5%, the pin's about 1.0%, with the first buffer at 2.84 um of gate on n1. A diagnostic copy with the first
    stage four times wider cut ck's sigma only to about 1.05%, and the same seeds stayed the extremes in
    both: about 1% sigma of ck's duty comes from the ring's N/P current balance (the vtoi mirror diodes,
    1.875 x 0.3 and 5 x 0.35 um; 5 mV on pbias moves ck's duty 0.6 points at sf), not from the buffers.
    Not fixed here: the first stage cannot grow without slowing the ring (C8's thin coverage margin), and
    vtoi was left as it is. With the final cells the row is met at all five corners (30 samples:
    48.42 to 52.12%), but sf's pin sigma is 0.7% against 0.45 to 0.55% elsewhere; growing vtoi's diodes
    would cut it (the ring's duty budget), not done.
    - The 2.84 um of gate on n1 held while XMb1p was 1.8 um; with 1.7 um (F18) it is 2.74 um. The cell's
      comment said 2.84 um; it now gives 2.74 um (no code change).
12. Standby at ff: 126 to 133 uA, all of it in the divider (the prescaler div2 79 uA, the fcnt div2s 17 and
    29 uA with ck parked low; 0.1 uA at tt). Cause: the TSPC div2 keeps a dynamic node in either clock
    level, and at ff the operating point puts it near mid-rail, so its next stage conducts. Not the
    buffer's; open for the divider (a static hold in standby, e.g. div_rst acting on the div2 cells too).

## Loop and benches

- L1. The whole transistor loop, started 30 mV off its lock point, was still 101 to 105 ps off the
  reference after 3 us at tt (M = 9, 10, 11; Runs, run 3). Cause: the first-cut oscillator's
  Kv/f of about 0.75 /V, 3.75 times the plan's budget, made the trim pick code 11 (22 uA); the phase
  error's tail has an area of C2 x 30 mV / Icp and decays with the filter zero's time constant R2 C2 =
  0.6 us, so a small pump current leaves a large, slow tail (and the 30 mV start is 3.75 times the
  frequency step the plan assumed). Fix: a V-to-I with less gain, so the trim picks codes near 30
  (Oscillator, F8).
- L2. Loop bench: on a 2 us run the figures came out as the bench's "no lock" values although the loop
  had locked. Cause: the 1 us window was chosen by time and had to hold 51 divided edges; with the first
  edge 60 ns after the start it held 50. Fix: the window is the last 50 whole reference cycles (51
  divided edges), and a run counts as unlocked only when it has fewer edges or none in its last two
  reference cycles.
- L3. Loop bench, first runs: every oscillator point failed ("out of interval"). Cause: 45 ns from
  power-up was too short for the slow bands (and the bias lines at sf need about 45 ns to settle). Fix:
  105 ns a point, frequency timed over 20 periods after 60 ns.
- L4. Pump-stop deck (D7): the pump gave no current at all. Cause: the pfd's late flop has no power-on
  reset and came up set, so the pump was held from the start. Fix: clr high for the first 30 ns, as the
  logic will hold it while the PLL is disabled (Logic: Lock and reference loss).
- L5. Loop bench speed: 0.3 us of the whole transistor loop took 232 s (580 MOSFETs, about 4 Newton
  iterations a step, 15 ms a step with three runs sharing the machine), so 6 us at 15 runs would not fit
  CI's time. Fix: device bypass (27% faster on the same time points) and 3 us simulated, which is still
  within the review's "at most 6 us" (finding D10).
- L6. Loop bench at sf, M = 11 (CI's sign-off run): ngspice stopped 0.2 ps into the transient with
  "timestep too small", so that run printed no figure. Cause: the run starts with uic, every node at 0 V
  and the supply at once at 1.71 V, with the filter nodes set by .ic; at -40 C with the sf devices that
  hard start did not converge. Fix (issue 6, the review of the first cut, C4): VDD, en and the logic's high
  levels ramp from 0 in 5 ns, as the osc bench does; the run at sf, M = 11 is in CI's sign-off run.

- L7. Model comparison of the frequency step read 117% at tt, M = 10 (this issue's loop bench on the first-cut
  cells, Runs, run 7). Cause: the first PFD comparison after the divider's release (fdiv 547 ps
  early) left vctrl 16 mV under its start at the next divided edge in the transistor run (21 mV at its
  lowest) and 7.5 mV under it in the model, which integrates the measured charge curve: 60 ns after power-up the pump's bias lines are still settling, so the first pulse
  is not the settled pump's. Fix: the comparison starts at the fourth divided edge after the release, from
  the transistor run's own filter state there (cpo, nz and vctrl saved in the raw file) and phase; the
  frequency step is the ring's frequency at that vctrl less the target. The phase-step comparison, which
  measures each response against its own mean before the step, read 8.7% on the same run.
- L8. Design runs of the loop bench read the cells and the levels above from the working tree while other
  work changed them: one run stopped at its start on a port added to clkbuf ('too many parameters'). Fix:
  design runs of the whole loop run on a copy of the tree taken at their start.

- L9. Loop bench at ss, M = 11 (the rehearsal of CI's sign-off run on this issue's cells): lock error 170 ppm and
  largest phase error 135 ps in the window, the loop still settling; `arm` rose at 1.90 us, after the phase
  step. Cause: while VDD ramped from 0 (C4), the lpf's PMOS force switches (gate forceb, still near 0 V)
  and their junctions to a well still at 0 V drained the filter that .ic had set: cpo fell 350 mV and C2's
  node 50 mV within 2 ns, so the loop started 2 ns out of phase and settled on R2 C2's 0.6 us tail. The
  chip never powers up with a charged filter; the start is the bench's. Fix: the bench holds the three
  capacitor nodes at the start voltage through 10 mS while the supply comes up, fading out from 30 to
  36 ns, before the divider's release at 40 ns (a 60 ns check at ss, M = 11: all three nodes within
  0.3 mV of the start at 36 ns).

- L10. Loop bench at sf, M = 9, 10, 11 (CI's sign-off run of this issue): the loop does not pull in.
  - What failed: at M = 10 fdiv 1.78 ns late at 1.0 us and drifting later, vctrl flat at 0.874 V, 1.8 mV
    under the predicted lock point; `win` never high.
  - Seen: during each UP pulse, with the reference leading, cpo falls (0.8742 to 0.8728 V) instead of
    rising, so the pump gives no net UP charge; the static pump deck of the same run measured 42.2 uA up
    and 42.6 uA down at sf. A 220 ns copy of that run's deck with the pump's inner nodes saved (scratch,
    sf, M = 10) shows why: the dump node that cp's unity-gain buffer should hold at vctrl sits far under it
    (sd 0.16 V at 40 ns, 0.53 V at 120 ns, 0.73 V at 200 ns against cpo 0.87 V), and the up side's shared
    source node su at 0.82 V, so each UP pulse first recharges su from cpo. The previous cut's cells pulled
    in at sf, M = 9 and 10.
  - First guess (attempt 1): the dump buffer, through this issue's header on its PMOS side. Wrong: sd is
    the DN side's node, a switch drop under dump, not dump itself.
  - Cause (attempt 2, a transient of bias + cp alone at sf from power-up, out held at 0.874 V, code 25, up
    and dn pulsed as in the loop): the PMOS bits' gate lines. Each was passed to pref by a PMOS alone; pref
    is 0.78 V at sf (slow PMOS in the kit's letters, -40 C) and a PMOS with its body at VDD cannot pull a line below about 0.94
    to 1.06 V there, so the lines of the bits that were on sat 0.15 to 0.27 V over pref, the up units
    nearly off, su 10 mV over dump and the up current a tenth of its value; the buffer then held dump
    44 mV under out at full output. The operating point (the pump bench's .op) finds the other solution,
    the lines at pref, which hid it; a transient of the same circuit started from that operating point
    stays there.
  - Fix: each PMOS line's pass is a transmission gate (an NMOS added beside the PMOS, gate on the code
    bit); the same transient then holds dump within 4 mV of out at every corner (out = 0.9 V, code 25, at
    400 ns: tt 0.3, ss 0.5, ff 0.2, sf 2.9, fs 3.8 mV). The NMOS lines need no change (gn equal to iref
    within 0.5 mV at every corner in the same runs).
  - Tried too: a pump without gate-line switching on the PMOS side (the supply switches alone turning bits
    off, 18 MOSFETs fewer). It works, but loads pref with every unit's gate, and pref then took 300 ns from
    power-up at sf.
  - Loop bench at sf, M = 10 with the fix (design run on a copy of the tree, `benches/loop.py loop --corner
    sf --mdiv 10`, 1570 s): locks, 20.5 ppm, 33.5 ps (mean -25.5 ps), spur -73.3 dBc, arm at 1.485 us,
    late never set, phase step comparison 7.7%.
  - Still seen there: vctrl falls 47 mV in the first 60 ns after the release, because the pump's PMOS side
    is not biased yet (the cell stays asleep until about 55 ns at sf, while iref comes up, and pref then
    slews 0.9 V on about 7 pF with 20 uA, 150 ns more); the product's start wait (50 reference cycles)
    covers it, the bench's release at 40 ns does not (the frequency-step comparison at sf, L11).
- L11. Model comparison of the frequency step over 20% at tt, M = 11 (29.1%), ss (20.8, 26.1, 67.0%) and sf
  (CI's sign-off run of this issue), attempt 3 (after L7's two). Offline, with the model fitted again on the
  same corner's cells and the CI run's raw files of ss and tt, M = 11 (design check, not a bench): the
  stimulus the loop answers is not the 8 mV frequency step. At the first comparison the divided edge leads
  the reference by 1.56 ns at ss, M = 11 (the TSPC divider's first edge after its release comes early), and
  the loop's acquisition of that phase moves the frequency by up to 16 MHz, ten times the step (1.4 MHz);
  the model follows it within about 1 MHz, which is 60 to 90% of the step. Second, at odd M the divided
  edges alternate by a few ps cycle to cycle (cause in the divider not traced), so the frequency per
  reference cycle taken from the divided edges alternates by +-0.2 MHz once settled: +-15% of the step at
  ss, M = 11, with no frequency error in the ring. Fix of the second: the bench takes the transistor's
  frequency per reference cycle from clk_out (N output periods from each divided edge; its settled
  difference to the model falls to +-1%); tt, M = 11 offline: 34.8% from the divided edges, 26.6% from
  clk_out (with the same step). The first is the product's own start (the logic also releases the divider
  on a reference edge); the bench keeps it. Open: the model's large-signal acquisition (the pump's charge
  curve is measured over +-120 ps, the start is 1.5 ns) and sf's start (L10).
- L12. The frequency-step comparison's stimulus (the design review of the drawn ring, E1). Until issue 13 the
  loop bench's "frequency step" was vctrl started 8 mV over its lock point with the reference at 50 MHz
  throughout, and its three attempts (L7, L11) kept that stimulus: the loop answered the start's phase error
  (the divider's first edge up to 1.9 ck periods early, Notes, divider: First edge after the release) and, at sf, the pump's bias
  still coming up, so the row read 5 to 123% and meant nothing at any corner (CI's runs of 3959609 and
  29d42e5). Fix: the bench starts at the predicted lock point with the pump's and bias's nodes held at
  their operating point until the release (119 nodes, from a .op of bias + cp at the code); after the lock
  window and the phase step, the reference period is 0.2% shorter from the edge at 1.8002 us (a step of
  N fref 0.2 / 99.8 at the output, the reference leading); the model (model/timedomain.py, period_steps)
  starts from the run's filter state just before the last comparison before the step, and the error is
  divided by that output step.
- L13. The frequency-step comparison on the true step, first attempt: over 20% in the settling runs at ss
  (M = 10, 11: 34.9, 28.7%) and sf (24.8, 27.7%), 11.5 to 17.3% in the other settling runs, and 4.5 to
  9.4% on the whole transistor runs (tt M = 10, ss M = 9); Runs, runs 14 and 16. Which is wrong:
  the settling run's twin, not the loop, and the model only in part. The whole deck (the divider's own
  edges) sits at a static phase of -5 to -14 ps (fitted in the ten cycles) and agrees with the model within
  10%; the settling runs (the twin's fdiv, tanh edges of about 100 ps) sit at 12 to 72 ps, and the twin's
  edge alone moves it (400 ps edges: 47 ps lower, run 14). There the pfd + cp works on another part of its
  charge curve: at sf the curve (ideal 50 ps edges, five phases) gives 0.72 fC at 0 and 6.05 fC at 40 ps
  (133 uA of slope, three times Icp) and 47.6 uA beyond, and in the sf, M = 10 settling run the pump's
  charge for the first +53 and +94 ps after the step is about nil, then comes in bursts (scratch analysis
  in build/lead). Mends so far: the model starts at its own static phase plus the run's departure from the
  run's static phase (tt, M = 11: 17.3 to 15.2%). Next: the twin's fdiv edge shaped as the divider's
  (from the divider bench), checked by the settling run's static phase against the ten cycles'; then the
  charge curve with the loop's own edges and more points around the static phase.

- L14. The two-run loop bench's `.ic` named the filter's nodes with the instance twice (v(xpll.xpll.cpo), and
  v(xpll.vctrl) for the port vctrl): ngspice warned "IC on non-existent node ... ignored" in every loop run of
  issue 13's design runs, its rehearsal and CI's run. The filter therefore started at 0 V and reached its
  start only through the bench's holds (10 mS, about 5 ns on C2, during the supply ramp, well before their
  fade at 30 to 36 ns). Fix: the ignored line is taken out (the decks are otherwise the same, compared line
  by line), so the figures of those runs stand; the deck's docstring says how the filter starts.

- L15. CI's sign-off at three jobs a core (commit 562e8e2, the project's CI, Runs, run 18): the model
  bench at tt had not finished after its 30 minutes, so two model rows had no figure at tt and the two
  model-bench faults could catch nothing; CI failed at 90.2 min. Cause: sign-off's -j counts commands, and
  each model or loop command runs its block benches up to four at a time, so 24 commands put up to about 60
  ngspice runs on 8 cores (counted from the pools' sizes), with the whole runs at nice -5 ahead of them. Fix: two jobs a core again (the model bench
  took at most 16.5 min there); the whole runs gain instead by starting their deck once the ring is measured.

- L16. The frequency-step comparison on the true step, attempt 2: the settling run's twin given the divider's
  output stage (fdiv through a copy of the first div23 cell's mo inverter, driven by the phase twin), since
  the twin's ideal 70 to 80 ps edge was what L13 found moving the pfd's static phase. Result (Runs,
  run 20): at ss the settling run's static phase came 16 to 18 ps nearer the whole run's, its lock figures
  nearer the whole run's (ss, M = 10: 49.0 ppm and 61.7 ps against 95.8 and 89.6) and the frequency step
  19.2 and 23.5% (was 34.9 and 28.7); at sf the static phase went 62 and 63 ps down, past the whole run's, and the
  comparisons got worse (frequency step 61.1 and 52.7%, phase step 30.3% at M = 11). Not kept (branch
  twin-divider-stage). What the loop sweep (run 21) shows: the whole transistor loop meets the row at all
  15 points (5.0 to 16.6%), so the misses are the settling run's twin's, not the loop's or the model's.
  Next: fit the twin at the corner against the whole deck itself (its static phase from the ten-cycle run,
  which can run first from the predicted lock point), not against the divider's edge alone.

- L17. The project's CI on commit e67d050 failed at 79.4 min with the spec check failed off the pending list
  (Runs, run 23); the tail that CI keeps does not name the row. Likeliest cause: the osc bench's
  30-minute time-out, which the bench reached in run 22 (29.0 to 30.0 min) and nearly in run 19 (27.3): a
  figure that fails on the machine's load, not the design. Fix: the osc and model benches' time-outs at 60
  and 45 min (about twice their longest CI time; CI's wall time stays the budget), and tools/ci-test prints
  the failed items that are not on signoff/pending last, beside the verdicts, so that CI's tail names them.

- L18. CI's run of commit db0c0a8 took 97.0 min (Runs, run 25), 13.5 more than run 19: the flow's
  setup fault, the last run to end, built its flow in 1843 s beside the model faults. Its patched logic is
  7305 Yosys cells against the design's 2751 (three 16 x 16 multiplies), and its flow alone took 964 to
  1226 s on 4 threads (runs 24 and 26). Found on the way: benches/flow.sh gave the flow half of `nproc`,
  which under sign-off reports 1 (sign-off sets OMP_NUM_THREADS=1), so NUM_CORES was 0, which OpenROAD
  takes as every core (`openroad -threads 0` reports 8 threads); now `nproc --all`, the same 8. Not mended:
  the fault's cost; next, a long path of fewer cells, checked to stay unrepaired and to keep the flow's
  repair_timing short.

- L19. CI's sign-off at one job a core (Runs, runs 16 and 17): the five whole transistor loop runs (about
  35 min alone, CI's longest) waited behind shorter runs, the last starting about an hour in. Cause:
  sign-off starts runs in the order of the locked rows (osc 5, model 5, then the loop; the whole run at fs
  is the 24th). Fix: `tools/ci-test` runs `signoff run -j` at two jobs a core; the last whole run starts
  about 15 min in. (Three jobs a core: L15.)

- L20. The frequency-step comparison on the true step, attempt 3 (the row on signoff/pending after L13
  and L16). The settling runs' misses (ss and sf, M = 10 and 11: 24.8 to 34.9%) came from the settling
  run's 0.2 ns largest time step, not from its static phase: the pump's charge per cycle was resolved by
  a few points and jumped by about 15% from cycle to cycle. A fixed fdiv delay in the twin moved nothing
  (the loop re-locks to the same pfd timing); a 50 ps step everywhere gave 8.9% at ss, M = 10 with the
  static phase farther off; 70 and 100 ps steps 25.7 and 23.3%; a 20 ps step stopped on "Timestep too
  small". Fix: a 50 ps time grid from 0.2 ns before to 1.2 ns after each reference edge (a PWL source of
  its own in the settling deck; 1.55 times the settling run's analysis time): all ten two-run points 4.3
  to 8.6%, the phase step 2.6 to 4.8% (was 8.7 to 15.8%); a grid twice as fine moved it at most 1.9%
  (Runs, run 32).

- L21. The osc bench in one transient (issue 19: one power-up, band and control stepped): bands entered
  from another band read low against one power-up a band. Band 15 to band 0 in a running ring (tt,
  VDD - 0.5 V): 1.6826 GHz 10 ns after the switch, 1.6865 after 1.4 us and still rising, against 1.6930
  from power-up (-0.6% and -0.4%); with the ring's own supply dropped, the bank cleared (all bits on) and
  raised again at each band change, bands 1 to 14 still read up to 0.26% low after 40 ns settles.
  Cause: an off unit's bottom plate floats between its MIM and its open switch, and keeps the charge it
  held when the switch opened; a power-up from 0 V leaves none, a switch opening in a running ring leaves
  the node's level at that instant, and the plate then swings below ground until the switch's channel
  clamps it (s1x from -0.6 V; then a slow creep over microseconds). With no supply the ring's nodes stay
  at a few hundred mV (n2 0.25 V), so clearing the bank there still left charge; the restart also kicked
  pbias to 2.44 V. Fix: the bands in six chains along which bits only turn on (bits turning on ground
  their plates: no memory), one power-up a chain: the 80 points within 72 ppm of one power-up a band at
  tt, 25 at sf (Runs, run 35). Open for the ring: in the PLL the calibration switches bands in a running
  ring, so the locked ring sits up to about 0.6% below the osc bench's curve on bands with bits switched
  off, phase-dependent and drifting; the duty bench's 1.1 GHz point, now entered from band 8, reads
  0.28% (tt) and 0.37% (sf) below the old bench's at the same band and vctrl (within 0.5 mV).
- L22. The first chained osc deck read settled points up to 174 ppm off the same waveform timed offline.
  Cause: `meas ... when` keeps the time it finds to 7 digits (1 ps at 1 us), and the deck timed the
  periods as the difference of two such times. Fix: the periods timed as one trig/targ interval (7 digits
  of the interval): within 10 ppm of the offline timing.

- L23. The model and loop benches ran ngspice without the kit's compatibility mode (Design review, G5).
  Cause: blocks.ngspice and OscSession wrote their own .spiceinit (one thread only) in each run folder, and
  ngspice reads a folder's own file before sign-off's (SPICE_USERINIT_DIR); tools/dev-sim did the same.
  Fix: every run folder gets sign-off's start-up file under sign-off, the kit's spinit lines outside it; a
  log that says "No compatibility mode selected" fails the run. Its figures: Runs, run 37.
- L24. With the kit's mode the model bench stopped at tt on a pump current read as "5Note:". Cause: the
  pump operating points now start with gmin stepping, whose notes go to stderr unbuffered while ngspice's
  stdout to a pipe is block-buffered, so a note landed inside a printed line. Fix: ngspice under
  `stdbuf -oL` (line-buffered stdout), as sign-off runs it.

- L25. The osc bench in five points a band (0.3 and 0.7 VDD left out, issue 19) broke the logic bench's
  case d4_band_step_faster in both simulators (no band step found). Cause: the logic bench's behavioural
  ring interpolates the tt tuning table, tests/cases/osc_tt.svh, generated from the osc bench; without a
  point at 0.7 VDD, where the trim counts, the bent curve of the case lost its knee between 0.6 VDD and the
  window's top. Fix: the osc bench keeps the trim's levels (seven points a band, 89 against 72 CPU s at
  tt), the generator reads the points from the log and names the mid point (OSC_MID), and the case passes.
- L26. Standby bench, the logic on the transistors (issue 24): The logic's whole netlist (2454 cells) in one ngspice .op on sign-off's combined models
  grew to 16 GB and ran 11 min before it was stopped. Cause: the combined models take about 6 MB and
  30 ms an instance (100 cells 0.27 GB, 400 cells 1.9 GB). Fix: one instance of each cell state (291),
  each on its own supply, summed by count; decks of at most 100 states (0.6 GB).
- L27. Standby bench, the logic on the transistors (issue 24): The clock's falling-edge flop (dfrtn_1, Q = 1) came out at Q = 0 in the clocked transient
  at tt with nodesets on Q and the two nodes behind it. Cause: with its clock low its slave is open and
  its master holds the state; the nodesets set only the slave. Fix: each flop state taken through the
  flop's own pins in a short transient (D, one capturing edge, then its standby levels) and every inner
  node set from there.
- L28. Standby bench, the logic on the transistors (issue 24): At fs, 125 C, five of ten flop states were lost in the .op of all the cell states together,
  every inner node set. Cause: another cell's hard start sent the whole .op into gmin stepping, which
  drops the nodesets. Fix: the flops in a deck of their own (no gmin stepping there at any corner run);
  each flop's Q still checked against its state.
- L29. Standby bench, the logic on the transistors (issue 24): Tried, not kept: the flops' nodes held as .ic and the supply read 1 to 2 ns into a
  transient. dfrtp_1 with Q = 1 read 1.51 nA against the .op's 36 pA at tt (and up to 1.7 times at fs).
  Cause: the released stack nodes still settle at leakage rates, so the transient reads their charging.
  Fix: the .op (L28); .ic stays only for the clocked transient, where its stopped window subtracts.
- L30. Standby bench, the logic on the transistors (issue 24): The post failed on the routed netlist: ngspice's echo took the instance name
  `u_gate.s1$_DFF_NN0_` for a variable. Fix: outputs printed by index.
- L31. Standby bench, the logic on the transistors (issue 24): the post first read the file named by
  $SIGNOFF_HEADER, which sign-off writes for a command bench (signoff help spec), not for a deck's post.
  Fix: the post takes the header from the run's own run.sp (the lines before `.include cells.spice`) and
  checks its .temp and .param vdd against $SIGNOFF_TEMP and $SIGNOFF_VDD.

- L32. The cosim bench, first build (issue 25): with one 46-bit output vector the d_cosim instance gave
  wrong bits from bit 32 up (two outputs stuck high, the rest never changed). Cause: the shim that
  ngspice's vlnggen compiles in tests bit i with (1 << i) on an int. Fix: both vectors under 32 bits (27
  in, 30 out: the register read data leaves as a six-bit field that an input selects); the bench checks
  the library's port widths after the build.
- L33. The cosim bench's decks ran at about 10 ps steps throughout: 45 000 points and 361 s for 0.6 us of
  the pin check. Cause: with an XSPICE device in the deck ngspice sets trtol to 1, and trap's ringing then
  set the step. Fix: `set xtrtol=7` in the deck's control block, the trtol of every other bench: 3511
  points for 1.2 us of the cold start (gear at trtol 1 was 4136).
- L34. The cold start's twin: fcnt as an analog edge (tanh of the phase's sine) into its 10 fF route cut
  the step near every edge, about 20 points an edge at 270 MHz (18 000 points in 1.2 us). Fix: fcnt as a
  digital oscillator on the twin's frequency into the d_cosim instance (7787 points, then 3511 with L33).
- L35. The pin check with the rings in the deck ran at 7 ps steps from the first band change on (54 000
  points in 1.5 us, 378 s, against 3279 points and 13 s without the two rings): the stopped rings' band
  banks. Fix: the ring and the divider answer in a second deck, one a window, their band and M inputs at
  the voltages the buffered pins held; the first deck keeps a ring and a divider as those pins' loads,
  with their bias off.
- L36. The cold start's time points: a breakpoint grid every 0.2 ns from the close on (the settling twin's
  largest step) cost about five points a breakpoint, 28 000 points a microsecond after the close against
  9 400 without it; the whole run took 496 s of CPU. Without it the lock flag came one reference cycle
  earlier (11.26 against 11.28 us after enable, the same deck otherwise). Fix: the edge grid near each
  reference edge alone from the close on; the run stops 1 us after the lock flag (a timer node and
  `stop when`), not at a fixed end.
- L37. The first stop: `stop when v(tim) > 1` read a node that the deck's .save left out, so ngspice
  printed "no such node" at every step and ran to the fixed end (the whole run lost 13 min before it was
  seen). Fix: the timer saved.
- L38. `make cosim-whole` (run 68) printed its cold start as not settled: the bench judged 100 ppm on the
  transistor divider's edges, which at the whole run's 18 ps steps alternate by about 3 ps a cycle (+-150
  ppm). Fix: the whole run's frequency from N periods of clk_out a reference cycle, as the loop bench's;
  the same raw file read again gives 10.761 us.
- L39. The bandwidth and peaking rows judged a loop that was not the transistors' (misty-lock issue 34). The
  gain bench linearised the loop with the pump's mean DC current at the lock point, and the model bench's
  measured slope (q_gain) fed only the time-domain model, whose steps agreed with the transistors; no bench
  read the transistor loop's closed-loop transfer. Fix: the gain bench and the model bench measure the pfd
  and pump's charge curve at each M's own code and lock point and take its slope within +-50 ps as the loop's
  gain (the model's jitter shaping too); the loop bench's whole run goes on in lock with the reference's phase
  carrying 2.5, 3.5 and 5 MHz tones and fits the linear loop to |H| (rows loop_bw_transistor and
  peaking_transistor).
- L40. With the loop at its trimmed gain (issue 34) the two-run point at sf, M = 9 printed lock_ppm and
  lock_ps as misses: the ten-cycle run's error grew (85 to 97 ps) from a start that was not in lock, and the
  settling run's error was still falling through the lock window (266 ps at 0.4 us, 77 ps at 1.5 us, 75 ppm).
  Cause: the loop deck started every node at 0 V and brought the filter to x0 through its holds (10 mS),
  which left C2 (56 pF at sf, about 5.6 ns on 10 mS) 2 mV short of x0 at the release; the charge that C2
  then needed came through the phase error, and a loop at its trimmed gain takes it with more error for
  longer than the loop with 1.6 to 3 times that gain did. First fix: the filter's nodes start at x0 (.ic),
  the holds keep them there: lock_ps 95.5 ps at sf, M = 9 (met, by little). The rest of the charge: x0 was
  the osc bench's lock point, and the ring at the deck's time step runs 0.07% slower at sf, so the lock
  vctrl was 1.95 mV higher (vctrl_window_minus_pred_mv). Second fix: the deck starts at the deck ring's
  lock point (the osc bench's moved by f_target (1 / ratio - 1) / Kv; benches/loop.py, start_point).

## Logic: rtl/, tb/

- Flops with an asynchronous set and reset refused by Yosys. The return synchroniser and the sticky
  bit were written with both `negedge rst_n` and `posedge lost_f` as asynchronous inputs; read_slang
  stopped with "multiple asynchronous loads unsupported". Cause: two asynchronous controls on one flop.
  Fix: one asynchronous input each (lost_f, which must act with no ref edge); the enable reset clears
  them synchronously on the next ref edge, which runs while enable is low.
- The first cold start read X under Icarus (band x, code x, no lock in 30 us), not under Verilator.
  Cause: the bench declared `enable = 0` at time 0, so no falling edge ever reached the fcnt domain's
  asynchronous reset, and the fcnt clock only starts after enable rises: the Gray counters and the loss
  monitor were never reset in simulation. Fix: the bench drives enable and the register reset from X to
  0 at 1 ns, as at power-up; the RTL is unchanged (in silicon the reset is a level).
- A write of CTRL that cleared BAND_OVR still skipped the band search. Cause: the sequencer took
  BAND_OVR from the register, whose new value lands on the same edge as the write, so the restart used
  the old one. Fix: a CTRL write's own data decides the calibration it starts; the register case now
  requires that the search ran.
- rule.py and the integer RTL would disagree. rule.py compared the target with c_lo + 0.1 D in floating
  point (0.1 x 30 = 3.0000000000000004), rounded K N / D half to even (`round`: 34.5 -> 34), and after its
  last retrim stepped the band once more (three steps, the last band never trimmed). Fix: rule.py and the
  RTL both use integers (100 c_lo + 10 D <= 100 t), round half up (floor((2 K N + D) / (2 D))) and keep the
  last trimmed band; the bench's rule-agreement case runs rule.py on every calibration's own counts.
  rule.py kept `calibrate(n, f_mid, f_trim)`, `TAPS` and `W_FINE` as they were, and now returns `valid`.
- Missing reference edges short of a confirmed loss corrupted the trim. One missing edge in the vhi
  window at M = 10 gave code 23 against 25 without it (the trim aims at 24.4): the window lasted one
  reference period longer while fcnt counted on. A first fix flagged a gap of MISS_FCNT = 3 fcnt cycles
  with no reference edge; it caught the single missing edges but also recounted windows that had no gap
  at M = 11 (trim 396 cycles against 175). Cause: at tt the calibration runs the ring from about 0.67
  GHz (band 15, vlo) to 1.53 GHz (band 0, vhi), so fcnt gives about 1.7 to 3.8 cycles a reference period and no fixed count of fcnt cycles separates one missing
  edge from normal spacing. Fix: the ref domain compares each cycle's count (the differences that make
  up the window's count) with the smaller of the two before it; 2 dref - 1 or more marks a missing edge
  and the window is counted again (at most 3 times). The bench's gap cases (one edge in the vhi and in
  the bit-3 window, two in the vhi window) now end within 1 of the code the trim aims at.
- Bench expectations, corrected before any commit. The band-step fallback case at ring x1.02 expected
  a step, but there the target lies on the margin's edge and the count decides (0 steps, valid): it is
  now the at-margin case, and a case stepping to a faster band was added beside the slower one. The R2
  drift case read the lock flag before it had fallen and reported 0 timeouts: it now waits for the loss
  of lock first.
- The D4 band-step cases after the drawn ring's tuning table (tests/cases/osc_tt.svh from the extracted
  ring at tt): the slower and faster cases, run with fixed ring scales (x1.00, x1.01) that the first table
  had put 2% over and 1% under a band's frequency at vmid, no longer stepped (MISS in both simulators):
  with the new table those scales put the target on the other side of the band. Fix: the cases take their
  scale from the table (d4_scale in tb/tb_pll_logic.sv: the search's band 2% over, 1% under and 0.04%
  under the target, as the first table placed them), so they test the same place whatever the ring; the
  case names lost their scale suffix. Both simulators pass the three cases.
- Setup at the slow corner, in the flow (issue 14): floorplan's repair_timing stayed at -8.1 ns worst
  slack on u_cal.band's D pins after 40 min. OpenSTA on the flow's synthesised netlist (ss 100 C 1.60 V)
  traced the path: the count's synchroniser, the Gray decode (6.0 ns), the count's two sums, the margin
  check's products and compares, the band's multiplexer: 31.7 ns against 19.4 ns required. Fix: the
  window's count and per-cycle totals registered every cycle, the decision flags registered at the
  window's end and acted on one cycle later (two cycles a window, 14 cycles a cold start at tt, the
  twin's WINDOW_END_CYC), and the margin check as 100 (target - c_lo) >= MARGIN_PCT D (shorter sums, the
  same integers). The routed design meets 0.73 ns at slow (Logic: The flow).
- A calibration that cannot succeed looped for ever: with no band reaching the target, pll_cal ended
  with valid low, the sequencer closed the loop, the lock timeout ran out and a new full calibration
  started, every 17 us or so. Fix: a full calibration whose target is out of reach (band 0 too slow at
  vhi, or band 15 too fast at vlo) ends in NOREACH: pump held, filter forced, lock low, STATUS bit 5.
  A trim-only calibration keeps its old path (the register cases force a band that cannot reach and
  expect the loop closed).
- The flow's setup fault, first cut (tests/faults/flow_setup_long_path.patch): a 16 x 16 x 16 product
  into 48 bits stopped the flow's synthesis, its ABC step past 10 minutes twice (plain Yosys synth of
  the same RTL: 11 s; one 16 x 16 multiply: 8 s with the flow's adder map against 1 s without). Fix:
  three 16 x 16 multiplies in series, each taking the upper half of the one before, into a register
  read on rdata: setup_slack_ns -21.8 ns at slow.
- The flow's setup fault, second cut: the three multiplies (7305 cells) cost CI about 31 min (L18).
  Cheaper long paths tried on copies (the flow to floorplan, 4 threads):
  - a 96-stage ripple carry from two 96-bit operands: floorplan slack +1.18 ns. ABC, run by the flow
    with the clock period as its delay target, restructured the chain;
  - 32 lookups in series in a 16 x 4-bit table: -47.4 ns, but 6068 cells;
  - 24 lookups in an 8 x 3-bit table: the whole flow in 797 s on 4 threads, its global and detailed
    routing 10.4 min;
  - 160 NAND stages with each stage's wire kept (`(* keep *)`): optimised away, since a kept wire does
    not stop ABC computing the end from the inputs.
  Fix: 320 instances of the kit's NAND2 in series (synthesis keeps instances as they are): -43.5 ns at
  floorplan, setup_slack_ns -20.012 in the whole bench, flow 776 s on 4 threads beside other runs (Runs,
  run 29).
- fcnt at the ring's top (Design review, G2): constrained at 3.54 ns (2.26 GHz at ff), the 10-bit
  counters missed by 0.69 ns at slow. Cause: the flow's adder map turns any increment into a ripple of
  the kit's half adders (extract_fa finds them from the logic, however the RTL writes it): eight in a row,
  3.7 ns. A tree of ANDs written out was mapped to the same chain; without the adder map ABC met it
  (+0.20 ns) but the whole design grew 25% in cells and its detailed route took 485 s of CPU (from 215).
  Fix: each bit toggles through its flop's enable, and the all-ones condition of the bits below it is
  registered a count ahead (no adder to extract): +0.175 ns at slow, the same count edge for edge.
- The falling-edge counter's reset, first cut for G2: its own synchroniser on the falling edge (from the
  rising one the release has half a period) failed the removal check at fast, -0.089 ns: release and
  capture on the same edge with 0.25 ns of uncertainty, one buf_2 on the net, and the flow repairs no
  removal. Fix: back to the rising-edge release (recovery over half a period, met at slow; removal
  against the falling edge before).
- Standby clock gate, first layout (G3): 113 uW at tt in standby (63 uA, the budget 10). Cause: CTS
  built ref's pin net, which feeds only the gate and one flop, as a tree of 11 clkbuf_16 (delay
  buffers to match the gated tree's latency, a separate tree for the lone flop), about 10 uW each. Fix:
  CTS builds trees from the gate's output and fcnt only (-clk_nets {gclk fcnt}), and the pin, the gate
  and the flop are placed together at the top edge (flow/place_ref.tcl): 3.35 uW of cells and 7.6 fF of
  pin net, 2.54 uA.
- flow/place_ref.tcl, first cut: the gate and the flop placed by their origin in a flipped row sat a
  row low, their supply pins on no rail; the flow's final report stopped on it (PSM-0069, VDD
  connectivity). Fix: placed by their lower-left corner. A dont-touch on them, tried first, stopped the
  placer's repair (no buffer before a dont-touch pin); the platform's MATCH_CELL_FOOTPRINT keeps a
  resize in place instead.
- Standby synchroniser's first stage on the rising edge (G3): the netlist bench's netlist_matches_rtl
  missed 24 of 96 729 cycles, the netlist entering STBY a cycle early. Cause: simulated without delays,
  the flop on the ungated clock changes before the gated clock reaches the second stage through the gate
  and the tree's buffers, which then takes the new value. Fix: the first stage on the falling edge (the
  real tree's timing is the flow's). Then the RTL entered a cycle early on 104 cycles: the bench set
  standby at the very instants of ref's falling edges. Fix in the bench: standby reaches the pin 0.3 ns
  after the bench sets it.
- G4: the logic bench printed a calibration's start before the window reported at the same edge; a
  write of M one cycle after a window's decision gave the old window to the new calibration, and the
  rule check disagreed (N = 22: "rule asks for band 4 mid W=16, RTL counted (8, 'mid', 16, 76)"). Fix:
  the window's line and the end first (bench case g4_write_m_one_cycle_after_decision).

- K5 (issue 25), gated clocks without trees: the second and third clock gates (pll_cal, the fcnt
  counters) through the flow with `-clk_nets {gclk fcnt}`: the clock tree step took each gate's CLK as a
  sink and built no tree behind it, so 236 flops hung off one dlclkp_1 (7.95 ns at slow) and the code pins
  failed setup by 8.44 ns; its split also put 8 clkbuf_16 of latency balancing on the free fcnt (the
  counters' reset recovery -1.29 ns, about 0.2 mW at 125 MHz). Fix: the gated nets named in
  `-clk_nets`, `-no_insertion_delay`, clkbuf_2 and clkbuf_4 without dummy loads (flow/config.mk).
- K5, pins behind the calibration's gate: with trees built, the gate and its tree added about 1 ns to
  band, code and sel, -0.3 to -0.8 ns against the 15 ns output delay. Fix: pll_cal's pin registers on the
  ungated clock, their next state from one always_comb.
- K5, Verilator's first calibration: with the counters' clock gated in reset, Verilator (two-state, no
  reset edge when enable starts low) never reset the counters' look-ahead, and cold_start_M9 miscounted
  (21 windows counted again, no lock in 30 us; Icarus was right). Fix: both gates open while their domain
  is in reset (fcnt is stopped then anyway).

## Model: frequency domain and noise (benches/noise.py, model/noise.py, model/isf.py)

- refbuf trip taken from the transient. `refbuf_jitter` first read the trip level as v(in) when the
  Schmitt node s crossed VDD/2 during the 250 ps input ramp: it read 1.80 V (tt), because s lags the input
  by the stage's delay and the input had already reached the rail. Fix: the static rising trip from an
  upward dc sweep (1.087 V at tt), then the transient only for the slope at that level and the delay.
- refbuf noise op on the wrong branch. `.noise` at the input 20 mV under the trip landed on the
  falling branch (out high): inside the hysteresis the op has two solutions. Fix: `.nodeset` of out low
  and s high (the rising branch).
- refbuf noise referred through out. With the op below the trip, out sits at the rail and the gain
  from the input to out is about zero, so the input-referred noise came out at 2.5 V rms. Fix: refer the
  noise through the Schmitt node s (gain finite there); the figure still depends on how close to the trip
  the op sits (0.52 ps per edge at 20 mV, 0.33 ps at 5 mV, tt): the bench uses 5 mV and calls it an
  estimate. The source is 0.1 ps of 12 at the output.
- vtoi's share at high frequency. vtoi's noise is taken as the noise of ring-stack copies fed by vtoi
  less the copies' own noise (copies on ideal gates). Above about 1 GHz pbias's capacitance filters vtoi's
  noise below the copies' own and the difference went negative (the copies also couple back through their
  gates). Fix: the difference must be clearly positive (over 10% of the total) up to 100 MHz or the bench
  fails; above that it is floored at 1e-3 of the copies' own (outside the 25 MHz jitter band).
- Finding, not fixed here (vtoi is not the model's block): the V-to-I's noise sets the jitter. At tt,
  M = 10 (`python3 benches/noise.py --corner tt`) vtoi's noise referred to vctrl is about 190 nV/rtHz at
  1 MHz (the thermal noise of a 2 MOhm resistor), and gives 11.5 ps of the 11.9 ps total against a budget
  of 4 ps. Cause: the low-gain V-to-I (failure F8's fix: the floor branch carries most of the current,
  Isig only about 21 uA/V) refers every device noise current of the diodes, the mirrors and Rf through
  that small transconductance: what moves the ring is the absolute noise of the starving current
  (32 x the diodes' and copies' noise current), against a signal of only 32 x 21 uA/V. Possible fixes for
  vtoi's owner: lower gm / I in the PMOS diode, its copy and the NMOS diode (longer L, more overdrive) or
  source degeneration of these mirrors, and a quieter floor branch (more degeneration, or its gate from a
  filtered level instead of VDD).
  Addressed by scaling vtoi by 4 (Oscillator, F14): 5.76 ps from vtoi at tt, M = 10 (`signoff sim
  signoff/pll.toml model --corner tt`).
- Finding for vtoi's owner: two instances named alike. cells/vtoi.spice has `XMPd` (the PMOS diode)
  and `XMpd` (the nbias pull-down); SPICE names are case-insensitive. ngspice keeps them apart only
  because the kit's devices are subcircuits whose inner names carry the model name
  (`m.xvtoi.xmpd.msky130_fd_pr__pfet_01v8_lvt` and `...nfet_01v8`); LVS and other tools may not.
  Fixed: the clamp is XMnc (Oscillator, F14).
- vtoi's noise by device (the ring_sources deck at tt, ngspice's noise contributions at 1 MHz): PMOS
  diode XMPd 49%, NMOS diode XMNd 24%, PMOS copy XMPm 22%, R1 and Rf 4% together.
- ISF transient started from the bias op to save time. To cut the 60 ns settling of each ISF run,
  pbias and nbias were started at their op voltages (.ic) with 20 ns of settling: the ring started in an
  irregular mode (periods 1.1 to 1.8 ns for the first 10 ns) and the first kick, landing on a node near
  VDD/2 while the ring had not settled, added a crossing: the two runs drifted apart and the bench failed.
  Fix: none kept; the ISF runs settle 60 ns from power-up as the oscillator bench does (57 s at tt).

## Model: time domain, sequencer twin and model bench (model/timedomain.py, model/sequencer.py, benches/model_bench.py, benches/leak.py)

- Late guard armed only inside the gap. The first relock run lost vctrl to 0.16 V in 2 us: the divided
  edge just before the gap (at 1.99999 us, the gap from 2.0 us) set DN with the guard unarmed, and no
  reference edge ever reset it, so DN ran through the whole gap. Cause: the model armed the guard by the
  gap's window instead of by the logic's `arm`, which is up whenever the loop is locked. Fix: simulate()
  takes arm_from; with a gap the guard is armed from the start (locked) until the realignment drops `arm`.
- Ring-phase grid to the next known event. Each interval's quadrature grid (0.25 ns) ran to the next
  reference edge; in a 20 us gap that is the returning edge, so each divided edge built an 80 000-point
  grid: 19 s a relock phase. Fix: every interval bounded at 1.5 reference cycles (0.6 s a phase).
- ngspice: values of several .op runs in one echo. `echo "$&iup $&idn"` after three `op` commands
  failed ("&iup: no such variable"): each `op` makes a new plot and the earlier vectors are out of scope.
  Fix: echo each value right after its `op`.
- Guard deck too slow. The guard time (benches/pump_stop.sp's stimulus, 110 ns at 5 ps) in the same
  deck as the window's operating points made that deck 392 s with the machine loaded (the transient also
  carried the static pump, filter and vtoi). Fix: the guard in a deck of its own with pfd + cp + bias only,
  one comparison then the missing edge, 30 ns at 5 ps: both decks 62 s at tt, machine loaded.
- The charge curve costs 40 s a point. benches/pfdcp.py's 21-point sweep took 845 s at tt with the
  machine loaded (12.4 min of CPU): too much for a bench that must stay near 6 minutes. Fix: the model bench
  takes 5 points (-120, -40, 0, 40, 120 ps) at the middle M's code and lock point and scales the charge to
  each M's pump current; beyond the points the charge grows with i_up or i_dn (UP or DN alone). The pfd's
  offset and reset overlap are what the curve carries; the ideal part is Icp times the pulse width.
- Twin's cycle counts off the RTL's by 3. The twin first gave 456 cycles to the loop's close at tt
  (search 211, trim 174, close 21) against the logic bench's 453 (208, 175, 20). Cause: the twin put
  WIN_GAP_CYC before the first coarse window (the RTL sets the first band while the level settles), left
  out the trim's quotient and code load (7 cycles) and added REALIGN_CYC to the close. Fix: the twin's
  formulas follow the cycle counts of Logic: Cycle counts; 453 at tt, ss and fs.
- Code rounded half to even. The twin's code_of used Python's round(); the RTL (and rule.py since the
  logic's change) rounds half up in integers. Fix: floor((2 K_TRIM N + D) / (2 D)). No run so far had
  K_TRIM N / D at an exact half, so no printed code changed.

- First divided edge on the wrong side, relock released a cycle or two early (the design review of the
  drawn ring, E2). The model's start and relock put the first divided edge 0 to 1 ring period after N ring
  cycles from the release; the divider (whose prescaler runs on through div_rst, since fcnt comes from it
  and the logic counts fcnt with div_rst high) gives it 2M - 2 + s + d to 2M + s + d ck periods after the
  release: up to 1.93 ck periods early at ff. The model also released the relock 4 reference cycles after
  the first returning edge, where the logic releases div_rst on the 6th or 7th returning edge (a scratch
  copy of the logic bench under Icarus, 8 return phases, M = 9, 10, 11). Fix: the model bench measures
  the spread at each M (blocks.divider_release, 16 release points); cold start, warm start and relock run
  the first edge every 1/16 ring period over it, both release edges for the relock, and report the worst:
  at tt cold start 10.54 / 11.08 / 10.56 us (was 10.46 / 10.88 / 10.44), relock 1.58 / 1.58 / 1.56 us (was
  1.50), warm start 2.88 / 3.42 / 2.90 us (its stretch row missed at M = 10 by more); Notes, model: The first edge after a release.

## Layout: vco (layout/vco.tcl)

Failures met while drawing the ring (`make layout`, then `signoff run signoff/vco.toml --only drc,lvs,pex`).
- V1. Metal 1 and mcon errors (met1.1, met1.2, mcon.1, mcon.2) at the corners of every tap ring. Cause: the
  generator's ring with metal 1 on all four sides (viagl, viagr, viagt, viagb) overlaps its mcon arrays at
  the corners. Fix: metal 1 on the left and right sides only; the straps and ties take those sides.
- V2. Via on a source/drain strip 0.07 um from the gate bar (met1.2) on the 0.42 um PMOS. Cause: with
  poly contacts on one side only, the generator shifts the device off its cell's origin (by 0.18 um
  there), and the script placed its vias from the origin. Fix: the script reads each cell's diffusion
  box and places from the device's own centre.
- V3. capm.11 (MIM within 1.34 um of unrelated metal 3): the bank's bottom-plate lead ran under the MIM,
  and the VSS trunk stood 0.8 um from the first plate. Fix: the lead leaves along the plate's right edge
  (1.34 um from the MIM) and the bank keeps 1.34 um from other metal 3.
- V4. LVS: band3 shorted to VSS. Cause: the column's width did not count the switch gates' lanes, so
  bit 3's gate lane landed on the next stage's VSS trunk. Fix: the column ends past its last lane.
- V5. LVS: 18 MIM groups in the layout against 12 in the schematic, with a two-column bit. Cause: the
  generator's columns (nx > 1) do not share their bottom plates. Fix: an m4 bar joins the columns'
  bottom-plate spines beyond the plates.
- V6. capm.11 and capm.8 (via2 within 1 um of a MIM): switch gate lanes in m3 beside the taller bits.
  Fix: the band gates' lanes in m1 (static nets), which passes under the bias channels.
- V7. nwell.2a (n-well spacing 0.27 um) once each stage had its own n-well: the buffer's well stood next
  to stage 1's. Fix: the two wells joined.
- V8. Ring-node wiring, on the second cut's sizes (2 x 2 um MIM units). The first floorplan (banks under
  the NMOS row, an m4 riser of about 45 um up to the ring channel) extracted 44 fF of wiring on n2 and n3
  and ran fmax 1.454 GHz at tt in the osc bench (the schematic with its wire loads: 1.546 GHz). Magic
  extraction of variants of a layout with the banks there put about 10 fF to ground on the riser alone.
  Fix: the banks beside the NMOS and PMOS rows, their m4 bars along the ring channel (no riser), which
  also narrowed each stage and shortened the ring tracks: 38.8 fF on n2, fmax 1.507 GHz at tt.
- V9. Ring nodes coupled to each other. On the band plan's third cut, with the inverters' gates contacted
  on both ends, each stage's input lane ran beside its output lane for the whole height of XMni and XMpi,
  0.4 um apart: 3.7 fF between each pair of ring nodes in the extraction. Fix: the lanes 1.6 um apart,
  2.7 fF a pair.
- V10. `make run` and `make standby` on a fresh clone of commit 9f024de stopped at once: "layout of vco:
  there is no file build/gds/vco.gds" (so does any target whose bench holds vco). Cause: the GDS is built
  output, and only `make layout` wrote it; those targets did not ask for it. And `make layout` deleted the
  GDS before Magic rewrote it, so a sign-off run started in those seconds found none. Fix: build/gds/vco.gds
  is a file target of the Makefile (from layout/vco.tcl and the Magic rc) and a prerequisite of those
  targets; Magic writes it under a scratch root and it is moved into place whole; `make layout` forces it.

## Layout: divider (layout/div2.tcl, layout/div23.tcl)

Failures met while drawing the divider's two cells (`make build/gds/div2.gds`, `make build/gds/div23.gds`,
then `signoff run` of a configuration of the one cell `--only drc,lvs,pex`, and the divider bench with that
cell extracted and the other as its schematic).
- W1. div2, Magic DRC "this layer can't abut or partially overlap between subcells" (12 boxes): two device
  rings of different heights shared a tap side, and the shorter ring's side contacts covered only part of
  the taller one's. Fix: rings share a side only at one height; others stand 0.45 um apart, with a few more
  0.45 um gaps to keep each PMOS over its NMOS where one stub crosses the channel.
- W2. div2, XMPB drawn as two fingers: at L = 0.15 the kit's generator contacts alternate gates on
  alternate sides, so the second finger's lone contact failed metal 1's minimum area and the fingers
  needed a gate link. Fix: one finger of 3 um (a taller ring).
- W3. div2, LVS 22 nets against 11: no body or source reached VDD or VSS. Cause: rings drawn without side
  vias carry no metal 1 on their sides, so the rails and ties never met the taps. Fix: rings with metal 1 on
  the left and right sides (`lr`), as the ring's script draws them.
- W4. div2, metal 1 and metal 2 spacing between two g3 via pads 0.08 um apart (MP1's drain, MN3's gate).
  Fix: the stubs moved apart (drain stubs 0.4 um off the strip, column 1's NMOS 0.45 um left).
- W5. div2, the wiring's cost: on the extraction fmax at ss fell from 3.7 GHz (the cell with no wiring) to
  2.82 to 2.94 GHz over four channel orders; ck over qb put 0.67 fF between d3 and qb (2.82 GHz). Kept: the
  tracks qb, ck, g3, d3 from the top, 0.14 um wide (2.94 GHz, 0.46 fF ck to d3).

- W6. div23, Magic met1.2 and met2.2 at the first channel track: a track via 0.11 um above an NMOS contact
  via of the same net left a notch between the two pads. Fix: the NMOS contact vias at y = 0.31, the first
  track at 0.8 um, the PMOS row raised to keep the top track 0.14 um clear of its contact vias.
- W7. div23, Magic nwell.2a: the bare PMOS cells' own n-wells stuck out below the shared well with gaps
  under 1.27 um. Fix: the shared well reaches 0.6 um below the PMOS row.
- W8. div23, the wiring's cost at ss: 3.70 GHz with no wiring, 2.74 GHz drawn with div2 as its schematic
  (the helper's design runs). A scratch deck at ss, 2.76 GHz, found a stray fdiv edge at M = 9: in the first
  cell, mi (the second cell's mo) fell late in fi's low half, gb was left at 0.9 V when fi rose through its
  three PMOS in series, db fell slowly and bn sagged to 0.55 V, which showed on mo (fdiv). The loop fo, fi,
  db, bn, mo, gb limits the cell. Kept as drawn (v2): its rows are met at every corner. A later version
  (series devices as fingers of one diffusion, 17.6 x 9.28 um, 42.6 fF of wiring, 2.74 GHz at sf with div2
  as its schematic against v2's 2.58) came after this issue's runs had been made on v2 and is not adopted
  (Failures, D4; the divider note, open points).

## Divider's sign-off bench and noise (benches/div_fmax.sp, benches/div_noise.py)

- D1. div_fmax, first cut: every measure failed and the run printed no figure. Cause: the steps' state
  (frequency, last pass) was kept in vectors, which die with their plot at each transient. Fix: shell
  variables (`set`), as the divider's other decks. Then 10 MHz steps from 0.5 GHz took 90 transients and
  over 10 minutes at tt without reaching the top (about 5 s a transient); fix: 1 GHz steps to the first
  failure, then 200 MHz and 40 MHz steps up from the last pass (21 to 39 transients a corner). Then the ff
  schematic read 4.5 GHz: a 5 GHz stop in the loop, not a failure; fix: the stop at 8 GHz.
- D2. div_noise, first run (the schematic at tt): the ISF came out in steps of 100 fs. Cause: the kicked
  edge's time was printed with six digits (42.6469 ns). Fix: the difference from the base edge is computed
  in the deck and printed. The sources' `.noise` stopped on "input source has no AC value"; fix: a separate
  AC source as the (unused) input. The kicks on qb and bn shifted the edge as much 50 ps before ck's edge as
  at it (2.7 fs per 0.5 fC): held nodes keep a kick until they switch; fix: five more phases up to 450 ps
  before ck's edge (their sources, off devices, are small: they add 1.3% to the white figure at tt).
- D3. `make div-noise` merged before the corners had run. Cause: `jobs -p` lists nothing in make's
  non-interactive shell, so nothing was waited for. Fix: each corner's process id kept and waited for.
- D4. Runs that read a cell nobody had committed: the helper drawing div23 went on improving it after
  commit ad56f53 and rebuilt build/gds/div23.gds in the shared checkout, so four runs read its later cell:
  the divider bench with two and with six divided periods after the first edge (2.62 GHz at sf, 3.34 GHz
  at tt with two), the bench alone at tt (3.34 GHz), and run 72's cosim bench. Cause: one checkout shared
  with a helper still at work. Fix: the script restored from the commit (the helper's later version kept
  aside, not used), and those runs repeated in a clean worktree of ad56f53: 2.54 GHz at sf with two, three
  and six periods, 3.26 GHz at tt with three, the cosim rows unchanged (run 74).
