# pfd: phase-frequency detector

The pfd compares the rising edges of the reference (`ref`, from refbuf) and the divided clock (`fdiv`) and
drives the charge pump with two complementary pairs. It also gives the logic two levels: `win` (the edges
are within about 300 ps) and `late` (no reference edge came within about 1.2 ns of a divided edge). Cell:
`cells/pfd.spice`; 106 MOSFETs, four of them gate capacitors. Design bench: `benches/pfd_dev.sp`, run as
`tools/dev-sim CORNER benches/pfd_dev.sp` (ngspice 45, one thread, about 50 s a corner). The reference
buffer has its own note (Notes, refbuf).

## Ports

| port | direction | what it is | levels |
|---|---|---|---|
| ref | in | reference clock, from refbuf | 0 / VDD, 50 MHz |
| fdiv | in | divided clock | 0 / VDD |
| rst | in | high: both phase flops held reset (pfd_rst from the logic) | static level |
| arm | in | high: the late guard may set | static level |
| clr | in | high: clears late | static level |
| up, upb | out | UP pulse and its complement, to the pump | 0 / VDD, about 20 fF each |
| dn, dnb | out | DN pulse and its complement, to the pump | 0 / VDD, about 20 fF each |
| win | out | high while the ref and fdiv edges are within about 300 ps | level, to the logic's synchroniser |
| late | out | high: no reference edge within about 1.2 ns of an fdiv edge, with arm high; stays until clr | level, about 20 fF (pump and logic) |
| VDD, VSS | supply | 1.8 V and ground | |

## Structure

- **Phase flops.** Two static transmission-gate flops (`pfd_dffr`, D = VDD) on the rising edges of ref and
  fdiv. The flop's master (a -> b = NAND(a, rb)) is transparent while ck is low, its slave (b -> c ->
  q = NOR(c, r)) while ck is high. Reset forces the master to hold 0, so a reset released while ck is
  still high keeps q low until the next rising edge. The flop is static and brings out its slave node c.
- **Reset path.** nq = NAND(qu, qd) and rr = NAND3(nq, nqd, rstb) = (qu AND qd) OR rst. The falling nq
  sets rr through two gates (150 to 250 ps with the rr load). rr is released only when nqd, nq delayed by
  two inverters, has risen too, so the reset pulse always outlasts the masters' reset (rrb).
- **Output pairs.** Each flop output drives a true path (two inverters) and a complement path (an always-on
  transmission gate and one inverter). A weak cross-coupled pair ties each pair, so both cross near
  mid-supply at the same time.
- **Window.** ref delayed 300 ps samples fdiv, and fdiv delayed 300 ps samples ref; win = AND of the two
  flops. Each line is res_high_po into a minimum MIM, between two inverters (two inversions, so the window
  flops clock on rising edges).
- **Late guard.** fdiv delayed about 1.2 ns (two stages of res_high_po into NMOS and PMOS gate capacitors)
  clocks a flop with D = late OR (arm AND qd AND nq), that is ld = NAND(gx, lqb), gx = NAND3(arm, qd, nq).
  qd AND nq is DN high while no reference edge has set qu, so the guard reads whether the reference edge
  came, not whether the reset ended: the reset path and DN's fall are out of its timing. The critical edge
  (nq falling) passes one parallel PMOS and one NMOS stack. clr resets the flop. `late` is driven from the
  slave node, two gates fewer than from q.
- **Balance.** An inverter on qu (Mbalp/Mbaln) carries the same gate load as the guard's NAND3 on qd, so qu
  and qd rise and fall together.
- **Wire loads.** A 40 x 25 um floorplan, 1 fF a fanout on local nets; 4 fF on rr (across the cell).

## Sizes

| devices | size | reason |
|---|---|---|
| logic gates | min N 0.42 um, P 0.84 um (2x for mobility) | slow or lightly loaded nodes |
| NAND and NOR stacks | 2x (3x for three-stacks) | a stack as strong as one min device |
| reset NAND stack (Mnqnu, Mnqnd) | 3x min | sets the reset delay with nq's guard load |
| reset NAND3 pull-up Mrrp1, rrb inverter | 2x | rr loads two NORs and rrb; masters reset inside the rr pulse |
| release delay, second inverter | L 0.3 | about 60 ps more release delay |
| output drivers | P 1.68, N 0.84 um | about 20 fF with 40 ps edges |
| cross-coupled pairs | 0.42/0.3 | too weak to fight the drivers |
| window lines Rwr, Rwf | res_high_po 0.35/32, about 30 kOhm, into a 2 x 2 um MIM (9 fF) | window edge near 300 ps at tt |
| guard lines Rl1, Rl2 | res_high_po 0.35/5.6, about 6 kOhm, into 2 x 2 um gate capacitors (about 60 fF a stage) | guard clock 1.25 ns at ss; thin oxide spreads a few % over the corners |
| delay line drivers | 2x | the line, not the gate, sets the delay; ri and fi loaded alike |
| late driver | P 1.68, N 0.84 um | about 20 fF to the pump and the logic |

The window lines spread 1.8 to 2.3x from fs/ff to ss/sf (R and C move together with the corner; see
Open); the guard lines spread about 1.3x.

## Normal operation

In lock the two flops set on each pair of edges and the reset clears them after about 200 ps, so UP and DN
both carry a short pulse of equal width. `win` is high, `arm` is high (the logic arms it after 64 cycles of
`win`) and `clr` low. A divided edge with no reference edge leaves DN high; the guard then sets `late`,
and the pump stops (`hold` OR `late` in cp).

### Charge against phase error

`benches/pfdcp.py --corner C --code 26` runs pfd + bias + cp as one deck:
- ideal ref and fdiv edges (50 ps) at 50 MHz; the pump at code 26, its output held at VDD / 2 by a source
  that reads the current;
- each phase error gets one reference cycle after a settling cycle, in rising order; phase > 0 means ref
  leads (UP is the wider pulse); the charge is the integral of the output current over that cycle;
- time steps of 10 ps at most around the edges and 100 ps elsewhere; at ss this agrees with a 5 ps run to
  0.005 fC;
- the module's functions (`charge_curve`, `charge_sweep`, `figures`, `guard_threshold`) are there for the
  model's fit to import.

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

- The offsets are -9.4 to +4.1 ps with arm low and -12.3 to +1.9 ps with arm high (the guard's NAND3 then
  switches on qd); fs is the worst. The first cut's +52 ps at ss came from unequal up switches in cp
  (Failures, Charge pump, issue 6, 1); on the first cut's pfd, equal switches took it to -0.6 ps (7 points).
- What is left of the offset:
  - DN is 9 to 18 ps wider than UP at zero phase; on its own that gives a positive offset;
  - the dump buffer's static offset: dump sits +2.8 mV from out at fs, -2.3 mV at sf and under 0.6 mV
    elsewhere (op, code 26, out at VDD / 2); with about 0.5 pF on su and sd that is about 1 fC a cycle,
    the sign of fs's -9.4 ps (arm low).
  Neither was worked on further.
- In the loop the pfd sees refbuf's and the divider's edges, not ideal ones, so the loop's mean phase error
  can differ from these offsets by the two paths' edge-rate difference. Loop benches were not run here.

### pfd_dev at tt on the current cells

`tools/dev-sim tt benches/pfd_dev.sp`, 92 s:
- reset path 207 ps; UP / DN at zero offset 201 / 210 ps;
- the window flags are as on the first cut (1 up to +-350 ps, 0 at +-400 ps);
- late stays 0 while clr is high, sets after clr is released, and never sets with arm low;
- late comes 1266 ps after a missing reference edge; the guard slack in the -400 ps cycle is 121 ps;
- power: pfd 77.0 uW, refbuf 6.6 uW.
Runs, run 15 (the crossings) ran pfd_dev and pump_stop on these cells at ss and ff and at four crossings of
the specification's ranges; tt is the only other corner run here.

## Late guard and pump stop

The first three rows come from a scratch deck (not committed): the pfd alone with pfd_dev's loads, fdiv
leading 350 to 750 ps in 25 ps steps with arm high and clr low, then clr, then a missing reference edge; a
10 ps maximum step. The pump rows are `make pump-stop CORNER=C` (`tools/dev-sim C benches/pump_stop.sp`):
pfd + bias + cp, code 32, output at 0.9 V, 5 ps step.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| fdiv to the guard clock (ps) | 1000 | 1252 | 810 | 1145 | 953 |
| fdiv to late after a missing reference edge (ps) | 1256 | 1599 | 1009 | 1436 | 1203 |
| **smallest fdiv lead that sets late (ps)**, 25 ps steps | 525 (500 does not) | 625 (600 does not) | 450 (425 does not) | 575 (550 does not) | 500 (475 does not) |
| same, with cp and bias (`benches/pfdcp.py --guard`) (ps) | 525 | 625 | 450 | 575 | 500 |
| **pump off after the missing edge, `pump_off_ns` (ns)** | 1.49 | 1.88 | 1.20 | 1.68 | 1.44 |
| largest pump current from 2 ns on (uA) | 0.11 | 0.52 | 0.19 | 0.22 | 0.26 |
| charge the guard lets through (fC) | 60 | 61 | 60 | 57 | 68 |

- The guard sets only when fdiv leads by 450 ps or more, at every corner: at least 150 ps above the
  300 ps phase steps of the loop bench.
- The stop is under 2 ns at every corner. ss has the least room: the guard clock is at 1.25 ns there, and a
  longer clock would take the stop past 2 ns. Any gate added to the stop path costs that room directly.
- pump_stop.sp stops the reference after the 60 ns edge, starts from its operating point and has two
  locked cycles after clr falls; 5 ps step.
- How the guard came to sample qd AND nq: Failures, Charge pump, issue 6, 3 and 4.

## Power-up and standby

- `late` powers up in either state (the flop has no power-on reset). **The logic must hold `clr` high while
  disabled**; pfd_dev does so with `rst` until 30 ns (Failures, Phase detector, 4).
- The pfd has no enable; with the clocks stopped it draws only leakage (not measured).
- `win` is the AND of two flops and can glitch for one flop delay when they update on different edges; the
  logic synchronises it.

## Measured on the first cut

`tools/dev-sim CORNER benches/pfd_dev.sp`, one run a corner, on the first cut's cells. The sections
above replace the rows for the guard, late, the reset path and the pulse widths (the nq pull-down is now
1.5x wider, so the reset pulse is shorter). refbuf's rows of the same runs are in Notes, refbuf.

The ref and fdiv sources are ideal, with 50 ps edges. Loads are 20 fF on each of up, upb, dn and dnb, and
10 fF on win and late. Offset = t_fdiv - t_ref: a positive offset means ref leads, so UP is the wide
pulse. Pulse widths are measured at VDD/2 on the second cycle of each offset pair.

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
| power pfd + refbuf at 50 MHz (uW) | 76.1 + 6.6 = 82.8 | 73.8 + 6.1 = 79.9 | 79.6 + 7.4 = 87.1 | 66.2 + 5.9 = 72.1 | 93.6 + 7.9 = 101.4 |

- **late after a missing ref edge:** from the fdiv edge that had no ref partner (ref stops after 625 ns) to
  late at VDD/2; the pump's own turn-off time is not included.
- **guard slack:** in the -400 ps cycle, from DN's sampled value (ld) falling to the late-flop clock
  rising. At fs, late set at 305.9 ns, in the first -400 ps cycle.
- **power:** averaged over three zero-offset cycles (44 to 104 ns); the pfd figure includes its four
  20 fF loads. The budget for pfd and refbuf together is 0.2 mW: met at every corner, 0.101 mW at most (fs).
- **no double pulses:** the next rise of up and dn comes 20 ns +- the offset step at every corner.

## Open

- **Reset path 150 to 250 ps:** 285 ps at ss and 159 to 230 ps elsewhere on the first cut; the gate-only
  path spreads 1.8x from ff to ss. With the 1.5x nq pull-down the narrower pulse at zero phase is 272 ps at
  ss (`benches/pfdcp.py`); the path itself was not measured again.
- **Narrowest pump pulse:** the later side's output pulse is 75 to 110 ps at sf and ff, shorter than the
  zero-offset pulse (172 and 143 ps), because the buffers' rise and fall delays differ at skewed corners.
  It is not checked against the pump's turn-on time.
- **Gain near zero phase error is not linear:** the later pulse shortens as the phase error grows from
  zero (at tt 200 and 210 ps at zero, 169 to 174 ps at +-150 ps), so the charge curve's slope within
  +-50 ps is 1.4 to 2.7 times its slope from 150 to 300 ps; at sf the charge jumps 4.7 fC between 0 and
  +30 ps. The likely cause: the reset NAND is slower when both inputs rise together than when one is
  already high. It matters to the loop's small-signal gain and to the spur; the model takes the curve as
  measured.
- **win edge at 300 ps:**
  - the window edge runs from 200..250 ps (fs) to more than 400 ps (ss, sf): win is 0 at +-250 ps at fs,
    and 1 at +-400 ps at ss and sf;
  - the line was set so that win = 1 at +-250 ps holds at tt, ss, ff and sf. Too narrow a window would
    keep the lock flag down (the cold-start row); too wide only raises the flag early, and the cold-start
    count takes the later of the two events;
  - meeting both test points at every corner needs a spread under 1.6x; these lines spread 2.3x (clock
    delay 328 ps at fs, 771 ps at sf; Failures, Phase detector, 10);
  - next steps, not tried: two matched lines (a long one against a short one), so that only the RC
    difference is left (still +-25% from R and C); or the guard's MOS-gate capacitors in the window lines.
- **late within 2 ns and no false late at fs** are met on the current cells (Late guard and pump stop). The
  fs/ff and ss/sf limits still pull in opposite directions, with ss the tightest (1.88 ns for 2).
- **Not run:** mismatch (Monte Carlo); noise or jitter of the pfd (jitter budget 4 ps with the pump);
  supply noise; leakage with the clocks stopped.

Design failures of this block: Failures, Phase detector and reference buffer.
