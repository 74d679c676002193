# The loop bench (benches/loop.py)

We run the closed loop on transistors at every corner and M = 9, 10, 11. A whole transistor run of the
2.2 us stimulus takes about 35 minutes alone, so the bench takes one of two forms at each point (the
specification's two-run form where a corner's transistor runs are long).

## Stimulus (both forms)

| time | what |
|---|---|
| 0 to 5 ns | VDD, en and the logic's high levels ramp from 0 (C4) |
| 0 to 36 ns | the filter (cpo, nz, vctrl) held at the predicted lock point; the 119 nodes of bias and cp held at their operating point (a .op of bias + cp at the code); both holds fade out from 30 to 36 ns |
| 40.1 ns | div_rst and pfd_rst fall, 100 ps after a reference edge |
| 64 cycles of win | arm rises, clr falls (the logic's lock count, C6) |
| 1.05 to 1.55 us | lock window: lock_ppm, lock_ps, spur and power |
| 1.55 us | the reference 200 ps later (phase step; fdiv leads, the late guard's side) |
| 1.8002 us on | the reference period 0.2% shorter (frequency step; the reference leads) |
| 2.2 us | end |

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
- largest step 0.2 ns: about 13 000 points for 2.2 us, against about 110 000 on the whole deck.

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

- The settling run's static phase is 12 to 72 ps (twin edges, 100 ps), the whole deck's -5 to -14 ps
  (fitted in the ten cycles); with 400 ps twin edges the settling run sat 47 ps lower (Runs,
  run 14). Not traced: the pfd's response to the twin's edge. It moves lock_ps in the settling runs.
  The whole runs of the loop sweep sit at -19 to 31 ps (mean error over the ten reference cycles before the phase step; Runs,
  run 21) and meet every loop row at all 15 points, the four points where the settling run misses the
  frequency-step comparison included (6.9 to 8.0% there). A twin with the divider's own output inverter
  brought the static phase nearer at ss and past it at sf, and was not kept (Failures, L16).
- The lock window starts 1 us after the release; the start's slow tail (the filter's zero, R2 C2 about
  0.66 us) is still in it at ss (Runs, run 17). The whole run at ss, M = 10 reads 26.9 ppm and
  28.7 ps where the settling run reads 95.8 and 89.6 (Runs, runs 19 and 21): the thin margin is the twin's.
