# refbuf: reference input buffer

The refbuf takes the 50 MHz reference from the 50 ohm pin and drives the pfd's `ref` input and the logic.
A Schmitt inverter rejects the slow, noisy 200 ps edges of the source; one inverter follows, so `out`
follows `in`. Cell: `cells/refbuf.spice`, 8 MOSFETs. It is measured by copy B of `benches/pfd_dev.sp`
(Notes, pfd).

## Ports

| port | direction | what it is | levels |
|---|---|---|---|
| in | in | reference from the 50 ohm pin | 0 / VDD, 200 ps edges |
| out | out | to the pfd's ref input and the logic, about 10 fF of wire at the level above | 0 / VDD, about 40 ps edges |
| VDD, VSS | supply | 1.8 V and ground | |

## Structure

- **Schmitt stage**, s = NOT in: an NMOS stack (Mn1, Mn2) and a PMOS stack (Mp1, Mp2). The feedback device
  Mnf (gate s, from VDD into the NMOS stack node x) lifts the rising trip point; Mpf (gate s, from VSS into
  the PMOS stack node y) lowers the falling one.
- **Output inverter**, out = NOT s: about 30 fF of load (10 fF of wire, the pfd's ref input, a logic gate).
- **Wire loads.** A 10 x 6 um floorplan with local routes: 2 fF on s (output inverter and both feedback
  gates), 1 fF on each stack node.

## Sizes

| devices | size | reason |
|---|---|---|
| Mn1, Mn2 | 0.84/0.15 | 2x min: the stack pulls s down as fast as one min device |
| Mp1, Mp2 | 1.68/0.15 | 2x the NMOS for hole mobility: a symmetric trip |
| Mnf | 0.42/0.15 | half of Mn1: the rising trip near 0.6 VDD |
| Mpf | 0.84/0.15 | half of Mp1: the mirror of Mnf for the falling trip |
| Mno, Mpo | 1 / 2 um | 40 ps edges into about 30 fF; P 2x N for equal edges, so the duty is kept |

## Measured

`tools/dev-sim CORNER benches/pfd_dev.sp`, one run a corner, on the first cut's cells (refbuf has not
changed since). Delay is from the pin (after the 50 ohm source, 200 ps edges, 10 fF) to out (10 fF plus a
pfd ref input).

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| delay rise / fall (ps) | 199 / 220 | 244 / 265 | 167 / 192 | 212 / 262 | 200 / 209 |
| duty (%) | 50.1 | 50.1 | 50.1 | 50.2 | 50.0 |
| trip rise / fall (V) | 1.11 / 0.66 | 1.06 / 0.69 | 1.16 / 0.66 | 1.07 / 0.47 | 1.19 / 0.84 |
| power at 50 MHz (uW) | 6.6 | 6.1 | 7.4 | 5.9 | 7.9 |

- The hysteresis is 0.45 V wide at tt (0.35 to 0.60 V over the corners). With 200 ps edges the wide
  hysteresis costs only delay, and the duty stays at 50.0 to 50.2%.
- pfd_dev at tt on the current cells: 6.6 uW (Notes, pfd). The pfd and refbuf together are inside their
  0.2 mW budget at every corner (Notes, pfd).
- Runs, run 15 has refbuf at ss and ff and at four crossings of the specification's ranges.
- Jitter: the model bench estimates it with `refbuf_jitter` (`benches/noise.py`): 0.33 ps per edge at tt
  with the op 5 mV under the trip, 0.52 ps at 20 mV (Notes, model: Noise sources).

## Not run

- Duty with an asymmetric source, or a source that does not swing rail to rail.
- Mismatch (Monte Carlo) and supply noise.

Design failures of this block: Failures, Phase detector and reference buffer.
