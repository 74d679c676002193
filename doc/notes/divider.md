# divider: the feedback divider

We divide the ring's clock by 2M (M = 9, 10, 11) with a true-single-phase-clock (TSPC) divide-by-two
prescaler and a chain of three 2/3 cells (Vaucher), and make the counting clock (ck / 8) with two more
divide-by-two cells. Cells `cells/div2.spice` and `cells/div23.spice`; the level above
`top/divider.spice` instantiates them with the wire loads of the nets between them (it is not a leaf and
is never listed among the cells). Bench: `benches/div_dev.sp`, run with `tools/dev-sim CORNER
benches/div_dev.sp`.

## Ports

divider (`divider ck p2 p1 p0 rst en fdiv fcnt VDD VSS`):

| port | direction | what it is | levels |
|---|---|---|---|
| ck | in | the ring's clock | rail to rail, up to 1.1 GHz; parked low in standby |
| p2, p1, p0 | in | modulus: M = 8 + 4 p2 + 2 p1 + p0 (9, 10, 11 are 001, 010, 011) | static logic |
| rst | in | high: resets the 2/3 chain (asynchronous); fdiv is high while rst is high | logic |
| en | in | the PLL's enable; low: the three div2 hold their dynamic node (standby) | logic |
| fdiv | out | ck / 2M, high one pq period (two ck periods); its rising edge goes to the PFD | rail to rail |
| fcnt | out | ck / 8, the calibration's counting clock | rail to rail |
| VDD, VSS | supply | | 1.8 V |

div2 (`div2 ck en q VDD VSS`): ck in (positive edge), en in (low: standby hold), q out (ck / 2, buffered).

div23 (`div23 fi mi p rst fo mo VDD VSS`):

| port | direction | what it is |
|---|---|---|
| fi | in | input clock (pq, or the previous cell's fo) |
| mi | in | modulus in, from the next cell (tied high in the last cell) |
| p | in | programming bit: with p = 1 the cell divides by 3 once a chain cycle |
| rst | in | high: reset to the state just after an output edge |
| fo | out | divided clock to the next cell: a pulse as wide as fi's high half |
| mo | out | modulus out, to the previous cell; the first cell's mo is fdiv |

## Structure

- divider: ck -> div2 prescaler -> pq (ck / 2) -> three div23: d0 (p0, the fastest, at up to 0.55 GHz),
  d1 (p1), d2 (p2, mi tied high); fdiv = d0's mo. pq -> div2 -> c4 -> div2 -> fcnt. 10 fF on every net
  between cells (1 fF on d2's unused fo). en reaches the three div2 only; rst the three div23 only, so
  the prescaler (and fcnt) keeps running through rst.
- div2: the three-inversion positive-edge register of the thesis "Frequency generation for mm-Wave and
  satellite applications" (P. Lucchi), section 3.2.2, figure 3.8, with qb fed back to its input:
  - stage 1 (ck low: samples qb, inverted, onto g3): MP2, MP1 (ck), MN1;
  - stage 2 (ck low: precharges d3; ck high: evaluates g3): MP3 (ck), MN3, MN2 (ck);
  - stage 3 (ck high: inverts d3 onto qb; ck low: qb floats and holds): MP4, MN4, MN5 (ck);
  - output inverter qb -> q (3 / 1.5 um): q rises on every other rising edge of ck.
  - Glitch (section 3.2.2): with d3 precharged and g3 high, qb starts to discharge through MN4-MN5 at the
    ck edge before d3 falls; the evaluate stack MN3-MN2 (1.5/1.5 um) is twice MN4-MN5 (0.75/0.75 um), so
    d3 falls first. Aimed at >= 1.5 GHz at ss.
  - Standby hold: MPH (0.42/0.15 um) from VDD to qb, gate on en ("Standby hold" below).
- div23: two positive-edge TSPC registers on fi, a = fo's state, b = mo's state, with the next-state logic
  merged into each register's first stage:
  - `a+ = NOT(a OR (p AND b))`: toggles (fi / 2), held low one more fi cycle when p AND b (fi / 3);
  - `b+ = mi AND a`: b samples mi at the fi edge where a falls, the middle of mi's window, one fi period
    after mi moved, so every cell has a whole fi period of timing slack; b is high one fi period.
  - A chain of n cells divides by 2^n + sum(p_i 2^i), as in the 2/3 chain of "A 17.5-to-20.94GHz and
    35-to-41.88GHz PLL in 65nm CMOS for Wireless HD Applications" (ISSCC 2010, paper 13.5).
  - Register A: stage 1 `ga = NOT(a OR (p AND mo))` (pull-up of four PMOS in series: a, p|mo, the reset
    cut, fi next to ga), stage 2 `da` (precharged while fi is low), stage 3 `a`, which floats while fi
    is low. Register B: stage 1 `gb = NOT(mi AND a)`, stage 2 `db`, stage 3 `bn = NOT b`. The two
    evaluate stacks share their fi foot (MNF, 3 um): a d3 node whose g3 is low is cut off from it, and g3
    cannot rise while fi is high.
  - `fo = NOT(da)` (2/1 um inverter): high while fi is high in the period where a has just risen. Only
    rising edges clock the next cell, so the chain counts as with a full-duty fo; the later cells
    evaluate in fi's high half and hold for the rest of their period. `mo = NOT(bn)` (2/1 um), static;
    it is also b in A's first stage.
  - Glitch: only bn can glitch (held high while db is precharged and gb high); B's evaluate stack (1.5 um,
    foot 3 um) is twice its stage-3 stack (0.75/0.75 um). A cannot: with a = 1, ga is low. fdiv's highest
    level while low (run 1) is 0.019 V or less at every corner run.
  - Reset: rst pulls a (MNA7) and bn (MNB6) low directly, the state just after an output edge (a = 0,
    b = 1); it also pulls ga and gb low and cuts both stage-1 pull-ups (MNA9, MNB8, MPRA, MPRB; the cuts
    sit below the logic devices so that a release puts no charge onto a: Failures, divider 10). So no
    evaluation happens in reset: in the first cell, whose fi runs on, da and db stay precharged and no
    device fights the reset, and a release while fi is high changes nothing until the next rising edge.
    A release within a few tens of ps before a fi rising edge leaves ga or gb part-way up at that edge.
  - 33 MOSFETs (the static cell it replaced: 66; design review, C2): two registers of 9, 6 for the merged
    logic, 4 in the output inverters, 6 for reset, less the shared foot. All at the kit's 0.15 um length.
    The outputs are static to drive the 10 fF routes, the PFD and the next cell's clock.

## Operation: what the PFD and the logic see

- fdiv is high for one pq period (two ck periods) once every 2M ck periods; its rising edge is the one
  to use.
- rst sets every 2/3 cell to the state just after an output edge (a = 0, b = 1): **fdiv is high while
  rst is high**. After rst falls, fdiv falls on the first pq rising edge after the release and rises on
  the M-th, exactly as in every later cycle, whichever half of pq rst falls in (runs 1 and 1b: M pq edges
  at every corner, in both halves). Released on a reference edge, the first divided edge comes one
  reference period later less 0.3 to 1.4 ck periods at the bench's two release points (1.1 GHz, every
  corner; the prescaler's phase is not reset: rst does not reach the div2 cells, and en, which holds
  them in standby, is high long before the release).
- rst is asynchronous to pq. The release has a setup time before a pq rising edge (run 6, 1.1 GHz,
  M = 10): released 200 ps or more before it (ss, sf), 150 ps (tt, fs, ff), that edge counts; 150 ps or
  less (ss, sf), 100 ps or less (tt, fs, ff), the next one is the first (releases between those 50 ps steps
  were not run). Over a uniform release phase the first fdiv edge comes 2M - 2 + s + d to
  2M + s + d ck periods after the release (s the setup time, d the pq-to-fdiv delay: about 0.3 ck
  periods together at tt, 1.1 GHz): one pq period (two ck periods) of spread (measured: "First edge
  after the release" below).
- fo is a pulse (fi's high half), not a square wave; only the chain uses it (d2's fo is a stub).

## Measured (benches/div_dev.sp, `tools/dev-sim CORNER benches/div_dev.sp`)

Ideal ck with 50 ps edges; M set by altering the p sources for 9, 10, 11 in turn; 10 fF on fdiv and on
fcnt. rst falls (50%) half a ck period before a pq edge (the 6th ck rising edge plus the measured
ck-to-pq delay plus half a period), clear of both pq edges; the prescaler starts in the same phase in
every run at one corner and clock (at 1.1 GHz pq was low at the release at tt, ss, fs, ff and high at
sf; the deck prints it), and run 1b releases one ck period later, in the other half of pq. Figures,
all from one run of the deck at each corner (build/dev/div_dev_CORNER/run.log with `make div CORNER=...`; these runs: build/div/dev_CORNER/run.log),
on the 33-MOSFET cell; in brackets the static cell's figures from the previous notes (the previous
deck's power, prescaler fmax and delay at 1.1 GHz, M = 10, defined as here).

Division and reset (run 1 at 1.1 ; 0.9 ; 1.4 GHz; run 1b):

- ratio: ck periods between successive fdiv rising edges after the first, mean (6 edges at 1.1 GHz,
  4 at 0.9 and 1.4 GHz); min..max over those periods at 1.1 GHz, M = 9 and 11;
- first: the first period, from the reset state;
- rst to first fdiv: pq rising edges from the release up to the one that clocks fdiv's first rising
  edge, and in brackets ck periods from the release to that edge, at 1.1 GHz, released in pq's low half
  and in its high half.

| corner | ratio M=9/10/11 (1.1 ; 0.9 ; 1.4 GHz) | min..max M=9, M=11 (1.1 GHz) | first period (1.1 ; 0.9 ; 1.4 GHz) | rst to first fdiv, release in pq low | release in pq high |
|---|---|---|---|---|---|
| tt | 18/20/22 ; 18/20/22 ; 18/20/22 | 17.9966..18.0034, 21.9966..22.0034 | 17.9966/20/21.9966 ; 17.997/20/21.997 ; 17.9957/20/21.9957 | 9/10/11 (16.65/18.64/20.64) | 9/10/11 (17.64/19.64/21.64) |
| ss | 18/20/22 ; 18/20/22 ; 18/20/22 | 17.9956..18.0044, 21.9956..22.0044 | 17.9956/20/21.9956 ; 17.9965/20/21.9965 ; 17.9947/20/21.9947 | 9/10/11 (16.75/18.68/20.69) | 9/10/11 (17.68/19.69/21.68) |
| sf | 18/20/22 ; 18/20/22 ; 18/20/22 | 17.9965..18.0035, 21.9965..22.0035 | 18.0035/20/22.0035 ; 18.0029/20/22.0029 ; 18.0045/20/22.0045 | 9/10/11 (16.65/18.65/20.65) | 9/10/11 (17.67/19.65/21.65) |
| fs | 18/20/22 ; 18/20/22 ; 18/20/22 | 17.9966..18.0034, 21.9966..22.0034 | 17.9966/20/21.9966 ; 17.9971/20/21.9971 ; 17.9957/20/21.9957 | 9/10/11 (16.65/18.64/20.64) | 9/10/11 (17.63/19.64/21.63) |
| ff | 18/20/22 ; 18/20/22 ; 18/20/22 | 17.9969..18.0031, 21.9969..22.0031 | 18.0031/20/22.0031 ; 17.998/20/21.998 ; 18.0035/20/22.0035 | 9/10/11 (16.58/18.61/20.60) | 9/10/11 (17.60/19.60/21.60) |

Timing, power and margins (runs 1 to 4):

- delay: from the ck rising edge (50%) that makes the pq edge clocking the first 2/3 cell to pq's and
  to fdiv's rising edge, 1.1 GHz, M = 10 (M = 9, 11 and the other clocks within 2 ps);
- fcnt: ck periods per fcnt period over four, lowest..highest over all runs of run 1;
- fdiv low: fdiv's highest level between its 2nd fall and 2nd rise (0.2 ns clear of both), highest over
  run 1 (V);
- power: supply power of the whole divider (prescaler, 2/3 chain, counting div2s) at 1.0 GHz, M = 10,
  over three fdiv periods;
- ck_cin: the ck input's switched capacitance (the ring's buffer pays C VDD^2 f: 19 uW at tt);
- prescaler fmax: pq still has one rising edge per two ck periods and swings past 10% and 90% of VDD;
- divider fmax: the highest ck (0.4 GHz steps from 1.4 GHz, then 0.1 GHz) at which the first three
  periods after the release, the first from the reset state, are each 2M within 0.02 ck periods.

| corner | delay ck->pq / ck->fdiv (ps) | fcnt | fdiv low (V) | power at 1.0 GHz (uW) | ck_cin (fF) | prescaler fmax (GHz) | divider fmax M=9/10/11 (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 160 / 284 (658) | 7.9980..8.0000 | 0.012 | 262 (339) | 5.9 | 4.5 (5) | 4.3/4.6/4.5 |
| ss | 212 / 377 (871) | 7.9976..8.0000 | 0.013 | 244 (315) | 5.8 | 3.4 (3.8) | 3.4/3.5/3.4 |
| sf | 173 / 311 (751) | 8.0000..8.0013 | 0.008 | 223 (293) | 5.6 | 4 (4.2) | 3.4/3.9/3.5 |
| fs | 162 / 285 (640) | 7.9979..8.0000 | 0.019 | 312 (404) | 6.2 | 4.5 (4.9) | 4.5/4.5/4.5 |
| ff | 126 / 222 (515) | 8.0000..8.0010 | 0.011 | 283 (369) | 5.9 | 5.4 (5.8) | 5.2/5.5/5.3 |

Hold and release (run 1 at 0.9 GHz, runs 5 and 6):

- held levels: the last cell's a and bn, which float while its fi (fo1) is low, sampled 20 ps before
  each fo1 rising edge reaches 10% of VDD: lowest of the high samples / highest of the low samples (V),
  at 0.9 GHz (the lowest ring frequency) and at 0.1 GHz (the last cell's fi low for about 0.1 us), M = 11;
  the ratio at 0.1 GHz;
- release setup: rst released 500, 400, 300, 250, 200, 150, 100, 50, 0 ps before a pq rising edge at
  1.1 GHz, M = 10: the largest step at which that edge still counts and the next one at which it does
  not.

| corner | held high / low at 0.9 GHz (V) | ratio at 0.1 GHz, M = 11 | held high / low at 0.1 GHz (V) | release setup |
|---|---|---|---|---|
| tt | 1.800 / 0.001 | 21.9999 | 1.800 / 0.005 | counts at 150 ps, not at 100 ps |
| ss | 1.710 / 0.001 | 22.0006 | 1.710 / 0.058 | counts at 200 ps, not at 150 ps |
| sf | 1.710 / 0.007 | 21.9996 | 1.710 / 0.004 | counts at 200 ps, not at 150 ps |
| fs | 1.890 / 0.142 | 22.0009 | 0.950 / 0.761 | counts at 150 ps, not at 100 ps |
| ff | 1.890 / 0.006 | 22.0001 | 1.890 / 0.008 | counts at 150 ps, not at 100 ps |

Against the requirements: the ratio is 2M for M = 9, 10, 11 at 0.9, 1.1 and 1.4 GHz at every corner run, the
first period from the reset state included, and fdiv's first edge comes M pq edges after the release in
either half of pq. Margin: the divider divides correctly up to 3.4 GHz at ss and sf (3.1 times the
highest ring frequency; at ss the prescaler's own fmax, 3.4 GHz, is the same), 4.3 GHz at tt, 4.5 GHz at
fs, 5.2 GHz at ff (lowest over M). Hold: at fs (125 C, 1.89 V) and 0.9 GHz the last cell's floating outputs keep 1.89 V and 0.14 V; at 0.1 GHz the divider
still divides by 22 there, with the held levels down to 0.95 V and up to 0.76 V (leakage over about
0.1 us), so the limit is well below the ring's range. Power at 1.0 GHz, tt: 262 uW against 339 uW.

Changes against the static cell, same deck (previous notes): delay ck to fdiv 658 -> 284 ps at tt (the
first cell's mo now follows pq through stage 3 and one inverter, without the fi buffers and the slave
latch); power 339 -> 262 uW at tt (-23%); prescaler fmax 5.0 -> 4.5 GHz at tt, 3.8 -> 3.4 GHz at ss,
since pq now drives the first cell's clocked devices directly (about 10 um of gate, against a 1.5 um
inverter before); ck_cin unchanged (5.9 fF at tt). Odd-M alternation of successive periods +-0.0034 ck
periods at tt, 1.1 GHz (+-3.1 ps; +-0.0041 before), +-0.0044 at ss; fcnt's period now moves by up to
0.0024 ck periods (2 ps) at odd M, as pq's load depends on the first cell's state.

FET count (MOSFETs in cells, `grep -c sky130_fd_pr__` over the instances): div23 66 -> 33; the divider
(one prescaler div2, three div23, two counting div2) 231 -> 132; the whole PLL (top/pll.spice, the
transistor loop): 99 MOSFETs fewer, 600 -> 501 (-16.5%) with the other cells as they stood when this
was written.

Standby before the hold below (not a row of this deck; an operating point of the divider alone with rst
high, ck held, M = 10, build/div/stby): with ck held low, as the ring parks it, the divider draws 0.09 uA at tt (0.10 uA with
the static cell), 2.0 uA at fs (3.1), 126 uA at ff (134); the ff figure is the prescaler div2's floating
nodes (pq settles at 0.77 V), with either 2/3 cell, against the plan's 50 uA at ff. With ck held high
(not the parked state): 58 uA at tt with either cell, 123 uA at fs (124), 119 uA at ff (88: the first cell's da floats in
reset while fi is high).

## Standby hold (en)

The problem: in standby the ring parks ck low (the clkbuf note, Park and standby), and each div2's qb, the
register's stage-3 output, floats while ck is low (MP4 off with d3 precharged, MN5 off). At ff (-40 C,
1.89 V) it leaked to mid-rail (prescaler qb 0.89 V, pq 0.77 V; the fcnt div2s' d3 and qb part-way too), so
stage 1 and the output inverter conducted: 126 uA with the reference stopped, 133 uA with it running
(Failures, clkbuf 12).

The fix: one PMOS a div2, MPH (0.42/0.15 um, the kit's minimum width, the least drain on qb), from VDD to
qb with its gate on en, the PLL's enable, which is low exactly when the ring is stopped (the logic's OFF and
STBY states; the logic note, Sequencer). With en low and ck low: qb = VDD (MPH; MN5 is off, so nothing
fights it), g3 = 0 (MN1), d3 = VDD (MP3), q = 0. So the next div2's ck (pq, c4) and the first div23's fi
park low as well, and every gate node of the divider is driven to a rail: the div23 cells, with fi low and
rst high, hold a, bn, ga, gb low (the reset devices) and da, db high (precharge), fo low and mo high. en
reaches the divider as a new port (`divider ... rst en fdiv fcnt`; top/pll.spice passes its own en) and
the div2 as `div2 ck en q`. en rather than rst: rst (div_rst) is high in START, CAL and CLOSE while the
ring runs and the calibration counts fcnt, so a hold on rst would stop fcnt and fight the running
register; en is high in all of those. With ck held high instead of parked (not a state the ring leaves)
MPH would fight MN4-MN5.

What changes in operation: en is high, MPH is off and adds its drain (about 0.3 fF, an estimate) to qb; the loop bench
ramps en with VDD, so MPH never conducts there. Leaving standby the div2 cells start from qb = 1, q = 0: the
first ck rising edge raises pq, c4 and fcnt (before, they started from wherever the floating nodes had
drifted). The 2/3 chain's reset and release are untouched, and the prescaler's phase at the release
still is whatever the ring's start left (the first fdiv edge after the release moved by 0.002 to 0.003
ck periods in runs 1 and 1b at tt, ss, sf and fs; at ff, 0.9 GHz the prescaler's start phase in the bench
came out the other way, so the release fell in pq's other half and the first edge came one ck period
earlier, still after M pq edges, as run 1b covers). FET count: div2 11 -> 12, the divider 132 -> 135, the whole PLL 507 ->
510.

Standby bench (`tools/dev-sim CORNER benches/standby.sp`, run folders under a folder with the `top` link;
before = the tree without MPH), uA with the reference stopped / running, standby_ua, clk_out_v:

| corner | before: stopped / running (uA) | after: stopped / running (uA) | standby_ua before -> after | clk_out_v after (V) |
|---|---|---|---|---|
| tt | 0.115 / 8.03 | 0.027 / 6.96 | 8.03 -> 6.96 | 2.0e-7 |
| ss | 0.500 / 7.41 | 0.498 / 7.41 | 7.41 -> 7.41 | 4.5e-6 |
| sf | 19.2 / 25.7 | 0.0033 / 6.88 | 25.7 -> 6.88 | 1.6e-10 |
| fs | 13.00 / 20.67 | 13.00 / 20.67 | 20.67 -> 20.67 | 9.7e-5 |
| ff | 125.8 / 132.8 | 0.0055 / 8.06 | 132.8 -> 8.06 | 2.8e-8 |

Under sign-off (`signoff sim signoff/pll.toml standby --corner X`, after): tt 6.96 uA (the same as
tools/dev-sim), ff 7.49 uA. The table's runs had the V-to-I as it stood before its 4x scaling (cells/vtoi.spice,
k = 4); with it (the same deck, tools/dev-sim, the hold in): tt 7.09, ss 7.81, sf 7.00, fs 35.77 (27.99 with
the reference stopped), ff 7.59 uA. The fs rise, 15.1 uA, is the scaled V-to-I's leakage at 125 C: the tree
with the 4x V-to-I and without the hold reads the same 35.77 uA at fs (and 132.9 uA at ff). The sf figure before the hold depends on where the floating nodes drift (16.7 uA
in the buffer's notes, 25.7 uA here). What remains: with the reference stopped, leakage only (0.003 to 0.5
uA, and 13.0 uA at fs, 125 C, spread over the blocks: the clkbuf note, Standby bench); with it running, about
6.9 to 7.7 uA more, the 50 MHz reference switching the reference buffer and the pfd's input path. The
divider's own nodes in standby at ff (a copy of the deck printing them at 39 ns): every div2 qb 1.89 V,
g3 and q below 1 uV, d3 1.89 V; every div23 a, bn, ga, gb below 0.1 uV, da, db 1.89 V.

The div bench after the hold (`tools/dev-sim CORNER benches/div_dev.sp`, en tied high), against the same
deck on the tree without it (one run each at each corner): every ratio 2M, every first fdiv edge after M pq
edges in both halves of pq, fcnt 8 and the release setup the same as before at every corner;

| corner | delay ck->pq / ck->fdiv, 1.1 GHz, M = 10 (ps) | power at 1.0 GHz (uW) | ck_cin (fF) | prescaler fmax (GHz) | divider fmax M=9/10/11 (GHz) | held high / low, 0.1 GHz (V) |
|---|---|---|---|---|---|---|
| tt | 160.2 / 284.4 -> 162.0 / 286.2 | 261.5 -> 262.2 | 5.91 -> 5.93 | 4.5 -> 4.4 | 4.3/4.6/4.5 -> 4.3/4.6/4.5 | 1.800 / 0.005, unchanged |
| ss | 211.7 / 377.3 -> 214.5 / 380.2 | 244.0 -> 244.7 | 5.80 -> 5.80 | 3.4 -> 3.4 | 3.4/3.5/3.4 -> 3.4/3.4/3.4 | 1.710 / 0.058, unchanged |
| sf | 172.9 / 311.4 -> 174.8 / 313.3 | 223.0 -> 223.6 | 5.60 -> 5.63 | 4.0 -> 3.9 | 3.4/3.9/3.5 -> 3.4/3.9/3.5 | 1.710 / 0.004 -> 1.710 / 0.008 |
| fs | 161.8 / 285.5 -> 163.6 / 287.3 | 311.9 -> 312.7 | 6.18 -> 6.18 | 4.5 -> 4.4 | 4.5/4.5/4.5 -> 4.5/4.5/4.5 | 0.950 / 0.761, unchanged |
| ff | 126.5 / 222.5 -> 125.7 / 221.0 | 282.7 -> 282.9 | 5.91 -> 5.90 | 5.4 -> 5.4 | 5.2/5.5/5.3 -> 5.2/5.5/5.3 | 1.890 / 0.008, unchanged |

MPH's drain on qb costs about 2 ps (1%) of ck-to-pq delay (at ff 0.8 ps less) and 0.1 GHz of prescaler
fmax at tt, sf and fs (one 0.1 GHz step of run 3);
at ss the divider's fmax at M = 10 drops from 3.5 to 3.4 GHz, where the prescaler's own fmax (3.4 GHz,
pq's swing) already was: still 3.1 times the ring's 1.1 GHz, against the aim of 1.5 GHz at ss.

Leaving and entering standby (a scratch deck of the divider alone, ck 1.1 GHz gated by en, M = 10, tt and
ff): in standby the divider draws 0.006 uA (tt) and 0.001 uA (ff); after en rises and ck starts, pq, c4 and
fcnt rise on the first ck rising edge (0.19 / 0.39 / 0.56 ck periods after it at tt), the release gives the
first fdiv edge 18.68 ck periods later at tt (18.61 at ff) and then 20 ck periods; with en low again the
prescaler's qb returns to VDD and pq and fcnt stay low.

Not done: the divider's own noise (its 1.5 ps share of the jitter budget) and mismatch; a release
between the 50 ps steps of run 6 (the partial levels there are not characterised); the hold of the
counting div2 and prescaler (not changed here). Wall time of one deck run at one corner: 12 to 18
minutes on the shared machine (11 to 18 minutes of CPU), most of it in run 4.

## First edge after the release (`benches/div_release.sp`)

rst (div_rst) resets the three 2/3 cells only; the prescaler must keep running while it is high, since
fcnt (ck / 8) comes from it and the logic counts fcnt in calibration with div_rst high (rtl/pll_seq.sv:
rst_pd, high in every state but ACQ and LOCK). So where the release falls against pq sets which pq edge
the chain counts first, and the first fdiv edge comes 2M - 2 + s + d to 2M + s + d ck periods after the
release. The deck measures it, and the model takes it from the same measurement at the corner
(the model note, Sequencer twin).

- Deck: ideal ck at each M's target (0.9, 1.0, 1.1 GHz for M = 9, 10, 11), en high; one transient per M,
  rst high 4 ck periods and released 17 times, each (2M + 6 + 1/8) ck periods after the one before: 16
  points 1/8 ck period apart over one pq period, and a 17th at the first one's phase (repeat). For each
  point the first fdiv rising edge after the release (rst and fdiv at 50%) in ck periods, measured
  directly; then the ratio (2nd to 3rd edge after the last release) and the steady ck-to-fdiv delay.
  51 steps a ck period (at exactly 50, with KLU, a 1 GHz run stopped on a too small time step), trap, KLU.
- Run: `tools/dev-sim CORNER benches/div_release.sp` at each corner (build/helperB/div_CORNER/run.log),
  cells/ and top/divider.spice as they stood then; 140 to 184 s a corner on the shared machine.

| corner | first edge, ck periods (min..max over 16 points) M = 9 | M = 10 | M = 11 | repeat - point 0 | ratio | delay ck->fdiv (ps) M = 9/10/11 |
|---|---|---|---|---|---|---|
| tt | 16.256..18.134 | 18.298..20.173 | 20.341..22.219 | 0.002 / -0.003 / 0.003 | 18.003 / 20 / 22.003 | 289 / 287 / 290 |
| ss | 16.340..18.218 | 18.392..20.267 | 20.444..22.323 | 0.003 / -0.004 / 0.004 | 18.004 / 20 / 22.004 | 383 / 380 / 384 |
| ff | 16.198..18.075 | 18.234..20.109 | 20.269..22.147 | 0.001 / -0.002 / 0.002 | 18.002 / 20 / 22.003 | 223 / 222 / 224 |
| sf | 16.405..18.277 | 18.447..20.322 | 20.495..22.367 | -0.003 / 0.003 / -0.004 | 17.998 / 20 / 21.997 | 310 / 313 / 310 |
| fs | 16.257..18.134 | 18.299..20.174 | 20.342..22.220 | 0.002 / -0.003 / 0.003 | 18.003 / 20 / 22.004 | 290 / 287 / 290 |

- Each M's 16 points form one sawtooth: the first edge moves 1/8 ck period earlier from point to point and
  jumps by 2 (the next pq edge counts) where the release passes the setup edge; the min..max width is
  1.871 to 1.879 ck periods, the two-period span less the 1/8 step left unresolved. So the first edge
  comes 2M - 2 + x to 2M + x ck periods after the release, x (setup plus delay, in ck periods) somewhere
  between max - 2M and min - 2M + 2: at tt 0.13..0.26 at M = 9 (0.9 GHz) to 0.22..0.34 at M = 11
  (ss 0.22 to 0.44, ff 0.07 to 0.27, sf 0.28 to 0.50, fs 0.13 to 0.34 over M). The first edge comes up to
  1.87 ck periods before 2M at tt (ff 1.93, ss 1.78, sf 1.72), not 0 to 1 period after it as the model
  had assumed.
- At sf the prescaler starts in its other phase (as in run 1 of `div_dev.sp`), so the jump falls between
  points 8 and 9 instead of 1 and 2; the span is the same.
- The repeat (the 17th release, at point 0's phase 16 releases later) lands within 0.004 ck periods of
  point 0: the measure's own spread (the time step, 20 ps).

The bench function `benches/blocks.py`, `divider_release(run_dir, head, vdd, mdiv, f_ck)` (the model bench
calls it at each corner and M; the loop bench may too), runs the same release schedule with the releases
(8 + 1/8) ck periods apart and takes each point's first edge from fdiv's fall (on the first pq edge the
chain counts) plus M - 1 pq periods and the pq-to-fdiv delay, checked against one direct measure. Against
the deck (a script in build/helperB/blk calling it for every corner and M): all 240 points within 0.008
ck periods of the deck's; 16 to 28 s a call on the shared machine (one transient of about 160 ck periods).

Not done: releases closer to the setup edge than the 1/8 ck step (a partial level there is not
characterised; the model's span covers the step: the model note); the logic flop's delay from the
reference edge to div_rst's fall, which adds to the first edge in the loop.

## Drawn (the drawn divider's issue): layout, extraction, sign-off

The two leaf cells are drawn; the level above (`top/divider.spice`: the prescaler, three 2/3 cells, two
counting div2, with its estimated routes between them) stays a netlist. Each cell is one Magic Tcl script
from the kit's device generators with the ring's drawing helpers (`layout/draw.tcl`, shared with
`layout/vco.tcl`): `layout/div2.tcl`, `layout/div23.tcl`, built by `make layout` with the ring.

Floorplan: in both cells one PMOS row in one n-well under the VDD rail, over one NMOS row above the VSS
rail, the gates facing a routing channel between the rows; devices one finger each, as sized in the
schematic, placed along the signal path.
- div2 (15.71 x 10.57 um, 165.7 um2): each device in its generator's tap ring (rings of one height share
  their sides, others stand 0.45 um apart), m1 rails; columns (PMOS over NMOS) MP3/MN2 (ck), MP1/MN3, MP2/MN1 (qb),
  MP4/MN4 (d3 in, qb out), MPH/MN5, MPB/MNB (qb in, q out); channel tracks qb, ck, g3, d3 from the top; the
  series nodes s1, s2, s3 as m2 hops inside their row. Ports: ck (m2, left), q (m2, right), en (m2, top),
  VDD and VSS on the rails.
- div23 (20.10 x 9.74 um, 196.4 um2 by sign-off's bounding box): the devices without tap rings of their
  own (the generator's guard off), device centres 1 um apart in each row; tap strips with m1 rails
  outside the rows (VSS below, VDD above). From the left, register A (fo inverter, a, ga's stack), the
  shared evaluate foot XMNF (two devices of 1.5 um), register B (gb, bn) and the mo inverter. Seven m1 channel tracks (0.14 um, 0.46 um pitch: mo; db and p; fi; rst; a
  and bn; da, mi and gb; ga), each device strip or gate reaching its track by an m2 pin; the stack nodes
  bridged in m1 between neighbours; na1 and na2 linked over register A's PMOS. Ports: fo and mo on m2, fi,
  mi, p and rst on their m1 tracks, VDD and VSS on the rails.
- DRC (the kit's KLayout deck and Magic's full rules) 0, LVS matched, extraction capacitance only: 30.07 fF
  of wiring in div2 (13.8 of it VDD to VSS; qb 4.6, d3 3.5, ck 3.4, g3 2.3, q 2.1 fF) and 49.88 fF in div23
  (`signoff run signoff/divider.toml`, Runs, run 70).
- The cells lost their estimated wire loads (`Cw_*` in `cells/div2.spice` and `cells/div23.spice`): the
  extraction takes their place in every bench that holds them, through their layout keys in
  `signoff/pll.toml`. The routes between the cells stay estimated in `top/divider.spice` (10 fF each).
- A planted fault, `tests/faults/div2_via_missing.patch`: the via from div2's output buffer's gate stub to
  the qb track left out; LVS fails on it (signoff/divider.toml's fault).

### The divider bench (`benches/div_fmax.sp`; rows divider_fmax at every corner)

ck from an inverter pair of the ring's first buffer's sizes with the ring's slow edges at its input; ck
stepped up from 0.5 GHz (1 GHz, then 200 MHz, then 40 MHz steps up from the last pass); a step passes when
every divided period from the reset state, three after the first edge, is 2M ck periods at M = 11, 10 and 9
(the bench's page). The limits are 1.3 times each corner's extracted band_high (Design review, P4).

### The extraction against the schematic

Schematic: the cells as they stood before this issue, with their floorplan wire loads; extraction: the drawn
cells as signed off. fmax from the divider bench (`signoff sim signoff/divider.toml div --corner C
--schematic` on a checkout of b2c8ea3 with the bench added, and the sign-off run of run 70); delay, power
and first edge from `benches/div_dev.sp` (ideal ck, 50 ps edges; `DEV_CELLDIR` pointed at each pair of
netlists; delay from a ck rising edge to fdiv's at 1.1 GHz, M = 10; power of the whole divider with fcnt at
1.0 GHz, M = 10; first edge in ck periods from the release, 1.1 GHz, M = 10, released in pq's low half;
ck's switched input capacitance).

| corner | fmax GHz (limit) | delay ck to fdiv ps | power uW | first edge, ck periods | ck input fF |
|---|---|---|---|---|---|
| tt | 3.90 to 3.26 (2.2) | 286 to 373 | 262 to 345 | 18.637 to 18.697 | 5.9 to 9.7 |
| ss | 3.18 to 2.58 (1.65) | 380 to 492 | 245 to 319 | 18.682 to 18.760 | 5.8 to 9.5 |
| ff | 4.62 to 3.90 (2.95) | 220 to 289 | 283 to 374 | 18.605 to 18.650 | 6.0 to 9.8 |
| sf | 3.06 to 2.54 (2.1) | 313 to 416 | 224 to 299 | 19.652 to 19.724 | 5.6 to 9.5 |
| fs | 4.38 to 3.50 (2.1) | 287 to 371 | 313 to 403 | 18.636 to 18.693 | 6.2 to 9.7 |

(sf: the prescaler starts in its other phase there, so the release falls in pq's high half and the first
edge comes one ck period later, as before: the section above.)

- The wiring costs 16 to 20% of fmax (sf, the fast NMOS with the slow PMOS, cold and low: 2.54 GHz, 21% over
  its limit, the least margin) and adds 29 to 33% to the delay and 29 to 34% to the power: the floorplan
  estimate (1 to 4 fF a net) was low against 2 to 5 fF a net drawn, and the generator's tap rings add their
  own. The first edge after a release comes 0.05 to 0.08 ck period later, the delay's share of it; ck's
  input capacitance rises from 5.6 to 6.2 fF to 9.5 to 9.8 fF, which the ring's buffer drives in the loop.
- The divider's power at the lock point (about 0.35 mW at tt) is part of the loop bench's supply power row.
- div_dev's own fmax (ideal 50 ps edges on ck) reads above the sign-off bench's: the ring's buffer's edges
  and the ck load of the bench cost the difference.

### Open points of the drawn cells

- div23's limiting loop (Failures, W8): mi through gb's three series PMOS must settle within fi's low half;
  a wider XMPB1 (the mi device, 1 um) or a more compact drawing would raise fmax. A second drawing of div23
  (series devices as fingers of one diffusion, 163.9 um2 against 196.4, 42.6 fF of wiring against 49.9)
  read 3.54, 2.86, 4.30, 2.74 and 4.18 GHz at tt, ss, ff, sf and fs in the helper's design runs (div2 as its
  schematic) against v2's 3.34, 2.74, 4.10, 2.58 and 3.82. It came after the loop sweep, the noise and the
  design runs had been made on the committed cell, so it is not adopted here.
- div2's rings of different heights stand 0.45 um apart; rings stretched to one height would save about 8%
  of its width (an estimate from the geometry, not drawn).
- The level above (top/divider.spice) keeps its estimated routes between the cells (10 fF a net): the
  divider as a whole is not placed.

### First edge after the release (Design review, E2) on the extraction

The model bench's `divider_release` runs on the netlist of the run (now the extraction) at each corner and
M, and the model takes the spread it measures: at M = 10 (ck at 1 GHz) the first
edge now comes 18.383 to 20.266 ck periods after the release at tt (18.298 to 20.179 before), 18.500 to
20.385 at ss (18.392 to 20.275), 18.300 to 20.182 at ff, 18.551 to 20.430 at sf and 18.380 to 20.263 at fs:
0.07 to 0.11 ck period later, the span (1.88 ck periods) unchanged (`signoff sim signoff/pll.toml model`,
Runs, run 72, against CI's run of b2c8ea3, the previous issue's last). cold_start, relock and warm_start move by at most 0.02 us (run 72).

### The divider's own noise (`make div-noise`, `benches/div_noise.py`)

Measured once from the extracted cells at the five corners (Runs, run 71): the ISF of fdiv's rising edge
from charge kicks on the path's four nodes (the prescaler's qb and q, the first 2/3 cell's bn and mo) and
.noise at the cycle's bias points of the devices on each node (the bench's page). The model adds it as a
source at the PFD, as refbuf's: white edge-to-edge jitter sigma plus flicker k / f, low-pass filtered by
the loop with N^2 (`model/divider_noise.json`, generated; the model note, divider).

| corner | ck to fdiv ps | white sigma fs rms an edge | flicker k (s^2) | by node: qb, q, bn, mo (fs) |
|---|---|---|---|---|
| tt | 380 | 191 | 2.97e-28 | 97, 87, 113, 82 |
| ss | 505 | 290 | 7.11e-28 | 168, 114, 182, 99 |
| ff | 292 | 180 | 1.45e-28 | 61, 106, 76, 109 |
| sf | 423 | 209 | 3.47e-28 | 95, 108, 114, 100 |
| fs | 378 | 214 | 3.28e-28 | 114, 94, 127, 87 |

- The white part, 0.19 to 0.29 ps an edge, is of the order of refbuf's per-edge jitter (0.33 ps at tt,
  0.21 ps at ss: the model note); the flicker part alone, k ln(2500) over the jitter band's 10 kHz to
  25 MHz at the edge (before the loop's filtering), is 0.05 ps at tt and 0.08 ps at ss. ss, with the
  longest path (506 ps from ck to fdiv), is the noisiest.
- The two 2/3 cells after the first and the counting stages are not on the edge's path: their noise only
  moves when the first cell's mo is enabled, never its edge's time.

In the loop the divider adds 0.079 ps at tt and 0.118 to 0.119 ps at ss (the model bench, run 72; the
jitter rows are judged at tt and ss) against its 1.5 ps budget (the datasheet's jitter budget).

Design failures of this block: Failures, divider 1 to 11; the drawn cells' Failures, W1 to W8, and the
divider bench's and noise's Failures, D1 to D4.
