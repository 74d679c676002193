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
| `rtl/pll_cal.sv` | counting, band search and gain trim (the rule of `benches/rule.py`) |
| `rtl/pll_fcnt_dom.sv` | the fcnt domain: two Gray counters and the reference-loss monitor |
| `rtl/pll_clk_gate.sv` | the ref clock's gate for standby: the kit's clock-gate cell and the one flop that sees the exit (Clock domains, Standby) |
| `rtl/pll_regs.sv` | the register block |
| `rtl/pll_gray_cnt.sv` | free-running Gray counter on one edge (NEG = 1: falling), no carry chain: each bit's toggle condition registered a count ahead |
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
| sel | out | 2 | forced level: 0 vlo 0.30 VDD, 1 vmid 0.50 VDD, 2 vhi 0.70 VDD |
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
- `fcnt` (ck / 8): a Gray counter on each edge, so their sum counts ck / 4 (the design review, D4); the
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
period. Gray bit i toggles when bit i does and bit i+1 does not. The falling-edge counter has its own reset
synchroniser on the falling edge (from the rising one its release had half a period). The count is the
same, edge for edge (the bench's lines are those of the ripple counter).

### Standby: the ref clock gated (`pll_clk_gate`)
In standby the ring is off and its counting divider held by `en`, so fcnt stops by itself; the ref domain
would clock its 320 flops at 50 MHz (about 0.4 mA, 40 times the standby budget; Design review, G3). The
kit's integrated clock gate (`sky130_fd_sc_hd__dlclkp_1`, its latch open while ref is low) drives every
ref-domain flop but one from `gclk`:

| what | clocked in standby | why |
|---|---|---|
| `u_gate.s1`, the standby synchroniser's first stage | yes, ref's falling edge | it sees standby fall; on the falling edge it has half a period to settle before the second stage and the gate's latch take it, and it never changes at an edge the gated flops see (so the netlist, simulated without delays, takes it as the RTL does) |
| the clock gate's latch and AND | yes | the gate itself |
| everything else: the second stage, sequencer, calibration, registers, read data, M pins, reset synchroniser, `ref_tog` | no | gated: `gclk` stops after two quiet cycles in STBY |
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
| reset_no_unknown_output | no unknown output from the first ref edge in reset to the end (Icarus only: Verilator has no X) |
| rule_agreement | `tb/rule_check.py` on every full calibration |

That is 59 cases with the rule agreement, 60 on the netlist.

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
| detailed route | DETAILED_ROUTE_ARGS = the flow's own (-droute_end_iter 64 -verbose 1 -drc_report_iter_step 5) and -no_pin_access | the global route step has found and stored every pin's access points; the router takes them rather than finding them again (CPU, below) |

### Constraints
| constraint | value | reason |
|---|---|---|
| ref | 20 ns | the 50 MHz reference after refbuf |
| fcnt | 3.54 ns | ck / 8 at the fastest ring the logic can command: band 0 at the top of the control, 2.26 GHz at ff (the ring's note; Design review, G2). The flow times it with both Liberty corners, the slow one included |
| uncertainty | 0.25 ns each | refbuf's and the divider's jitter are ps; the rest is skew before the clock tree |
| derate | early 0.95, late 1.05 | the specification's 5% at both corners; the flow's own repairs and reports carry it |
| Gray counts, fcnt to ref | max delay 3.54 ns, min 0, clock latency ignored | one bit changes an edge: the bus is held to one fcnt period of skew rather than cut |
| ref_tog, ref to fcnt | false path to u_fcnt.u_tog | one bit, two-flop synchroniser in the fcnt domain |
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

### Power (`flow/power.tcl`, `benches/logic_power.py`)
OpenROAD's report_power on the routed design: 6_final.odb with the flow's 6_final.spef and 6_final.sdc
(loads and drives), one Liberty, and the activity of one mode, set with set_power_activity:

| | standby | locked (M = 10) |
|---|---|---|
| clocks | ref 50 MHz; fcnt none (the ring off, its counting divider held) | ref 50 MHz, fcnt 125 MHz (ck 1.0 GHz / 8) |
| clock gate | enable low (duty 0): gclk and its tree static | enable high: gclk at 50 MHz |
| inputs | static: standby, enable, rst_n high, the rest low | static: win, enable, rst_n high, late and the register port low |
| flops | static (duty 0.5) | fcnt's counters at their rates (binary bit i f / 2^i, Gray bit i f / 2^(i+1), top bit f / 2^9); the ref domain's samples of the Gray counts at those rates, at most one a ref cycle; the reference toggle every cycle; the count path's registers (window count, sum, its delay) half their bits a cycle; every other flop static (LOCK holds its state) |

report_power propagates these through the logic. It leaves out the clock pins' own nets (driven from
outside, by refbuf and the divider), so their C V^2 f is added from their routed capacitance. Currents are
power over the Liberty's supply.

| figure | tt (tt 25 C 1.80 V) | how |
|---|---|---|
| logic_locked_mw | 3.33 mW | cells 3.318 mW (internal 2.224, switching 1.094), pins' nets 7.2 uW (ref_clk 7.6 fF, fcnt 14.7 fF) |
| logic_standby_ua | 2.54 uA | cells 3.349 uW (the gate and `u_gate.s1`: 3.335 internal, 13.7 nW leakage), ref_clk's net 7.6 fF at 50 MHz 1.226 uW |

In locked mode the estimate is vectorless past the named flops: report_power spreads the count path's
toggles through its adders, and the gate-level glitches are not simulated. The count path samples the
Gray counts every ref cycle, locked or not.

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
- The locked power (3.33 mW at tt) is a vectorless estimate past the named flops; the count path keeps
  sampling the Gray counts every ref cycle while locked (its adders are most of the combinational part);
  gating it outside calibration was not tried.
- Removal and recovery of the reset synchronisers' release are tight by structure (0.04 to 0.3 ns at
  fast with 0.25 ns of uncertainty): the flow does not repair them, the buffer trees on the reset nets
  give the margin. The falling-edge counter's own synchroniser on the falling edge failed removal at
  fast (-0.089 ns, Failures, Logic), so it takes the rising-edge release (recovery over half a period).
- The netlist bench simulates without delays: a flop on the ungated clock feeding a gated one would take
  its new value through the zero-delay clock tree, which is why `u_gate.s1` samples on the falling edge.
  Timing of the real tree is the flow's (hold 0.046 ns at fast).
