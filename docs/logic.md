# The logic, as it will be built (`rtl/`, SystemVerilog, sky130_fd_sc_hd)

Not built yet: this page is the description the RTL will be written to. It is the plan (architecture),
Logic, with the rules that the second review's cases R1 to R4 added (the review table, docs/review.md).
Until the RTL exists, the loop bench applies the calibration rule of `benches/rule.py` to counts made from
the measured ring frequencies, and drives the other logic outputs as constants.

## Clock domains and inputs
`ref` (sequencer, search, trim, lock detect, registers) and `fcnt` (two Gray counters, one on each edge of
fcnt = ck/8, so counts resolve ck/4; the reference-loss monitor). Enable, standby, `win` and `late` are
synchronised into `ref`.

## Sequencer
off -> bias and ring start (1 us) -> band search -> gain trim -> closed loop -> locked.
- Enable low clears everything, the codes-valid bit included.
- Standby powers the analog blocks down and keeps band and pump codes. Standby exit skips search and trim
  only when the codes-valid bit is set (R4); it then forces vmid and closes the loop. If not locked within
  8 us it falls back to a full calibration.
- Codes-valid bit (R4): cleared on any write of M or BAND and when a calibration starts; set when a
  calibration completes (band search and trim both finished and the trim's margin check passed).
- Lock timeout (R2): every closed-loop state (after calibration, after standby exit, after relock) has a
  timeout; a loop that is not locked when it expires, or that stays out of lock for longer than it, starts
  a full calibration. The timeout counts reference cycles, so a missing reference does not run it out; a
  confirmed reference loss is handled as below.

## Counting, band search, gain trim
As the plan: windows of W reference cycles (W = 16 for the first three search bits, 64 for the last bit,
the neighbour check and each trim level); target N x W / 4 half-counts; code = round(K x N / D) clamped to
8..63, K = 92; step one band and retrim if the target is not between the trim counts with 10% margin.
- Reference loss during calibration (R3): a loss that the `fcnt` monitor confirms during band search or
  gain trim aborts it; once edges return (synchronised, 3 cycles), calibration restarts from the band
  search. A window in which a loss was confirmed is never used.

## Lock and reference loss
- Lock: `win` high for 64 consecutive reference cycles; loss of lock after 4 cycles with `win` low. `arm`
  rises only when locked; loss of lock drops `arm` and clears `late`.
- The pfd's late guard stops the pump within 2 ns of a missing edge. The `fcnt` monitor confirms a loss
  after 8 fcnt cycles with no reference edge; a `late` it does not confirm is cleared with a realignment.
- Lock flag on reference loss (R1): the monitor's confirmed loss clears the lock flag asynchronously (it
  needs no `ref` edge), and sets the sticky loss-of-lock bit; the flag rises again only after a new
  64-cycle lock count once edges return. `ref_lost` is brought out as a pin as well as a STATUS bit, since
  the register port is clocked by `ref`.
- When edges return: div_rst and pfd_rst held for one cycle and released on a reference edge; `arm` stays
  low until lock is declared again.

## Registers
A synchronous write/read port in the `ref` domain: CTRL (M, overrides), BAND, PUMP (override and
read-back), STATUS (locked, ref_lost, cal_done, codes_valid, sticky loss of lock). A write of M restarts
search and trim; a write of BAND restarts the trim; both drop `arm` first and clear codes-valid. Writes
while the reference is missing are not taken.
