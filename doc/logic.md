# The logic (`rtl/`, SystemVerilog, sky130_fd_sc_hd)

The logic starts the PLL, calibrates its band and pump code, detects lock and handles a lost or faulty
reference. It is the plan (architecture), Logic, as built, with the rules that the second review's cases
R1 to R4 added (Review table). Synthesisable SystemVerilog, one module a file, two clock domains: `ref`
(50 MHz) and `fcnt` (ck / 8).

## Blocks
| file | block |
|---|---|
| `rtl/pll_pkg.sv` | the parameters: every window, timeout and threshold |
| `rtl/pll_logic.sv` | top level: the two domains, the crossings, the pins |
| `rtl/pll_seq.sv` | start-up sequencer, lock and loss-of-lock detection, late-guard handling, lock timeout, codes-valid bit |
| `rtl/pll_cal.sv` | counting, band search and gain trim (the rule of `benches/rule.py`) |
| `rtl/pll_fcnt_dom.sv` | the fcnt domain: two Gray counters and the reference-loss monitor |
| `rtl/pll_regs.sv` | the register block |
| `rtl/pll_gray_cnt.sv` | free-running Gray counter on one edge (NEG = 1: falling) |
| `rtl/pll_sync.sv` | SYNC_STAGES-flop synchroniser of a level or a Gray count |
| `rtl/pll_rst_sync.sv` | reset synchroniser: asynchronous assertion, release SYNC_STAGES edges after `enable` rises |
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
- `standby`, `win` and `late` enter the ref domain through two-flop synchronisers; both Gray counts
  through two-flop synchronisers. A registered Gray count changes one bit an edge, so a sample is the old
  or the new count, never a mix.
- The ref domain toggles `ref_tog` on every edge; the monitor synchronises it into fcnt.
- The monitor's confirmed loss `lost_f` (a flop) acts in the ref domain without a ref edge: it clears the
  lock flag (and `arm`) and sets `hold` and the sticky bit asynchronously, and sets the three stages of
  the return synchroniser. Each of those flops has `lost_f` as its only asynchronous input; enable low
  clears them on the next ref edge.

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
- enable and rst_n go from X to low at 1 ns, as at power-up, so both resets see a falling edge.

It prints one line per case (PASS or MISS), the failures and 'N passed, N failed'. Every calibration's
windows go to `cal_log.txt`, lines `start T` (T = 1: trim only), `win band sel W count`, `abort` and
`end N band code valid`. `tb/rule_check.py` runs `rule.calibrate()` on each complete full calibration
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
| reset_no_unknown_output | no unknown output from the first ref edge in reset to the end (Icarus only: Verilator has no X) |
| rule_agreement | `tb/rule_check.py` on every full calibration |

That is 56 cases with the rule agreement, 57 on the netlist.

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

The two runs printed the same lines but for their wall times. Figures of both: d4_search_trim worst code/aim 0.966 (M = 9) to 1.030 (M = 10), all 99 valid,
no window counted again; band steps: slower 6 -> 7 (lock point 0.996 V), faster 7 -> 6 (0.774 V), at
the margin none (0.901 V); out of reach ended at 9.04 us (slow ring) and 7.64 us (fast ring); warm
standby exit 3.30 us; R1 flag fell 84.0 and 88.0 ns after the last edge. Other helpers' jobs shared the
machine's eight cores.

Earlier runs: on commit 99833ec's RTL both simulators gave 55 passed, 0 failed, rule agreement passed
(`verilator_failures = 0`, about 60 s; `icarus_failures = 0`, about 40 s). The planted fault
`tests/faults/logic_lock_flag_not_cleared.patch` (applied to a copy) made both R1 cases miss:
`verilator_failures = 2`, `icarus_failures = 2`.

Synthesis (`bash benches/logic.sh synth` on 76e567c with the comment-only edits, 3 s): no warning,
latch or multiple driver; 2751 generic Yosys cells before any mapping to sky130_fd_sc_hd (the flow maps and times it: The flow).

## The flow (`flow/`, `benches/flow.sh`)
We run `rtl/` through the stock OpenROAD flow for sky130hd in $FLOW_HOME as installed, with our config
(`flow/config.mk`) and constraints (`flow/constraint.sdc`); nothing of the flow is copied or edited.

| setting | value | why |
|---|---|---|
| front end | SYNTH_HDL_FRONTEND = slang | SystemVerilog with a package, read at once |
| corners | CORNERS = slow fast: ss 100 C 1.60 V, ff -40 C 1.95 V | the kit's Liberty corners nearest the PLL's ss and ff; the flow repairs and reports both |
| hold margin | HOLD_SLACK_MARGIN = 0.05 ns | the flow repairs one corner at a time with the other's latency |
| floorplan | CORE_UTILIZATION 40, PLACE_DENSITY 0.60 | a small block: room for hold buffers and routing |

### Constraints
| constraint | value | reason |
|---|---|---|
| ref | 20 ns | the 50 MHz reference after refbuf |
| fcnt | 7.27 ns | ck / 8 from the divider, ck up to 1.1 GHz |
| uncertainty | 0.25 ns each | refbuf's and the divider's jitter are ps; the rest is skew before the clock tree |
| derate | early 0.95, late 1.05 | the specification's 5% at both corners; the flow's own repairs and reports carry it |
| Gray counts, fcnt to ref | max delay 7.27 ns, min 0, clock latency ignored | one bit changes an edge: the bus is held to one fcnt period of skew rather than cut |
| ref_tog, ref to fcnt | false path to u_fcnt.u_tog | one bit, two-flop synchroniser in the fcnt domain |
| lost_f, fcnt to ref | false path to the ref clock | it reaches only asynchronous set and clear pins (return synchroniser, lock flag, pump hold, sticky bit), which act with no ref edge (R1) |
| lost_f to ref_lost | false path | a status level the converter reads at its own pace |
| enable | false path | asynchronous assertion into both reset synchronisers; their release is synchronous |
| standby, win, late | false path | levels from the analog blocks, asynchronous to ref, through the two-flop synchroniser u_in |
| register port | input 6 ns, rdata output 6 ns | from and to the converter's own ref-domain logic: a third of the period |
| pins to the analog blocks | output 15 ns | settled within 5 ns of the ref edge: div_rst and pfd_rst fall on a ref edge and must be low well before the next; band, code, sel, force and M are levels the analog side settles over SETTLE_CYC |
| loads, drive | 20 fF on every output, buf_2 on every input | the analog blocks' gates and about 100 um of wire |

### The flow bench (`benches/flow.sh`, rows flow_setup, flow_hold, flow_drc, flow_lvs, logic_netlist)
- Runs the flow and its DRC (`make drc`: the platform's KLayout deck) into build/flow, once for a given
  rtl/, flow/config.mk and flow/constraint.sdc (a digest in build/flow/built-from; a lock serialises
  it). CI starts that build beside the benches (`benches/flow.sh build`, two threads), since sign-off
  reaches the flow's rows last. The digest covers the files' comments too, so a comment-only change to
  `rtl/` rebuilds the flow.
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

Last run (`signoff sim signoff/pll.toml flow` on the RTL of commit 99833ec, the flow built by
`FLOW_CORES=6 bash benches/flow.sh build` in 448 s and its DRC in 76 s, nothing else running):

| figure | slow (ss 100 C 1.60 V) | fast (ff -40 C 1.95 V) | row |
|---|---|---|---|
| worst setup slack | 0.734 ns | 2.897 ns | flow_setup 0.734 ns |
| worst hold slack | 0.558 ns | 0.045 ns | flow_hold 0.045 ns |

- Setup at slow: the fcnt domain's 10-bit binary count (0.73 ns at 7.27 ns), then the ref domain's
  pins to the analog blocks (1.00 ns: PUMP_OVR through the code's multiplexer against the 15 ns output
  delay); the Gray buses keep 6.05 ns of their 7.27 ns.
- Hold at fast: the fcnt counters' bin to gray flops, held to the flow's 0.05 ns margin (with 0.25 ns of
  uncertainty inside it).
- DRC: 0 items. LVS: "Circuits match uniquely", 2815 devices and 3224 nets each side.
- Area: 29 427 um2 of cells, 46% of the core (the flow's final report); 2751 generic cells in Yosys.
- netlist_failures 0: 56 cases of 56 on the netlist (netlist_matches_rtl: 0 of 93 591 ref cycles
  differ), the rule agreement passed; 85 s.
- The bench took 86 s after the flow (timing 4 s, LVS 31 s, the netlist beside them 85 s).
- The planted fault `tests/faults/flow_setup_long_path.patch`: 320 instances of the kit's NAND2 in
  series between two registers (synthesis keeps instances, so the path stays 320 gates deep). In a copy:
  setup_slack_ns = -20.012 (slow), hold 0.039, DRC 0, LVS 0; its flow took 776 s on 4 threads (Runs,
  run 29). The first cut, three 16 x 16 multiplies (-21.768 ns), cost CI 31 min (Failures, L18).
- CI's run of commit b59ef7f (Runs, run 33) printed the same five figures, the flow built by CI's early
  build on two threads beside the benches (2808 s, DRC 220 s), and caught the setup fault
  (setup_slack_ns = -20.012) in 22.1 min.

## Not covered, or left open
- Standby entered during REALIGN (one cycle) is not a bench case; it takes the same priority path as
  every other state.
- Synchroniser metastability is not simulated. In hardware a sampled count can slip by one half-count,
  which the missing-edge check tolerates only when a cycle counts well above its neighbours; a false
  recount costs one window and is bounded by MISS_RETRY.
- The missing-edge check is off below 0.8 GHz (MISS_DREF_MIN): a gap in a window of a band that slow
  goes unseen unless the monitor confirms it.
- The acquire time and every analog figure here come from the behavioural loop, not from transistors.
