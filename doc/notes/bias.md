# bias: V-to-I reference and forced-level buffer

The bias cell makes the pump's reference current and the level that forces the loop filter. It sources
Iu = 0.3 VDD / RI (20 uA at tt) out of `iref` into the pump's diode-connected reference, so Icp follows
VDD / R as the gain trim needs, and it buffers one of three ladder taps (0.30, 0.50 or 0.70 VDD) onto
`vforce` for the filter's force switches. Cell: `cells/bias.spice`. Design bench: `benches/bias_dev.sp`, run
with `tools/dev-sim CORNER benches/bias_dev.sp`.

## Ports

| port | direction | what it is | levels |
|---|---|---|---|
| en | in | high: on; low: every branch off, leakage only, vforce floats | static level |
| sel1, sel0 | in | forced level: 00 and 11 -> vmid = 0.50 VDD, 01 -> vlo = 0.30 VDD, 10 -> vhi = 0.70 VDD | static levels |
| iref | out | Iu sourced into the pump's reference | 20 uA at tt, about 0.75 V |
| vforce | out | the selected tap, buffered, to the filter's force switches | 0.51 to 1.32 V over the supply range; about 52 pF when forcing |
| VDD, VSS | supply | 1.8 V and ground | |

## Structure

- **Tap ladder.** Ten equal res_high_po units (18 kOhm each, 10 uA at 1.8 V) from VDD to an NMOS footer on
  en: taps t3, t5, t7 at 0.30, 0.50, 0.70 VDD.
- **V to I.** A PMOS-input OTA (lvt pair, since t3 is only 0.51 V at 1.71 V) drives the gate of the
  standard-Vt PMOS MP, which sources Iu into RI, so RI's top (vs) sits at t3. RI is res_high_po of the filter
  R2's type and width, so Icp x R2 tracks the resistor corner. PO, equal to MP on the same gate, sources the
  1:1 copy out of iref. The two drains sit at 0.54 V and about 0.75 V: 1 to 2% from channel-length
  modulation at L = 2 um, which the pump code trims away. A 1 pF MIM on the OTA output is the loop's
  dominant pole (unity gain near 60 MHz, far below the vs pole).
- **OTA bias.** A resistor-fed diode, (VDD - 0.75 V) / 110 kOhm = 9.5 uA at tt (corner-dependent, gated by
  en), and its PMOS copy bias the tails of both OTAs.
- **Tap select.** Static NOR logic decodes sel1, sel0 into slo, smid, shi (00 and 11 -> t5, 01 -> t3,
  10 -> t7), which drive three transmission gates into vsel.
- **vforce buffer.** Unity gain with complementary lvt input pairs, since the taps span 0.51 to 1.32 V over
  the supply range and neither pair covers that alone (NMOS pair above about 0.7 V, PMOS pair below about
  1.2 V; 20 uA tails). Its current-mirror output has gain B = 6: quiescent 7 x 20 uA, up to 120 uA out with
  one pair on and 240 uA with both, so 52 pF slews 0.4 VDD in about 0.2 us and the load itself is the
  dominant pole.
- **Off state.** With en low, four minimum pull devices hold every mirror gate of the buffer at its rail:
  left floating, the lvt gates settle where leakage balances (0.3 V on the NMOS diodes at fs, 125 C) and
  the x6 copies conduct microamperes.
- **Wire loads.** An 80 x 60 um floorplan with the ladder along one edge, 1 fF a fanout; 8 fF on enb
  (fanout 7 across the cell), 5 fF on vsel.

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
| buffer input pairs | nfet lvt 8/0.5; pfet lvt 16/0.5 | weak inversion (NMOS gm about 0.3 mS at 10 uA); the PMOS pair works up to 0.7 VDD at sf |
| buffer diode loads | lvt, L 2 | lvt keeps the pairs' drains in range at 0.30 and 0.70 VDD |
| buffer mirrors | L 2 | the x6 copies match: the static error of vforce |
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
- The bias + cp power at code 32 (0.83 mW at tt) is in Notes, cp.

## Not run

- The bias + lpf bench with the real filter and its force switches (Design review, D5): bias_dev uses a
  plain 52 pF MIM load at vforce.
- Mismatch (Monte Carlo) of the OTA and the buffer.

Design failures of this block: Failures, Charge pump and bias.
