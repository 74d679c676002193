# Charge pump and bias: design notes (cells/cp.spice, cells/bias.spice)

Benches: `benches/cp_dev.sp` and `benches/bias_dev.sp`, run with `tools/dev-sim CORNER DECK` on schematic
netlists with wire loads (no layout). Every figure below names its deck and corner; all come from the runs
listed under "What was run".

## Ports as built

- `bias en sel1 sel0 iref vforce VDD VSS`
- `cp up upb dn dnb hold late code5 code4 code3 code2 code1 code0 iref out VDD VSS`

## How they work

**bias.** A ladder of ten equal res_high_po units (w 0.69 um, 18 kOhm each, 10 uA at 1.8 V) with an NMOS
footer on `en` gives taps t3, t5, t7 at 0.30, 0.50, 0.70 VDD. Iu = t3 / RI: a PMOS-input OTA (lvt pair, since
t3 is only 0.51 V at 1.71 V) drives the gate of a standard-Vt PMOS MP that sources Iu into RI (res_high_po,
w 0.69 um like the filter's R2, 27 kOhm). PO, on the same gate, sources the 1:1 copy out of `iref`. So
Iu = 0.3 VDD / RI, which follows VDD / R as the plan's trim needs. The tap decoder (00 and 11 -> t5, 01 -> t3,
10 -> t7) drives three transmission gates into the vforce buffer. That buffer has gain 1 with complementary
lvt input pairs, because the taps span 0.51 to 1.32 V over the supply range and neither pair covers that alone.
Its current-mirror output has gain B = 6: quiescent current is 7 x 20 uA, and it can source or sink 120 uA
with one pair on and 240 uA with both. The 52 pF load is the dominant pole. A resistor-fed diode (about
10 uA, gated by en) biases the tails. With `en` low, pull devices hold every mirror gate at its rail.

**cp.** Units of 2 uA. Bit b has 2^b units, each a long standard NMOS (or lvt PMOS) mirror under an lvt
cascode of larger W/L. Mirror and cascode share one gate line (a self-biased, or Sooch, cascode). So the
mirror keeps about 0.2 V across it at every corner, with no cascode-bias generator and no start-up state.
The reference (10 units on `iref`), the NMOS copy that feeds the PMOS reference, and every output use the
same unit at the same current density. Their mirror drains therefore match, and Iup tracks Idn. The code
works by switching each bit's gate lines between the bias and the rail. Each PMOS bit also has a
standard-Vt supply switch (see failure 7), and the PMOS reference has an always-on copy of it. Each side
steers its whole current through a switch pair, to `out` or to `dump`. A rail-to-rail unity-gain buffer
holds `dump` at `out`: NMOS and PMOS lvt pairs with 12 uA tails, output gain 6, and a 4 pF MIM reservoir
that sets its dominant pole. The pump enable ph = NOR(hold, late) is formed in the cell. Then
up_eff = NOR(upb, NOT ph) and upb_eff = NAND(up, ph), and the same for dn, so one gate stands between each
PFD output and its switch and the pairs stay complementary. The up output and dump switches are equal
(12 um), as the dn pair is, so the cascodes' common drain (su, sd) does not step when the current steers
(the design review, finding C3; failure notes). The stop path (late to ph to pb to the switches) has a 4x
NOR pull-down and a 4x pb inverter (finding D7).

**Standby (finding C7).** The cell has no enable port, so it reads standby from iref. XKn, a copy of two
reference units, holds the node slp low while iref flows; with iref = 0 a weak PMOS pulls slp high. slp,
buffered, turns off two standard-Vt headers (L = 0.5 um): XHs feeds every PMOS unit and the PMOS reference,
and XHb feeds the dump buffer's PMOS side. The reference and the units sit under the same header, so its drop
(7.5 mV at ss, code 63) does not move their match. The static inverters (code bits, the sleep buffer) have
L = 0.5 um, because at fs, 125 C, a minimum-length one leaks 83 nA through its off device.

## Measured

The cp_dev and bias_dev tables below are from the first cut and were not run again on this issue's cells.
What issue 6 changed in cp, and what was measured on the new cells, is in the next section.

cp_dev: one bias + cp pair per case, all outputs forced together over the control window 0.5 V to
VDD - 0.5 V (26 points), with up or dn held high. Mismatch is (Iup - Idn) / mean at each point; the worst
over the window is given. cp_mismatch_pct is the worst over codes 16 to 63 (the specification's pump_match).
Leakage: code 63 with hold (or late) high and up (or dn) high, the worst |I(out)| over the window. Power: the
bias + cp pair at code 32 with up and dn low (both currents dumped, as when locked), out at VDD / 2, vforce
unloaded except for 1 pF.

| figure (cp_dev) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| iref, uA | 19.98 | 16.04 | 24.89 | 17.03 | 23.63 |
| Iup / Idn at code 8, mid-window, uA | 16.10 / 16.00 | 12.96 / 12.84 | 20.05 / 19.92 | 13.55 / 13.63 | 19.21 / 18.93 |
| Iup / Idn at code 32, uA | 64.32 / 63.95 | 51.74 / 51.30 | 80.10 / 79.67 | 54.02 / 54.48 | 76.73 / 75.63 |
| Iup / Idn at code 63, uA | 126.42 / 125.82 | 101.70 / 100.90 | 157.46 / 156.79 | 106.07 / 107.22 | 150.87 / 148.73 |
| worst mismatch at code 8, % | 1.64 | 1.90 | 1.63 | 2.01 | 2.67 |
| worst mismatch at codes 23 / 32 / 40, % | 1.45 / 1.37 / 1.31 | 1.75 / 1.69 / 1.64 | 1.44 / 1.36 / 1.30 | 2.06 / 2.09 / 2.13 | 2.59 / 2.55 / 2.53 |
| worst mismatch at code 63, % | 1.18 | 1.56 | 1.16 | 2.23 | 2.51 |
| **cp_mismatch_pct (codes 16 to 63), %** | **1.52** | **1.81** | **1.51** | **2.23** | **2.62** |
| hold leakage (up or dn held; late likewise), pA | < 0.8 (the DC solver's gmin floor) | 7.3 | < 0.9 (floor) | < 0.71 (floor) | 11.7 |
| late to pump off (10% of Icp), ns | 0.22 | 0.32 | 0.17 | 0.17 | 0.29 |
| supply power, bias + cp, code 32, mW | **0.83** | 0.64 | 1.09 | 0.60 | 1.06 |

bias_dev: the bias sources iref into a code-0 pump. vforce drives 52 pF of cap_mim_m3_1 (so the load follows
the cap corner) and is stepped vmid -> vlo at 2 us and vlo -> vhi at 3 us. The residual is vforce 0.4 us after
a step minus vforce 0.95 us after it; the static error is the settled vforce minus its ideal fraction of VDD.

| figure (bias_dev) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| iref, uA | 19.98 | 16.04 | 24.89 | 17.03 | 23.63 |
| residual 0.4 us after vmid -> vlo, mV | 0.001 | 0.24 | 0.001 | 0.07 | 0.004 |
| residual 0.4 us after vlo -> vhi, mV | 0.004 | 0.46 | 0.003 | 2.29 | 0.002 |
| static error vmid / vlo / vhi, mV | +0.4 / +4.0 / -2.8 | +0.8 / +4.5 / -2.5 | +0.2 / +3.7 / -3.0 | -0.7 / +2.5 / -3.7 | +2.0 / +6.2 / -1.8 |
| supply with en low (bias + code-0 pump), nA | 3.2 | 82 | 0.9 | 0.4 | 2490 |
| supply power, bias + code-0 pump, mW | 0.72 | 0.55 | 0.94 | 0.51 | 0.92 |

Reading the tables:
- pump_match holds at every corner: the worst is given in the cp_mismatch_pct row. The up side sits 0.5 to
  1.5% above the down side at tt, ss and fs, and about 0.6% below it at sf. The rest of the worst value is
  the up current's slope over the window: the PMOS cascodes' output resistance near out = VDD - 0.5 V.
- Power at tt: 0.83 mW for bias + pump at code 32, inside the 1.0 mW budget (the plan (architecture),
  Budgets). At ff and fs it is 1.06 to 1.09 mW, because Iu ~ VDD / R is higher there. The budget is counted
  at tt only.
- Hold leakage budget (the design review, finding C9): 10 mV of droop over 20 us on the filter's 52 pF allows
  I = C dV / t = 52 pF x 10 mV / 20 us = 26 nA. The pump's measured hold leakage is far below that: 11.7 pA
  at fs with the first cut's 24 um dump switch (the table), and 77 pA at fs, code 63, with the equal 12 um
  switches of this issue (scratch op sweep over the window, up or dn held, hold or late high: the off output
  switch now sits twice as far below su). The filter's force switches add 24 to 30 pA at fs (lpf notes).
  That is about 0.1 nA in all, some 250 times under the budget. (An earlier version of this note gave the
  budget as 25 pA. That was wrong by a factor of 1000.)
- vforce settles within 5 mV in 0.4 us at every corner. The least margin is at sf on the vlo -> vhi step
  (2.3 mV), where the cold NMOS pair and the 1.71 V supply leave the output stage the least current.
- The static errors of vforce are a few mV. They are nearly equal and opposite at vlo and vhi, so the trim's
  span 0.4 VDD reads about 1% short (see the bias_dev table). The trim can take that into account.

## Issue 6 changes (the design review, findings C3, D7, C7, C9)

- **Equal up switches (C3).** XSud was 24 um, twice XSuo, so su stepped 28 mV each time UP steered to out
  (op at ss, code 26, out 0.855 V). That cost 2.9 fC a cycle and a +52 ps static phase offset at ss
  (`benches/pfdcp.py --corner ss --code 26`, the pfd notes). Both are now 12 um. Hold leakage at fs, code 63
  (scratch op sweep over the window, up or dn held, hold or late high): 77 pA, up from 11 pA, because the
  off XSuo now sits twice as far below su. It is still some 300 times under the 26 nA budget.
- **Stop path (D7).** The NOR(hold, late) pull-downs are 1.68 um (they were 0.42 um), and the pb inverter is
  1.68 / 3.36 um (it was 0.84 / 1.68 um). From late to the pump current through 10% took 0.49 ns at ss; it
  now takes about 0.28 ns (`make pump-stop`, ss; the pfd notes give the stop time at each corner).
- **Standby headers (C7).** See How they work. Scratch op decks, with the static currents on the new cells
  against the first cut, at code 63 and out = 0.5 V and VDD - 0.5 V:
  - the up current moved by 0.13% at most (ss: 100.53 to 100.46 uA at VDD - 0.5 V; fs: 148.52 to 148.33 uA);
  - the dn current did not move;
  - the header drops are 7.5 mV (units) and 13 mV (buffer) at ss;
  - slp sits at 24 to 54 mV while iref flows, at every corner.
  The cp_dev mismatch figures were not rerun.
- **Standby current, cp alone, iref = 0** (bias en low; scratch op deck; cp on its own supply; code 63, out at
  VDD / 2): 0.15 uA at fs (125 C, 1.89 V) with hold high, 0.43 uA with hold low; 0.26 nA at ff (0.64 nA
  with hold low). It was 2.43 uA at fs before.
- **PMOS gate lines through transmission gates (the loop at sf; doc/failures.md L10).** Each PMOS bit's
  gate line was passed to pref by a PMOS alone. pref is 0.78 V at sf, and a PMOS whose body is at VDD
  cannot bring a line that low: from power-up the on bits' lines stayed at 0.94 to 1.06 V, the up units
  were nearly off, and the loop did not pull in at sf. The operating point finds the other solution (lines
  at pref), so the pump bench's .op currents hid it. Each PMOS line now has an NMOS beside its PMOS pass
  (gate on the code bit), six MOSFETs more. A transient of bias + cp from power-up (out held at 0.9 V, code
  25, up and dn pulsed as in the loop, 400 ns; scratch deck at each corner) holds dump within 0.2 to 3.8 mV
  of out; the NMOS lines sit within 0.5 mV of iref at every corner. At sf the PMOS side needs about 200 ns
  from power-up: the cell sleeps until iref is up (about 55 ns) and pref then slews 0.9 V on about 7 pF
  with the PMOS reference's 20 uA. The logic's start wait (50 reference cycles) covers it; the loop bench,
  which closes the loop 40 ns after power-up, sees vctrl fall about 47 mV at its start at sf.

## What was run

`tools/dev-sim C benches/cp_dev.sp` and `tools/dev-sim C benches/bias_dev.sp` for C = tt, ss, ff, sf, fs, on
the first cut's cells. cp_dev takes about 6 min per corner on the shared machine. Scratch op decks (not
committed) were used for the diagnoses in the failure notes. Issue 6 ran `benches/pfdcp.py` and `make
pump-stop` at the five corners, on the new cells (the pfd notes), and scratch op decks for the standby,
static-current and leakage figures of the previous section.

## What was not run

- Mismatch (Monte Carlo) on the pump units: pump_match above is systematic only.
- The dump buffer's transient tracking with PFD-like pulses, and the charge injection of the steering
  switches: the spur comes from the transistor loop run, which is not this task.
- The bias + lpf bench of finding D5 with the real filter and its force switches. bias_dev uses a plain MIM
  load of 52 pF at vforce.
- cp_dev on the new cells (pump_match with the headers' drop). The scratch op decks show the up current at
  code 63 within 0.13% of the first cut's.
- Standby: the "en low" row above is from the first cut. With the headers, cp alone draws **0.15 uA at fs with
  hold high, and 0.26 nA at ff** (previous section). What is left at fs is the off leakage of the
  minimum-length switch-drive gates (NOR and NAND, about 70 nA each), which must stay fast. The bias cell
  draws 0.79 uA at fs with en low (scratch op deck; the bias cell is not this issue's work here). A bench that
  prints the whole PLL's standby current is not built here.

Design failures of this block are in doc/failures.md.
