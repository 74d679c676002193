# cp: charge pump

The cp is a cascoded current-steering charge pump with a 6-bit code: Icp = code x 2 uA, from the 20 uA
reference that the bias cell sources into `iref`. UP sources Icp into `out` (the filter's cpo), DN sinks
it; between pulses each side steers its current into a dump node held at `out`. Cell: `cells/cp.spice`.
Design bench: `benches/cp_dev.sp`, run with `tools/dev-sim CORNER benches/cp_dev.sp` on the schematic with
wire loads (no layout). The bias cell has its own note (Notes, bias).

## Ports

| port | direction | what it is | levels |
|---|---|---|---|
| up, upb | in | UP pulse and its complement, from the pfd; up high sources Icp into out | 0 / VDD |
| dn, dnb | in | DN pulse and its complement, from the pfd; dn high sinks Icp from out | 0 / VDD |
| hold | in | high: the pump stops (logic) | static level |
| late | in | high: the pump stops (pfd's late guard) | level |
| code5..code0 | in | pump code, binary, code5 the MSB: Icp = code x 2 uA | static levels |
| iref | in | 20 uA at tt sourced by the bias cell into the diode-connected reference; 0 in standby | about 0.75 V |
| out | out | pump output, to the filter's cpo | 0.5 V to VDD - 0.5 V |
| VDD, VSS | supply | 1.8 V and ground | |

## Structure

- **Self-biased cascode mirrors.** Units of 2 uA: a long mirror device under an lvt cascode of larger
  W/L on one shared gate line, so the mirror keeps about 0.2 V across it at every corner, with no
  cascode-bias generator and no start-up state. The reference (10 units on `iref`), the NMOS copy that feeds
  the PMOS reference, and every output use the same unit at the same current density, so their mirror
  drains match and Iup tracks Idn.
- **Code.** Bit b has 2^b units on each side. The code switches each bit's gate lines between the bias and
  the rail: an NMOS line through an NMOS pass (iref is 0.72 to 0.78 V at every corner), a PMOS line through a
  transmission gate (pref is 0.78 V at sf, which a PMOS alone does not pass, and 1.39 V at fs; an NMOS
  alone was not simulated). Pull devices hold an off line at the rail.
- **Bit supply switches.** Each PMOS bit has a standard-Vt supply switch (W/L 2/0.5 a unit), since its lvt
  units leak at Vsg = 0 at fs, 125 C; the PMOS reference has an always-on copy, so it sees the same source
  drop as the outputs.
- **Steering.** Each side steers its whole current through a switch pair, to `out` or to `dump`. The two
  switches of each pair are equal (12 um up, 2 um dn), so the cascodes' common drain (su, sd) does not
  step when the current steers.
- **Dump buffer.** A rail-to-rail unity-gain buffer holds `dump` at `out`: NMOS and PMOS lvt pairs with
  12 uA tails, current-mirror output of gain B = 6 (up to 72 uA from each active pair, 144 uA with both),
  and a 4 pF MIM reservoir that sets its dominant pole (unity gain near 40 MHz, mirror poles above
  200 MHz) and holds dump within tens of mV through a full-current pulse.
- **Enable and switch drive.** ph = NOR(hold, late) and pb = NOT ph are formed in the cell. Then
  up_eff = NOR(upb, pb) (up dump switch), upb_eff = NAND(up, ph) (up output switch), and the same for dn.
  One gate stands between each pfd output and its switch, so the pairs stay complementary. Within each
  side the dump switch turns off only after the output switch has turned on: the data-input device of the
  series stack that turns the dump switch off (XAu3 on upb, XBd1 on dn) is a quarter of its stack partner.
  A dump switch that turns off first leaves the side's steering node (su, sd: about 0.5 pF of cascode
  drains) to the unit current, and the node's dip came back from out during the pulse: at sf and fs that
  moved the pfd + cp charge's zero crossing to +38 and -22 ps (Notes, pfd: Charge against phase error;
  Failures, pfd 13). The stop path (late -> ph -> pb -> switches) does not pass those devices: it has a 4x
  NOR pull-down and a 4x pb inverter.
- **Standby headers.** The cell has no enable port: it reads standby from iref. XKn (two reference units)
  holds slp low while iref flows; with iref = 0 a weak PMOS (XKp) pulls it high. slp, buffered, turns off
  two standard-Vt headers (L 0.5 um): XHs over every PMOS unit and the PMOS reference, XHb over the dump
  buffer's PMOS side. The reference and the units sit under the same header, so its drop does not move
  their match.
- **Wire loads.** A 60 x 40 um floorplan, 1 fF a fanout; 20 fF on the iref and pref gate buses and on vu,
  8 fF on su and sd, 10 fF on dump.

## Sizes

| devices | size | reason |
|---|---|---|
| NMOS mirror unit | nfet 1/2 | 2 uA at Vov about 0.18 V; L 2 for matching and output resistance |
| NMOS cascode unit | nfet lvt 4/0.5 | Vgs 0.2 V under the mirror's: self-biased cascode |
| PMOS mirror unit | pfet lvt 3/2 | headroom at 1.71 V; 2 uA at Vov about 0.25 V |
| PMOS cascode unit | pfet lvt 16/1 | leaves about 0.25 V on the mirror; L 1 for output resistance |
| bit supply switches | pfet 2/0.5 a unit | standard Vt, L 0.5: blocks the off units' leakage; about 3 mV at 2 uA |
| headers XHs, XHb | pfet 180/0.5, 120/0.5 | about 3 mV at 180 uA (code 63 + reference, ff); L 0.5 against off leakage |
| code inverters, sleep buffer | L 0.5 | static levels; a minimum-length device leaks 83 nA off at fs, 125 C |
| XSuo, XSud | pfet lvt 12/0.35 | low Vsg at out = 0.5 V; about 50 mV at 64 uA keeps the cascode saturated to VDD - 0.5 V |
| XSdo, XSdd | nfet 2/0.15 | 126 uA with under 50 mV at out = 0.5 V; small for leakage and injection |
| NOR(hold, late) NMOS, pb inverter | 1.68 um; 1.68 / 3.36 um | fast stop on late |
| XAu3, XBd1 (the dump switches' turn-off, on upb and dn) | pfet 0.84, nfet 0.42 um, a quarter of XAu4, XBd2 | the output switch on before the dump switch turns off |
| XKp | pfet 0.42/8 | well under 1 uA, so XKn wins by 4x or more while running |
| XCd | MIM 44 x 44 um, 4 pF | the buffer's dominant pole |

## Measured

### cp_dev on the first cut

`tools/dev-sim C benches/cp_dev.sp` for C = tt, ss, ff, sf, fs, on the first cut's cells (about 6 min a
corner on the shared machine). On the current cells cp_dev ran at ss and ff and at four crossings of the
specification's ranges only (Runs, run 15).
- One bias + cp pair per case, all outputs forced together over the control window 0.5 V to VDD - 0.5 V
  (26 points), with up or dn held high.
- Mismatch is (Iup - Idn) / mean at each point; the worst over the window is given. cp_mismatch_pct is the
  worst over codes 16 to 63 (pump_match).
- Hold leakage: code 63 with hold (or late) high and up (or dn) high, the worst |I(out)| over the window.
- Power: the bias + cp pair at code 32 with up and dn low (both currents dumped, as when locked), out at
  VDD / 2, vforce unloaded except for 1 pF.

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

- pump_match holds at every corner. The up side sits 0.5 to 1.5% above the down side at tt, ss and fs, and
  about 0.6% below it at sf; the rest of the worst value is the up current's slope over the window (the
  PMOS cascodes' output resistance near out = VDD - 0.5 V).
- Power at tt: 0.83 mW for bias + pump at code 32, inside the 1.0 mW budget (counted at tt only). At ff
  and fs it is 1.06 to 1.09 mW, because Iu ~ VDD / R is higher there. Since the bias takes force (issue 19: its
  vforce buffer off whenever force is low, every locked state) cp_dev's power_c32_mw reads 0.520 mW at tt
  (Notes, bias).

### The current cells

Scratch op decks (not committed), code 63, out = 0.5 V and VDD - 0.5 V, against the first cut:
- the up current moved by 0.13% at most (ss: 100.53 to 100.46 uA at VDD - 0.5 V; fs: 148.52 to
  148.33 uA); the dn current did not move;
- the header drops are 7.5 mV (units) and 13 mV (buffer) at ss;
- slp sits at 24 to 54 mV while iref flows, at every corner.

Stop path: from late to the pump current through 10% takes about 0.28 ns at ss (`make pump-stop`, ss);
the stop time after a missing reference edge at each corner is in Notes, pfd (Late guard and pump stop).

### Hold leakage

- Budget: 10 mV of droop over 20 us on the filter's 52 pF allows I = C dV / t = 52 pF x 10 mV / 20 us =
  26 nA (Design review, C9).
- The pump's hold leakage at fs, code 63, is 77 pA with the equal 12 um up switches (scratch op sweep
  over the window, up or dn held, hold or late high): the off XSuo sits twice as far below su as with the
  first cut's 24 um dump switch (11.7 pA, the table). The filter's force switches add 24 to 30 pA at fs
  (Design review, C9). That is about 0.1 nA in all, some 250 times under the budget.

### Power-up

A transient of bias + cp from power-up (out held at 0.9 V, code 25, up and dn pulsed as in the loop,
400 ns; scratch deck at each corner) holds dump within 0.2 to 3.8 mV of out; the NMOS lines sit within
0.5 mV of iref at every corner. At sf the PMOS side needs about 200 ns from power-up: the cell sleeps until
iref is up (about 55 ns), then pref slews 0.9 V on about 7 pF with the PMOS reference's 20 uA. The logic's
start wait (50 reference cycles) covers it; the loop bench, which closes the loop 40 ns after power-up,
sees vctrl fall about 47 mV at its start at sf. The operating point alone hides a PMOS line stuck above
pref, which is why the PMOS lines pass through transmission gates (Failures, L10).

### Standby

cp alone with iref = 0 (bias en low; scratch op deck; cp on its own supply; code 63, out at VDD / 2):

| corner | hold high | hold low |
|---|---|---|
| fs (125 C, 1.89 V) | 0.15 uA | 0.43 uA |
| ff | 0.26 nA | 0.64 nA |

What is left at fs is the off leakage of the minimum-length switch-drive gates (NOR and NAND, about 70 nA
each), which must stay fast. Before the headers cp drew 2.43 uA at fs (Failures, Charge pump, issue 6, 6).

## What was run

- `tools/dev-sim C benches/cp_dev.sp` at the five corners, on the first cut's cells.
- `benches/pfdcp.py` and `make pump-stop` at the five corners on the current cells (Notes, pfd).
- Scratch op decks (not committed) for the standby, static-current and leakage figures and for the
  diagnoses in Failures, Charge pump and bias.

## What was not run

- Mismatch (Monte Carlo) on the pump units: pump_match above is systematic only.
- The dump buffer's transient tracking with pfd-like pulses, and the charge injection of the steering
  switches: the spur comes from the transistor loop run.
- cp_dev on the current cells at tt, sf and fs (pump_match with the headers' drop); the op decks show the
  up current at code 63 within 0.13% of the first cut's; ss and ff are in Runs, run 15.
- A bench that prints the whole PLL's standby current is not built here.

Design failures of this block: Failures, Charge pump and bias.
