# pfd and refbuf: design notes

Cells: `cells/pfd.spice`, `cells/refbuf.spice`. Bench: `benches/pfd_dev.sp`, run as
`tools/dev-sim CORNER benches/pfd_dev.sp` (ngspice 45, one thread, about 50 s a corner).
The plan (architecture), Blocks, pfd and refbuf; the design review, findings D6 and D7.

## As built

- `refbuf in out VDD VSS`: a six-transistor Schmitt inverter, then one inverter (out follows in).
- `pfd ref fdiv rst arm clr up upb dn dnb win late VDD VSS`:
  - two static transmission-gate flops (D = VDD) on the rising edges of ref and fdiv, with an
    asynchronous reset that also clears the master, so a reset released while the clock is still
    high leaves the output low;
  - reset rr = (qu AND qd) OR rst through two NAND gates. rr is released only after nq, delayed by
    two inverters, has risen too, so the reset pulse always outlasts the reset of the masters;
  - up/upb and dn/dnb: a true path (two inverters) and a complement path (an always-on
    transmission gate and an inverter), tied by a weak cross-coupled pair;
  - win = AND of two flops: ref delayed (res_high_po + MIM line) samples fdiv, and fdiv delayed
    samples ref;
  - late: fdiv delayed about 1.2 ns (two stages of res_high_po into MOS gate capacitors) clocks a
    flop with D = late OR (arm AND qd AND nq), nq = NAND(qu, qd): DN high while no reference edge
    has come. clr resets it. `late` is driven straight from the slave node, which saves two gates
    (issue 6; see the next section);
  - 106 MOSFETs, four of them gate capacitors; refbuf has 8.
- `late` powers up in either state (the flop has no power-on reset). **The logic must hold `clr`
  high while disabled**; the bench does so with `rst` until 30 ns.

## Issue 6: charge against phase, static offset, late guard and pump stop (the design review, C3, C6, D7)

### Charge against phase error (C3)

`benches/pfdcp.py --corner C --code 26` runs pfd + bias + cp as one deck. The inputs are ideal ref and fdiv
edges (50 ps) at 50 MHz, the pump is at code 26, and its output is held at VDD / 2 by a source that reads the
current. Each phase error gets one reference cycle, after a settling cycle, in rising order. Phase > 0 means
ref leads (UP is the wider pulse). The charge is the integral of the output current over that cycle. Time
steps are 10 ps at most around the edges and 100 ps elsewhere; at ss this agrees with a 5 ps run to 0.005 fC.
The module's functions (`charge_curve`, `charge_sweep`, `figures`, `guard_threshold`) are there for the model's fit
to import.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| **offset: zero crossing of the charge (ps)** | -1.5 | +4.1 | +1.8 | -5.5 | -9.4 |
| offset with arm high and clr low, as when locked (ps; 7 points, +-90 ps) | -3.6 | +1.9 | -0.8 | -9.6 | -12.3 |
| charge per cycle at zero phase error (fC) | +0.13 | -0.31 | -0.22 | +0.64 | +0.95 |
| UP / DN width at zero phase error (ps); the narrower is the reset pulse | 200 / 210 | 272 / 284 | 145 / 154 | 189 / 206 | 207 / 217 |
| slope within +-50 ps (uA, = C/s x 1e-6) | 92 | 71 | 117 | 137 | 108 |
| slope from 150 to 300 ps, ref leading / fdiv leading (uA) | 57 / 59 | 51 / 48 | 68 / 70 | 48 / 53 | 69 / 67 |
| charge at +300 / -300 ps (fC) | +21.7 / -19.5 | +18.2 / -16.3 | +25.0 / -24.0 | +19.4 / -19.1 | +26.7 / -21.8 |
| memory: the zero point again after the +300 ps cycle, minus its own (fC) | -0.021 | -0.014 | +0.024 | -0.005 | -0.034 |
| wall time of the 21-point run (s, machine shared, load 7 to 9) | 175 | 198 | 156 | 197 | 148 |

- **Cause of the ss offset.** The first cut's cp had an up dump switch twice as wide as the up output switch.
  So su, the common drain of all 63 PMOS cascodes (about 0.5 pF), stepped 28 mV each time UP steered to out,
  and the pump current paid for the step. At ss, code 26, the charge at zero phase was -2.88 fC, the zero
  crossing was +51.6 ps, and the slope was 40 uA on the UP side against 47 uA on the DN side (21 points).
  The reset pulse (300 ps at ss) and the UP/DN width difference (5 ps) were not the cause, and the pump's
  static up and down currents at the lock point differ by less than 1%.
- **The fix is in cp:** equal up switches. On the first cut's pfd it took the ss offset to -0.6 ps (7 points).
  The table above is the final cells, with the new guard. Its NAND3 loads qd, the balance load moved to
  match it on qu, and the nq pull-down is 1.5x wider. The offsets are -9.4 to +4.1 ps with arm low, and
  -12.3 to +1.9 ps with arm high (the guard's NAND3 then switches on qd); fs is the worst. At the first
  cut they were +52 ps at ss (this bench) and +38 and +72 ps in the tt and ss loops. What is left:
  - DN is 9 to 18 ps wider than UP at zero phase (5 ps at ss before the guard's NAND3 loaded qd). On its own
    that gives a positive offset.
  - The dump buffer's static offset: dump sits +2.8 mV from out at fs, -2.3 mV at sf, and under 0.6 mV
    elsewhere (op, code 26, out at VDD / 2). With about 0.5 pF on su and sd, that is about 1 fC a cycle,
    the sign of fs's -9.4 ps (arm low).
  Neither was worked on further.
- **Open: the gain near zero.** The slope within +-50 ps is 1.4 to 2.7 times the slope from 150 to 300 ps,
  because the later pulse shortens as the phase error grows from zero. At sf the charge jumps 4.7 fC between
  0 and +30 ps. The model must take the curve as measured, not a straight line. The cause is in the reset
  path (both NAND inputs rising together). It was not worked on in this issue.
- In the loop the pfd sees refbuf's edges and the divider's edges, not ideal ones, so the loop's mean phase
  error can differ from these offsets by the two paths' edge-rate difference. Loop benches were not run here.

### Late guard and pump stop (C6, D7)

The guard now samples qd AND nq: DN high while no reference edge has set qu. Before, it sampled DN itself,
whose fall carries the reset path. Its clock is fdiv delayed by two stages of res_high_po into NMOS and PMOS
gate capacitors, which spread about 1.3x over the corners against 1.9x for the first cut's MIM line. In cp the
stop path has a 4x NOR pull-down and a 4x pb inverter.

The first three rows come from a scratch deck (not committed): the pfd alone, with pfd_dev's loads, fdiv
leading 350 to 750 ps in 25 ps steps with arm high and clr low, then clr, then a missing reference edge. It
ran at a 10 ps maximum step. The pump rows are `make pump-stop CORNER=C` (`tools/dev-sim C
benches/pump_stop.sp`): pfd + bias + cp, code 32, output at 0.9 V, 5 ps step.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| fdiv to the guard clock (ps) | 1000 | 1252 | 810 | 1145 | 953 |
| fdiv to late after a missing reference edge (ps) | 1256 | 1599 | 1009 | 1436 | 1203 |
| **smallest fdiv lead that sets late (ps)**, 25 ps steps | 525 (500 does not) | 625 (600 does not) | 450 (425 does not) | 575 (550 does not) | 500 (475 does not) |
| same, with cp and bias (`benches/pfdcp.py --guard`) (ps) | 525 | 625 | 450 | 575 | 500 |
| **pump off after the missing edge, `pump_off_ns` (ns)** | 1.49 | 1.88 | 1.20 | 1.68 | 1.44 |
| largest pump current from 2 ns on (uA) | 0.11 | 0.52 | 0.19 | 0.22 | 0.26 |
| charge the guard lets through (fC) | 60 | 61 | 60 | 57 | 68 |

- The guard sets only when fdiv leads by 450 ps or more, at every corner. That leaves at least 150 ps above
  the 300 ps phase steps of the loop bench. The stop is under 2 ns at every corner. ss has the
  least room: the guard clock is at 1.25 ns there, and a longer clock would take the stop past 2 ns.
- pump_stop.sp now stops the reference after the 60 ns edge (it was 180 ns). The run starts from its operating
  point and has two locked cycles after clr falls, so the missing edge is the same event. The time step is
  unchanged (5 ps).
- pfd_dev at tt on the new cells (`tools/dev-sim tt benches/pfd_dev.sp`, 92 s):
  - late stays 0 while clr is high, sets after clr is released, and never sets with arm low;
  - late comes 1266 ps after a missing reference edge, and the guard slack in the -400 ps cycle is 121 ps
    (it was 248 ps);
  - reset path 207 ps; UP / DN at zero offset 201 / 210 ps;
  - power: pfd 77.0 uW, refbuf 6.6 uW;
  - the window flags are as on the first cut (1 up to +-350 ps, 0 at +-400 ps).
  The other corners of pfd_dev were not run again.

## Measured on the first cut (benches/pfd_dev.sp; each column is one corner run)

These figures come from the cells before issue 6. pfd_dev was run again on the new cells at tt only (the
previous section). That section replaces the rows for the guard, for late, and for the reset path and pulse
widths. The nq pull-down is now 1.5x wider, so the reset pulse is shorter.

The ref and fdiv sources are ideal, with 50 ps edges. Loads are 20 fF on each of up, upb, dn and
dnb, and 10 fF on win and late. Offset = t_fdiv - t_ref: a positive offset means ref leads, so UP
is the wide pulse. Pulse widths are measured at VDD/2 on the second cycle of each offset pair.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| UP / DN width at zero offset (ps) | 214 / 217 | 300 / 303 | 143 / 147 | 172 / 182 | 235 / 236 |
| UP / DN at +100 ps | 310 / 164 | 382 / 247 | 255 / 111 | 285 / 103 | 322 / 190 |
| UP / DN at -100 ps | 181 / 321 | 266 / 398 | 117 / 257 | 129 / 294 | 208 / 336 |
| UP / DN at +250 ps | 468 / 160 | 538 / 239 | 410 / 112 | 452 / 100 | 484 / 191 |
| UP / DN at -250 ps | 177 / 469 | 251 / 555 | 112 / 412 | 75 / 462 | 200 / 488 |
| UP / DN at +400 ps | 627 / 161 | 703 / 243 | 557 / 103 | 604 / 104 | 634 / 190 |
| UP / DN at -400 ps | 155 / 627 | 253 / 710 | 110 / 549 | 85 / 610 | 200 / 641 |
| win at 0, +-100, +-200 ps | 1 | 1 | 1 | 1 | 1 |
| win at +-250 ps | 1 | 1 | 1 | 1 | **0** |
| win at +-300, +-350 ps | 1 | 1 | 0 | 1 | 0 |
| win at +-400 ps | 0 | **1** | 0 | **1** | 0 |
| window edge (from the above) | 350..400 | > 400 | 250..300 | > 400 | 200..250 |
| reset path: later flop output to rr (ps) | 212 | **285** | 159 | 230 | 211 |
| ref edge to flop output (ps) | 239 | 302 | 196 | 301 | 216 |
| crossing skew up-upb, rise / fall (ps) | 1.6 / -12.6 | 0.7 / -3.6 | 13.7 / -20.6 | 1.2 / -12.6 | -3.1 / 9.2 |
| crossing skew dn-dnb, rise / fall (ps) | 2.4 / -13.1 | 1.2 / -3.8 | 14.5 / -21.2 | 6.2 / -22.7 | -2.6 / 9.2 |
| up vs dn rise at zero offset (ps) | 2.5 | 2.7 | 2.1 | 5.6 | 1.3 |
| fdiv to late-flop clock (ps) | 1314 | 1802 | 949 | 1835 | 1035 |
| guard slack, fdiv leading 400 ps (ps) | 248 | 510 | 28 | 675 | **< 0: late set** |
| late after a missing ref edge (ps) | 1562 | **2134** | 1144 | **2124** | (already set) |
| late while clr high (DN high, fdiv edge sampled) | 0 | 0 | 0 | 0 | 0 |
| late after clr falls (DN still high, arm high) | sets | sets | sets | sets | sets |
| late with arm low, reference stopped (max, V) | 0.0004 | 0.0004 | 0.0004 | 0.0003 | 0.0007 |
| up/dn while rst high across two edges (max) | < 5 uV | < 14 uV | < 4 uV | < 3 uV | < 0.14 mV |
| refbuf delay rise / fall (ps) | 199 / 220 | 244 / 265 | 167 / 192 | 212 / 262 | 200 / 209 |
| refbuf duty (%) | 50.1 | 50.1 | 50.1 | 50.2 | 50.0 |
| refbuf trip rise / fall (V) | 1.11 / 0.66 | 1.06 / 0.69 | 1.16 / 0.66 | 1.07 / 0.47 | 1.19 / 0.84 |
| power pfd + refbuf at 50 MHz (uW) | 76.1 + 6.6 = 82.8 | 73.8 + 6.1 = 79.9 | 79.6 + 7.4 = 87.1 | 66.2 + 5.9 = 72.1 | 93.6 + 7.9 = 101.4 |

More detail on some rows:

- **late after a missing ref edge:** timed from the fdiv edge that had no ref partner (ref stops
  after 625 ns) to late at VDD/2. The pump's own turn-off time is not included.
- **guard slack:** measured in the -400 ps cycle, from DN's sampled value (ld) falling to the
  late-flop clock rising. At fs, late set at 305.9 ns, in the first -400 ps cycle.
- **refbuf delay:** measured from the pin (after the 50 ohm source, 200 ps edges, 10 fF) to out
  (10 fF plus a pfd ref input).
- **power:** averaged over three zero-offset cycles (44 to 104 ns). The pfd figure includes its
  four 20 fF loads. The budget for pfd and refbuf together is 0.2 mW: met at every corner, with
  0.101 mW the most (fs).
- **no double pulses:** the next rise of up and dn comes 20 ns +- the offset step at every
  corner.

## Unmet, or open

- **Reset path 150 to 250 ps:** 285 ps at ss, and 159 to 230 ps elsewhere, on the first cut. The gate-only
  path spreads 1.8x from ff to ss. The nq pull-down is now 1.5x wider, and the narrower pulse at zero phase
  is 272 ps at ss (`benches/pfdcp.py`). The path itself was not measured again.
- **Narrowest pump pulse:** the later side's output pulse is 75 to 110 ps at sf and ff. That is
  shorter than the zero-offset pulse (172 and 143 ps) because the buffers' rise and fall delays
  differ at skewed corners. It is not checked against the pump's turn-on time (cp's bench).
- **Gain near zero phase error is not linear:** the later pulse shortens as the phase error grows
  from zero. At tt the pulses are 200 and 210 ps at zero, and the later one is 169 to 174 ps at +-150 ps.
  So the charge curve's slope within
  +-50 ps is 1.4 to 2.7 times its slope from 150 to 300 ps (`benches/pfdcp.py`, the issue 6 section,
  30 ps steps). The likely cause: the reset NAND is slower when both inputs rise together than when one
  is already high. It matters to the loop's small-signal gain and to the spur. The model takes the curve
  as measured.
- **win edge at 300 ps:**
  - the window edge runs from 200..250 ps (fs) to more than 400 ps (ss, sf);
  - win is 0 at +-250 ps at fs, and 1 at +-400 ps at ss and sf;
  - the delay line was set so that win = 1 at +-250 ps holds at tt, ss, ff and sf. A window that is
    too narrow would keep the lock flag down, which costs the cold-start row. A window that is too
    wide only raises the flag early, and the cold-start count takes the later of the two events;
  - to meet both test points at every corner, the spread must stay under 1.6x, and these lines
    spread 2.3x (clock delay 328 ps at fs, 771 ps at sf).
  - Next step: compare two matched lines (a long one against a short one) so that the gate and
    trip-point part cancels and only the RC difference is left. That would still be +-25% from R
    and C, so it is not enough on its own.
- **late within 2 ns (D7) and the false late at fs (C6)** are met on the new cells, as the issue 6 section
  shows. The fs/ff and ss/sf limits still pull in opposite directions. ss has the least room: 1.88 ns for a
  limit of 2. The MOS-gate line's 1.3x spread is what leaves that room, so any added gate in the stop path
  costs it directly.
- The window lines could use the same MOS-gate capacitors as the guard, for a smaller spread. That was not
  tried.
- **Not run:**
  - mismatch (Monte Carlo);
  - noise or jitter of pfd and refbuf (jitter budget 4 ps with the pump);
  - supply noise;
  - leakage with the clocks stopped (the pfd has no enable);
  - refbuf duty with an asymmetric source or a source that does not swing rail to rail.

Design failures of this block are in doc/failures.md.
