# lpf: loop filter

The lpf is the loop's passive third-order filter: it integrates the pump's charge on `cpo` and passes the
control voltage to vtoi's gate on `vctrl`. Three transmission gates tie its three capacitor nodes to
`vforce` while the logic forces a start level. Cell: `cells/lpf.spice`. Its transfer function and state
model are in Notes, model (Loop filter).

```
cpo --+-- C1 2 pF -- VSS
      +-- R2 12 kOhm -- nz -- C2 50 pF -- VSS
      +-- R3 18 kOhm -- vctrl -- C3 (0.2 pF with vtoi's gate) -- VSS
```

## Ports

| port | direction | what it is | levels |
|---|---|---|---|
| cpo | in | the pump's output node | 0.5 V to VDD - 0.5 V |
| vctrl | out | control voltage, to vtoi's gate | as cpo, through R3 C3 |
| vforce | in | forced level from the bias cell | 0.30, 0.50 or 0.70 VDD |
| force, forceb | in | high / low: the force switches on | complementary levels |
| VDD, VSS | supply | 1.8 V and ground; the switches' bodies | |

## Structure

- **Filter.** C1 on cpo; R2 + C2 from cpo to ground (the zero); R3 from cpo to vctrl and C3 on vctrl (the
  third pole). C3 is the MIM device plus vtoi's gate and the 10 fF vctrl route at the level above.
- **Resistors** are res_high_po, the same type as the bias cell's RI (Iu = 0.3 VDD / RI), so Icp x R2
  tracks the resistor corner.
- **Capacitors** are cap_mim_m3_1 with the bottom plate (metal 3) on VSS, so its substrate parasitic is
  shorted.
- **Force switches.** One transmission gate on each capacitor node (nz, cpo, vctrl) to vforce, so the
  50 pF settles through its own switch and not through R2. Their off leakage counts in the hold droop.
  Both halves are lvt (Design review, G1 follow-up; Failures, cp issue 19 item 5): at sf (-40 C, 1.71 V)
  the standard NMOS is off at 0.7 VDD and neither standard half conducts well near 0.6 VDD, so C2 was
  not settled 0.4 us after force rose, and vctrl, behind R3 and its own small switch, kept a large share
  of nz's residual. The PMOS halves are at the lvt minimum length, 0.35 um.
- **Wire loads.** 8 fF on nz: the 160 um route to C2's top plate and the switch drains.

## Sizes

| device | size | reason |
|---|---|---|
| C1 | MIM 31.5 x 31.5 um | 2.00 pF at tt (2 fF/um2 x (w + 0.15)(l + 0.15)) |
| R2 | res_high_po 0.69/24.35 | 12.0 kOhm at tt, 27 C; 2x min width for matching (471 Ohm/um) |
| C2 | MIM 158 x 158 um | 50.0 pF at tt |
| R3 | res_high_po 0.69/37.0 | 18.0 kOhm at tt, 27 C; width as R2 |
| C3 | MIM 4.65 x 4.65 um | 0.046 pF at tt: with vtoi's gate (about 147 fF) and the route, about 0.203 pF |
| XSN2 (nz) | nfet_01v8_lvt 4 / 0.15 | 0.76 kOhm at vmid at sf, 2.1 kOhm at ss (standard Vt: 3.5 and 5.4 kOhm) |
| XSP2 (nz) | pfet_01v8_lvt 12 / 0.35 | 0.82 kOhm at vhi at sf and 0.85 at ss (the standard 8 / 0.15: 3.1 kOhm at sf), 41 ns on 50 pF where the NMOS is off |
| XSN1 / XSP1 (cpo) | lvt 1 / 0.15, 3 / 0.35 | 3 and 3.3 kOhm at sf (vmid, vhi): against R2's 12 kOhm cpo keeps about a fifth of nz's residual |
| XSN3 / XSP3 (vctrl) | lvt 0.42 / 0.15 (minimum width), 1 / 0.35 | 7 and 10 kOhm at sf: against R3's 18 kOhm vctrl keeps about a third of cpo's residual; 0.72 fF on vctrl |

On-resistances: 1-um-wide devices at 10 mV across, at 0.3, 0.5 and 0.7 VDD, at each corner (a scratch
deck, build/lpf/ron, not committed), scaled to the widths. Only the taps (0.3, 0.5 and 0.7 VDD) matter for
settling: while vforce slews, each switch's source is on vforce's side at the tap.

## Measured

- C3 as the model bench reads it at tt: the device 0.0461 pF, and 0.2031 / 0.2028 / 0.2031 pF at
  M = 9 / 10 / 11 with vtoi's gate (0.147 pF) and the route (`MODEL_BLOCK_JOBS=2 MODEL_RING_JOBS=2
  signoff sim signoff/pll.toml model --corner tt -j 1 --out DIR`; Notes, model: The first edge after a
  release). vtoi's gate does not follow the cap corner: C3 is 0.209 pF in all at ss (Failures, F14).
- Force switches' off current, standard-Vt switches: 24 to 30 pA at fs (Design review, C9). With the held
  pump, under 1 pA at tt and about 20 pA at ss and fs as the model bench uses it (Notes, model: The model
  bench, Results). The hold budget is 26 nA (Notes, cp: Hold leakage).
- Force settling with the lvt switches (Runs, run 40; `signoff sim signoff/pll.toml bias_force
  --corner C`), 0.4 us after force rises from the buffer's off state, worst tap, against the static forced
  level (rows force_settle and vctrl_settle, at most 5 mV):

  | figure (mV) | tt | ss | ff | sf | fs |
  |---|---|---|---|---|---|
  | force_settle_mv, standard switches | 0.79 | 1.77 | 0.023 | 8.76 | 0.024 |
  | force_settle_mv, lvt switches | 0.012 | 0.29 | 0.019 | 0.41 | 0.0095 |
  | vctrl_settle_mv, standard switches | 2.92 | 5.34 | 0.045 | 65.3 | 0.012 |
  | vctrl_settle_mv, lvt switches | 0.012 | 0.36 | 0.0009 | 0.33 | 0.0011 |
  | hold_droop_switch_mv (bench's held copy, 20 us) | 0.0009 | 0.015 | 0.0012 | 0.0007 | 0.088 |

- Off current with the lvt switches as benches/leak.py's pump_window measures it ("sw": cpo and vctrl
  held, force low, vforce parked as that function sets the bias, on vlo; a scratch script calling it,
  build/lpf/sw_leak.py, not committed): at fs, code 31, at the lock point 0.905 V (Notes, model: fs,
  M = 10) -41.5 pA (standard switches: +27.1 pA; the held pump adds -6.5 pA); over the window -39 to
  -44 pA up to 1.17 V, -57 pA at 1.28 V and -292 pA at VDD - 0.5 V = 1.39 V, where the lvt PMOS's
  channel starts to conduct (Vsg -0.5 V; with L 0.5 it does not, a scratch deck). At tt, code 25, at
  0.839 V: 0.36 pA (as before). Droop over 20 us on the filter's 46 pF at fs: 0.018 mV at the lock
  point, 0.13 mV at the window's top, against the 10 mV budget with the guard charge (Architecture,
  Budgets; the droop with the guard charge was 2.2 to 2.6 mV at fs in Notes, model: Results).
  Junction leakage at fs, 125 C: pfet_01v8_lvt about 1.5 pA/um, pfet_01v8 7.5 pA/um, nfet 11.5 pA/um.
- The switches' capacitance with force low (AC at 1 MHz on each node of the six switches alone, vforce at
  VDD / 2, node at 0.5, 0.9 and 1.3 V, tt and fs): cpo 1.86 to 2.04 fF (standard switches 1.67 to 1.75),
  nz 7.3 to 8.0 fF (6.5 to 6.8), vctrl 0.71 to 0.76 fF (0.74 to 0.78): 0.1% of C1, 0.02% of C2, 0.4% of
  C3's 0.2 pF.
- When force falls (vmid, the bench's last forcing; a scratch copy of bias_force with more measures):
  vctrl's step from the switches' gate charge peaks at 1.5 mV at tt and 0.63 mV at sf, and is under
  0.09 mV 100 ns later (standard switches: 0.13 mV at tt; at sf vctrl, not settled, moved 16.9 mV in
  those 100 ns).
- Loop bandwidth, peaking and phase margin with these values: Notes, model and Notes, loop.

## Power-up

While VDD ramps from 0 the PMOS force switches (gate forceb, still near 0 V) and their junctions drain the
filter. The chip never powers up with a charged filter, so this matters only to a bench that starts the
filter charged: the loop bench holds the three nodes while the supply comes up (Failures, L9).

## Not run

- No bench of the lpf alone; the filter is measured in the loop and model benches, its force switches in
  bias_force (with bias, cp and vtoi).
- The loop and model benches with the lvt switches (the lead runs them): C3, the hold leakage and the
  release in the model are from the standard-Vt switches until then.

Design failures of this block: Failures, F14 (C3 resized), L9 and cp issue 19 item 5 (the force switches).
