# pll: the whole loop

`top/pll.spice` is the transistor-level PLL: the leaf cells wired into the loop, with a wire load on
every net between blocks. It is a level above the cells, included by decks (`.include
../top/divider.spice` and `../top/pll.spice`), never listed as a cell. The logic (`rtl/`) drives its
logic inputs; in the benches, sources stand in for it. The loop bench (`benches/loop.py`) reads this
file and drops the `xvco`, `xclkbuf` and `xdiv` lines to build its phase twin.

## Ports

| port | direction | what it is | levels |
|---|---|---|---|
| ref_in | in | reference clock | 50 MHz, 200 ps edges |
| clk_out | out | the converter's sampling clock (clkbuf's out) | rail to rail into 150 fF (placed by the bench) |
| en | in | enable: low stops the ring, parks ck and clk_out low, holds the divider | logic |
| band3..band0 | in | the ring's band, 0 fastest | static logic |
| code5..code0 | in | the pump's current code (gain trim) | static logic |
| hold | in | high: the pump is held (no current) | logic |
| force, forceb | in | high (forceb low): the filter's nodes cpo and nz are switched to vforce | logic |
| sel1, sel0 | in | vforce level: 0 0.30 VDD, 1 0.50 VDD, 2 0.70 VDD, 3 (never driven) 0.50 VDD; one encoding in the RTL, the bias cell and every bench (shared design review, K1) | static logic |
| p2, p1, p0 | in | modulus M = 8 + 4 p2 + 2 p1 + p0 (9, 10, 11) | static logic |
| div_rst | in | high: resets the divider's 2/3 chain | logic |
| pfd_rst | in | high: resets the phase detector | logic |
| arm | in | high: the pfd's late guard may set | logic |
| clr | in | high: clears late | logic |
| ref | out | the buffered reference, to the logic's clock | rail to rail, 50 MHz |
| fdiv | out | ck / 2M, the divided clock at the pfd | rail to rail |
| fcnt | out | ck / 8, the logic's counting clock | rail to rail |
| win | out | the pfd's lock window: edges within about 300 ps | level |
| late | out | the pfd's late guard: a divided edge with no reference edge | level, until clr |
| vctrl | out | the control voltage (observed) | analog, window 0.5 V to VDD - 0.5 V |
| VDD, VSS | supply | one supply for every block | 1.8 V (1.71 to 1.89 V) |

## Blocks

| instance | cell | what it does | its note |
|---|---|---|---|
| Xrefbuf | refbuf | squares ref_in into ref | refbuf |
| Xpfd | pfd | phase detector; win and late for the logic | pfd |
| Xcp | cp | charge pump, current set by code and iref; stops on hold or late | cp |
| Xlpf | lpf | loop filter on cpo, output vctrl; its nodes switched to vforce while force is high | lpf |
| Xbias | bias | reference current iref and the forcing level vforce (sel) | bias |
| Xvtoi | vtoi | vctrl to the ring's starving biases nbias, pbias | vtoi |
| Xvco | vco | ring oscillator, band bank and first buffer; ck | vco |
| Xclkbuf | clkbuf | output buffer, ck to clk_out | clkbuf |
| Xdiv | divider | ck to fdiv (/ 2M) and fcnt (/ 8) | divider |

- Forward path: ref -> pfd -> up/upb, dn/dnb -> cp -> cpo -> lpf -> vctrl -> vtoi -> nbias/pbias -> vco.
- Feedback: ck -> divider -> fdiv -> pfd. Output: ck -> clkbuf -> clk_out.
- en reaches bias, vtoi, vco, clkbuf and the divider; each parks when it is low (standby: the clkbuf note).

## Wire loads

Floorplan estimate: 10 fF to VSS on every net between blocks (Cw_<net>), 16 nets: ref, up, upb, dn, dnb,
win, late, iref, cpo, vctrl, vforce, nbias, pbias, ck, fdiv, fcnt. The logic inputs carry none.
- clk_out's 150 fF is the converter's load, placed by the bench.
- The drawn vco carries its own wiring in its extraction; the 10 fF on its pins (nbias, pbias, ck) are
  the routes outside it.
