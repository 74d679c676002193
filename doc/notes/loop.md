# The loop bench (benches/loop.py)

We run the closed loop on transistors at every corner and M = 9, 10, 11. A whole transistor run of the
2.2 us stimulus takes about 35 minutes alone, so the bench takes one of two forms at each point (the
specification's two-run form where a corner's transistor runs are long).

## Stimulus (both forms)

| time | what |
|---|---|
| 0 to 5 ns | VDD, en and the logic's high levels ramp from 0 (C4) |
| 0 to 36 ns | the filter (cpo, nz, vctrl) started (.ic) and held at the lock point of the ring as the deck's time step runs it (the osc bench's predicted lock point moved by f_target (1 / ratio - 1) / Kv); the nodes of bias and cp held at their operating point there (a .op of bias + cp at the code); both holds fade out from 30 to 36 ns |
| 40.1 ns | div_rst and pfd_rst fall, 100 ps after a reference edge |
| 64 cycles of win | arm rises, clr falls (the logic's lock count, C6) |
| 1.05 to 1.55 us | lock window: lock_ppm, lock_ps, spur and power |
| 1.55 us | the reference 200 ps later (phase step; fdiv leads, the late guard's side) |
| 1.8002 us on | the reference period 0.2% shorter (frequency step; the reference leads) |
| 2.2 us | end |
| whole form, then | the closed-loop transfer: the whole deck started in lock from the run's filter state before the phase step, the reference's phase carrying 10 ps tones at 2.5, 3.5 and 5 MHz; abs(H) over 1 us after 0.4 us; the linear loop fitted to it (rows loop_bw_transistor and peaking_transistor at tt, M = 10) |

The model (model/timedomain.py) runs the same steps from the run's own state: from the 4th divided edge
after the release for the phase step, compared up to the frequency step; from just before the last
comparison before the frequency step for the frequency step, at its own static phase plus the run's
departure from the run's static phase. Errors are shares of 200 ps and of N fref 0.2 / 99.8.

## The two forms

| form | where | runs | figures |
|---|---|---|---|
| whole | tt M = 10 (power); ss, ff, sf M = 9; fs M = 10: the lock point nearest a window end | the whole transistor deck, 2.2 us | every loop row, power, ring_step_error_pct (C10) |
| two-run | the other ten points | settling run: pfd, cp, lpf, vtoi, bias, refbuf on transistors, the ring and divider one phase twin; then ten reference cycles of the whole transistor deck started in lock | lock rows, phase and frequency steps from the settling run; count, sign and spur from the ten cycles |

The twin (`twin_subckt`):
- integrates the ring's phase against the reference's nominal phase, so its node stays near zero:
  d ph / dt = f(vctrl) - N dU / dt;
- f(vctrl) is the chosen band's measured curve (the points the logic's rule and the Kv measurement
  visited), linear between points, scaled to the deck's own time step (C10);
- fdiv = tanh(70 sin 2 pi (U + ph / N + phi0)): about 100 ps edges, 50% duty;
- the first divided edge after the release lands in the middle of the divider's measured spread
  (blocks.divider_release);
- time step: at most 0.2 ns, and a 50 ps grid from 0.2 ns before to 1.2 ns after each reference edge
  (a PWL source of its own, `edge_grid`), so the pump's charge of each cycle is resolved: about 27 650
  points for 2.2 us, against about 110 000 on the whole deck.

The ten cycles:
- the filter starts at the settling run's state half a cycle before the last comparison ahead of the
  phase step, the pump and bias at their operating point;
- a first short run (to one cycle after the release, pfd held) finds the first divided edge and refbuf's
  delay; the reference is then placed so that the first compared divided edge comes 100 ps late;
- figures: ck periods in each cycle (2M), the pump's net charge of each comparison against the error,
  its fitted gain and the deck's own static phase, the corrections of the right sign (judged 5 ps or more
  from that static phase), the error shrinking, and the spur over the ten cycles;
- if the count or a sign is wrong, the settling run's lock figures do not stand and print as misses.

## Noticed

- The settling run's static phase is 10 to 57 ps (twin edges, 100 ps), the whole deck's -5 to -28 ps
  (fitted in the ten cycles). It does not decide the step comparisons. With the 0.2 ns step alone the
  pump's charge per cycle jumped by about 15% from cycle to cycle, and the frequency step missed at ss and
  sf (24.8 to 34.9%); with the edge grid all ten two-run points give 4.3 to 8.6% (design runs, Runs,
  run 32; Failures, L20). A grid twice as fine moved the response by at most 1.9%.
- The lock window starts 1 us after the release; the start's slow tail (the filter's zero, R2 C2 about
  0.66 us) is still in it at ss (Runs, run 17). The whole run at ss, M = 10 reads 26.9 ppm and
  28.7 ps where the settling run reads 95.8 and 89.6 (Runs, runs 19 and 21): the thin margin is the twin's.
- With the loop at its trimmed gain (issue 34; before it the pfd and pump ran the loop at 1.6 to 3 times
  that gain) the tail is longer: at sf, M = 9 the settling run's error is 97 ps at 0.8 us and 57 ps at
  1.5 us after a start 700 ps off (lock_ps 72.2 ps; Runs, run 76). Starting the filter at the osc bench's
  lock point instead of the deck ring's left C2 about 2 mV short, which printed that point's lock rows as
  misses (Failures, L40).
