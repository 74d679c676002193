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
- **Wire loads.** 8 fF on nz: the 160 um route to C2's top plate and the switch drains.

## Sizes

| device | size | reason |
|---|---|---|
| C1 | MIM 31.5 x 31.5 um | 2.00 pF at tt (2 fF/um2 x (w + 0.15)(l + 0.15)) |
| R2 | res_high_po 0.69/24.35 | 12.0 kOhm at tt, 27 C; 2x min width for matching (471 Ohm/um) |
| C2 | MIM 158 x 158 um | 50.0 pF at tt |
| R3 | res_high_po 0.69/37.0 | 18.0 kOhm at tt, 27 C; width as R2 |
| C3 | MIM 4.65 x 4.65 um | 0.046 pF at tt: with vtoi's gate (about 147 fF) and the route, about 0.203 pF |
| XSN2 / XSP2 (nz) | 4 / 8 um, L 0.15 | Ron about 0.5 kOhm: 25 ns on 50 pF, settled to 5 mV in 0.4 us with the buffer's own settling |
| XSN1 / XSP1 (cpo) | 1 / 2 um | 4x smaller for 2 pF: about 10 ns, and less leakage onto the held node |
| XSN3 / XSP3 (vctrl) | 0.42 / 0.84 um | minimum: about 1 ns on 0.2 pF |

## Measured

- C3 as the model bench reads it at tt: the device 0.0461 pF, and 0.2031 / 0.2028 / 0.2031 pF at
  M = 9 / 10 / 11 with vtoi's gate (0.147 pF) and the route (`MODEL_BLOCK_JOBS=2 MODEL_RING_JOBS=2
  signoff sim signoff/pll.toml model --corner tt -j 1 --out DIR`; Notes, model: The first edge after a
  release). vtoi's gate does not follow the cap corner: C3 is 0.209 pF in all at ss (Failures, F14).
- Force switches' off current: 24 to 30 pA at fs (Design review, C9). With the held pump, under 1 pA at
  tt and about 20 pA at ss and fs as the model bench uses it (Notes, model: The model bench, Results).
  The hold budget is 26 nA (Notes, cp: Hold leakage).
- Loop bandwidth, peaking and phase margin with these values: Notes, model and Notes, loop.

## Power-up

While VDD ramps from 0 the PMOS force switches (gate forceb, still near 0 V) and their junctions drain the
filter. The chip never powers up with a charged filter, so this matters only to a bench that starts the
filter charged: the loop bench holds the three nodes while the supply comes up (Failures, L9).

## Not run

- No bench of the lpf alone; the filter is measured in the loop and model benches.
- The bias + lpf bench with the real force switches (Design review, D5): bias_dev uses a plain 52 pF load.

Design failures of this block: Failures, F14 (C3 resized) and L9.
