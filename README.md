# misty-lock

misty-lock is a 0.9 to 1.1 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, the sampling-clock IP of a
mixed-signal chip's data converter that restarts often, so fast lock and relock set its design. A 50 MHz
reference, a divider of N = 2M (M = 9, 10, 11), a tri-state PFD with a late guard, a cascoded
current-steering pump with a 6-bit code, a passive third-order filter, a V-to-I bias, a three-stage
current-starved ring banded by a 4-bit MIM bank, and an inverter-chain output buffer into the
converter's 150 fF. This is the first cut: every analog block is transistors, and the whole loop closes
at the typical corner. The logic, the phase-domain model, the drawn ring and the datasheet come next
(the pending list says what is open and why).

## Block diagram

```
 ref_in --[refbuf]-- ref --+--> [pfd] --up/dn--> [cp] --cpo--> [lpf] --vctrl--> [vtoi] --nbias/pbias--> [vco] --ck--> [clkbuf] --> clk_out
   50 MHz, 50 ohm,         |      ^    |  late ----> ^ code[5:0]   ^ vforce, force                     ring + 4-bit MIM bank    inverter chain,
   200 ps edges            |      |    win, late     ^ hold, iref  |                                   + first buffer           150 fF load
                           |   fdiv <--[divider: div2 (TSPC) -> 3 x div23, M = 8 + 4 p2 + 2 p1 + p0] <------------------------ ck
                           |                     \-> div2 -> div2: fcnt = ck/8 (counting clock)
   logic (to be built) --> band, code, hold, force, sel, p, div_rst, pfd_rst, arm, clr, en      [bias] --> iref, vforce
```

Cells (one leaf a file, transistors on the kit's devices, the reason for each size beside it):
`cells/refbuf.spice`, `pfd`, `cp`, `lpf`, `vtoi`, `bias`, `vco`, `clkbuf`, `div2`, `div23`. The levels
above, `top/divider.spice` and `top/pll.spice`, are included by decks. Behavioural twins with the same
ports are in `behav/`. Design notes per block are in `docs/notes/`, design failures in
`docs/failures.md`, the review table in `docs/review.md`, the logic to be built in `docs/logic.md`.

## Results

Each figure names its corner and the run that made it. "signoff sim" runs are `make loop CORNER=.. MDIV=..`
(the loop bench through sign-off's header and netlist); "dev" runs are `benches/loop.py` outside sign-off
on the same cells (`make loop-dev`). Schematic as drawn (diffusion and wire loads), not extracted.

RESULTS_TABLE

## Set-up and use

On a fresh machine (Debian, with the machine's ngspice, the kit in $PDK_ROOT and `signoff` on the path),
two commands do all the set-up and the work; each installs what it needs (SciPy, matplotlib):

    make run     # the main job: the transistor loop at tt, M = 10, printing its figures
    make test    # the tests: the project's schematic check, then signoff run signoff/pll.toml; prints signoff/pending

`signoff` is a tool this project needs: it is the project's sign-off, and `signoff run signoff/pll.toml`
judges every row of the specification's limits (`signoff/pll.limits.toml`, an equal copy of the locked
file). Its last line is the verdict: only **SIGNOFF PASS** is signed off. `make test` passes on SIGNOFF
PASS or SIGNOFF OPEN (every failure is on `signoff/pending`, with its reason) and fails otherwise; CI
(`.ci/run`) installs what it uses and calls `make test`.

Other targets: `make loop CORNER=ss MDIV=11`, `make osc CORNER=ff` (benches at one corner through
`signoff sim`), `make behav-loop` (the loop on the twins), `make pump-stop` (the D7 deck), `make div pfd
cp bias clkbuf CORNER=..` (block design decks through `tools/dev-sim`), `make loop-dev TWINS=vco,vtoi`
(the loop bench with chosen twins), `make plots` (the PNGs in `docs/img`, from design runs).
