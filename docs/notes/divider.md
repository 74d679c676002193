# Divider: design notes

Cells `cells/div2.spice`, `cells/div23.spice`, the level above `top/divider.spice`, the bench
`benches/div_dev.sp` (run with `tools/dev-sim CORNER benches/div_dev.sp`).

## What is built

Ports as built (then VDD VSS):

- `div2`: `ck q`. TSPC divide-by-two after the thesis "Frequency generation for mm-Wave and satellite
  applications" (P. Lucchi), section 3.2.2: three inversions (MP2-MP1-MN1 onto g3, MP3-MN3-MN2 onto d3,
  MP4-MN4-MN5 onto qb), qb fed back to the input, one inverter qb -> q. The evaluate stack MN3-MN2
  (1.5/1.5 um) is twice MN4-MN5 (0.75/0.75 um), the section's rule against the output glitch.
- `div23`: `fi mi p rst fo mo`. Static CMOS: two master-slave flip-flops on fi (transmission gates,
  clocked feedback), a = fo's state, b = mo's state:
  `a+ = NOT(a OR (p AND b))`, `b+ = mi AND a`. b samples mi at the fi edge where fo falls, the middle
  of mi's window, one fi period after mi moved, so the chain has a whole fi period of timing slack at
  every cell; b is high for one fi period per chain cycle and, with p = 1, holds fo low one more fi cycle
  (divide by 3). Three cells give M = 8 + 4 p2 + 2 p1 + p0, as in the 2/3 chain of "A 17.5-to-20.94GHz
  and 35-to-41.88GHz PLL in 65nm CMOS for Wireless HD Applications" (ISSCC 2010, paper 13.5).
  Outputs fo and mo go through two inverters each (2/1 um last stage).
- `divider`: `ck p2 p1 p0 rst fdiv fcnt`. div2 prescaler ck -> pq; div23 cells d0 (p0), d1 (p1),
  d2 (p2, mi tied to VDD); fdiv = d0's mo; fcnt = pq -> div2 -> div2. 10 fF on every net between cells
  (1 fF on d2's unused fo).

Interface facts for the PFD and the logic:

- fdiv is high for one pq period (two ck periods) once every 2M ck periods; its rising edge is the one
  to use.
- rst sets every 2/3 cell to the state just after an output edge (a = 0, b = 1): **fdiv is high while
  rst is high**. After rst falls, fdiv falls on the first pq rising edge and rises on the M-th, exactly
  as in every later cycle. Released on a reference edge, the first divided edge comes one reference
  period later within about one ck period (the prescaler's phase is not reset: its port list is ck q).
- rst is asynchronous to pq: released from just before a pq rising edge to 0.1 ns or more after it
  (the 2/3 cells see fi through two inverters), that edge may or may not count: one pq period (two ck
  periods) of uncertainty on the first edge, on top of the prescaler's one ck period (failure 7).

## Measured (benches/div_dev.sp, `tools/dev-sim CORNER benches/div_dev.sp`)

Ideal ck with 50 ps edges; M set by altering the p sources for 9, 10, 11 in turn; 10 fF on fdiv and on
fcnt. rst falls (50%) at 5.316 ns, 0.6 of a period after a ck rising edge at 1.1 GHz, away from the pq
edges. Figures, all from one run of the deck at each corner (build/dev/div_dev_CORNER/run.log):

- ratio: ck periods between successive fdiv rising edges at 1.1 GHz, mean of the 2nd to 5th (min and
  max of those four in the next column);
- rst to first fdiv: pq rising edges from rst falling up to the one that clocks fdiv's first rising
  edge (in brackets: ck periods from rst falling to that fdiv edge);
- delay: from the ck rising edge (50%) that makes the pq edge clocking the first 2/3 cell, to pq's
  rising edge and to fdiv's rising edge (50%), at 1.1 GHz, M = 10 (M = 9 and 11 within 1 ps);
- power: average supply power at 1.0 GHz, M = 10, over three fdiv periods, whole divider with fcnt;
- ck_cin: charge the ideal ck source moves per cycle over 2 VDD (the ring's buffer pays
  C VDD^2 f for it: 19 uW at tt; not in the power column);
- prescaler fmax: pq still has one rising edge per two ck periods over 20 ck periods and swings past
  10% and 90% of VDD (0.4 GHz steps from 1.1 GHz, then 0.1 GHz steps from the last pass).

| corner | ratio M=9/10/11 | min..max at M=9, M=11 | rst to first fdiv, pq edges (ck periods) | delay ck->pq / ck->fdiv (ps) | fcnt ratio | power at 1.0 GHz (uW) | ck_cin (fF) | prescaler fmax (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 18/20/22 | 17.9959..18.0041, 21.9959..22.0041 | 9/10/11 (17.13/19.12/21.13) | 144 / 658 | 8/8/8 | 339 | 5.9 | 5 |
| ss | 18/20/22 | 17.9947..18.0054, 21.9946..22.0054 | 9/10/11 (17.36/19.36/21.36) | 191 / 871 | 8/8/8 | 315 | 5.8 | 3.8 |
| sf | 18/20/22 | 17.9960..18.0040, 21.9960..22.0040 | 9/10/11 (18.22/20.23/22.22) | 153 / 751 | 8/8/8 | 293 | 5.6 | 4.2 |
| fs | 18/20/22 | 17.9956..18.0044, 21.9956..22.0044 | 9/10/11 (17.11/19.10/21.11) | 146 / 640 | 8/8/8 | 404 | 6.2 | 4.9 |
| ff | 18/20/22 | 17.9965..18.0035, 21.9965..22.0035 | 9/10/11 (16.96/18.97/20.96) | 112 / 515 | 8/8/8 | 369 | 5.9 | 5.8 |

Against the brief: the ratio is 2M for M = 9, 10, 11 at all five corners (tt, ss, ff, sf, fs); the
prescaler divides up to 5.0 GHz at tt and 3.8 GHz at ss (aim: 1.5 GHz at ss); power 339 uW at tt, 1.0 GHz (budget 1.5 mW);
delay from a ck edge to fdiv's rising edge 658 ps at tt, 515 to 871 ps over the corners.

rst to first fdiv: M pq edges at every corner run, as designed; in ck periods it is 2M - 0.6 to
2M - 1.0 (tt, ss, fs, ff) or 2M + 0.2 (sf, whose prescaler started in the other phase): the one-ck
uncertainty the unreset prescaler leaves.

Ratio at odd M: successive fdiv periods alternate by +-0.004 ck periods (+-3.7 ps at 1.1 GHz, tt;
+-4.9 ps at ss); M = 10 is exact. Cause: the counting div2 on pq loads it with a capacitance that
depends on its state, and at odd M successive fdiv edges meet the counting chain in alternate states
(checked on the first cut: with the counting div2 removed, the periods at M = 9 were 18.0000 at tt). In
the loop this is a phase modulation at fref/2 of about 0.2 to 0.3 fC a cycle (45 to 80 uA x 3.7 ps),
an order below the 1 to 10 fC that the design review, checked points, puts at -80 to -60 dBc: a
sub-reference spur estimated well below -80 dBc (an estimate, not simulated).

Not done: the divider's own noise (its 1.5 ps share of the jitter budget) and mismatch; the 2/3 chain's
own highest frequency (only the prescaler's was searched; the chain ran at ck/2 = 0.55 GHz); a rst
released near a pq edge (seen once, see failure 7, not characterised); the dynamic nodes' hold at the
lowest clock (the counting div2 at 0.225 GHz input with 0.9 GHz ck, 125 C) beyond fcnt dividing by 8
at 1.1 GHz at every corner run; supply power at other corners than tt is in the table but was not
asked for.

Design failures of this block are in docs/failures.md.
