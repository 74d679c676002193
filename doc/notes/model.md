# Model notes: the phase-domain model

We model the loop in `model/` (NumPy and SciPy), fitted at each corner and M from transistor block
benches: nothing in it is a budget. It computes:
- the linear loop: G(s), H(s), bandwidth, peaking, phase margin (`lpf.py`, `freq.py`);
- the output phase noise by source and the jitter from 10 kHz to 25 MHz (`isf.py`, `noise.py`);
- the loop in time, event by event: lock, phase and frequency steps, relock (`timedomain.py`);
- the logic's calibration and lock sequence in reference cycles: cold start, warm start, relock
  (`sequencer.py`).

The gain bench (`benches/gain.py`, below) measures what the frequency domain takes and prints its rows
(loop_bw, peaking, pump_match); the model bench (`benches/model_bench.py`, below) measures the blocks and
prints the other model rows (cold start, relock, jitter, warm start); the loop bench compares its own
transistor run with `simulate`. Checks: `python3 -m pytest -q tests/test_model.py`
(15 tests: the filter's three forms, exact steps, the nominal loop and its spread, noise and ISF
identities, the release span and branched runs).

## Inputs from the benches (`model/params.py`, LoopParams)

Units: V, A (positive into cpo), s, Hz; the ring runs at the output frequency (N = 2 M ring periods a
reference cycle).

| field | what | from |
|---|---|---|
| n, fref, vdd | N = 2 M, reference, supply | the corner and M |
| band, code | the band and pump code the logic's rule picks from the counts | ring points, `sequencer.calibrate` |
| v_curve, f_curve | the band's tuning curve f(vctrl), sorted by V | `blocks.osc_points` |
| v_lock, kv | lock point (f(v_lock) = N fref) and df/dv there | the band at the lock point +-25 mV |
| i_up, i_dn, i_leak | pump up, down and hold leakage at the lock point | `benches/leak.py` |
| v_win, i_up_win, i_dn_win, i_leak_win | the same over 0.5 V to VDD - 0.5 V, with the force switches' leakage | `benches/leak.py` |
| q_phase, q_charge, q_offset_s, q_gain | pfd + cp charge per comparison against phase error (positive: the reference leads), its zero and slope | `benches/pfdcp.py` |
| t_guard | from a missing reference edge to the pump's stop; guard charge i_dn t_guard | `benches/leak.py` |
| r2, r3, c1, c2, c3 | the filter's devices alone; C3 plus vtoi's gate and the 10 fF route | `blocks.filter_values` |
| vlo, vmid, vhi | the bias ladder's forced levels, 0.30, 0.50, 0.70 VDD | |
| release | the divider's first edge after div_rst: first_ck_min, first_ck_max (ck periods), delay_s, f_ck; None where not measured (start and relock then refuse) | `blocks.divider_release` |

- f(v) is linear between points and continues with the end slopes; the pump current is held at the
  window's ends; beyond the charge curve's span UP or DN alone adds i_up or i_dn times the extra width.
- `from_loop_bench` builds LoopParams from the loop bench's own measurements: the lock point's pump
  current over the whole window, the ideal charge (no offset), vtoi's gate 147 fF (k = 4) unless
  measured, and no guard time (a reference gap is refused).

## Loop filter (`model/lpf.py`)

Passive third order (Design review, D1): C1 at cpo, R2 + C2 from cpo to ground, R3 from cpo to vctrl, C3 at
vctrl (vtoi's gate and the vctrl route included). The pump current i flows into cpo. The whole filter, C3
loading C1:

    Y1(s) = s C1 + s C2 / (1 + s R2 C2) + s C3 / (1 + s R3 C3),   Vctrl / V1 = 1 / (1 + s R3 C3)
    Z(s)  = (1 + s R2 C2) / (s (a0 + a1 s + a2 s^2)),  a0 = C1 + C2 + C3,
            a1 = R2 C2 (C1 + C3) + R3 C3 (C1 + C2),  a2 = R2 R3 C1 C2 C3

State space on the capacitor voltages x = [v1 (cpo), v2 (nz), v3 (vctrl)]:

    C1 dv1/dt = i - (v1 - v2) / R2 - (v1 - v3) / R3
    C2 dv2/dt = (v1 - v2) / R2
    C3 dv3/dt = (v1 - v3) / R3

Between PFD events i is constant, so the step is exact:

    x(t + T) = exp(A T) x(t) + [integral_0^T exp(A s) ds] B i

- `discretize`, `step`: the matrix exponential of [[A, B], [0, 0]] T (Van Loan), exact although A is
  singular (one eigenvalue is 0: the filter integrates).
- `FilterStepper`: the modal form, A = V diag(lam) V^-1 with real lam <= 0 (an RC network):
  x(t + T) = V [exp(lam T) (V^-1 x) + phi(lam, T) (V^-1 B) i], phi = (exp(lam T) - 1) / lam, and T at
  lam = 0. The time-domain model uses it for many interval lengths.
- Tests: Z three ways (admittances, polynomial, C (sI - A)^-1 B), the two steps against each other, the
  stored charge growing by exactly i T, two half steps making one step.

## Loop gain, bandwidth, peaking, phase margin (`model/freq.py`)

Phase in cycles, Kv in Hz/V, Icp in A per cycle of phase error (the same G follows in radians):

    G(s) = Icp Kv Z(s) / (N s)      open loop
    H(s) = N G / (1 + G)            reference phase to output phase
    E(s) = 1 / (1 + G)              oscillator phase to output phase (high pass)

`closed_loop(icp, kv, n, r2, r3, c1, c2, c3)` returns:

| figure | definition |
|---|---|
| bw_hz | the highest f where \|H / N\| crosses 1 / sqrt(2) |
| peaking_db | max 20 log10 \|H / N\| (0 if it never exceeds 1) |
| fc_hz | \|G(j 2 pi fc)\| = 1 |
| pm_deg | 180 + arg G(j 2 pi fc) |

Icp here is the pfd and pump's small-signal gain: the slope of their charge per comparison within +-50 ps of
zero phase error, measured at each M's code and lock point (`pfdcp.figures` on the charge curve), not the
pump's DC current. The two differ: the slope is 1.09 to 1.23 times the DC current (Notes, pfd: Charge against
phase error); before misty-lock issue 34 it was 1.6 to 3.0 times, and the bandwidth rows, taken on the DC
current, missed the transistor loop's 3.8 MHz at tt (Failures, L39). The model bench's noise shaping takes
the same gain.

The loop gain g = Icp Kv / N sets them all for a given filter. At the nominal filter (R2 12 kOhm, C1 2 pF,
C2 50 pF, R3 18 kOhm, C3 0.2 pF) and g = 800 A Hz/V the tests give 2.21 MHz, 1.19 dB, 64.8 deg; over
R +-12.5% (Icp tracking 1/R), C +-11% and trim x0.8 to x1.25, 1.75 to 2.85 MHz, at most 1.64 dB, at least
61.2 deg (`tests/test_model.py`).

## Noise sources (`benches/noise.py`)

Each function writes one deck and runs ngspice once (blocks.ngspice); .noise runs on the default solver
(KLU breaks .noise). All at the loop's lock point (band, pump code and vctrl from the logic's rule, as the
loop bench finds them).

- `ring_sources`: vtoi at vctrl with three copies of a ring stage's conducting half (starving device and
  its inverter device, on, drain at VDD/2) on pbias and nbias, and one more pair whose gates come from
  ideal sources at vtoi's own op voltages. The first output is one stage's Ip + In; its noise less the
  copies' own ((S_p + S_n) / 3) is vtoi's, referred to vctrl through the gain from vctrl. The second pair
  gives each side's own current noise S_p(f), S_n(f): the node noise of the ring while that side conducts.
  Also vtoi's input capacitance (an .ac point), which joins C3.
- `pump_noise`: bias + cp with UP and DN both on (the PFD's reset overlap at lock), out held at the lock
  vctrl: the output current noise.
- `refbuf_jitter`: the reference buffer driven as in the loop (50 Ohm, 250 ps ramps, 30 fF). The static
  rising trip from an upward dc sweep; the input slope there and the delay to out from a transient;
  .noise with the input 5 mV under the trip (rising branch held by .nodeset), input-referred through the
  Schmitt node, integrated up to 1 / (2 delay) and divided by the slope. An estimate: it depends on how
  close to the trip the op sits (0.33 ps per edge at 5 mV, 0.52 ps at 20 mV, tt).
- `ring_isf`: vtoi + vco with the loop's ck load (the oscillator bench's `osc_body`), the vco's ring
  nodes brought out as ports; 32 charge kicks of 2 fC on n1, one every 2 + 1/32 periods, so they fall at
  phases spread over the period; two transients in one deck (kicks at amplitude 0 with the same
  breakpoints, then on), from power-up with 30 ns to settle (blocks.OSC_SETTLE: the ring's frequency is within
  1e-5 of its 60 ns value by 30 ns at tt, ss, sf and fs; Runs, run 38), trap, 200 steps a ring cycle, KLU. The change of the delay between the two runs' rising n1
  crossings across each kick is its phase shift. At tt: 1 fC and 2 fC kicks, 20 or 32 kicks, and 2 or 3
  periods between kicks give Gamma_rms / qmax within 0.5%. We split the conducting side at n3's measured
  VDD/2 crossings on a fine periodic interpolation of g: the per-side dc terms then move 2 to 4% between
  kick sets (25% when split per kick).

- The divider (the drawn divider's issue): fdiv's edge timing noise is measured once from the extracted
  div2 and div23 at the five corners by `make div-noise` (`benches/div_noise.py`: charge kicks on the
  edge's path nodes for its ISF, .noise of each node's devices at the cycle's bias points; the divider
  note) into `model/divider_noise.json`, a generated file: per corner the white jitter per edge
  sigma_white_s and the flicker coefficient k_fl_s2 (S_dt(f) = k / f). `model/noise.py` adds it at the
  PFD as refbuf's edge jitter: S_phi(f) = (2 pi fref)^2 (2 sigma^2 / fref + k / f) up to fref / 2, times
  N^2 |T|^2. The model bench reads the row's process corner's figures (also at its points off the corners:
  the divider's noise was not measured there). It is measured once, not in each run: it does not follow a
  later change of the cells until `make div-noise` is run again.

## Ring phase noise (`model/isf.py`)

A charge q injected on a ring node at phase x (rad from the node's rising VDD/2 crossing) shifts the
phase for good by dphi = Gamma(x) q / qmax. We keep g(x) = dphi / q = Gamma(x) / qmax (rad/C) as one
measured quantity, so no node capacitance or swing is assumed. Each side's noise acts only while it
conducts (alpha_p = 1 while n3, stage 1's input, is under VDD/2), so per side g_side = g alpha_side and,
per node (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", IEEE JSSC 1998):

    S_phi(f) = sum over sides [ g_dc^2 S_i(f) + (g_rms^2 - g_dc^2) S_i,white ] / (2 pi f)^2,  x 3 stages
    g_dc = mean of g_side over x,  g_rms = rms of g_side over x,  L = S_phi / 2

- S_i(f): the side's current noise at the offset (flicker included); S_i,white: its value at the ring
  frequency.
- g_dc turns the node's slow (flicker) noise into phase; g_rms^2 - g_dc^2 (the harmonics) the white noise,
  which is so not counted twice.

## Phase noise at the output and jitter (`model/noise.py`)

Output phase in radians at f_out = N fref, one-sided PSDs (rad^2/Hz):

| source | output PSD | notes |
|---|---|---|
| ring | S_ring \|E\|^2 | free-running S_ring from the ISF |
| vtoi | (Kv / f)^2 S_v \|E\|^2 | S_v at vctrl |
| filter R2, R3 | (Kv / f)^2 \|Hr\|^2 4 k T R \|E\|^2 | Hr: series noise voltage to vctrl, pump open; R measured, the corner's temperature |
| pump + bias | (2 pi / Icp)^2 S_cp N^2 \|T\|^2 | S_cp = d^2 S_i(f) + (d - d^2) S_i,white, d = t_on fref (the PFD's overlap; white at 100 MHz) |
| reference buffer | (2 pi fref sigma_t)^2 (2 / fref) N^2 \|T\|^2 | white, up to fref / 2 |

With T = G / (1 + G) and E = 1 / (1 + G); Kv / f is the oscillator integrating frequency into phase.
`jitter_by_source(loop, src)` integrates each from 10 kHz to 25 MHz, sigma = sqrt(integral) / (2 pi f_out),
and the total is their rss. Not modelled yet: the PFD's own noise, the divider, the output buffer
(clkbuf), supply noise.

## Results (design runs)

`python3 benches/noise.py --corner CORNER --mdiv 10` (dev header), then `python3 tools/plot_jitter.py
--corner CORNER` (doc/img/jitter_tt.png, doc/img/jitter_ss.png). The filter is as measured at the corner,
C3 with vtoi's measured input. Two cuts of vtoi:
- k = 4, the design: vtoi scaled by 4, the filter's C3 device shrunk to keep C3's total (cells/vtoi.spice,
  cells/lpf.spice as they stood at 22:02 UTC, both corners; these runs made the two plots);
- k = 1, the first cut (cells/ as they stood at 16:00 UTC for tt, 16:05 UTC for ss).

| figure | tt, k = 1 | tt, k = 4 | ss, k = 1 | ss, k = 4 |
|---|---|---|---|---|
| band, code, vctrl at lock | 6, 25, 0.839 V | 6, 25, 0.840 V | 1, 33, 0.946 V | 1, 33, 0.946 V |
| Kv, Icp, g = Icp Kv / N | 335 MHz/V, 50.1 uA, 841 A Hz/V | 335 MHz/V, 50.1 uA, 840 A Hz/V | 260 MHz/V, 53.1 uA, 691 A Hz/V | 261 MHz/V, 53.1 uA, 691 A Hz/V |
| R2, R3 (measured) | 11.99, 17.95 kOhm | 11.99, 17.95 kOhm | 14.23, 21.32 kOhm | 14.23, 21.32 kOhm |
| C3 device, vtoi's input (C3: both and the 10 fF route) | 0.157 pF, 37 fF | 0.046 pF, 148 fF | 0.178 pF, 36 fF | 0.053 pF, 146 fF |
| C1, C2, C3 | 2.00, 50.0, 0.204 pF | 2.00, 50.0, 0.204 pF | 2.25, 55.8, 0.225 pF | 2.25, 55.8, 0.209 pF |
| bandwidth, peaking, phase margin | 2.34 MHz, 1.15 dB, 64.5 deg | 2.33 MHz, 1.16 dB, 64.5 deg | 2.32 MHz, 0.98 dB, 62.6 deg | 2.32 MHz, 0.98 dB, 62.9 deg |
| Gamma_rms / qmax, Gamma_dc / qmax | 4.21, 0.10 rad/pC | 4.23, 0.09 rad/pC | 5.14, 0.09 rad/pC | 5.15, 0.11 rad/pC |
| per side dc: PMOS, NMOS | 0.96, -0.86 rad/pC | 0.98, -0.89 rad/pC | 0.89, -0.80 rad/pC | 1.16, -1.06 rad/pC |
| free-running ring L at 100 kHz, 1 MHz, 10 MHz | -76.4, -99.2, -119.6 dBc/Hz | -76.2, -99.2, -119.5 dBc/Hz | -76.1, -97.4, -117.6 dBc/Hz | -75.2, -97.4, -117.6 dBc/Hz |
| reference buffer: trip, delay, jitter per edge | 1.087 V, 216 ps, 0.33 ps | 1.087 V, 216 ps, 0.33 ps | 1.040 V, 266 ps, 0.21 ps | 1.040 V, 266 ps, 0.21 ps |
| jitter: ring | 2.83 ps | 2.86 ps | 3.67 ps | 3.69 ps |
| jitter: V to I | **11.50 ps** | **5.74 ps** | **10.10 ps** | **5.02 ps** |
| jitter: filter R2, R3 | 0.76, 1.04 ps | 0.76, 1.04 ps | 0.75, 1.06 ps | 0.75, 1.06 ps |
| jitter: pump + bias (PFD overlap 216, 302 ps from the pfd notes) | 0.35 ps | 0.35 ps | 0.42 ps | 0.42 ps |
| jitter: reference buffer | 0.12 ps | 0.12 ps | 0.07 ps | 0.07 ps |
| total (rss of the above) | **11.92 ps** | **6.55 ps** | **10.83 ps** | **6.38 ps** |

- The budget (the plan (architecture), Budgets: jitter) is ring 6, V to I 4, pump + pfd + refbuf 4,
  filter R 2, divider 1.5, buffer 1 ps (8.9 ps rss).
- At k = 4 vtoi gives 5.74 ps at tt and 5.02 ps at ss, still over its 4 ps budget; the totals, 6.55 and
  6.38 ps, are under the 10 ps stretch with room for the divider's and the buffer's budgets (about 6.8 ps
  at tt with them).
- vtoi's noise by device (ngspice's contributions at 1 MHz, ring_sources deck, tt): XMPd 49%, XMNd 24%,
  XMPm 22%, Rf 2%, R1 2%, the knee device 1% at k = 4; the same shares at k = 1 (R1 and Rf 4%).
- Why k = 4 helps: the low-gain V-to-I (most current from the floor branch, 21 uA/V of signal a unit)
  refers its mirrors' noise through a small transconductance. At k = 4 every device is four units (the
  same node voltages, four times the current, a gain of 8 from the diodes to the ring against 32), so
  vtoi's noise power at vctrl falls 4 x and its jitter halves. At k = 1 it set the total (Failures,
  Oscillator F14).
- C3's total stays at tt; at ss it is 7% lower than at k = 1, since vtoi's gate (146 fF) does not follow
  the cap corner as the MIM it replaced did (bandwidth and peaking move by 0.5% at most).

Wall time at tt (machine shared, load about 8 to 10): ring_sources 0.5 s, pump_noise 3.2 s,
refbuf_jitter 1.4 s, ring_isf 47 s (two 127 ns transients); the lock-point search of the design run
(osc_points) 243 s, which the model bench shares with its own benches.

## Time domain (`model/timedomain.py`)

We run the loop as events with exact pieces between them, on the LoopParams of the corner and M.

- PFD: tri-state. A reference edge sets UP, a divided edge sets DN, both set reset to neither; a second edge
  of an input whose flag is still set changes nothing (cycle slip).
- Pump: +i_up while UP, -i_dn while DN, each at the pump output's voltage from the window measurement. At
  each reset a charge impulse q_c(d) = Q(d) - i d goes onto C1, where Q(d) is the measured pfd + cp charge
  per comparison at phase error d (positive: the reference leads) and i d the ideal part already delivered:
  q_c carries the reset overlap, the up/down mismatch during it and the pfd's offset. Outside the measured
  span q_c keeps its end value, so Q grows with i_up or i_dn there.
- Leakage: the held pump's plus the force switches' measured current flows into the filter at all times.
- Filter: x = [v(cpo), v(nz), v(vctrl)], dx/dt = A x + B i with the current constant between events, stepped
  exactly (model/lpf.py, FilterStepper); between events vctrl(t) is evaluated in the same closed form on a
  grid of at most 0.25 ns (H_GRID) for the ring's phase, a trapezoid whose error is second order in
  H / 3.6 ns, the fastest filter pole; each interval ends within 1.5 reference cycles.
- Ring: phase in cycles, d theta / dt = f(vctrl) from the chosen band's measured points (linear between
  them, continued with the end slopes); the ring runs at the output frequency.
- Divider: a divided edge each time theta passes a multiple of N. Frequency is taken per reference cycle,
  N periods between divided edges (Design review, D8).
- Late guard: with `arm` up, a divided edge that finds no reference edge lets DN run for the measured guard
  time, then the pump is held until the logic realigns.
- Realignment after a reference gap: div_rst and pfd_rst released on the reference edge realign_cyc cycles
  after the first returning edge (the logic's count, below: 5 or 6); the PFD starts empty and the first
  divided edge comes release_ring ring periods after the release (the divider's measured first edge,
  below). Without release_ring the first edge comes N ring cycles from the ring's next rising edge.

The loop bench's interface (the comparison rows take the model's response from it):

    simulate(p, t_end, v0, t0=0.0, phase0_s=0.0, ref_steps=(), ref_gap=None, hold_droop=True,
             realign_cyc=4, x0=None, arm_from=None, period_steps=(), release_ring=None)
      -> dict(t_div, err_s, f_cyc, vctrl, ref)

- p: LoopParams of the corner and M; t_end: the run's end (s, absolute time).
- v0: every filter capacitor starts at v0 (x0 = [v(cpo), v(nz), v(vctrl)] overrides).
- t0: the first reference edge; later ones every 1 / fref. phase0_s: the first divided edge comes at
  t0 + phase0_s (negative: before the reference edge) and the PFD compares the two; the run starts at the
  earlier of the two with the PFD empty.
- ref_steps: [(time_s, step_s)]; every reference edge at or after time_s is delayed by step_s (they add up).
- period_steps: [(time_s, frac)]; every reference period from the first edge at or after time_s is
  shorter by frac (a frequency step of about frac fref).
- ref_gap = (t_from, t_to): no reference edges in [t_from, t_to); the returning edges are t_to + k / fref.
  The late guard is armed from the start (the loop was locked) until the realignment, realign_cyc cycles
  after t_to. arm_from sets when `arm` rises otherwise (default: never, without a gap).
- hold_droop: True, the measured leakage flows; False, none; a number, that current (A) instead.
- release_ring: ring periods from the release to the first divided edge; a list branches the run at the
  release (made once up to it) and returns one result a value. `to_releases` and `after_release` split the
  relock the same way: one run up to the first return, branched for each return phase and release count,
  then from each release one run for each first edge.
- Returns t_div (divided edge times, s), err_s (each divided edge minus the nearest reference edge, s;
  positive: the divided edge is late), f_cyc (N / (t_div[k + 1] - t_div[k]), Hz; nan across a
  realignment), vctrl (V at each divided edge), ref (the reference edges used).

settle_time(res, f_target, t_from) gives the first divided edge from which every later one is within 100 ps
and every later cycle within 100 ppm (at least 1 us of the run settled after it, else None);
lock_flag_time(res, t_from, LOCK_CYC, SYNC_STAGES, fref) the lock flag's rise (win: |error| under 300 ps).

## Sequencer twin (`model/sequencer.py`)

Reads every window, timeout and threshold from rtl/pll_pkg.sv (`localparam int NAME = VALUE;`; a missing
name stops the bench). Band and D are benches/rule.py's calibrate (the loop bench's rule) on counts made
from the measured ring frequencies; the code is the RTL's K_TRIM N / D rounded half up and clamped, with
K_TRIM read from the package, and the bench prints the rule's own code beside it and the number of
constants where rule.py and the package differ (`rule_rtl_differences`). Cycles, in reference cycles:

| phase | cycles |
|---|---|
| start | START_CYC |
| search | SETTLE_CYC + W_COARSE + 2 (WIN_GAP_CYC + W_COARSE) + (WIN_GAP_CYC + W_FINE) for each new fine window (the last bit and one neighbour), + 2 for each window's end |
| trim | 2 (SETTLE_CYC + W_FINE + 2) for each trim round, + 7 (the RTL's quotient and code load) |
| close | SETTLE_CYC at vmid; then the loop acquires from every capacitor at vmid |
| lock flag | win high at LOCK_CYC consecutive divided edges + SYNC_STAGES |

With one trim round these are the logic's own counts (Logic, Cycle counts): 50, 218, 179 and 20,
467 cycles (9.34 us) before the loop closes; the model bench prints the twin's counts for each M and
corner. Cold start: those cycles, then acquisition from vmid. Warm start: START_CYC, SETTLE_CYC at vmid,
acquisition, lock flag. The acquisition from vmid is the same run at both (times from the close), so the
bench runs it once for each M. Relock: locked at the lock point, 20 us without reference, the returning
edges at 8 phases spread over one reference cycle, the release on the 6th or the 7th returning edge,
measured from the first returning edge to the later of settled and the lock flag (each release run for
6 us).

The first divided edge after a release (the close, the relock). The prescaler (div2 on ck) is not reset by
div_rst, which resets only the three 2/3 cells: the prescaler must run while div_rst is high, since fcnt
(ck / 8) comes from it and the logic counts fcnt in calibration with div_rst high (rtl/pll_seq.sv: rst_pd
is high in every state but ACQ and LOCK; rtl/pll_cal.sv counts fcnt's Gray counts). So the first fdiv edge
follows the first pq edge the chain counts after the release: 2M - 2 + s + d to 2M + s + d ck periods
after it (s the release's setup time, d the delay; Divider notes, First edge after the release). The
model bench measures the span at the corner and each M (`blocks.divider_release`) and the twin runs each
release at first edges every 1/16 ring period over it (`RELEASE_STEP`), the ring's phase at the release
and the prescaler's together, and reports the worst. The span it runs is the one prescaler period (two ck
periods) that the measured points bound, [max - 2, min + 2] ck periods (`release_span`: 16 points leave
the setup edge unresolved by 2/16 ck period). At the cold and warm start the first edge comes at d plus
(x - d f_ck) periods of the ring at vmid; at the relock x ring periods (the ring is within 0.1% of the
target there).

The release after a return, as the RTL counts it (rtl/pll_fcnt_dom.sv, rtl/pll_return_sync.sv,
rtl/pll_seq.sv; `release_cycles`): the monitor sees the first returning edge through its toggle's two-flop
synchroniser on fcnt and clears lost_f one fcnt edge later, 2 to 3 fcnt periods (15 to 27 ns at 0.9 to
1.1 GHz) after that edge, so before or after the second returning edge as the fcnt phase falls; lost_r
falls on the RETURN_SYNC-th ref edge after that, the sequencer enters REALIGN on the next and leaves it,
releasing div_rst, REALIGN_CYC edges later. The release is on the 6th returning edge (5 cycles after the
first) or the 7th (6 cycles). A scratch copy of the logic bench (tb/tb_pll_logic.sv run under Icarus, the
20 us loss at its 8 return phases and M = 9, 10, 11, with a monitor of lost_f and div_rst) showed both:
lost_f fell 16.5 to 25.7 ns after the first returning edge, and div_rst on the 6th returning edge when that
was under 20 ns, else on the 7th.

## The model bench (`benches/model_bench.py`)

A command bench with every block in `cell` (under sign-off `python3 benches/loop.py model`, which calls
`model_bench.main()`; it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD and
$SIGNOFF_CORNER as the loop bench does). Design runs: `python3 benches/model_bench.py --corner CORNER`
(build/dev/header_CORNER.spice, cells/). Per corner it measures on the transistors:

- the ring (`blocks.osc_points`: vtoi + vco with the loop's ck load) only where the rule looks: the three
  calibrations (M = 9, 10, 11) advance in step, and each round measures in one deck every point some M
  needs next (6 or 7 decks, about 20 points); then each M's band at its predicted lock point -+ 25 mV (Kv
  there, and two more points of the band's curve for the time domain);
- bias + cp at each M's code over the window 0.5 V to VDD - 0.5 V (9 points): up, down, and held current;
  the lpf's force switches' off current with vforce at vmid; vtoi's input capacitance (part of C3)
  (`benches/leak.py`, one deck of operating points and one AC point each);
- the late guard's stop time: pfd + cp + bias, one comparison, then a divided edge with no reference edge
  (`benches/leak.py`, a deck of its own, 5 ps steps);
- the pfd + cp charge against phase error (`benches/pfdcp.py`) at -120, -40, 0, 40 and 120 ps, at each M's
  own code and lock point: the time-domain model's curve, and its slope within +-50 ps, the frequency
  domain's loop gain;
- the filter's devices alone (`blocks.filter_values`);
- noise at each M's lock point (`benches/noise.py`: ring_sources, pump_noise, ring_isf; refbuf_jitter once),
  with the PFD's overlap taken from the charge sweep's reset width.

Then for each M it prints (judged: cold_start_us relock_us jitter_ps warm_start_us; the rest informative,
among them bw_mhz, peaking_db and cp_mismatch_pct, which the gain bench prints for their rows): band, code (the RTL's K_TRIM) and the rule's own code, D, lock
vctrl, Kv, up and down current, bw, peaking and phase margin after the trim and at trim x0.8 and x1.25
(`bw_mhz_trim_lo/_hi`, `peaking_db_trim_lo/_hi`: Design review, D1), pump mismatch (worst
|Iup - Idn| / mean over the window at that M's code), C3 as the model takes it (`c3_pf_mM`: the device,
`lpf_xc3_device_pf`, plus vtoi's gate at the lock vctrl, `c3_vtoi_gate_pf_mM`, plus the 10 fF route), the
divider's release span (`div_first_ck_min_mM`, `div_first_ck_max_mM`, `div_delay_ps_mM`), the twin's
cycle counts, cold start (the worst first edge over the span), the acquisition alone (`acquire_us_mM`),
relock (the worst over 8 return phases x 2 release edges x the span) with the leakage it used, the guard
charge and the droop over the gap (C9), warm start, and jitter by source. A simulation that fails, or a
missing name in rtl/pll_pkg.sv, exits non-zero; a loop that never settles prints 99 us for its row.
The twin's runs over the span go BLOCK_JOBS processes at a time (the block benches' count); the results do
not depend on it. `--release-step` (design runs only) sets the span's step.

For the loop bench's comparison rows, `model_bench.loop_params(corner, header, netlist, run_dir, vdd,
mdiv)` measures one M without the noise benches, the guard and the divider's release, and returns
(LoopParams, measurements) for `simulate`.

## The gain bench (`benches/gain.py`)

The rows loop_bw, peaking and pump_match (and their `_fs_cold` rows at fs, -40 C, 1.71 V) read the gain
bench, the model's frequency domain alone (shared design review, Q1), so that their two planted faults
rerun a short bench. A command bench with every block in `cell`, `python3 benches/gain.py` under sign-off;
design runs `make gain-dev CORNER=C`. It calls the model bench's own pieces on the same points:
`measure_ring` (the ring where the rule looks for M = 9, 10, 11, then Kv at each predicted lock point),
`gain_tasks` (bias + cp over the window at the rule's codes with vtoi's gate; the filter's devices), then
for each M `gain_point` and `gain_lines`: band, code, lock vctrl, Kv, up and down current, C3, then
`freq.closed_loop` after the trim (bw_mhz, peaking_db, pm_deg, and at trim x0.8 and x1.25) and the pump
match over the window (cp_mismatch_pct). No charge sweep, guard, noise, ISF, release or time domain: none
of these figures takes them. The model bench prints the same lines from the same functions (the
datasheet's model tables read them there).

Commit d388de2's cells, the drawn ring's extraction, one `signoff sim` run a point (Runs, run 51):

| where | band, code at M = 9, 10, 11 | bw_mhz | peaking_db | cp_mismatch_pct |
|---|---|---|---|---|
| tt | 9, 24; 7, 25; 5, 26 | 2.3272, 2.3282, 2.3491 | 1.1561, 1.1557, 1.1495 | 1.424, 1.414, 1.405 |
| ss | 4, 31; 2, 32; 1, 35 | 2.2925, 2.3275, 2.3399 | 0.9820, 0.9741, 0.9708 | 1.681, 1.674, 1.655 |
| ff | 15, 19; 15, 21; 12, 22 | 1.9594, 2.2652, 2.3226 | 1.5668, 1.4199, 1.3968 | 1.454, 1.433, 1.422 |
| sf | 5, 22; 4, 24; 3, 25 | 2.1774, 2.3353, 2.2938 | 1.0551, 1.0123, 1.0229 | 1.923, 1.932, 1.937 |
| fs | 13, 33; 10, 33; 7, 34 | 2.3107, 2.2686, 2.3270 | 1.3391, 1.3550, 1.3332 | 2.531, 2.531, 2.527 |
| fs, -40 C, 1.71 V | 11, 21; 8, 21; 6, 22 | 2.3683, 2.2821, 2.3452 | 1.3953, 1.4299, 1.4043 | 1.233, 1.233, 1.224 |

On commit c163109's cells (before vtoi's cut moved: shared design review K2) the gain bench and the model
bench printed the same figures, every line of the frequency domain at the five corners, and these three
were CI's run 44 to the digits its results table keeps (Runs, run 49); at fs, -40 C, 1.71 V there
they read 2.2954, 2.3075, 2.3379 MHz, 1.4243, 1.4197, 1.4075 dB and 1.205, 1.196, 1.188%.

### Results (design runs, dev headers, cells/ as they stood between 16:22 and 16:52 UTC)

`python3 benches/model_bench.py --corner tt` (16:43, the final code), `... --corner ss` (16:22),
`... --corner fs` (16:33); the D4 sweep below from `... --corner tt --d4` (16:22):

| figure | tt M=9 | tt M=10 | tt M=11 | ss M=9 | ss M=10 | ss M=11 | fs M=9 | fs M=10 | fs M=11 |
|---|---|---|---|---|---|---|---|---|---|
| band | 9 | 6 | 4 | 2 | 1 | 0 | 12 | 8 | 5 |
| code | 24 | 25 | 25 | 31 | 33 | 36 | 30 | 31 | 32 |
| vctrl_lock_v | 0.9221 | 0.8394 | 0.8453 | 0.7881 | 0.9452 | 1.1259 | 0.9374 | 0.9053 | 0.8720 |
| kv_mhz_per_v | 313.36 | 336.14 | 353.40 | 256.32 | 260.90 | 250.80 | 233.60 | 256.08 | 277.00 |
| bw_mhz | 2.3255 | 2.3417 | 2.2310 | 2.3920 | 2.3251 | 2.2033 | 2.2980 | 2.3450 | 2.3824 |
| peaking_db | 1.1567 | 1.1519 | 1.1867 | 0.9657 | 0.9810 | 1.0112 | 1.3374 | 1.3201 | 1.3067 |
| pm_deg | 64.55 | 64.52 | 64.72 | 62.35 | 62.62 | 63.09 | 65.15 | 65.14 | 65.12 |
| bw_mhz_trim_lo | 1.8373 | 1.8497 | 1.7652 | 1.8845 | 1.8309 | 1.7343 | 1.8342 | 1.8697 | 1.8979 |
| bw_mhz_trim_hi | 2.9546 | 2.9751 | 2.8345 | 3.0071 | 2.9279 | 2.7824 | 2.9093 | 2.9708 | 3.0195 |
| peaking_db_trim_lo | 1.3419 | 1.3362 | 1.3775 | 1.1088 | 1.1281 | 1.1658 | 1.5550 | 1.5347 | 1.5191 |
| peaking_db_trim_hi | 1.0037 | 0.9999 | 1.0280 | 0.8641 | 0.8729 | 0.8927 | 1.1529 | 1.1383 | 1.1272 |
| cp_mismatch_pct | 1.422 | 1.413 | 1.413 | 1.693 | 1.681 | 1.664 | 2.541 | 2.537 | 2.533 |
| cold_start_us | 10.920 | 11.460 | 11.420 | 11.800 | 11.860 | 12.540 | 10.460 | 11.060 | 11.240 |
| relock_us | 1.520 | 1.500 | 1.500 | 1.520 | 1.520 | 1.520 | 1.500 | 1.500 | 1.480 |
| relock leakage at the lock point (nA) | -0.00018 | 0.00049 | 0.00044 | 0.02077 | 0.01951 | 0.01808 | 0.02029 | 0.02055 | 0.02082 |
| droop over the 20 us gap (mV) | 1.366 | 1.423 | 1.423 | 2.236 | 2.382 | 2.600 | 2.185 | 2.258 | 2.330 |
| warm_start_us | 3.260 | 3.800 | 3.760 | 4.140 | 4.200 | 4.880 | 2.800 | 3.400 | 3.580 |
| jitter_ps | 11.985 | 11.932 | 11.719 | 12.196 | 10.837 | 9.500 | 7.885 | 7.803 | 7.723 |

At ff and sf (`python3 benches/model_bench.py --corner ff` and `--corner sf`, 16:53, the final code):

| figure | ff M=9 | ff M=10 | ff M=11 | sf M=9 | sf M=10 | sf M=11 |
|---|---|---|---|---|---|---|
| band | 15 | 15 | 13 | 5 | 4 | 3 |
| code | 18 | 20 | 22 | 23 | 25 | 27 |
| vctrl_lock_v | 0.5827 | 0.8731 | 0.9685 | 0.7581 | 0.8768 | 0.9159 |
| kv_mhz_per_v | 304.04 | 376.20 | 406.60 | 317.34 | 351.56 | 366.20 |
| bw_mhz | 1.7629 | 2.1682 | 2.3437 | 2.1331 | 2.3230 | 2.3779 |
| peaking_db | 1.6786 | 1.4551 | 1.3817 | 1.0738 | 1.0214 | 1.0077 |
| pm_deg | 64.29 | 65.08 | 65.16 | 63.83 | 63.22 | 63.03 |
| bw_mhz_trim_lo | 1.4353 | 1.7430 | 1.8757 | 1.6803 | 1.8286 | 1.8718 |
| bw_mhz_trim_hi | 2.1945 | 2.7304 | 2.9617 | 2.7043 | 2.9358 | 3.0019 |
| peaking_db_trim_lo | 1.9505 | 1.6921 | 1.6067 | 1.2422 | 1.1783 | 1.1615 |
| peaking_db_trim_hi | 1.4435 | 1.2523 | 1.1901 | 0.9386 | 0.8999 | 0.8904 |
| cp_mismatch_pct | 1.479 | 1.456 | 1.436 | 2.097 | 2.107 | 2.118 |
| cold_start_us | 10.340 | 9.960 | 10.880 | 12.020 | 10.960 | 11.560 |
| relock_us | 1.540 | 1.520 | 1.500 | 1.520 | 1.520 | 1.500 |
| relock leakage at the lock point (nA) | 0.00296 | 0.00058 | -0.00019 | 0.00078 | -0.00017 | -0.00049 |
| droop over the 20 us gap (mV) | 1.157 | 1.289 | 1.418 | 1.127 | 1.226 | 1.324 |
| warm_start_us | 4.020 | 3.640 | 3.220 | 4.360 | 3.300 | 3.900 |
| jitter_ps | 15.732 | 11.995 | 10.745 | 16.575 | 14.583 | 13.435 |

- At ff, M = 9 and 10 both take band 15, the slowest; M = 9's target (288 half-counts) lies under band 15's
  trim margin (286..376, D = 90), no slower band exists, and the loop locks at 0.583 V, 83 mV over the
  window's bottom (C8's margin): bandwidth 1.76 MHz, and 1.44 MHz with the trim at x0.8 (not a row; the
  Design review, D1's spread). The jitter row is held at tt and ss only; at ff and sf the total is 10.7 to
  16.6 ps.
- The guard stops the pump 1.49 ns (tt), 2.63 ns (ss) and 1.44 ns (fs) after the missing edge (47, 102 and
  66 fC at M = 10's code); the pfd's offset is +4.7 ps at tt, -4.7 ps at ss, -2.4 ps at fs, its reset
  overlap 200, 300 and 208 ps (the cells changed between runs: the guard was 1.94 ns at tt at 16:22).
- Against the limits: bandwidth (1.5 to 3.5 MHz), peaking (under 2 dB), cold start (15 us), relock (3 us)
  and pump match (5%) are met at all five corners and every M (ff and sf in the table below); with the trim
  off by x0.8 and x1.25 too, except ff, M = 9 at x0.8 (1.44 MHz).
- Jitter: 12.20 ps at ss, M = 9, misses the 12 ps limit (and every tt and ss figure the 10 ps stretch);
  the V-to-I sets it (Results above; Failures, Oscillator F14). Warm start (stretch, 3 us)
  is met only at fs, M = 9 (of the five corners): START_CYC (1 us) and SETTLE_CYC (0.4 us) leave 1.6 us for acquisition from vmid
  and the 64-cycle lock count (1.28 us + 2).
- At ss, M = 11 the rule keeps band 0 with the target above its trim margin (the trim counts 301..357
  against 352 with D = 56), and the lock point is 1.126 V, 84 mV under the window's top: the coverage
  margin of Design review, C8.
- Relock is set by the lock count: the flag rises 64 + 2 cycles (1.32 us) after the phase error falls under
  300 ps, which the realigned loop reaches within a few cycles of the release. The droop over 20 us is
  mostly the guard's charge (DN for the measured stop time);
  the leakage (held pump and force switches) is under 1 pA at tt and about 20 pA at ss and fs.
- Wall time of the bench at one corner (the machine shared, load 7 to 9): 500 s at tt, 527 s at ss,
  485 s at fs (`sim_wall_s`; the tt run with `--d4` took 537 s before the sweep and 878 s with it). Its
  parts at tt: ring 181 s (6 decks), pump and guard 62 s, charge curve 45 s, noise 185 s (the three ISF
  transients most of it), model 27 s (relock: 8 phases x 3 M of a 28 us event run). Alone the machine
  runs a deck about 2.2 to 2.5 times faster, which would put the bench near 4 minutes: an
  estimate, not a run alone.

### The first edge after a release (Design review, E2): before and after, tt

`MODEL_BLOCK_JOBS=2 MODEL_RING_JOBS=2 signoff sim signoff/pll.toml model --corner tt -j 1 --out DIR`, on a
copy of the tree (build/gds/vco.gds from an earlier `make layout`: the drawn ring's extraction; the other
cells schematics), before the change (started 10:25 UTC) and after it (started 10:51 UTC); two ngspice processes at a time
instead of the bench's four and three (a share of the shared machine), with other runs beside them
(load 8 to 10). Before: the first edge N to N + 1 ring periods after the release (four ring phases),
the relock released on the 5th returning edge (8 return phases). After: the measured span, every 1/16
ring period (35 first edges), the relock released on the 6th or 7th returning edge, 8 return phases.

| figure | before M = 9 / 10 / 11 | after M = 9 / 10 / 11 |
|---|---|---|
| divider span (measured, ck periods) | - | 16.258..18.136 / 18.298..20.179 / 20.342..22.221 |
| span run by the twin (ck periods) | N..N + 1 | 16.136..18.258 / 18.179..20.298 / 20.221..22.342 |
| cold_start_us | 10.460 / 10.880 / 10.440 | 10.540 / 11.080 / 10.560 |
| acquisition from vmid (us) | 1.400 / 1.820 / 1.380 | 1.480 / 2.020 / 1.500 |
| warm_start_us | 2.800 / 3.220 / 2.780 | 2.880 / 3.420 / 2.900 |
| relock_us | 1.500 / 1.500 / 1.500 | 1.580 / 1.580 / 1.560 |
| worst first edge: cold and warm start; relock | ring phase 0.75 / 0 / 0.75 | 16.136 / 18.179 / 20.221 (the span's early end); the same, on the 7th returning edge |
| C3 printed | 0.0461 pF (lpf_xc3_pf, the device) | 0.2031 / 0.2028 / 0.2031 pF (c3_pf_mM: 0.0461 + vtoi's gate 0.147 + 0.010) |
| model part of the bench (wall_model_s) | 26.2 s | 35.8 s (2 processes) |
| whole bench (sim_wall_s; real) | 296.5 s (5 min 3 s) | 337.2 s (5 min 45 s) |

- Every start and relock ends 60 to 200 ns later: the first edge comes up to 1.86 ck periods before N
  ck periods after the release (before: 0 to 1 period after), and the relock's release is one or
  two cycles later (the 6th or 7th returning edge, the 7th always the worse, by 20 ns). warm_start at M = 10 misses its 3 us stretch by more (3.42 us); the others keep their margins.
- The worst lies at the span's early end at every M: the widened span ([max - 2, min + 2]) is the one that
  sets it, 0.12 ck periods beyond the earliest point measured.
- Dense enough: design runs `MODEL_BLOCK_JOBS=2 MODEL_RING_JOBS=2 python3 benches/model_bench.py --corner tt
  --dir DIR` with the default step (1/16 ring period: 35 first edges a release) and with `--release-step
  0.015625` (1/64: 137 first edges), dev header and cells/ (the schematic ring, so not the figures of the
  table above), started 10:57 and 11:02 UTC: the same measurements, and every figure the same to the printed
  digit: cold_start_us 11.360 / 11.480 / 11.140, warm_start_us 3.700 / 3.820 / 3.480, relock_us 1.580 at
  each M, the worst first edge the same (the span's early end). The twin's part took 42.8 s and 121.0 s.
- The relock's 16 releases a phase (8 phases x 2 edges) reach the same filter state within 0.1 nV (the
  pump held, only the leakage moves it; 0.4 nV in the design runs), so one set of 35 runs after a release
  serves all 560 cases (a test checks the shared runs against whole runs).
- Time: the divider's three decks add 19 to 31 s each to the block benches' pool (about 26 s of wall here
  with two at a time), the twin 10 s; the bench takes 41 s (14%) longer at tt. Under sign-off (four block
  jobs) the twin's runs go four processes at a time.

### D4 sweep (design run, `--d4`, tt)

`python3 benches/model_bench.py --corner tt --d4` measures every band at vlo, vmid and vhi (48 points, 35
of them not already measured) and runs the twin 312 times: the ring's frequencies scaled by 0.94 to 1.06 in
13 steps (the target's place between bands, as a process shift would move it) x 8 count phases (where the
window's edges fall against the counted clock: counts floor(f W / (4 fref) + phase)) x M = 9, 10, 11. For
each case: the rule's band and D, the RTL's code, Kv at the lock point from a quadratic through the band's
three points, the pump's measured current per code step, and the filter as measured.

| figure over the 312 cases | min | max | histogram |
|---|---|---|---|
| bandwidth | 2.131 MHz | 2.308 MHz | 2.00..2.25: 238, 2.25..2.50: 74 |
| peaking | 1.162 dB | 1.221 dB | 1.10..1.20: 232, 1.20..1.30: 80 |
| lock vctrl | 0.812 V | 0.981 V | 0.80..0.90: 160, 0.90..1.00: 152 |

No case locks outside the control window, none leaves 1.5 to 3.5 MHz, none peaks over 2 dB: at tt the
counting (ck/4 on W = 64, D about 70 half-counts) and the band choice keep the bandwidth within +-4% of
the middle of its spread, well inside what the trim's x0.8 to x1.25 moves it (1.77 to 2.98 MHz at tt). Only tt was swept (about 6 minutes of
extra ring points with the machine loaded); the corners' D4 is not run.
