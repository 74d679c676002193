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
  - late: fdiv delayed (two RC stages) clocks a flop with D = late OR (arm AND DN); clr resets it.
    `late` is driven straight from the slave node, which saves two gates;
  - 100 MOSFETs; refbuf has 8.
- `late` powers up in either state (the flop has no power-on reset). **The logic must hold `clr`
  high while disabled**; the bench does so with `rst` until 30 ns.

## Measured (benches/pfd_dev.sp; each column is one corner run)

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

- **Reset path 150 to 250 ps:** 285 ps at ss; 159 to 230 ps elsewhere. The gate-only path spreads
  1.8x from ff to ss.
- **Narrowest pump pulse:** the later side's output pulse is 75 to 110 ps at sf and ff. That is
  shorter than the zero-offset pulse (172 and 143 ps) because the buffers' rise and fall delays
  differ at skewed corners. It is not checked against the pump's turn-on time (cp's bench).
- **Gain near zero phase error is not linear:** UP - DN is about 0 at zero offset but 146 ps at
  +100 ps (tt). From 100 to 400 ps the slope is 1.07 with a 39 ps step. This is because the later
  pulse (about 160 ps at tt) is shorter than the zero-offset pulse (214 ps). The likely cause:
  the reset NAND is slower when both inputs rise together than when one is already high. Offsets
  under 100 ps were not run, so the shape of the step inside +-100 ps is unknown. It matters to the
  loop's small-signal gain and to the spur, so it needs a run at +-10, 25 and 50 ps.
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
- **late within 2 ns:** 2.13 ns at ss and 2.12 ns at sf, before the pump's own delay. A fdiv lead
  of 400 ps with arm high sets late falsely at fs; ff has 28 ps of slack.
  - The guard clock spreads from 949 ps (ff) to 1835 ps (sf), and the two limits pull in opposite
    directions. A shorter guard helps ss and sf and hurts fs and ff.
  - With arm high (locked, within 300 ps) a 400 ps lead lasts only until loss of lock drops arm. A
    false late is cleared by the logic's realignment (the design review, finding D6).
  - Next step: a guard delay that tracks the reset path, or fewer gates in the late path.
- **Not run:**
  - mismatch (Monte Carlo);
  - noise or jitter of pfd and refbuf (jitter budget 4 ps with the pump);
  - pfd with the pump (the pump-off time);
  - supply noise;
  - leakage with the clocks stopped (the pfd has no enable);
  - refbuf duty with an asymmetric source or a source that does not swing rail to rail.

Design failures of this block are in docs/failures.md.
