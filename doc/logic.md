# The logic (`rtl/`, SystemVerilog, sky130_fd_sc_hd)

The logic starts the PLL, calibrates its band and pump code, detects lock and handles a lost or faulty
reference. It is the plan (architecture), Logic, as built, with the rules that the second review's cases
R1 to R4 added (Review table). Synthesisable SystemVerilog, one module a file, two clock domains: `ref`
(50 MHz, gated in standby) and `fcnt` (ck / 8).

## Blocks
| file | block |
|---|---|
| `rtl/pll_pkg.sv` | the parameters: every window, timeout and threshold |
| `rtl/pll_logic.sv` | top level: the two domains, the crossings, the pins |
| `rtl/pll_seq.sv` | start-up sequencer, lock and loss-of-lock detection, late-guard handling, lock timeout, codes-valid bit |
| `rtl/pll_cal.sv` | counting, band search and gain trim (the rule of `benches/rule.py`); its flops behind a second clock gate outside calibration, but the pins' (band, code, sel) |
| `rtl/pll_fcnt_dom.sv` | the fcnt domain: two Gray counters behind a third clock gate (clocked only while the calibration counts) and the reference-loss monitor on the free fcnt |
| `rtl/pll_clk_gate.sv` | the ref clock's gate for standby: the kit's clock-gate cell and the one flop that sees the exit (Clock domains, Standby) |
| `rtl/pll_regs.sv` | the register block |
| `rtl/pll_gray_cnt.sv` | Gray counter on one edge (NEG = 1: falling), no carry chain: each bit's toggle condition registered a count ahead; it holds its count while its clock is stopped |
| `rtl/pll_sync.sv` | SYNC_STAGES-flop synchroniser of a level or a Gray count |
| `rtl/pll_rst_sync.sv` | reset synchroniser: asynchronous assertion, release SYNC_STAGES edges after `enable` rises (NEG = 1: falling edges) |
| `rtl/pll_return_sync.sv` | loss-return synchroniser: `lost_f` into the ref domain as `lost_r` |

`rtl/pll_pkg.sv` holds one `localparam int NAME = VALUE;` a line with a plain integer: the model's
sequencer twin parses those lines, so we keep that form.

| parameter | value | meaning |
|---|---|---|
| FREF_HZ | 50 000 000 | reference; every count is in its cycles |
| START_CYC | 50 | bias and ring start after en rises (1 us) |
| SETTLE_CYC | 20 | a forced level (vlo, vmid, vhi) settles on the filter (0.4 us) |
| WIN_GAP_CYC | 3 | band change to window start: the two-flop count synchroniser plus one cycle |
| W_COARSE | 16 | window of search bits 3 to 1 |
| W_FINE | 64 | window of bit 0, the neighbour check and each trim level |
| K_TRIM | 92 | code = round(K_TRIM N / D): Icp Kv R2 / N at the target, free of VDD |
| CODE_MIN, CODE_MAX | 8, 63 | pump code clamp (6 bits of 2 uA) |
| MARGIN_PCT | 10 | the target lies inside the trim counts by 10% of D |
| MAX_BAND_STEPS | 2 | band steps of the trim before it keeps the last trimmed band |
| LOCK_CYC, UNLOCK_CYC | 64, 4 | consecutive cycles of win high for lock, of win low for loss of lock |
| LOCK_TIMEOUT_CYC | 400 | closed loop not locked within 8 us: full calibration (R2) |
| LOSS_FCNT | 8 | fcnt cycles with no reference edge: confirmed loss |
| RETURN_SYNC | 3 | ref cycles from the first returned edge seen to the return |
| MISS_DREF_MIN | 4 | half-counts a cycle under which missing edges are not judged (ring under 0.8 GHz) |
| MISS_RETRY | 3 | recounts of one window for missing edges before its count is used |
| REALIGN_CYC | 1 | cycles of div_rst and pfd_rst high, released on a ref edge |
| SYNC_STAGES | 2 | flops of each synchroniser |
| CNT_W | 10 | Gray counter width: one edge's count in a W_FINE window stays under 1024 |

## Pins (`pll_logic`)
The outputs are the logic inputs of `top/pll.spice`. SystemVerilog reserves three of the netlist's names:
`ref` is the port `ref_clk`, `force` is `frc` and `forceb` is `frcb`.

| pin | dir | width | function |
|---|---|---|---|
| ref_clk (ref) | in | 1 | reference, 50 MHz: the ref domain's clock |
| fcnt | in | 1 | ck / 8 from the divider: the fcnt domain's clock |
| win | in | 1 | pfd lock window: high while the edges lie within 300 ps |
| late | in | 1 | pfd late guard |
| enable | in | 1 | low: everything off and cleared, asynchronously |
| standby | in | 1 | high: analog off, band and code kept |
| rst_n | in | 1 | power-on reset of the register block, active low |
| reg_we, reg_addr, reg_wdata | in | 1, 2, 16 | register write port (ref domain) |
| reg_rdata | out | 16 | register read data, registered one cycle |
| en | out | 1 | analog blocks on |
| band | out | 4 | ring band (0 fastest) |
| code | out | 6 | pump code |
| hold | out | 1 | pump off |
| frc (force), frcb (forceb) | out | 1, 1 | filter forced to the bias tap, and its complement |
| sel | out | 2 | forced level: 0 vlo 0.30 VDD, 1 vmid 0.50 VDD, 2 vhi 0.70 VDD (the bias cell decodes 3 as vmid; never driven); the cosim bench reads each code at the bias cell (shared design review, K1) |
| p2 p1 p0 | out | 3 | M = 8 + 4 p2 + 2 p1 + p0 |
| div_rst, pfd_rst | out | 1, 1 | divider and pfd reset (one flop) |
| arm | out | 1 | pfd late-guard arm: the lock flag |
| clr | out | 1 | clears the pfd's late guard |
| lock | out | 1 | lock flag |
| ref_lost | out | 1 | confirmed reference loss, the fcnt monitor's flop |

Every output is a flop, decoded from the next state, so no pin glitches.

## Registers (`pll_regs`, ref domain)
| addr | name | access | fields |
|---|---|---|---|
| 0 | CTRL | rw | [2:0] MSEL = M - 8 (reset 2: M = 10), [3] BAND_OVR (every calibration trims the BAND register's band, no search), [4] PUMP_OVR (the pump takes the PUMP register's code). Any write is a write of M: search and trim restart. |
| 1 | BAND | w | [3:0] band to trim; a write restarts the trim on it (no search, no band step) |
| | | r | [3:0] the register, [7:4] band in use |
| 2 | PUMP | w | [5:0] pump code used while PUMP_OVR |
| | | r | [5:0] the register, [13:8] trimmed code |
| 3 | STATUS | r | [0] locked, [1] ref_lost, [2] cal_done, [3] codes_valid, [4] sticky loss of lock, [5] target out of reach, [11:8] sequencer state |
| | | w | [4] write 1 to clear the sticky bit |

- Read data is registered: `reg_rdata` holds the register at the address presented at the previous edge.
- Writes are not taken while a reference loss is seen (`lost_r`).
- The block has its own power-on reset (`rst_n`), so M and the overrides survive enable low.
- The sticky bit is set by a loss of lock from LOCK (win or late) and by any confirmed reference loss.

## Sequencer (`pll_seq`)
| state (code) | en | force, sel | hold | div_rst, pfd_rst | arm | clr | leaves to |
|---|---|---|---|---|---|---|---|
| OFF (0, enable low) | 0 | 0 | 1 | 1 | 0 | 1 | START, or STBY with standby high |
| START (1) | 1 | 1, vmid | 1 | 1 | 0 | 1 | after START_CYC: CAL, or CLOSE when codes are valid at a standby exit |
| CAL (2) | 1 | 1, from pll_cal | 1 | 1 | 0 | 1 | CLOSE when the calibration is done; NOREACH when its target is out of reach |
| CLOSE (3) | 1 | 1, vmid | 1 | 1 | 0 | 1 | after SETTLE_CYC: ACQ (div_rst released on a ref edge) |
| ACQ (4) | 1 | 0 | 0 | 0 | 0 | 1 | LOCK after LOCK_CYC cycles of win; CAL (full) after LOCK_TIMEOUT_CYC cycles without (R2) |
| LOCK (5) | 1 | 0 | 0 | 0 | 1 | 0 | ACQ after UNLOCK_CYC cycles without win; REALIGN on a late (D6) |
| REALIGN (6) | 1 | 0 | 1 | 1 | 0 | 1 | ACQ after REALIGN_CYC |
| LOST (7) | 1 | 0 | 1 | 1 | 0 | 1 | when lost_r falls: REALIGN (from a closed-loop state), START (from START), CAL from the band search (from CAL: R3) |
| STBY (8) | 0 | 0 | 1 | 1 | 0 | 1 | START when standby falls; warm (to CLOSE) only with codes valid (R4) |
| NOREACH (9) | 1 | 1, vmid | 1 | 1 | 0 | 1 | stays; a write of M or BAND, standby, a loss or enable low leave it by the priorities below |

Priorities, each ref cycle: enable low (asynchronous) > standby > a loss seen (`lost_r`) > a register
write of M or BAND > the state's own step.

## Start-up
After enable rises, each domain leaves reset SYNC_STAGES edges later. START holds vctrl at vmid for
START_CYC while the bias and ring start; CAL runs the band search and gain trim (`pll_cal`, below); CLOSE
settles the filter at vmid for SETTLE_CYC; ACQ releases the pump, div_rst and pfd_rst on a ref edge and
waits for LOCK_CYC cycles of win; LOCK raises the lock flag and arm.

### Cycle counts (ref cycles of 20 ns; bench run at tt)
| phase | cycles | as the parameters give it |
|---|---|---|
| start | 50 | START_CYC |
| band search | 218 | SETTLE_CYC + W_COARSE + 2 (WIN_GAP_CYC + W_COARSE) + 2 (WIN_GAP_CYC + W_FINE) + 5 x 2 (each window's end) = 20 + 16 + 38 + 134 + 10 |
| gain trim | 179 | 2 (SETTLE_CYC + W_FINE + 2) + 6 (quotient) + 1; each band step adds 2 (SETTLE_CYC + W_FINE + 2) = 172 |
| close | 20 | SETTLE_CYC |
| acquire to the lock flag | 74 (M = 9), 92 (M = 10), 84 (M = 11) | the bench's behavioural loop (first order, 0.2 us) plus LOCK_CYC = 64; not a figure of the transistor loop |
| total, enable to lock | 541, 559, 551 (10.88, 11.24, 11.08 us) | the model bench's twin gives `cold_start` |

- Each window ends two cycles after its last counted cycle: its count is registered (`cnt_r`), then its
  decision flags (P_WIN's last cycle), and the decision is taken from them (P_DEC). So no path from the
  synchronisers to the band's flops is longer than one reference period at the slow corner (The flow;
  Failures, Logic).
- A window counted again for a missing edge adds WIN_GAP_CYC + W + 1.
- WIN_GAP_CYC is a parameter the plan did not name; the twin reads it too.
- Standby exit with valid codes (warm): 50 + 20 + acquire, 3.30 us in the bench.

Figures: the logic bench's cold-start cases (The bench, Results).

## Clock domains and crossings
- `ref` (50 MHz): sequencer, search, trim, lock detection, registers.
- `fcnt` (ck / 8): a Gray counter on each edge of the gated `u_fcnt.cclk`, so their sum counts ck / 4 (the
  design review, D4), clocked only while the calibration counts (Locked, below); the
  reference-loss monitor.
- `enable` resets both domains asynchronously and is released through a two-flop reset synchroniser in
  each.
- `win` and `late` enter the ref domain through two-flop synchronisers, `standby` through `u_gate.s1` on
  ref's falling edge and a second stage on `gclk` (Standby, below); both Gray counts through two-flop
  synchronisers. A registered Gray count changes one bit an edge, so a sample is the old
  or the new count, never a mix.
- The ref domain toggles `ref_tog` on every edge; the monitor synchronises it into fcnt.
- The monitor's confirmed loss `lost_f` (a flop) acts in the ref domain without a ref edge: it clears the
  lock flag (and `arm`) and sets `hold` and the sticky bit asynchronously, and sets the three stages of
  the return synchroniser. Each of those flops has `lost_f` as its only asynchronous input; enable low
  clears them on the next ref edge.

### The fcnt counters at the ring's top
fcnt is constrained at the fastest ring the logic can command, 2.26 GHz at ff (band 0 at the top of the
control: 3.54 ns; Design review, G2), and timed with the slow Liberty. A binary increment maps to a ripple
of the kit's half adders (the flow's adder map), 3.7 ns at slow. Each counter instead keeps, beside its
count, the condition "bits below i all 1" for the next count, registered (from the present count: bit 0
low and bits i-1..1 high); an edge's only logic is each flop's enable, and the AND tree has the whole
period. Gray bit i toggles when bit i does and bit i+1 does not. Both counters take the rising-edge reset
synchroniser's release (the falling-edge counter's recovery has half a period; a synchroniser of its own
on the falling edge failed removal at fast, Failures, Logic). The count is the same, edge for edge (the
bench's lines are those of the ripple counter). Their clock is `u_fcnt.cclk`, fcnt through the third clock
gate (Locked, below): its rising and falling edges are fcnt's, for whole high pulses only.

### Standby: the ref clock gated (`pll_clk_gate`)
In standby the ring is off and its counting divider held by `en`, so fcnt stops by itself; the ref domain
would clock its 320 flops at 50 MHz (about 0.4 mA, 40 times the standby budget; Design review, G3). The
kit's integrated clock gate (`sky130_fd_sc_hd__dlclkp_1`, its latch open while ref is low) drives every
ref-domain flop but one from `gclk`:

| what | clocked in standby | why |
|---|---|---|
| `u_gate.s1`, the standby synchroniser's first stage | yes, ref's falling edge | it sees standby fall; on the falling edge it has half a period to settle before the second stage and the gate's latch take it, and it never changes at an edge the gated flops see (so the netlist, simulated without delays, takes it as the RTL does) |
| the clock gate's latch and AND | yes | the gate itself |
| everything else: the second stage, sequencer, calibration, registers, read data, M pins, reset synchroniser, `ref_tog` | no | gated: `gclk` stops after two quiet cycles in STBY (pll_cal's own gate hangs on `gclk`, so it stops with it) |
| the fcnt domain | no | fcnt stops (ring off) |

- The gate is open (`cg_en`) unless the sequencer is in STBY, both synchroniser stages see standby high,
  there is no write and the read address is unchanged, for two cycles running: the edge after the one
  that enters STBY registers the STBY state in the read data and the M pins, then `gclk` stops (bench case
  stby_clock_stopped: one gated edge after the entry, none in the next 3 us of 150 ref edges).
- Exit: standby falls, `s1` takes it on a falling edge, the gate opens, the second stage takes it at the
  next rising edge and the sequencer leaves STBY at the one after: half a cycle to a cycle sooner than
  with two rising-edge stages, by the phase of the change (the bench changes standby 0.3 ns after a
  falling edge, where both take the same cycles: warm exit 3.30 us to the lock flag, as before).
- A register write in standby opens the gate for its own edge and the next: the write is taken as at any
  time (M, the overrides, BAND and PUMP written; a write of M or BAND clears codes-valid, so the exit is
  a full calibration), the M pins follow a cycle later, the read data catches up; then the gate closes.
  A read in standby presents a new address, which opens the gate for two edges: the read data is the
  addressed register, registered as always (bench case stby_write_and_read: 2 gated edges for a CTRL
  write, the new M on the pins, CTRL, PUMP and STATUS read back, STATUS with state 8 and codes-valid clear,
  no edge in the next 2 us, then a full calibration at the new M).
- Enable low resets the sequencer to OFF, which opens the gate: with enable low the ref domain is clocked
  (in reset) as before; standby is the low-power state.
- Not gated: nothing clocks in standby but `s1` and the gate. In the flow, the clock trees are built from
  the gate's output and fcnt only, so ref's pin net has no buffer, and the pin, the gate and `s1` are
  placed together at the top edge (`flow/place_ref.tcl`).

### Locked: the calibration's clocks gated (`pll_cal`, `pll_fcnt_dom`; shared design review, K5, Q4)
While locked nothing calibrates, yet the counters on fcnt (125 MHz at M = 10), their samples in the ref
domain and the window's sums ran every cycle: 3.33 mW at tt against the logic's 0.5 mW budget. Two more
of the kit's integrated clock gates (`sky130_fd_sc_hd__dlclkp_1`) stop them outside calibration:

| gate | clock in, out | enable | stops | stays on |
|---|---|---|---|---|
| `u_fcnt.u_icg` | fcnt, `u_fcnt.cclk` | `cnt_s`: pll_cal's `count` flop (high while busy) through the fcnt domain's two-flop synchroniser `u_fcnt.u_tog` (beside `ref_tog`); or the fcnt domain in reset | the two Gray counters (binary count, look-ahead, Gray count: 60 flops in the RTL, 54 after synthesis) | the loss monitor on the free fcnt: reset synchroniser, `u_tog`, `tog_d`, the gap count, `lost_f` (12 flops) |
| `u_cal.u_icg` | `gclk`, `u_cal.cclk` | `start`, `busy`, `done` (the cycle after the last), or the ref domain in reset | pll_cal's flops but its pins': the sequence, the Gray samples, the count path, the trim (224 flops in the routed netlist; the window report is the bench's and synthesis drops it) | band, code, sel: their registers are on `gclk` (12 flops), so the pins keep every other pin's clock latency |

- The latch of each gate holds its enable while its clock is high, so the gated clock is whole high
  pulses of its input: clean on both edges, which the falling-edge counter needs. A gated clock's edges
  are its input's edges (the gates add one cell's delay).
- Start: `count` rises at the edge that takes the start; the counters' gate opens at most SYNC_STAGES + 1
  fcnt periods later (75 ns with the ring at 0.32 GHz, the bench's slowest). The first window's start
  sample comes SETTLE_CYC = 20 ref cycles after the start and reads counts synchronised two ref edges
  earlier: the counters have run 18.3 ref cycles at least before every window's start sample in the
  bench (3 needed; bench case clocks_only_in_calibration over 1245 windows). Between windows
  (WIN_GAP_CYC) and through a retried window the counters run on: `count` stays high while busy.
- Stop: `count` falls at the edge that ends the calibration (done) or aborts it; the counters take at
  most SYNC_STAGES more edges (2 in the bench), then hold their counts. A held Gray count synchronises as
  a moving one does, and no window spans a stop, so there is no false window count; the count path's
  registers hold stale sums while stopped and are clocked afresh SETTLE_CYC cycles before they are read.
- pll_cal idle: the sequence holds in P_IDLE, band and code hold, sel is VMID (reset and every way into
  P_IDLE set it; bench: never off vmid while idle), valid and oor hold. An abort while idle (one at each
  entry to STBY or LOST) has nothing to change and opens no edge. The register read-back of the trimmed
  code and the band in use reads the held registers (reg_readback_locked).
- Reset: both gates are open while their domain is in reset (enable low: fcnt is stopped, and the ref
  domain was clocked in reset before), so every flop takes its reset value at a clock edge even where no
  reset edge came: a 2-state simulator that starts with enable low (Verilator, the d_cosim build) left the
  counters' look-ahead at 0 and counted wrong in the first calibration (Verilator's cold_start_M9: 21
  windows counted again, no lock, before the gates opened in reset).
- The loss monitor is unchanged and on the free fcnt: a loss while locked is confirmed 84 ns (10.5 fcnt
  periods) after the last edge with the counters stopped throughout (loss_monitor_counters_stopped, as
  r1_reference_stopped_20us). A loss during a calibration leaves `count` high until the first returned
  edge aborts it; the new search restarts the counters (cnt_restart_loss_in_calibration).
- Every way into a calibration restarts them: a cold start, a write of M or BAND, a lock timeout, a loss
  in the search, a standby exit with stale codes; a warm standby exit starts none (bench cases
  cnt_restart_*).

## Counting, band search, gain trim (`pll_cal`)
The rule is `benches/rule.py`'s, decision for decision; the bench's rule-agreement case checks it on
every calibration the bench runs.
- Counting: a window of W ref cycles counts the fcnt edges of both polarities, in half-counts of fcnt
  (ck / 4): the difference of the synchronised Gray counts at its start and its end. Both samples pass
  through the same synchroniser, so its latency cancels. The target is N W / 4, with N = 2 M.
- Search, vctrl forced to vmid: from band 0 (fastest), bits 3 to 1 with W_COARSE = 16 and bit 0 with
  W_FINE = 64; a trial band is kept when its count is at or above the target. Then one neighbour check at
  W_FINE: band + 1 replaces band only when it counts strictly closer to the target; the bit-0 trial's
  count is reused, so the search counts five windows (four when bit 0 leaves band 15: no slower
  neighbour).
- Trim: vlo then vhi, W_FINE each; D = c_hi - c_lo. It passes when D > 0 and
  100 (target - c_lo) >= MARGIN_PCT D and 100 (c_hi - target) >= MARGIN_PCT D (integers, no rounding).
  Otherwise the band steps one (slower when the target lies below the vlo count, faster when above the
  vhi count) and is trimmed again, at most MAX_BAND_STEPS = 2 times; then the last trimmed band is kept,
  with codes-valid low.
- Code = floor((2 K N + D) / (2 D)) (K N / D rounded half up), clamped to 8..63; 63 when D <= 0. Six
  cycles of successive approximation, one quotient bit a cycle, find it.
- The codes-valid bit is cleared on any write of M or BAND and when a calibration starts, and set when
  one completes with the trim's margin check passed (R4).

## Lock
- Lock: win high for LOCK_CYC = 64 consecutive ref cycles; loss of lock after UNLOCK_CYC = 4 cycles with
  win low (back to ACQ, sticky bit set).
- `arm` is the lock flag; `clr` is high in every state but LOCK, so leaving LOCK clears `late`.
- The lock timeout counts ref cycles, so a missing reference does not run it out. When it ends, a full
  calibration starts (R2).

## Special cases
### Reference loss and missing edges
- The monitor confirms a loss after LOSS_FCNT = 8 fcnt cycles with no reference edge seen (84 and 88 ns
  after the last edge in the bench's R1 cases at M = 10); `ref_lost` is the monitor's flop.
- After a confirmed loss (R1): the lock flag is low within the confirmation time, stays low while the
  reference is gone, and rises only after a new 64-cycle count once edges return. `lost_r` falls three
  ref edges after the monitor sees edges (the first ref edge after a loss always finds it high); the
  logic realigns from a closed-loop state, restarts START from START, and restarts the band search from
  CAL, using no window of the loss (R3). Arm stays low until lock.
- A `late` seen in LOCK with no loss confirmed (one or two missing edges at M = 10) realigns: div_rst and
  pfd_rst high for REALIGN_CYC = 1 cycle, released on a ref edge, then ACQ with arm low (D6).
- Missing edges inside a calibration window, short of a confirmed loss: a missing edge makes one logic
  cycle two reference periods long while fcnt counts on (one edge in the vhi window moves the code by
  about 8%). Each cycle's count (about N / 4 half-counts, 4.5 to 5.5 at the target) is compared with
  the smaller of the two cycles' before it (dref); a cycle counting 2 dref - 1 or more held a missing
  edge, and the window it falls in is counted again (at most MISS_RETRY = 3 times, then its count is
  used). The per-cycle counts are the differences that make up the window's count, so the check covers
  the window exactly. It is off while dref < MISS_DREF_MIN = 4 (ring under 0.8 GHz).

### Standby and enable
- Standby switches the analog blocks off and keeps band and code; its exit is warm (START then CLOSE,
  no calibration) only with codes valid (R4), else a full calibration.
- Enable low clears everything in both domains at once, the codes-valid bit and the calibrated band and
  code included; the register block keeps M and the overrides.

### Target out of reach
A full calibration ends out of reach when even band 0 at vhi counts below the target, or band 15 at vlo
above it: no band can lock there. The sequencer stops in NOREACH with the pump held, the filter forced
to vmid and the lock flag low, and STATUS says so (bit 5, state 9). It does not close the loop, so the
lock timeout never runs and nothing recalibrates by itself. A trim-only calibration keeps its band and
closes the loop as before.

### Writes and overrides
- A write of M or BAND drops arm at its own edge and changes p2 p1 p0 one cycle later (20 ns in the
  bench), then restarts search and trim (M) or the trim (BAND) (D6).
- A CTRL write's own BAND_OVR decides the calibration it starts.
- Trim-only: a write of BAND (or every calibration with CTRL.BAND_OVR) trims the BAND register's band
  without search and without band steps. PUMP_OVR puts the PUMP register's code on the pump.
- The rule and the RTL agree in integers; how `benches/rule.py` came to match the RTL is in Failures,
  Logic.

## The bench (`tb/`, `benches/logic.sh`)
`tb/tb_pll_logic.sv` runs under Verilator (`--binary --timing`) and Icarus (`-g2012`), with a
behavioural loop in place of the analog blocks:
- ring: ck by band and vctrl from the tt tuning table `tests/cases/osc_tt.svh` (generated by
  `tests/cases/gen_osc_tt.py` from `signoff sim signoff/pll.toml osc --corner tt`), flat beyond the
  table's ends; fcnt toggles every 4 ck periods while en is high. Knobs: `fscale` (drift of the whole
  ring), `kv_lo` and `kv_hi` (gain below and above vmid as a share of the table's: a bent tuning curve),
  `ring_phase` (count phase at start, a share of half an fcnt period);
- vctrl: forced, first order to the selected tap (60 ns); closed loop (not hold, not force, no late),
  first order to the band's lock point (0.2 us), the divided edge's phase error too; held, droops
  0.25 mV/us;
- pfd: win high on a reference edge when the loop is closed, not in reset, the frequency error under
  0.05% and the phase error under 0.3 ns; a missing reference edge with arm high sets late 1.5 ns after
  it, until clr; div_rst's release puts the phase error within one ring period;
- reference: 50 MHz, with knobs to stop it, drop single edges and shift its phase on return; the
  random sequence has a fixed seed, the same in both simulators;
- enable and rst_n go from X to low at 1 ns, as at power-up, so both resets see a falling edge;
- standby reaches the pin 0.3 ns after the bench sets it: the bench's changes fall on reference edges,
  and a level changed at the instant a flop samples it is a race the RTL and the zero-delay netlist may
  resolve on different edges;
- the kit's clock gate, which the RTL instantiates, is a behavioural model on the RTL (`tb/cells.sv`:
  a latch open while the clock is low, and an AND); the netlist run takes the kit's own model.

It prints one line per case (PASS or MISS), the failures and 'N passed, N failed'. Every calibration's
windows go to `cal_log.txt`, lines `start T` (T = 1: trim only), `win band sel W count`, `abort` and
`end N band code valid`. At each ref edge the window's line and the end come first, then a start or
abort: a window reported at an edge (win_stb) was decided at the edge before, so it belongs to the
calibration a start at this edge ends (Design review, G4; with the start first, a write one cycle after
a window's decision gave the old window to the new calibration and the rule check a false
disagreement). `tb/rule_check.py` runs `rule.calibrate()` on each complete full calibration
with its counts answered from that log, in order: the rule must ask for the same windows and choose the
same band, code and validity (the rule-agreement case, `rule_failures = N`).

`bash benches/logic.sh` builds both from a clean folder (`LOGIC_BUILD`, else `build/logic/bench`) and
prints `verilator_failures = N` and `icarus_failures = N` (bench misses plus the rule-agreement case); a
simulator that cannot build or run, or a run that does not reach its closing line, makes it exit
non-zero. `bash benches/logic.sh synth` is the Yosys check: `read_slang`, `synth -top pll_logic`,
`check -assert`; any Yosys warning, latch or multiple driver fails it.

| cases | what they check |
|---|---|
| cold_start_M9, _M10, _M11 | cold start, each phase's cycles |
| d4_search_trim_M9, _M10, _M11 | 33 calibrations at each M: ring x0.95 to x1.05, three count phases (D4) |
| d4_band_step_slower, _faster, _at_margin | band-step fallback on a bent tuning curve; ring scale from the table (the search's band 2% over, 1% under, 0.04% under the target) |
| d6_m_10_to_9_while_locked, d6_1_missing_edge, d6_2_missing_edges, d6_loss_20us_return_phase_0 to _7 | M written while locked, one and two missing edges, a 20 us loss at 8 return phases (D6) |
| r1_reference_stopped_20us, _for_good | lock flag on a stopped reference (R1) |
| r2_drift_recalibrates, r2_no_lock_timeout | 20% ring drift while locked; a loop that cannot lock (R2) |
| r3_gap_in_vhi_window | 12 missing edges in the vhi window (R3) |
| gap_1_edge_in_vhi_window, gap_2_edges_in_vhi_window, gap_1_edge_in_bit3_window | missing edges in a window: code within 1 of the trim's aim (the count's phase alone moves it 0.66 at most over the D4 grid), lock point inside 0.3..0.7 VDD |
| r4_write_m_in_standby, r4_standby_during_trim | stale codes at standby exit (R4) |
| standby_in_* (8), enable_low_in_* (8) | standby and enable low in OFF or standby, START, search, trim, CLOSE, ACQ, LOCK and during a loss |
| write_m_while_locked, write_band_while_locked | writes of M and BAND while locked |
| reg_rw_while_off, reg_band_and_pump_override, reg_readback_locked, reg_sticky_and_write_during_loss | every register's read and write, the overrides, the sticky bit, a write at the first edge after a loss |
| cal_out_of_reach_slow_ring, _fast_ring | ring 10% too slow for band 0 at the window's top (x0.53) or 10% too fast for band 15 at its bottom (x1.81): NOREACH, pump held and lock low for 60 us (over six lock timeouts), no calibration again; judged on the pins and STATUS only |
| g4_write_m_one_cycle_after_decision | M written so that its restart lands at the edge after the bit-3 window's decision, the window's report out at that same edge (G4): the restart at that edge, a full calibration, lock at the new M; the rule agreement reads the log (with the start printed first, it disagreed on this calibration) |
| stby_clock_stopped | locked, then standby: one edge of the gated clock after the edge that enters STBY, none in the next 3 us (150 ref edges); en low, hold high, lock low; a STATUS read in standby (two gated edges, state 8); warm exit (G3) |
| stby_write_and_read | in standby: a CTRL write (M = 11) takes two gated edges and reaches the M pins; CTRL, PUMP (written in standby) and STATUS (codes-valid cleared) read back; no gated edge in the next 2 us; exit with a full calibration at M = 11 (G3) |
| cnt_restart_write_m, _write_band, _lock_timeout, _loss_in_calibration, _standby_cold_exit, _standby_warm_exit | locked: no edge of either gated clock for 1 us; then the event (M or BAND written, win held low to a lock timeout, a 2 us loss in the bit-2 search window, standby with M written in it, standby alone): each calibration starts the counters (a loss in the search: stopped by its abort, started again by the new search; the warm exit: no calibration, no counter edge), every window counted with them running; locked again, no edge of either for 1 us (K5, Q4) |
| loss_monitor_counters_stopped | locked, the counters stopped: the reference stopped, ref_lost within LOSS_FCNT + SYNC_STAGES + 2 fcnt periods and the lock flag within the R1 bound, no counter edge meanwhile; edges back: relock without calibration, the counters never started (K5) |
| reset_no_unknown_output | no unknown output from the first ref edge in reset to the end (Icarus only: Verilator has no X) |
| clocks_only_in_calibration | the whole run: no counter edge more than SYNC_STAGES + 1 after the request falls, no pll_cal edge without start, busy, done or reset, none of either in LOCK; every window's start sample with the counters running SYNC_STAGES + 1 ref cycles at least and no stop inside a window; sel at vmid and band and code held while idle (K5, Q4) |
| rule_agreement | `tb/rule_check.py` on every full calibration |

That is 67 cases with the rule agreement, 68 on the netlist.

On the flow's netlist (`bash benches/logic.sh netlist V`, run by the flow bench) the same bench runs
under Icarus on the routed netlist with the kit's cell models (`primitives.v`, `sky130_fd_sc_hd.v`,
FUNCTIONAL, zero delay), its module renamed `pll_logic_gate`. The RTL runs beside it on the same inputs:
the netlist drives the behavioural loop and every pin the cases judge, and the RTL gives the probes the
cases read inside the design (state, stage, window counts), which synthesis renames or removes. One more
case, netlist_matches_rtl, compares all 38 output bits of the two at the middle of every ref cycle after
the register reset, so the probes stand for the netlist only while it passes.

### Results
| run | Verilator | Icarus | rule agreement |
|---|---|---|---|
| `LOGIC_BUILD=build/style_rtl_base bash benches/logic.sh` on a `git archive` copy of commit 76e567c | 55 passed, 0 failed, 34 s wall | 55 passed, 0 failed, 44 s wall | passed: 157 full calibrations (N = 18, 20, 22; bands 0, 4 to 11, 15; two with a band step), 2 trim-only not compared |
| `LOGIC_BUILD=build/style_rtl bash benches/logic.sh` on 76e567c with the house style's comment-only edits to `rtl/` and `tb/` | the same lines, 37 s wall | the same lines, 45 s wall | the same |
| `OMP_NUM_THREADS=2 bash benches/logic.sh` on this change (G2, G3, G4; Runs, run 41) | 58 passed, 0 failed, 33 s wall | 58 passed, 0 failed, 35 s wall | passed: 161 full calibrations (N = 18, 20, 22; bands 0, 4 to 11, 15; two with a band step), 2 trim-only not compared |
| `taskset -c 0,1 bash benches/logic.sh` on the calibration's clock gates (K5, Q4) | 66 passed, 0 failed, 44 s wall | 66 passed, 0 failed, 38 s wall | passed: 172 full calibrations (N = 18, 20, 22; bands 0, 4 to 11, 15; two with a band step), 3 trim-only not compared |

The two runs printed the same lines but for their wall times. Figures of both: d4_search_trim worst code/aim 0.966 (M = 9) to 1.030 (M = 10), all 99 valid,
no window counted again; band steps: slower 6 -> 7 (lock point 0.996 V), faster 7 -> 6 (0.774 V), at
the margin none (0.901 V); out of reach ended at 9.04 us (slow ring) and 7.64 us (fast ring); warm
standby exit 3.30 us; R1 flag fell 84.0 and 88.0 ns after the last edge. Other helpers' jobs shared the
machine's eight cores.

This change's run printed the 55 cases' lines of the runs above unchanged (the counters count edge for
edge as before, the standby exits take as many cycles), and the three new cases
(g4_write_m_one_cycle_after_decision, stby_clock_stopped, stby_write_and_read); Verilator and Icarus
printed the same lines. The rule check on a log written with
the old order (start before the window's line) reported the false disagreement of G4 on the new case's
calibration (N = 22: "rule asks for band 4 mid W=16, RTL counted (8, 'mid', 16, 76)"). The lock-flag fault
still makes both R1 cases miss under both simulators (`verilator_failures = 2`, `icarus_failures = 2`).
The bench took 93 s of CPU (82 s on commit 9148eaf, 55 cases, the same hour).

Earlier runs: on commit 99833ec's RTL both simulators gave 55 passed, 0 failed, rule agreement passed
(`verilator_failures = 0`, about 60 s; `icarus_failures = 0`, about 40 s). The planted fault
`tests/faults/logic_lock_flag_not_cleared.patch` (applied to a copy) made both R1 cases miss:
`verilator_failures = 2`, `icarus_failures = 2`.

Synthesis (`bash benches/logic.sh synth` on 76e567c with the comment-only edits, 3 s): no warning,
latch or multiple driver; 2751 generic Yosys cells before any mapping to sky130_fd_sc_hd (the flow maps and times it: The flow).
On this change: the same check, with the kit's Liberty read first (`read_liberty -lib`, so the clock-gate
cell the RTL instantiates is a known black box): no warning, latch or multiple driver; 2797 cells.

## The flow (`flow/`, `benches/flow.sh`)
We run `rtl/` through the stock OpenROAD flow for sky130hd in $FLOW_HOME as installed, with our config
(`flow/config.mk`) and constraints (`flow/constraint.sdc`); nothing of the flow is copied or edited.

| setting | value | why |
|---|---|---|
| front end | SYNTH_HDL_FRONTEND = slang | SystemVerilog with a package, read at once |
| corners | CORNERS = slow fast: ss 100 C 1.60 V, ff -40 C 1.95 V | the kit's Liberty corners nearest the PLL's ss and ff; the flow repairs and reports both |
| hold margin | HOLD_SLACK_MARGIN = 0.05 ns | the flow repairs one corner at a time with the other's latency |
| floorplan | CORE_UTILIZATION 40, PLACE_DENSITY 0.60 | a small block: room for hold buffers and routing |
| always-on clock | PRE_GLOBAL_PLACE_SKIP_IO_TCL = flow/place_ref.tcl | before global placement: the ref_clk pin at the middle of the top edge, the clock gate and `u_gate.s1` fixed (FIRM) in the top row under it (Standby, above); the cells keep their footprint when resized (the platform's MATCH_CELL_FOOTPRINT) |
| clock trees | CTS_ARGS = the flow's two (-sink_clustering_enable -repair_clock_nets) and -clk_nets {gclk fcnt} | trees from the gate's output and from fcnt only: left to itself, CTS buffered ref's pin net (the gate and one flop) with 11 clkbuf_16, delay buffers matching the gated tree's latency, 113 uW at tt in standby (Failures, Logic) |
| clock trees, with the calibration's gates (proposed, not yet in flow/config.mk) | CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -root_buf sky130_fd_sc_hd__clkbuf_4 -clk_nets {gclk fcnt u_cal.cclk u_fcnt.cclk} | this CTS takes a clock gate's CLK as a sink and builds no tree behind it unless its output net is named: with the line above unchanged `u_cal.cclk` (then 236 flops) and `u_fcnt.cclk` (54) had none (the gate's output 7.95 ns at slow, setup -8.44 ns); the macro/register split put 8 clkbuf_16 of latency balancing on the free fcnt, failing the counters' reset recovery by 1.29 ns and costing about 200 uW at 125 MHz: -no_insertion_delay keeps one tree a net; clkbuf_16 trees burn about 25 uW a buffer at 125 MHz, 15 uW at 50 MHz, so the trees use clkbuf_2 and clkbuf_4, with no dummy loads (locked 0.421 mW; with clkbuf_16 trees about 0.55 mW before routing) |
| detailed route | DETAILED_ROUTE_ARGS = the flow's own (-droute_end_iter 64 -verbose 1 -drc_report_iter_step 5) and -no_pin_access | the global route step has found and stored every pin's access points; the router takes them rather than finding them again (CPU, below) |

### Constraints
| constraint | value | reason |
|---|---|---|
| ref | 20 ns | the 50 MHz reference after refbuf |
| fcnt | 3.54 ns | ck / 8 at the fastest ring the logic can command: band 0 at the top of the control, 2.26 GHz at ff (the ring's note; Design review, G2). The flow times it with both Liberty corners, the slow one included |
| uncertainty | 0.25 ns each | refbuf's and the divider's jitter are ps; the rest is skew before the clock tree |
| derate | early 0.95, late 1.05 | the specification's 5% at both corners; the flow's own repairs and reports carry it |
| Gray counts, fcnt to ref | max delay 3.54 ns, min 0, clock latency ignored | one bit changes an edge: the bus is held to one fcnt period of skew rather than cut |
| ref_tog, ref to fcnt | false path to u_fcnt.u_tog | two levels (ref_tog and pll_cal's `count`), one two-flop synchroniser in the fcnt domain |
| lost_f, fcnt to ref | false path to the ref clock | it reaches only asynchronous set and clear pins (return synchroniser, lock flag, pump hold, sticky bit), which act with no ref edge (R1) |
| lost_f to ref_lost | false path | a status level the converter reads at its own pace |
| enable | false path | asynchronous assertion into both reset synchronisers; their release is synchronous |
| standby, win, late | false path | levels from the analog blocks, asynchronous to ref: win and late through the two-flop synchroniser u_in, standby through u_gate.s1 (falling edge) and its second stage |
| register port | input 6 ns, rdata output 6 ns | from and to the converter's own ref-domain logic: a third of the period |
| pins to the analog blocks | output 15 ns | settled within 5 ns of the ref edge: div_rst and pfd_rst fall on a ref edge and must be low well before the next; band, code, sel, force and M are levels the analog side settles over SETTLE_CYC |
| loads, drive | 20 fF on every output, buf_2 on every input | the analog blocks' gates and about 100 um of wire |

### The flow bench (`benches/flow.sh`, rows flow_setup, flow_hold, flow_drc, flow_lvs, logic_netlist)
- Runs the flow and its DRC (`make drc`: the platform's KLayout deck) anew in every run, in its own run
  folder (`$SIGNOFF_DIR/flow` under sign-off, build/flow outside it), on two threads unless FLOW_CORES says
  otherwise. No digest, no lock and no early build: no other bench reads this build (shared design review,
  K4), and the standby bench takes the logic's standby current from its own synthesis.
- Timing (`flow/report.tcl`, openroad): 6_final.odb with both Liberty corners, the flow's 6_final.sdc
  (the derate kept: the bench fails without it), propagated clocks and the flow's 6_final.spef at both
  corners; worst setup and hold slack of each corner from `sta::worst_slack`, so only constrained paths
  count.
- LVS (`flow/lvs.tcl`): openroad writes the netlist again from 6_final.odb with its supply pins (the bench
  checks its cells are 6_final.v's, plus fill and tap cells); Magic extracts devices and connectivity
  from 6_final.gds with the kit's rc (`extract unique`, so an open stays an open); netgen compares them
  with the kit's setup. lvs_errors sums device, net, unmatched-net, unmatched-device, pin and property
  mismatches over every cell compared, and a zero needs "Circuits match uniquely".
- The logic bench on 6_final.v (The bench, above): netlist_failures.
- A missing report, an unparsed number or a tool that fails makes the bench exit non-zero with no figure.

- The logic's power (`benches/logic_power.py`, `flow/power.tcl`; Power, below): logic_locked_mw and
  logic_standby_ua at tt.
- The timing report names each clock with its period and worst setup slack, and the Gray buses' max
  delay; the bench fails if no clock fcnt is named.

Last run (this change, the flow built by `bash benches/flow.sh` on two threads, then `signoff sim
signoff/pll.toml flow`; Runs, run 41; other agents' runs shared the machine):

| figure | slow (ss 100 C 1.60 V) | fast (ff -40 C 1.95 V) | row |
|---|---|---|---|
| worst setup slack | 0.175 ns | 1.181 ns | flow_setup 0.175 ns |
| clock ref (20 ns) | 0.527 ns | 3.264 ns | |
| clock fcnt (3.54 ns) | 0.175 ns | 2.343 ns | |
| Gray buses (max delay 3.54 ns) | 2.446 ns | 3.217 ns | |
| worst hold slack | 0.454 ns | 0.046 ns | flow_hold 0.046 ns |

- Setup at slow: fcnt's look-ahead, the AND of bits 1 to 8 into the registered all-ones of bit 9, five
  cells in a row (ABC maps for the 20 ns of ref, the flow's first clock), 0.18 ns to spare at 3.54 ns; at
  fast the worst is the falling-edge counter's reset release from the rising-edge synchroniser (half a
  period). The counter as a ripple of the kit's half adders missed by 0.69 ns (Failures, Logic).
- DRC: 0 items. LVS: "Circuits match uniquely", 2740 devices and 3112 nets each side.
- Area: 29 770 um2 of cells, 47% of the core; 2797 generic cells in Yosys (`benches/logic.sh synth`).
- netlist_failures 0: 59 cases of 59 on the netlist (netlist_matches_rtl: 0 differ), the rule agreement
  passed; 54 s.
- The planted fault `tests/faults/flow_setup_long_path.patch` (unchanged: 320 kit NAND2 in series into
  rdata bit 15), applied to a copy of this tree in build/: setup_slack_ns = -20.485 (slow, clock ref),
  hold 0.044, DRC 0, LVS 0; its bench 411 s wall, 629 s of CPU on two threads.
- Earlier: on commit 99833ec's RTL with fcnt at 7.27 ns: setup 0.734 ns (the binary count), hold
  0.045 ns, 2815 devices; CI's run of b59ef7f (Runs, run 33): the same, the fault -20.012 ns.

The calibration's clock gates (K5, Q4): `signoff sim signoff/pll.toml flow` on a copy of this tree with
the proposed CTS_ARGS (flow settings, above), two threads, 219 s for the flow: setup slack slow 0.132 ns
(fcnt, the falling-edge counter's look-ahead into all1[9]), fast 1.512 ns; clock ref 0.762 / 3.365 ns (the
pins' output delay: pll_cal's pin flops on gclk); Gray buses 2.328 / 3.179 ns; hold slack slow 0.623, fast
0.047 ns (104 hold buffers at CTS); DRC 0; LVS "Circuits match uniquely", 2760 devices and 3138 nets;
29 383 um2 of cells, 46%; netlist_failures 0 (67 cases, netlist_matches_rtl 0 of 105 449 cycles). The
same RTL before pll_cal's pins moved to gclk, with flow/config.mk as it stands: setup -8.437 ns (the code
pins behind an unbuffered `u_cal.cclk`), hold 0.032 ns, the counters' reset recovery -1.29 ns, locked
0.842 mW.

### Power (`flow/power.tcl`, `benches/logic_power.py`)
OpenROAD's report_power on the routed design: 6_final.odb with the flow's 6_final.spef and 6_final.sdc
(loads and drives), one Liberty, and the activity of one mode, set with set_power_activity. The script
finds the three clock gates by name (`u_gate.u_icg`, `u_cal.u_icg`, `u_fcnt.u_icg`, and any copy clock
tree synthesis makes of one), fails if one is missing, and prints what it assumed (the `# locked:` and
`# standby:` lines of the flow bench):

| | standby | locked (M = 10) |
|---|---|---|
| clocks | ref 50 MHz; fcnt none (the ring off, its counting divider held) | ref 50 MHz, fcnt 125 MHz (ck 1.0 GHz / 8) |
| clock gates | all three enables low (duty 0): gclk, `u_cal.cclk`, `u_fcnt.cclk` and their trees static | `u_gate.u_icg` high: gclk at 50 MHz; `u_cal.u_icg` and `u_fcnt.u_icg` low (duty 0): pll_cal idle, the counters stopped (bench: no edge of either in LOCK) |
| inputs | static: standby, enable, rst_n high, the rest low | static: win, enable, rst_n high, late and the register port low |
| flops | static (duty 0.5) | the reference toggle every ref cycle; the loss monitor on the free fcnt: the toggle's two synchroniser stages and `tog_d` at its rate, the gap count's bit 0 two changes a ref cycle and bit 1 one (it restarts at each ref edge seen, 2.5 fcnt cycles apart), its bits 2, 3 and `lost_f` static; every other flop static (LOCK holds its state; the counters' 54 flops and pll_cal's 224 behind their gates, pll_cal's 12 pin flops on gclk) |

Before this change the locked mode set fcnt's counters at their rates (binary bit i f / 2^i, Gray bit i
f / 2^(i+1)), the Gray samples at those rates and the count path half its bits a cycle, and left the loss
monitor's flops static (unstated); it asserted one clock gate.

report_power propagates these through the logic. It leaves out the clock pins' own nets (driven from
outside, by refbuf and the divider), so their C V^2 f is added from their routed capacitance. Currents are
power over the Liberty's supply.

| figure | tt (tt 25 C 1.80 V) | how |
|---|---|---|
| logic_locked_mw, before | 3.33 mW | cells 3.318 mW (internal 2.224, switching 1.094), pins' nets 7.2 uW (ref_clk 7.6 fF, fcnt 14.7 fF) |
| logic_locked_mw, this change (the proposed CTS_ARGS, The flow) | 0.421 mW | cells 0.4167 mW (internal 0.3191, switching 0.0976): flops 267 uW (the 95 on gclk and 12 on the free fcnt still clocked), clock trees 128 uW (the clkbuf_4 trees of gclk and fcnt), logic 22 uW; pins' nets 4.3 uW (ref_clk 7.7 fF, fcnt 7.5 fF) |
| logic_standby_ua, this change | 2.55 uA | cells 3.348 uW (the gate and `u_gate.s1`: 3.334 internal, 13.6 nW leakage), ref_clk's net 7.7 fF at 50 MHz 1.246 uW (before: 2.54 uA) |

In locked mode the estimate is vectorless past the named flops. While a calibration runs (11 us of a cold
start) the counters and pll_cal are clocked as before.

The standby bench does not read this report (shared design review, K3, Q2, K4): it takes the logic's
standby current from the kit's transistors in its own run (next section). report_power's standby figure
stays the flow bench's, at tt.

### Standby current on the transistors (`benches/standby_logic.py`)
The standby bench's post script synthesises the RTL itself (Yosys onto sky130_fd_sc_hd), enters standby on
that netlist under Icarus (reset, lock at M = 10, standby), and simulates each cell state it leaves on the
kit's transistor cell netlists at the run's corner, temperature and supply, with the same combined models
as the deck (Benches, benches/standby_logic.py):
- leakage (logic_leak_ua): an .op of one instance of each cell state, summed by count; each flop's state is
  taken through its own pins in a short transient and set on every inner node (.nodeset), and its output is
  checked. Left to itself the .op picks other states: at ff, 125 C, 1.89 V four of the ten flop states
  flip (dfrtp_1 with Q = 1 falls to 0, as the review found) and the flops read 0.944 uA for 0.829;
- clocked part (logic_clocked_ua): a transient of the cells on ref_clk, `u_gate.s1` (dfrtn_1) and the clock
  gate (dlclkp_1), the reference stopped then at 50 MHz, ref_clk driven by refbuf with the logic's route
  (1.39 fF of wire and coupling in the routed SPEF, Runs, run 53): the cells' extra supply
  plus refbuf's extra supply for the logic's pins and route. It runs at the corner's temperature, so it
  holds at 125 C as at 27 C; the Liberty stops at 100 C;
- standby_ua: the larger of reference stopped (analog + leakage) and running (analog + leakage + clocked).

Before: commit c163109's post (report_power at the Liberty nearest the corner, read from a routed build);
after: this post on commit a6abd9e's cells (no change in cells/ against it); uA (Runs, runs 54 and 55):

| point | analog stopped / running (after) | before: logic (Liberty) | before: standby_ua | after: leakage | after: clocked | after: standby_ua | row |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.022 / 6.95 | 2.54 (tt_025C_1v80) | 9.49 | 0.028 | 1.29 | 8.27 | at most 10: met |
| ff, 1.89 V, -40 C | 0.005 / 7.03 | 2.74 (ff_n40C_1v95) | 9.78 | 0.035 | 1.37 | 8.44 | |
| ff, 1.89 V, 125 C | 18.38 / 26.55 | 2.74 (ff_n40C_1v95: the post took the corner's Liberty whatever its temperature) | 29.29 | 2.42 | 1.47 | 30.44 | at most 50: met |
| fs, 1.89 V, 125 C | 8.45 / 16.11 | 20.76 (ff_100C_1v95) | 36.87 | 1.60 | 1.42 | 19.13 | at most 50: met |
| ss, 1.71 V, 125 C | 0.43 / 7.34 | 13.77 (ss_100C_1v60) | 21.11 | 0.050 | 1.22 | 8.61 | |
| sf, 1.71 V, -40 C | 0.006 / 6.88 | 2.42 (ss_n40C_1v76) | 9.30 | 0.023 | 1.18 | 8.08 | |

- The calibration's clock gates (K5, Q4), `signoff sim signoff/pll.toml standby --corner tt`, before (commit
  a2e3067) / after: standby_ua 8.2685 / 8.2679 uA at tt (logic leakage 0.0281 / 0.0277, clocked 1.2884 /
  1.2884 uA: still the dfrtn_1 and dlclkp_1 on the reference; pll_cal's gate is on gclk, the counters' on
  fcnt, both static in standby), 12.341 / 12.316 uA at tt, 125 C, 1.89 V; 386 flops in the bench's
  synthesis, 2434 cells (2454 before).
- The clocked part at tt: 0.81 uA in the two cells, 0.48 uA for ref_clk's pins and route from refbuf
  (report_power gave 1.85 and 0.68 from the Liberty). The leakiest cells at ff, 125 C: the 345 dfrtp_1,
  0.73 uA; xnor2_1, 0.36 uA; nand2_1, 0.18 uA.
- The Liberty ff_100C_1v95 leaks far more than the kit's transistors at its own corner: at ff, 100 C,
  1.95 V, inv_1 with A high 7.47 nA in the Liberty against 0.80 nA with the kit's ngspice .lib and 0.19 nA
  with the combined models that sign-off reads; nand2_1 with both inputs high 8.12, 1.60 and 0.38 nA. The
  two model sets differ too where hot: a pfet_01v8_hvt 0.42 / 0.15 um off at ff, 125 C, 1.8 V leaks
  1.67 nA in the .lib and 0.166 nA in the combined models (nfet_01v8 0.114 and 0.066; at tt, 27 C they
  agree). So the logic is not near 60 uA at ff, 125 C (the review's estimate from ff_100C_1v95): with the
  .lib its leakage is 9.00 uA (the same cell states), the analog blocks 35.20 uA running and the clocked
  part 1.52 uA, so standby_ua would be 45.7 uA against the row's 50 (Runs, run 58; the bench reads the
  combined models, as every bench does).
- The routed design (6_final.v of a flow build on commit c163109's RTL, Runs, run 53) leaks more than the
  bench's own synthesis: 0.0351 against 0.0281 uA at tt, 3.48 against 2.42 uA at ff, 125 C, 1.89 V
  (`--netlist`, the same states; Runs, run 57). Its 2740 cells are the flow's synthesis (2514 cells in
  1_2_yosys.v, 14 resized, 81 buffers removed) and 307 cells the flow adds. Share of the routed design's
  leakage at ff, 125 C (tt in brackets): the flow's synthesis 72.5% (84.3%), clock tree buffers (45, most
  clkbuf_16) 17.8% (7.7%), the tree's dummy loads (37) 2.8% (2.0%), hold buffers (108) 2.2% (3.1%),
  placement repair buffers (58) 2.0% (1.3%), output buffers (39) 2.0% (1.2%), input buffers (14) 0.7%
  (0.4%). The fill (5558) and tap (846) cells have no devices in the kit's cell netlists; the routed
  design has no decap cells. On the routed design at ff, 125 C standby_ua is 31.50 uA, and with the .lib
  its leakage is 12.41 uA (49.1 uA with the .lib's analog and clocked figures above, not one run).
- Cost (Runs, run 55): the deck 7.3 to 8.0 s of CPU, the post 15.5 to 20.7 s (Yosys 3.5 s, Icarus 1 s,
  the flops' load and .op 3.5 s, the other cells' decks 8 s, the clocked transient 3.5 s), 0.61 GB at most
  (the leakage decks).

### The flow's CPU (misty-lock issue 19)
Each stage's wall and CPU time (user + system) from the flow's logs, two threads, before (commit 9148eaf's
RTL and settings, nothing else of ours running) and after (this change, other agents' runs beside it):

| stage | before: wall s | before: CPU s | after: wall s | after: CPU s |
|---|---|---|---|---|
| synthesis | 8 | 7 | 7 | 7 |
| floorplan | 6 | 6 | 5 | 6 |
| placement | 20 | 27 | 16 | 21 |
| CTS | 7 | 9 | 6 | 7 |
| global route (its pin access about 60 s wall, 120 s CPU) | 72 | 139 | 64 | 124 |
| detailed route | 190 | 353 | 121 | 215 |
| fill, final report | 12 | 14 | 11 | 12 |
| DRC (KLayout) | 36 | 44 | 29 | 36 |
| flow and DRC | 351 | 600 | 258 | 428 |
| the whole flow bench (`/usr/bin/time bash benches/flow.sh`: the build, timing, power, LVS, the netlist bench) | 413 | 681 | 332 | 521 |
| the setup fault's copy, the whole bench | 428 | 719 | 411 | 629 |

- The saving is the detailed router's second search for pin access points (about 120 s of CPU a
  flow): the global route step finds and stores them, and `-no_pin_access` (DETAILED_ROUTE_ARGS, the
  flow's other arguments kept) reuses them; the routing itself is the same (1136, 574, 344, 20, 2, 0
  violations by iteration on commit 9148eaf's placement both ways).
- Threads: routing on one thread took 8 to 9% less CPU than on two (global route 128 against 139 s,
  detailed route 326 against 353 s) in twice the wall time; the bench now defaults to two threads
  (FLOW_CORES; before, every core), in the flow bench and in the setup fault's copy alike.
- Tried, kept out: utilisation 55% (from 40) and placement density 0.50 (from 0.60) changed the flow's
  CPU by -1% and -3% (389 and 381 s against 392 s without DRC), within a run's spread. Left as the
  platform has them (not copied or edited): the KLayout deck's threads(4) (DRC 36 s of CPU in 29 s) and
  the final report's IR-drop step (not timed alone); the global route step's own pin access takes no
  argument from the configuration (run alone on one thread it took 149 s, with -min_access_points 1 46 s;
  not tried in a flow).
- Not cut: slow and fast timing, DRC, LVS (Magic and Netgen), the netlist bench, the repairs and
  iterations (the router stops at 0 violations, after 5 to 7 iterations here).

## Not covered, or left open
- Standby entered during REALIGN (one cycle) is not a bench case; it takes the same priority path as
  every other state.
- Synchroniser metastability is not simulated. In hardware a sampled count can slip by one half-count,
  which the missing-edge check tolerates only when a cycle counts well above its neighbours; a false
  recount costs one window and is bounded by MISS_RETRY.
- The missing-edge check is off below 0.8 GHz (MISS_DREF_MIN): a gap in a window of a band that slow
  goes unseen unless the monitor confirms it.
- The acquire time and every analog figure here come from the behavioural loop, not from transistors.
- The standby bench's leakage is its own synthesis's, not the routed design's: the routed design leaks 25% more at tt
  and 44% more at ff, 125 C (clock tree buffers most; Standby current on the transistors). Its figures come from the
  combined models that every bench reads; the kit's ngspice .lib leaks 3.7 times more in the logic at ff,
  125 C, which would bring the leaky row near its limit (49.1 uA with the routed design).
- The locked power (0.421 mW at tt, was 3.33 mW) is a vectorless estimate past the named flops, and holds
  only with the proposed CTS_ARGS (The flow; flow/config.mk still has the line before, with which the
  flow fails setup). What still clocks while locked: 95 flops on gclk (sequencer, registers, read data,
  synchronisers, pll_cal's 12 pin flops), the loss monitor's 12 on the free fcnt, and both trees.
- The netlist bench simulates without delays, and pll_cal's flops sit 7 primitive deltas deeper in the
  clock tree than the other ref flops (the gate and its tree): a path from a gclk flop into pll_cal
  shorter than that would race in the simulation, not on the chip (timed by the flow). The routed netlist
  of this change matched the RTL (netlist_matches_rtl 0 of about 105 000 cycles, and the same calibration
  log as the RTL run). A 1 ps clock-to-output on the kit's flops (`-DUNIT_DELAY=#0.001`) would remove
  that class of race but moves the bench's ring start by 1 ps with `en`, and then d4_search_trim_M10 and
  _M11 each count one window again: the missing-edge check compares a cycle of the new band (7
  half-counts, band 4) with the smaller of two cycles that include the old band's (4, band 8), right
  after a search step to a faster band (the recount is bounded by MISS_RETRY; the cases allow none). Not
  changed here.
- Removal and recovery of the reset synchronisers' release are tight by structure (0.04 to 0.3 ns at
  fast with 0.25 ns of uncertainty): the flow does not repair them, the buffer trees on the reset nets
  give the margin. The falling-edge counter's own synchroniser on the falling edge failed removal at
  fast (-0.089 ns, Failures, Logic), so it takes the rising-edge release (recovery over half a period).
- The netlist bench simulates without delays: a flop on the ungated clock feeding a gated one would take
  its new value through the zero-delay clock tree, which is why `u_gate.s1` samples on the falling edge.
  Timing of the real tree is the flow's (hold 0.046 ns at fast).
