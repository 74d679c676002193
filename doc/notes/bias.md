# bias: V-to-I reference and forced-level buffer

The bias cell makes the pump's reference current and the level that forces the loop filter. It sources
Iu = 0.3 VDD / RI (20 uA at tt) out of `iref` into the pump's diode-connected reference, so Icp follows
VDD / R as the gain trim needs, and it buffers one of three ladder taps (0.30, 0.50 or 0.70 VDD) onto
`vforce` for the filter's force switches while `force` is high; with `force` low the buffer is off and
`vforce` is parked on the selected tap. Cell: `cells/bias.spice`. Design bench: `benches/bias_dev.sp`, run
with `tools/dev-sim CORNER benches/bias_dev.sp`; sign-off bench with the filter: `benches/bias_force.sp`
(`signoff sim signoff/pll.toml bias_force --corner C`).

## Ports

| port | direction | what it is | levels |
|---|---|---|---|
| en | in | high: on; low: every branch off, leakage only, vforce parked on a tap of the unpowered ladder (about VDD) | static level |
| force | in | high (and en high): the vforce buffer on; low: buffer off (header and footer cut), vforce parked on the selected tap | the logic's force pin, also the filter's |
| sel1, sel0 | in | forced level, the pin table's encoding: 00 -> vlo = 0.30 VDD, 01 -> vmid = 0.50 VDD, 10 -> vhi = 0.70 VDD, 11 (never driven) -> vmid (shared design review, K1) | static levels |
| iref | out | Iu sourced into the pump's reference | 20 uA at tt, about 0.75 V |
| vforce | out | the selected tap, buffered while forcing, parked through about 55 kOhm otherwise | 0.51 to 1.32 V over the supply range; about 52 pF when forcing |
| VDD, VSS | supply | 1.8 V and ground | |

## Structure

- **Tap ladder.** Ten equal res_high_po units (18 kOhm each, 10 uA at 1.8 V) from VDD to an NMOS footer on
  en: taps t3, t5, t7 at 0.30, 0.50, 0.70 VDD.
- **V to I.** A PMOS-input OTA (lvt pair, since its input is only 0.51 V at 1.71 V) drives the gate of the
  standard-Vt PMOS MP, which sources Iu into RI, so RI's top (vs) sits at tv, 0.30 VDD from a divider of
  its own (ten 36 kOhm units, 5 uA): nothing the force buffer or the park does to the ladder reaches iref
  (issue 25, below). RI is res_high_po of the filter
  R2's type and width, so Icp x R2 tracks the resistor corner. PO, equal to MP on the same gate, sources the
  1:1 copy out of iref. The two drains sit at 0.54 V and about 0.75 V: 1 to 2% from channel-length
  modulation at L = 2 um, which the pump code trims away. A 1 pF MIM on the OTA output is the loop's
  dominant pole (unity gain near 60 MHz, far below the vs pole).
- **OTA bias.** A resistor-fed diode, (VDD - 0.75 V) / 110 kOhm = 9.5 uA at tt (corner-dependent, gated by
  en), and its PMOS copy bias the V to I's tail; one copy of each feeds a second pair of diodes (nbf, pbf)
  that biases the vforce buffer's tails alone, so the kick of the buffer's rails being cut when force
  falls stays off the V to I's bias (issue 25, below).
- **Tap select.** Static NOR logic decodes sel1, sel0 into slo, smid, shi (00 -> t3, 01 and 11 -> t5,
  10 -> t7: the pin table's encoding, as the RTL drives it), which drive three transmission gates into
  vsel. The mid tap's gate, like the park gate, is lvt at W 1 (PMOS 2 / 0.35): vforce parks on t5 from
  either end of the range when a calibration is aborted.
- **vforce buffer.** Unity gain with complementary lvt input pairs, since the taps span 0.51 to 1.32 V over
  the supply range and neither pair covers that alone (NMOS pair above about 0.7 V, PMOS pair below about
  1.2 V). Three units of every device of the first cut: 60 uA tails, 30 uA a side, a current-mirror output
  of gain B = 6 (x18 banks), quiescent 0.45 mA, up to 360 uA out with one pair on and 720 uA with both.
  The load is the dominant pole: the buffer is stable only on the 52 pF it forces (Design review, G1).
  Three units, not one, because the filter's switches put up to several kOhm between vforce and C2 at ss
  and sf: with one unit vforce was 17 to 25 mV from its level 0.4 us after force rose (ss, sf), with three
  1.8 mV at ss (a design run at each size; the sf figure was set by the filter's old switches, see below).
- **Force low: buffer off, vforce parked (Design review, G1).** fen = en AND force (a NAND and two
  inverters, L 0.5 against leakage). With fen low a standard-Vt header (W 80) and footer (W 40) cut the
  buffer's two rails (vbp, vbn), four clamps put the output banks' gates at VDD and VSS beyond those cut
  rails, and a minimum transmission gate parks vforce on vsel, the selected tap (about 45 kOhm from the
  ladder plus 10 kOhm). The header and footer, not gate clamps alone, stop the x18 lvt banks' leakage
  from flowing into the ladder: with the clamps alone vforce sat 28 mV above its tap at fs with force low
  and t3 (the V to I's input) 1.9% high, so iref in lock would differ from iref in the trim. The clamps
  are sized to stop the banks within about 3 ns (fa1 carries about 3 pF of gates).
- **Damping.** A 2 pF MIM and 1 kOhm from vforce to VSS. When force falls the filter's switches open
  with the buffer still on, the situation of G1 for the few ns until the clamps act: without the damping,
  vforce swung 0.3 V there, and through the park and the ladder iref dipped 18% at sf; with it 2.3 to 2.9%
  (force falling at vmid, as the logic's CLOSE). While forcing it damps the ring through the switches'
  kOhms at sf (0.68 mV left 20 ns after a 10 fC kick without it, 0.16 mV with it).
- **Off state (en low).** fen is low too, so the same header, footer and clamps hold the buffer off.
- **Wire loads.** An 80 x 60 um floorplan with the ladder along one edge, 1 fF a fanout; 3 fF on enb,
  6 fF on vsel, 8 fF on fen and fenb, 10 fF on each cut rail, 4 fF on the mirror nets across the x18 banks.
  The 2 pF damping MIM (32 x 32 um) and the x3 buffer make the floorplan larger than that; the loads
  were not re-estimated for it.

## Sizes

| devices | size | reason |
|---|---|---|
| ladder units XL1..XL10 | res_high_po 0.69/38.2 | 18 kOhm at tt, 10 uA in all (18 uW); width as the filter's R2 for matching |
| ladder footer XLf | nfet 4/0.15 | about 150 Ohm: 1.5 mV at 10 uA, under 0.1% of a tap |
| RB | res_high_po 0.35/105 | 110 kOhm: 9.5 uA at tt; minimum width keeps it short |
| bias diode XNb, copy XNpb | nfet 4/2 | W/L 2 at 10 uA (Vov about 0.2 V); L 2 for the tails' output resistance |
| PMOS bias diode XPb | pfet lvt 10/2 | W/L 5 at 10 uA (Vov about 0.25 V): tail headroom |
| OTA inputs XV1, XV2 | pfet lvt 4/1 | a PMOS pair for the low 0.3 VDD level; L 1 for offset |
| OTA load XV3, XV4 | nfet 2/2 | long for offset |
| MP, PO | pfet 32/2 | W/L 16, Vsg about 1.1 V at 20 uA: g at 0.4 to 0.8 V, inside the OTA's output range and near the load diode's voltage, so the OTA's systematic offset stays small |
| RI | res_high_po 0.69/55.8 | 0.54 V / 20 uA = 27 kOhm; l trimmed on bias_dev at tt for 20.0 uA |
| XCg | MIM 22 x 22 um, 1 pF | the OTA output's dominant pole |
| buffer input pairs | nfet lvt 8/0.5 x3; pfet lvt 16/0.5 x3 | weak inversion (NMOS gm about 0.9 mS at 30 uA); the PMOS pair works up to 0.7 VDD at sf |
| buffer diode loads | lvt, L 2, x3 | lvt keeps the pairs' drains in range at 0.30 and 0.70 VDD |
| buffer mirrors | L 2, x3, output banks x18 | the x6 copies match: the static error of vforce |
| buffer tails | x6 copies of the bias diodes | 60 uA: the slew and gain to force 52 pF through the switches in 0.4 us |
| header, footer | pfet 80/0.15, nfet 40/0.15 | about 10 and 5 mV at 0.45 mA; standard Vt: the cut buffer leaks nA |
| enable NAND, inverters | 0.84 to 4 um, L 0.5 | static levels; L 0.5 against off leakage; the header's gate in about 1 ns |
| output-gate clamps | pfet 4/0.15, nfet 2/0.15 | the x21 gate nodes (about 3 and 1.5 pF) to the rails in about 3 ns |
| park gate, mid tap's gate | lvt 1/0.15, PMOS lvt 2/0.35 | an aborted trim parks vforce from vlo or vhi onto t5, mid-rail, where minimum standard gates were about 90 kOhm at sf, -40 C |
| V to I divider XD1..XD10 | res_high_po 0.69/76.4, footer nfet 2/0.15 | 36 kOhm units, 5 uA: the V to I's reference apart from the ladder the park draws on |
| buffer's bias diodes XNbf, XPbf, copies XNpf, XPnf | as XNb, XPb | the buffer's tails off the V to I's bias: its rails' cut kicked pb and moved iref 2.1% |
| damping | MIM 2 pF, res_high_po 1 kOhm | several times vforce's own 0.8 pF; 1/(2 pi f C) at the 100 to 150 MHz ring |
| select logic, transmission gates | minimum | static levels; the gates drive only the buffer's inputs (about 10 kOhm) |

## Measured

`tools/dev-sim C benches/bias_dev.sp` for C = tt, ss, ff, sf, fs, on the first cut's cells. On the current
cells bias_dev ran at ss and ff and at four crossings of the specification's ranges (Runs, run 15).
- The bias sources iref into a code-0 pump.
- vforce drives 52 pF of cap_mim_m3_1 (so the load follows the cap corner) and is stepped vmid -> vlo at
  2 us and vlo -> vhi at 3 us.
- The residual is vforce 0.4 us after a step minus vforce 0.95 us after it; the static error is the
  settled vforce minus its ideal fraction of VDD.

| figure (bias_dev) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| iref, uA | 19.98 | 16.04 | 24.89 | 17.03 | 23.63 |
| residual 0.4 us after vmid -> vlo, mV | 0.001 | 0.24 | 0.001 | 0.07 | 0.004 |
| residual 0.4 us after vlo -> vhi, mV | 0.004 | 0.46 | 0.003 | 2.29 | 0.002 |
| static error vmid / vlo / vhi, mV | +0.4 / +4.0 / -2.8 | +0.8 / +4.5 / -2.5 | +0.2 / +3.7 / -3.0 | -0.7 / +2.5 / -3.7 | +2.0 / +6.2 / -1.8 |
| supply with en low (bias + code-0 pump), nA | 3.2 | 82 | 0.9 | 0.4 | 2490 |
| supply power, bias + code-0 pump, mW | 0.72 | 0.55 | 0.94 | 0.51 | 0.92 |

- vforce settles within 5 mV in 0.4 us at every corner. The least margin is at sf on the vlo -> vhi step
  (2.3 mV), where the cold NMOS pair and the 1.71 V supply leave the output stage the least current.
- The static errors are a few mV, nearly equal and opposite at vlo and vhi, so the forced span 0.4 VDD
  reads about 1% short. The trim can take that into account.
- Standby: the en-low row is the first cut's bias with its pump. The bias cell alone draws 0.79 uA at fs
  with en low (scratch op deck on the current cells); the pump's standby is in Notes, cp.
- The bias + cp power at code 32 is in Notes, cp: 0.83 mW at tt before the force port; cp_dev now holds
  force low, so 0.52 mW at tt with the buffer off (Runs, run 36); its other figures did not move.
- The table above is the cell before the force port (Design review, G1). bias_dev now ties force to en
  (the buffer on whenever enabled). On the current cell at tt only (Runs, run 36): iref 19.98 uA,
  residuals 0.0002 and 0.003 mV, static errors +0.4 / +4.1 / -2.9 mV, en low 2.55 nA (was 2.44), bias +
  code-0 pump 1.21 mW while forcing (was 0.71: the x3 buffer).

## Force low and forcing with the filter (Design review, G1; misty-lock issue 19)

`benches/bias_force.sp`, the bias, lpf, cp (code 25, idle) and vtoi wired as in the pll with its 10 fF
route loads. The filter starts at VDD - 0.5 V; force rises three times for 0.8 us, each time from the off
state and taking its tap as it rises (vlo from VDD - 0.5 V, vhi from vlo, vmid from vhi), and falls on
the level it forced; sel is vmid before the first rise, as the logic leaves it in lock. A 10 fC kick
(20 uA for 0.5 ns) hits vforce in each of the four force-low spells and 0.65 us into each forcing.
- force_settle: vforce 0.4 us after force rises against its static forced level (an .op at that tap with
  force high), worst tap. vctrl_settle: the same for vctrl, printed, no row.
- vforce_pp: vforce's peak-to-peak 150 to 250 ns after each force-low kick, worst of four.
- ring: peak-to-peak 20 to 30 ns after each kick while forcing. park error: parked vforce minus VDD / 2
  (vmid) 0.45 to 0.55 us after force fell.
- iref: read on its way to the pump; its shift is parked (lock) against forcing (trim) at vmid; its
  excursion is the largest in the 200 ns after force falls.
- Switch leakage: a second lpf with force low, its nodes held at 0.5 V and VDD - 0.5 V, vforce at the
  parked level; hold droop = that leakage x 20 us over C1 + C2 (an .ac at 1 kHz).

Signoff sim at the five corners (Runs, run 36), each 8.0 to 12.2 s of CPU:

| figure (bias_force) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| force_settle, mV (row: at most 5) | 0.79 | 1.77 | 0.023 | **8.76** | 0.024 |
| of which vlo / vhi / vmid, mV | 0.003 / 0.25 / 0.79 | 0.25 / 1.36 / 1.77 | 0.023 / 0.009 / 0.018 | 0.003 / 8.76 / 4.08 | 0.021 / 0.0005 / 0.024 |
| vctrl 0.4 us after force rises, from its level, mV (no row) | 2.92 | 5.34 | 0.045 | 65.3 | 0.012 |
| vforce_pp with force low, mV (row: at most 5) | 0.75 | 0.63 | 0.82 | 1.19 | 1.83 |
| ring 20 ns after a kick while forcing, mV | 0.016 | 0.038 | 0.005 | 0.157 | 0.019 |
| park error, mV | +2.5 | +1.4 | +2.1 | -2.2 | +4.1 |
| iref, uA | 20.0 | 16.0 | 24.9 | 17.0 | 23.7 |
| iref parked against forcing, % | +0.08 | +0.02 | +0.08 | -0.17 | +0.19 |
| iref excursion after force falls at vmid / vhi / vlo, % | 2.1 / 2.4 / 6.5 | 2.3 / 2.4 / 5.0 | 2.9 / 2.3 / 7.5 | 2.3 / 0.8 / 7.9 | 2.7 / 2.4 / 3.0 |
| bias cell power, forcing / force low, mW | 0.95 / 0.14 | 0.73 / 0.11 | 1.25 / 0.19 | 0.67 / 0.11 | 1.22 / 0.18 |
| force-switch leakage, parked, nA | 0.0024 | 0.029 | 0.0028 | 0.0021 | 0.030 |
| hold droop over 20 us from it, mV | 0.0009 | 0.010 | 0.0012 | 0.0007 | 0.013 |

The same bench on the cell before the change (`git show HEAD:cells/bias.spice` in a scratch copy, an unused
force port added; `tools/dev-sim`, Runs, run 36): vforce_pp 1081 to 1249 mV at the five corners (the
limit cycle, set off by the first kick and running through every force-low spell), park error -22 to +44
mV (the cycle's mean), force_settle 3.9 / 14.2 / 0.42 / 24.5 / 0.43 mV and vctrl 7.1 / 16.1 / 0.50 / 111 /
0.46 mV (tt, ss, ff, sf, fs), bias power 0.45 mW at tt both forcing and with force low.
- Force low: no oscillation at any corner; vforce returns to its tap in about 150 ns (55 kOhm on vforce's
  0.8 pF and the 2 pF damping). Parked within 4 mV of the tap, the buffer's cut banks leak almost nothing
  into the ladder: iref moves 0.2% at most between trim and lock.
- Power: with force low (every locked state) the buffer's 0.45 mA is off: the bias cell draws 0.14 mW at
  tt, against 0.45 mW before (the buffer's quiescent 0.17 mA, then always on, is saved). While forcing (start, search,
  trim, close: about 10 us a calibration) it draws 0.95 mW at tt, against 0.45 before (the x3 buffer).
  With en low the cell alone draws 0.92 uA at fs (0.79 uA before; 1.40 against 1.29 nA at tt; scratch op):
  the x3 lvt devices between the clamps and the parked input pairs.
- Forcing at sf misses the 5 mV row on vhi (8.76 mV), and vctrl is 65 mV from its level 0.4 us after force
  rose. The cause is the filter's force switches, not the buffer: at sf (1.71 V, -40 C) near 1.0 to 1.2 V
  the NMOS switch is off (Vgs about 0.5 V) and the 8 um PMOS conducts 21 uA at 0.2 V (about 9 kOhm), so
  C2 settles with a time constant near 0.45 us whatever drives vforce, and vforce carries that current
  through the buffer's output resistance. In a scratch copy of the filter with lvt NMOS switches and the
  PMOS halves 4x wider (nz 32 um, cpo 8 um), the same bench with this cell gives at sf force_settle 1.04
  mV and vctrl 1.82 mV, at ss 0.063 and 0.070 mV, hold droop 0.0007 and 0.085 mV: the filter's change is
  open (Notes, lpf). The cell before the change missed this row too (24.5 mV at sf, 14.2 at ss).
  The filter's change is now made (lvt switches, the PMOS halves wider: Notes, lpf): with it force_settle is
  0.012 / 0.29 / 0.019 / 0.41 / 0.0095 mV and vctrl 0.012 / 0.36 / 0.0009 / 0.33 / 0.0011 mV (tt, ss, ff,
  sf, fs), every row of the bench met (Runs, run 40); the table above is the bias cell on the old
  switches.
- Force falling at vlo or vhi happens only when the loop does not close next (an aborted calibration,
  standby, a lost reference); the logic closes the loop from vmid (CLOSE), where the excursion is 2.1 to
  2.9% for about 50 ns. At vlo the parked tap is t3 itself, the V to I's input, hence 5 to 8%.

### Where vforce sits with force low, and the hold droop

The force switches' off leakage counts in the hold droop (under 10 mV over 20 us at fs, 125 C). With
vforce anywhere inside the taps' range both switch halves are reverse-biased by at least 0.5 V against
the filter's side (its nodes lie in 0.5 V to VDD - 0.5 V), so the channel leakage vanishes and the
junctions set it: 0.03 nA at fs, 0.013 mV over 20 us. A scratch op at fs (the filter alone, nodes held at
0.5 V and 1.39 V) against vforce: 0.02 to 0.03 nA for vforce 0.3 to 1.3 V, 0.15 nA at 0 V, 0.58 nA at
1.6 V, 276 nA at VDD (106 mV over 20 us on 52 pF, ten times the budget). A buffer that was only turned off
would let vforce drift to where its cut devices' leakage balances, possibly a rail; parking it on the tap
keeps it in the range.

### Why the whole loop run never showed the limit cycle

The loop deck starts every block at its operating point (a .op with the logic's levels), and with force
low the buffer's operating point is the unstable equilibrium: vforce at the tap, every current balanced.
A noiseless simulator can sit there: nothing in the deck moves vforce off it (the filter, the pump and
the ring are behind the open switches), and in the review's whole run no tone reached vctrl within
0.3 uV (Design review, G1). The bias_force
bench kicks vforce with 10 fC; the old cell then ran 1.1 V peak-to-peak at about 112 MHz in every spell.

## Not run

- The bias + lpf bench with a real filter at other supplies and temperatures than the corners'.
- Mismatch (Monte Carlo) of the OTA and the buffer.
- The loop and model benches on the new cell (not run here).

Design failures of this block: Failures, Charge pump and bias.

## One sel encoding, and force falling leaves iref alone (shared design review, K1; misty-lock issue 25)

The RTL drives sel 0 for vlo, 1 for vmid and 2 for vhi, as the pin table says, and leaves 1 whenever it is
idle and in lock; the cell decoded 00 and 11 as vmid, 01 as vlo and 10 as vhi, and every transistor bench
drove 00 for vmid. The cell now decodes the pin table's encoding (slo = NOR(sel1, sel0)), and every bench
that drives sel drives 01 for vmid (loop, noise, blocks, pfdcp, leak, pump_stop, standby, behav_loop,
bias_dev, bias_force; the behavioural twin decodes the same). The cosim bench's pin check reads vforce
against the tap the RTL means at each of its three codes (Notes, the cosim bench in the benches' page).

bias_force drives sel with the logic's own codes: at every fall of force sel reads 01 from the same edge,
as the logic drives them (the close falls on vmid; an abort in a trim window, standby or a lost
reference, sets vmid on the edge that drops force). So vforce always parks on t5. Each force-low spell
lasts 1.2 us, so the kick after an abort meets a settled park. Three changes were needed:
- The V to I read the ladder's t3, which the park draws on: a park onto t5 from vlo pulled t3 through the
  ladder, and iref dipped 30% (tt) after an abort from vlo. Fix: the V to I's own divider (tv).
- The buffer's rails, cut when force falls, kicked pb and nb through its x6 tails' gates (pb down 0.1 V
  for about 15 ns); the V to I's tail, on pb, moved iref 2.1% for about 20 ns at every fall, the close's
  included. Fix: the buffer's tails on diodes of their own (nbf, pbf).
- At sf, -40 C, minimum standard transmission gates barely conduct at mid-rail: an abort from vhi left
  vforce 55 mV above t5 1 us later (vforce_pp 16.1 mV, against 5). Fix: the park gate and the mid tap's
  gate lvt, W 1 / 2.

`signoff sim signoff/pll.toml bias_force --corner C` on commit 3820ff4 (Runs, run 64):

| figure (bias_force) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| iref's largest excursion in the 200 ns after force falls, % (vlo abort, vhi abort, close at vmid) | 0.0041 | 0.0036 | 0.0049 | 0.0031 | 0.0050 |
| the same on the cell before (old codes: force falling on vlo, vhi, vmid), % | 6.5 | 5.0 | 7.5 | 7.9 | 3.0 |
| vforce_pp with force low, mV (row: at most 5) | 0.77 | 1.33 | 0.61 | 1.01 | 1.24 |
| force_settle, mV (row: at most 5) | 0.0042 | 0.25 | 0.022 | 0.43 | 0.0075 |
| vctrl_settle, mV (row: at most 5) | 0.0019 | 0.32 | 0.0024 | 0.36 | 0.0037 |
| bias cell power, forcing / force low, mW | 1.00 / 0.19 | 0.78 / 0.14 | 1.32 / 0.24 | 0.71 / 0.15 | 1.30 / 0.23 |

The second pair of bias diodes and the divider cost 0.045 mW at tt while locked (0.19 mW against 0.15).
The old cell's row is run 36's table above (its codes: force fell on the level it forced).

