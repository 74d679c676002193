# pfd: phase-frequency detector

The pfd compares the rising edges of the reference (`ref`, from refbuf) and the divided clock (`fdiv`) and
drives the charge pump with two complementary pairs. It also gives the logic two levels: `win` (the edges
are within about 300 ps) and `late` (no reference edge came within about 1.2 ns of a divided edge). Cell:
`cells/pfd.spice`; 104 MOSFETs, four of them gate capacitors. Design bench: `benches/pfd_dev.sp`, run as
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
- **Reset path.** nq = NAND(qu, qd), nqd = nq delayed by two inverters, and rr = NAND(nqd, rstb) = (qu AND
  qd, delayed) OR rst. Both of rr's edges pass the delay: rr rises two inverters after nq falls, and falls
  two inverters after nq rises again, so the reset pulse outlasts the masters' reset (rrb). The pulses that
  both flops give at zero phase error last 236 ps (ff) to 441 ps (ss), 315 to 322 ps at tt: long enough
  for the pump's current to settle in the later one, so that the charge per comparison grows nearly in
  proportion to the phase error (Charge against phase error). This is longer than the plan's 150 to
  250 ps (Architecture, the blocks' table), which was set against the dead zone alone.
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
- **Balance.** A minimum inverter on qu (Mbalp/Mbaln) stands against the guard's NAND3 on qd. It carries
  less gate load than the NAND3, so UP is 6 to 9 ps wider than DN at zero phase: sized with the pump's
  steering so that the charge's zero crossing stays within -15 to +16 ps at the five corners (Charge against
  phase error).
- **Wire loads.** A 40 x 25 um floorplan, 1 fF a fanout on local nets; 4 fF on rr (across the cell).

## Sizes

| devices | size | reason |
|---|---|---|
| logic gates | min N 0.42 um, P 0.84 um (2x for mobility) | slow or lightly loaded nodes |
| NAND and NOR stacks | 2x (3x for three-stacks) | a stack as strong as one min device |
| reset NAND stack (Mnqnu, Mnqnd) | 3x min | nq loads the delay inverter and the guard's NAND3 |
| reset NAND pull-up Mrrp1, rrb inverter | 2x | rr loads two NORs and rrb; masters reset inside the rr pulse |
| reset delay, first inverter | min, L 0.15 | with the second, about 100 ps at tt between nq and rr |
| reset delay, second inverter | L 0.3 | about 60 ps more delay |
| balance inverter Mbalp, Mbaln | min, P 0.42 and N 0.42 | less load on qu than the NAND3 on qd: the zero crossing straddles zero over the corners |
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
| **offset: zero crossing of the charge (ps)** | +0.5 | -2.6 | +7.6 | +15.6 | -15.3 |
| offset with arm high and clr low, as when locked (ps; 7 points, +-90 ps) | -2.0 | -5.8 | +5.6 | +13.1 | -18.6 |
| charge per cycle at zero phase error (fC) | -0.03 | +0.12 | -0.57 | -0.83 | +1.07 |
| UP / DN width at zero phase error (ps); the narrower is the reset pulse | 322 / 315 | 441 / 432 | 242 / 236 | 331 / 322 | 335 / 329 |
| narrowest pump pulse over +-300 ps (ps) | 294 | 406 | 219 | 299 | 307 |
| slope within +-30 ps (uA, = C/s x 1e-6) | 59.5 | 46.6 | 75.7 | 53.7 | 70.9 |
| slope from 150 to 300 ps, ref leading / fdiv leading (uA) | 52.6 / 54.3 | 43.5 / 43.9 | 64.8 / 65.8 | 44.8 / 48.1 | 64.1 / 61.7 |
| charge at +300 / -300 ps (fC) | +16.5 / -17.0 | +13.7 / -13.4 | +19.7 / -21.4 | +13.5 / -16.0 | +21.3 / -18.4 |
| memory: the zero point again after the +300 ps cycle, minus its own (fC) | -0.000 | +0.001 | -0.003 | +0.002 | -0.002 |
| wall time of the 21-point run (s, ten runs at once) | 78 | 73 | 76 | 75 | 76 |

Design runs of this issue (Runs, run 76): the 21-point run at each corner, and the 7-point run with arm high.

- **Small-signal gain.** Near zero phase error the charge now grows 1.09 times (tt) to 1.16 times (ff) as
  fast as from 150 to 300 ps, where it grows at the pump's current. The gain bench measures the slope at
  each M's own code and lock point (points at -40, 0 and +40 ps): 1.09 to 1.23 times the pump's DC current
  there at the five corners and at fs, -40 C, 1.71 V (Runs, run 76). Before this cut the same benches gave
  1.6 to 3.0 times (92 uA at tt, 137 uA at sf near zero, where the slope beyond 150 ps was 57 and 48 uA).
  - Cause of the excess (Failures, pfd 13): with the reset at about 200 ps the later pulse was too short
    for the pump and for the pfd's own output path to settle. The down pump's current took about 100 ps to
    rise and had not settled when it ended (its steering node sd dips and recovers through the switch); the
    later flop's output fell about 10 ps sooner than the earlier one's after the same reset. Both made the
    charge grow faster than the phase error near zero. A pump driven alone by 40 ps-edged pulses grows
    within 5 to 25% of its DC current from 150 ps on.
  - What is left: the pump's charge per unit of pulse width is still some 5% above its DC current at
    300 ps pulses (its steering nodes' recovery), and the width difference grows a little faster than the
    phase error within +-30 ps.
- **Offset.** With the longer pulses alone the zero crossing went to -22 ps (fs) and +38 ps (sf): at the
  skewed corners one side's dump switch turned off before its out switch turned on, and its steering node
  (su or sd, about 0.5 pF) dipped and took the dip back from out during the pulse. The dump switches now
  turn off later (cp: XAu3 and XBd1 a quarter of their pair's other device), and the balance load on qu is
  at minimum size, so UP is 6 to 9 ps wider than DN at zero phase: the zero crossing is -15 to +16 ps with
  arm low and -19 to +13 ps with arm high. In the loop the transistor runs give the locked phase error (the
  loop bench's lock_ps row).
- In the loop the pfd sees refbuf's and the divider's edges, not ideal ones, so the loop's mean phase error
  can differ from these offsets by the two paths' edge-rate difference.

### pfd_dev at tt on the current cells

`tools/dev-sim tt benches/pfd_dev.sp` (Runs, run 76):
- reset path 299 ps; UP / DN at zero offset 333 / 325 ps;
- the window flags are as before (1 up to +-350 ps, 0 at +-400 ps);
- late stays 0 while clr is high, sets after clr is released, and never sets with arm low;
- late comes 1268 ps after a missing reference edge; the guard slack in the -400 ps cycle is 166 ps;
- power: pfd 77.8 uW, refbuf 6.6 uW.
Runs, run 15 (the crossings) ran pfd_dev and pump_stop at ss and ff and at four crossings of the
specification's ranges on the cells before the longer reset; on the present cell only tt was run here.

## Late guard and pump stop

The first three rows come from a scratch deck (not committed) on the cell before the longer reset (Failures,
pfd 13): the pfd alone with pfd_dev's loads, fdiv leading 350 to 750 ps in 25 ps steps with arm high and clr
low, then clr, then a missing reference edge; a 10 ps maximum step. The others are on the present cell (Runs,
run 76): `benches/pfdcp.py --guard`, and the pump rows from `make pump-stop CORNER=C` (`tools/dev-sim C
benches/pump_stop.sp`): pfd + bias + cp, code 32, output at 0.9 V, 5 ps step.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| fdiv to the guard clock (ps) | 1000 | 1252 | 810 | 1145 | 953 |
| fdiv to late after a missing reference edge (ps) | 1256 | 1599 | 1009 | 1436 | 1203 |
| **smallest fdiv lead that sets late (ps)**, 25 ps steps | 525 (500 does not) | 625 (600 does not) | 450 (425 does not) | 575 (550 does not) | 500 (475 does not) |
| same, with cp and bias (`benches/pfdcp.py --guard`) (ps) | 550 | 650 | 475 | 600 | 525 |
| **pump off after the missing edge, `pump_off_ns` (ns)** | 1.49 | 1.88 | 1.20 | 1.68 | 1.44 |
| largest pump current from 2 ns on (uA) | 0.10 | 0.52 | 0.16 | 0.22 | 0.26 |
| charge the guard lets through (fC) | 60 | 61 | 60 | 57 | 68 |

- The guard sets only when fdiv leads by 475 ps or more with cp and bias, at every corner: at least 175 ps
  above the 300 ps phase steps of the loop bench (one 25 ps step later than on the cell before the longer
  reset, where nq also drove the reset NAND).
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

- **Reset pulse past the plan's 150 to 250 ps:** 236 ps (ff) to 441 ps (ss) at zero phase error. A shorter
  pulse gives the loop more gain than the trim sets (Failures, pfd 13); a longer one moves the offset at sf
  and fs further (four inverters, with the pump before its steering change: 363 ps at tt, offset +46 ps at sf).
- **Small-signal gain 9 to 23% above the pump's DC current** (Charge against phase error). The gain bench
  takes the measured slope, so the bandwidth rows judge the loop as it is, but the trim's target and the
  loop's gain differ by that much.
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
