# The logic (`rtl/`, SystemVerilog, sky130_fd_sc_hd)

The plan (architecture), Logic, as built, with the rules the second review's cases R1 to R4 added (the
review table, doc/design_review.rst). Synthesisable SystemVerilog, one module a file; every window, timeout and
threshold is a `localparam int` of `rtl/pll_pkg.sv` (one a line, plain integers: the model's sequencer
twin parses them). Figures below come from `bash benches/logic.sh` (Verilator 5.046 and Icarus 13; the
behavioural ring runs on the oscillator bench's tt table) and `bash benches/logic.sh synth` (Yosys 0.69,
read_slang).

| file | what it is |
|---|---|
| `rtl/pll_pkg.sv` | the parameters |
| `rtl/pll_logic.sv` | top level: the two domains, the crossings, the pins |
| `rtl/pll_seq.sv` | start-up sequencer, lock and loss-of-lock detection, late-guard handling, lock timeout, codes-valid bit |
| `rtl/pll_cal.sv` | counting, band search and gain trim (the rule of `benches/rule.py`) |
| `rtl/pll_fcnt_dom.sv` | the fcnt domain: two Gray counters and the reference-loss monitor |
| `rtl/pll_regs.sv` | the register block |
| `rtl/pll_gray_cnt.sv`, `rtl/pll_sync.sv`, `rtl/pll_rst_sync.sv`, `rtl/pll_return_sync.sv` | Gray counter, synchroniser, reset synchroniser, loss-return synchroniser |

## Pins
Outputs are the logic inputs of `top/pll.spice`: `en`, `band[3:0]`, `code[5:0]`, `hold`, `force`, `forceb`,
`sel[1:0]` (0 vlo 0.30 VDD, 1 vmid 0.50 VDD, 2 vhi 0.70 VDD), `p2 p1 p0` (M = 8 + 4 p2 + 2 p1 + p0),
`div_rst`, `pfd_rst`, `arm`, `clr`; and the pins `lock` and `ref_lost`. Inputs: `ref`, `fcnt`, `win`,
`late`, `enable`, `standby` and the register port (`rst_n`, `reg_we`, `reg_addr[1:0]`, `reg_wdata[15:0]`,
`reg_rdata[15:0]`). SystemVerilog reserves three of the netlist's names: `ref` is the port `ref_clk`,
`force` is `frc` and `forceb` is `frcb`. Every output is a flop, so no pin glitches; `div_rst` and
`pfd_rst` are one flop, and `arm` is the lock flag.

## Clock domains and crossings
- `ref` (50 MHz): sequencer, search, trim, lock detection, registers.
- `fcnt` (ck / 8): a Gray counter on each edge, so their sum counts ck / 4 (the design review, D4); the
  reference-loss monitor.
- `enable` resets both domains asynchronously and is released through a two-flop reset synchroniser in
  each. `standby`, `win` and `late` enter the ref domain through two-flop synchronisers; both Gray counts
  through two-flop synchronisers (one bit changes an edge, so a sample is the old or the new count).
- The ref domain toggles `ref_tog` on every edge; the monitor synchronises it into fcnt. The monitor's
  confirmed loss `lost_f` (a flop) acts in the ref domain without a ref edge: it clears the lock flag
  (and `arm`) and sets `hold` and the sticky bit asynchronously, and sets the three stages of the
  return synchroniser, which release `lost_r` three ref edges after the monitor sees edges again.

## Sequencer (`pll_seq`)
| state | en | force, sel | hold | div_rst, pfd_rst | arm | clr | leaves to |
|---|---|---|---|---|---|---|---|
| OFF (enable low) | 0 | 0 | 1 | 1 | 0 | 1 | START, or STBY with standby high |
| START | 1 | 1, vmid | 1 | 1 | 0 | 1 | after START_CYC: CAL, or CLOSE when codes are valid at a standby exit |
| CAL | 1 | 1, from pll_cal | 1 | 1 | 0 | 1 | CLOSE when the calibration is done; NOREACH when its target is out of reach |
| CLOSE | 1 | 1, vmid | 1 | 1 | 0 | 1 | after SETTLE_CYC: ACQ (div_rst released on a ref edge) |
| ACQ | 1 | 0 | 0 | 0 | 0 | 1 | LOCK after LOCK_CYC cycles of win; CAL (full) after LOCK_TIMEOUT_CYC cycles without (R2) |
| LOCK | 1 | 0 | 0 | 0 | 1 | 0 | ACQ after UNLOCK_CYC cycles without win; REALIGN on a late (D6) |
| REALIGN | 1 | 0 | 1 | 1 | 0 | 1 | ACQ after REALIGN_CYC |
| LOST | 1 | 0 | 1 | 1 | 0 | 1 | when lost_r falls: REALIGN (from a closed-loop state), START (from START), CAL from the band search (from CAL: R3) |
| STBY | 0 | 0 | 1 | 1 | 0 | 1 | START when standby falls; warm (to CLOSE) only with codes valid (R4) |
| NOREACH (9) | 1 | 1, vmid | 1 | 1 | 0 | 1 | stays; a write of M or BAND, standby, a loss or enable low leave it by the priorities below |

A full calibration ends out of reach when even band 0 at vhi counts below the target, or band 15 at vlo
above it: no band can lock there. The sequencer then stops in NOREACH with the pump held, the filter
forced to vmid and the lock flag low, and STATUS says so (bit 5, state 9); it does not close the loop,
so the lock timeout never runs and nothing recalibrates by itself. A trim-only calibration (BAND written
or BAND_OVR) keeps its band and closes the loop as before.

Priorities, each ref cycle: enable low (asynchronous) > standby > a loss seen (`lost_r`) > a register
write of M or BAND > the state's own step. Enable low clears everything in both domains, the codes-valid
bit and the calibrated band and code included; the register block has its own power-on reset (`rst_n`),
so M and the overrides survive it. Standby keeps band and code. The codes-valid bit is cleared on any
write of M or BAND and when a calibration starts, and set when one completes with the trim's margin
check passed (R4). The lock timeout counts ref cycles, so a missing reference does not run it out.

## Counting, band search, gain trim (`pll_cal`)
The rule is `benches/rule.py`'s, decision for decision (the bench's rule-agreement case checks it on
every calibration the bench runs):
- A window of W ref cycles counts the fcnt edges of both polarities: the difference of the synchronised
  Gray counts at its start and its end (the synchroniser's latency cancels). The target is N W / 4.
- Search, vctrl forced to vmid: from band 0 (fastest), bits 3 to 1 with W_COARSE = 16 and bit 0 with
  W_FINE = 64; a trial band is kept when its count is at or above the target. Then one neighbour check at
  W_FINE: band + 1 replaces band only when it counts strictly closer to the target; the bit-0 trial's
  count is reused, so the search counts five windows (none after band 15).
- Trim: vlo then vhi, W_FINE each; D = c_hi - c_lo. It passes when D > 0 and
  100 c_lo + MARGIN_PCT D <= 100 target <= 100 c_hi - MARGIN_PCT D (integers). Otherwise the band steps one
  (slower when the target lies below the vlo count, faster when above the vhi count) and is trimmed
  again, at most MAX_BAND_STEPS = 2 times; then the last trimmed band is kept, with codes-valid low.
- Code = floor((2 K N + D) / (2 D)) (K N / D rounded half up), clamped to 8..63; 63 when D <= 0. Six
  cycles of successive approximation find it.
- Missing reference edges short of a confirmed loss: a missing edge makes one logic cycle two reference
  periods long while fcnt counts on; one missing edge in the vhi window moved the code from 25 to 23 at
  M = 10 before this check (doc/failures.md). Each cycle's count (N / 4 half-counts, 4.5 to 5.5 at the
  target) is compared with the smaller of the two cycles' before it (dref); a cycle counting 2 dref - 1
  or more held a missing edge, and the window it falls in is counted again (at most MISS_RETRY = 3 times,
  then its count is used). The check is off while dref < MISS_DREF_MIN = 4 (ring under 0.8 GHz). A loss
  the monitor confirms aborts the calibration, which restarts from the band search once edges return (R3).
- Trim-only: a write of BAND (or every calibration with CTRL.BAND_OVR) trims the BAND register's band
  without search and without band steps.

Where the rule changed `benches/rule.py`: its margin check compared a float 0.1 D (0.1 x 30 > 3), it
rounded half to even (`round`), and after its last retrim it still stepped the band (three steps, the
last band untrimmed). The RTL uses integers, rounds half up and keeps the last trimmed band; rule.py now
does the same, with `calibrate(n, f_mid, f_trim)`, `TAPS` and `W_FINE` as they were, and returns `valid`.

### Cycle counts (ref cycles of 20 ns; bench run at tt)
| phase | cycles | as the parameters give it |
|---|---|---|
| start | 50 | START_CYC |
| band search | 218 | SETTLE_CYC + W_COARSE + 2 (WIN_GAP_CYC + W_COARSE) + 2 (WIN_GAP_CYC + W_FINE) + 5 x 2 (each window's end) = 20 + 16 + 38 + 134 + 10 |
| gain trim | 179 | 2 (SETTLE_CYC + W_FINE + 2) + 6 (quotient) + 1; each band step adds 2 (SETTLE_CYC + W_FINE + 2) = 172 |
| close | 20 | SETTLE_CYC |
| acquire to the lock flag | 74 (M = 9), 92 (M = 10), 84 (M = 11) | the bench's behavioural loop (first order, 0.2 us) plus LOCK_CYC = 64; not a figure of the transistor loop |
| total, enable to lock | 541, 559, 551 (10.88, 11.24, 11.08 us) | the model bench's twin gives `cold_start` |

Each window ends two cycles after its last counted cycle: its count is registered (cnt_r), then its
decision flags (P_WIN's last cycle), and the decision is taken from them (P_DEC). Without the two
registers the path from the count's synchroniser through the Gray decode, the count, the margin check
and the band's multiplexer took 31.7 ns at the slow corner against the 20 ns period (The flow).
A window counted again for a missing edge adds WIN_GAP_CYC + W + 1. WIN_GAP_CYC = 3 (band change to window
start: the two-flop count synchroniser plus one cycle) is a parameter the plan did not name; the twin
must read it too. Standby exit with valid codes (warm): 50 + 20 + acquire, 3.30 us in the bench.

## Lock and reference loss
- Lock: win high for LOCK_CYC = 64 consecutive ref cycles; loss of lock after UNLOCK_CYC = 4 cycles with
  win low. `arm` is the lock flag; `clr` is high in every state but LOCK, so leaving LOCK clears `late`.
- The monitor confirms a loss after LOSS_FCNT = 8 fcnt cycles with no reference edge seen (83 to 87 ns
  after the last edge in the bench at M = 10); `ref_lost` is the monitor's flop. A `late` seen in LOCK
  with no loss confirmed (one or two missing edges at M = 10) realigns: div_rst and pfd_rst high for
  REALIGN_CYC = 1 cycle, released on a ref edge, then ACQ with arm low (D6).
- After a confirmed loss (R1): the lock flag is low within the confirmation time, stays low while the
  reference is gone, and rises only after a new 64-cycle count once edges return; `lost_r` falls three
  ref edges after the monitor sees edges, the logic realigns, and arm stays low until lock.
- A write of M or BAND drops arm at its own edge and changes p2 p1 p0 one cycle later (20 ns in the
  bench), then restarts search and trim (M) or the trim (BAND) (D6). Writes are not taken while `lost_r`
  is high.

## Registers (`pll_regs`, ref domain; read data registered one cycle)
| addr | name | bits |
|---|---|---|
| 0 | CTRL (rw) | [2:0] MSEL = M - 8 (reset 2: M = 10), [3] BAND_OVR, [4] PUMP_OVR. Any write is a write of M. |
| 1 | BAND | write [3:0]: band to trim (restarts the trim on it); read [3:0] the register, [7:4] band in use |
| 2 | PUMP | write [5:0]: code used while PUMP_OVR; read [5:0] the register, [13:8] the trimmed code |
| 3 | STATUS | read [0] locked, [1] ref_lost, [2] cal_done, [3] codes_valid, [4] sticky loss of lock, [5] target out of reach (NOREACH), [11:8] sequencer state; write 1 to [4] clears the sticky bit |

The sticky bit is set by a loss of lock from LOCK (win or late) and by any confirmed reference loss.

## The bench (`tb/`, `benches/logic.sh`)
`tb/tb_pll_logic.sv` runs under Verilator (`--binary --timing`) and Icarus (`-g2012`). Its behavioural
ring turns band and vctrl into fcnt edges from `tests/cases/osc_tt.svh` (generated by
`tests/cases/gen_osc_tt.py` from `signoff sim signoff/pll.toml osc --corner tt`); vctrl settles to the
forced tap (60 ns) or, with the loop closed, to the band's lock point (0.2 us); win rises when frequency
error is under 0.05% and phase error under 0.3 ns; a missing edge with arm high sets late. It prints one
line per case, the failures and 'N passed, N failed'; every calibration's windows go to `cal_log.txt`,
and `tb/rule_check.py` runs `benches/rule.py` on them (the rule-agreement case). `bash benches/logic.sh`
builds both from a clean `build/logic/bench` and prints `verilator_failures = N` and
`icarus_failures = N` (bench misses plus the rule-agreement case); a simulator that cannot build or run,
or a run that does not reach its closing line, makes it exit non-zero. `bash benches/logic.sh synth` is
the Yosys check: `read_slang`, `synth -top pll_logic`, `check -assert`; any Yosys warning, latch or
multiple driver fails it.

Cases (56 with the rule agreement; 57 on the netlist): cold start at M = 9, 10, 11 with each phase's cycles; D4: 33
calibrations at each M (ring x0.95 to x1.05, three count phases), the band-step fallback to a slower and
to a faster band on a bent tuning curve and a target at the margin's edge; D6: M 10 -> 9 while locked,
one and two missing edges, a 20 us loss at 8 return phases; R1: 20 us and for good; R2: a 20% ring drift
while locked and a loop that cannot lock; R3: 12 missing edges in the vhi window; one and two missing
edges in the vhi window and one in the bit-3 window; R4: M written in standby, standby during the trim;
standby in OFF, START, search, trim, CLOSE, ACQ, LOCK and during a reference loss; enable low in
standby, START, search, trim, CLOSE, ACQ, LOCK and during a loss; writes of M and BAND while locked;
every register's read and write, the overrides, the sticky bit and a write at the first edge after a
loss; a calibration that can't succeed, with the ring 10% too slow for band 0 at the window's top (x0.53)
and 10% too fast for band 15 at its bottom (x1.81): the search ends in NOREACH within 9.04 and 7.64 us,
the pump stays held and the lock flag low for 60 us, and no calibration starts again (judged on the pins
and STATUS only); no output unknown from the first ref edge in reset to the bench's end (Icarus: Verilator
has no X); the rule agreement (155 full calibrations, N = 18, 20, 22, bands 3 to 11, two with a band step).

On the flow's netlist (`bash benches/logic.sh netlist V`, run by the flow bench): the same bench under
Icarus on the routed netlist with the kit's cell models (`primitives.v`, `sky130_fd_sc_hd.v`,
FUNCTIONAL, zero delay), its module renamed `pll_logic_gate`. The RTL runs beside it on the same inputs:
the netlist drives the behavioural loop and every pin the cases judge, and the RTL gives the probes that
the cases read inside the design (state, stage, window counts), which synthesis renames or removes. One
more case, netlist_matches_rtl, compares all 38 output bits of the two at the middle of every ref cycle
after the register reset; so the probes stand for the netlist only while it passes.

Last run (`bash benches/logic.sh`, commit 99833ec's RTL): Verilator 55 passed, 0 failed, rule agreement
passed, `verilator_failures = 0`, about 60 s wall (most of it the C++ build); Icarus the same lines,
`icarus_failures = 0`, about 40 s wall. The planted fault `tests/faults/logic_lock_flag_not_cleared.patch`
(applied to a copy) makes both R1 cases miss: `verilator_failures = 2`, `icarus_failures = 2`.

Synthesis (`bash benches/logic.sh synth`): no warning, latch or multiple driver; 2751 generic Yosys cells
before any mapping to sky130_fd_sc_hd (the flow maps and times it: The flow).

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
  reaches the flow's rows last.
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
  Hold at fast: the fcnt counters' bin to gray flops, held to the flow's 0.05 ns margin (with 0.25 ns of
  uncertainty inside it).
- DRC: 0 items. LVS: "Circuits match uniquely", 2815 devices and 3224 nets each side.
- Area: 29 427 um2 of cells, 46% of the core (the flow's final report); 2751 generic cells in Yosys.
- netlist_failures 0: 56 cases of 56 on the netlist (netlist_matches_rtl: 0 of 93 591 ref cycles
  differ), the rule agreement passed; 85 s.
- The bench took 86 s after the flow (timing 4 s, LVS 31 s, the netlist beside them 85 s).
- The planted fault `tests/faults/flow_setup_long_path.patch` (three 16 x 16 multiplies in series into a
  register read on rdata) gave setup_slack_ns = -21.768 (slow) in a copy, with hold 0.047, DRC 0, LVS 0
  and 59 093 um2; its flow took 964 s on 4 threads.
- CI's run of commit db0c0a8 (doc/runs.md run 25) printed the same five figures, the flow built by CI's
  early build on two threads beside the benches (3205 s, DRC 235 s), and caught the setup fault
  (setup_slack_ns = -21.768).

## Not covered, or left open
- Standby entered during REALIGN (one cycle) is not a bench case; it takes the same priority path as
  every other state.
- Synchroniser metastability is not simulated. In hardware a sampled count can slip by one half-count,
  which the missing-edge check tolerates only when a cycle counts well above its neighbours; a false
  recount costs one window and is bounded by MISS_RETRY.
- The missing-edge check is off below 0.8 GHz (MISS_DREF_MIN): a gap in a window of a band that slow
  goes unseen unless the monitor confirms it.
- The acquire time and every analog figure here come from the behavioural loop, not from transistors.
