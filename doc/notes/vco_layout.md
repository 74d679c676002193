# vco layout: the drawn ring

We draw the ring, its band banks, switches and first buffer (cell `vco` of `cells/vco.spice`) with
`layout/vco.tcl`, Magic in batch from the project's root (`make layout`, that is `magic -dnull -noconsole
-rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl`). It writes build/gds/vco.gds,
with the device cells and vco.mag in build/layout/; the GDS is built, never committed. Any Tcl error ends
Magic with exit status 1. Its sign-off configuration is `signoff/vco.toml` (kind analog). Picture:
`doc/img/vco_layout.png`, drawn from that GDS by `tools/plot_layout.py`. Ports and devices: the
oscillator note.

## How it is built

- Every device comes from the kit's generators in the kit's Magic set-up (`sky130::sky130_fd_pr__*_draw`
  with the parameter dict of the matching `_defaults` procedure; `sky130_fd_pr__cap_mim_m3_1_draw` for the
  MIM arrays), one cell per size, placed by the script's own coordinates. The generator's tap ring is kept
  on every MOSFET (pushed out with `set_x_to_guard` / `set_y_to_guard` to leave room for the gate vias,
  metal 1 on its left and right sides only).
- Every size is a Tcl variable at the top of the script (finger width = W / nf): change the sizes there
  and rerun `make layout`. Fingers: XMps 4, XMpi 2, XMns 2, XMni 1, every switch and buffer device 1 (the
  switches may take 2, `sw_nf`). The inverters' gates (the ring's input, 15 and 16 um fingers) are
  contacted on both ends, which costs wire on the input lane but no device; the starving devices' gates
  carry DC and are contacted on one end. The script stops with exit status 1 if a bank no longer fits
  beside its row (then give the bit more columns, `cap_cols`, or move it to the other bank).
- Layers: m1 in the devices, gate bars, band gates' lanes (static) and ties; m2 horizontal (tracks,
  straps, stubs); m3 vertical (lanes, trunks) and the MIM bottom plates; m4 the MIM top plates and the
  banks' bars.
- Placement and wiring are the script's own coordinates (um); a MOSFET is placed by its tap ring or its
  device centre.

## Floorplan

Cell: 96.3 x 127.0 um (12230 um2, the figure vco.area_um2 of `signoff run signoff/vco.toml --only
drc,lvs,pex`), with the final sizes of cells/vco.spice (MIM unit 2.52 x 2.52 um, switches 0.95 to 7.6 um,
XMps 220 um, XMns 82.5 um, XMni 16 um; drawn first with 36 starving units, 180 and 67.5 um: 96.3 x 109.5
um, 10545 um2). The floorplan below is the same for both.

Bottom to top:
1. VSS rail, then the lower bank's band tracks (band0, band1).
2. The nbias channel: nbias on m2 between two VSS m2 tracks, covered by a VSS m3 plate over the three
   stages; each NMOS starving device's gates come down to nbias in m1 under the upper VSS track.
3. The NMOS row: for each stage the NMOS starving device XMns (2 fingers of 41.25 um, gates at the
   bottom) and the inverter NMOS XMni (one finger of 16 um, top-aligned with XMns), then the stage's two
   lanes, then the lower bank (bits 0 and 1) with each bit's switch under its plates.
4. The ring channel: seven m2 tracks VSS, n1, VSS, n2, VSS, n3, VSS (0.3 um wide, 0.9 um apart).
5. The PMOS row: XMps (4 fingers of 55 um, gates on top) and XMpi (2 fingers of 15 um), bottom-aligned
   on the ring channel, in one n-well per stage; the upper bank (bits 2 and 3) beside them in the
   substrate, each switch over its plates.
6. The pbias channel: pbias on m2 between the VDD track under it and the VDD rail over it; the PMOS
   starving devices' gates go up to it in m1.
7. The upper bank's band tracks (band2, band3) and an upper VSS rail, joined to the lower one by an m3
   strap down the right side.

Stages 1, 2, 3 stand left to right, drawn by one procedure, so the three are alike to the grid. The first
buffer (XMb1p, XMb1n, XMb1e, XMb1q, XMb2p, XMb2n) and XMpu stand in a column of their own at the left, next
to stage 1, whose output is n1: its four m3 lanes (ck, nb, n1, en) cross the ring channel, and n1's lane
takes its via there. `ck` leaves at the top side and `en` at the bottom side, both on m3 in that column.

## Ring nodes: equal length

Each stage has two m3 lanes beside its devices, 1.6 um apart, crossing the ring channel: its input lane
n(k-1) (both ends of the gates of XMni and XMpi) and its output lane n(k) (drains of XMni and XMpi, and the
two banks' m4 bars, which run along the channel on either side and land on the output lane). The three
ring-node tracks all run the full width of the ring, from the buffer's n1 lane to the last stage's output
lane, so the return of n3 from stage 3 to stage 1 is no longer than n1 or n2: each node is one stage's
output lane, one track of the same length and one stage's input lane, and each track has VSS on both
sides. n1 carries in addition the
buffer's lane and XMpu (the buffer is on n1 in the schematic too).

## Shielding

- nbias: m2 between two VSS m2 tracks, VSS m3 over it; nothing of the ring crosses it (the lower bank's
  band gates pass under it in m1).
- pbias: m2 between the VDD track and the VDD rail; the upper bank's band gates pass under it in m1.
- Extracted coupling from a ring node to the two bias lines: 0.12 fF a node in all (nbias 0.035 fF,
  pbias 0.09 fF; build/extracted/vco.spice of `signoff extract signoff/vco.toml vco`); nbias's largest
  couplings are VSS (26.2 fF) and the starving devices' own drains sn1..sn3 (1.7 fF each), pbias's VDD
  (30.6 fF) and sp1..sp3 (5.0 fF each); the band lines pass them at 0.23 to 0.28 fF each.

## Taps and wells

Each MOSFET keeps the generator's tap ring: p-tap rings of the NMOS devices go to VSS (one ground, the
only net on the substrate), n-tap rings of the PMOS devices to VDD; every n-well is tied inside the
block. The sources of the starving devices and switches are tied to their own rings in m1.

## Extracted netlist

From `signoff extract signoff/vco.toml vco` (build/extracted/vco.spice, Magic, capacitance only as
parasitics = "c" asks) and `signoff run signoff/vco.toml --only drc,lvs,pex`'s report.json, on the final
sizes (44 starving units, XMb1p 1.7 um, XMb2p 8.4 um; the sign-off run on those sizes):
- cell 96.3 x 127.0 um, vco.area_um2 = 12230 (the 36-unit version was 96.3 x 109.5 um, 10545 um2: the
  starving devices' fingers are longer);
- devices: 46 MOSFETs (fingers as drawn: XMps 4, XMpi 2, XMns 2, XMni 1 in each stage, the 12 switches,
  XMpu and the six buffer devices one each) and 45 MIM units (15 a node);
- wiring: vco.wiring_fF = 759.6 fF in all (of which 240.1 fF between VDD and VSS);
- wiring a net (every extracted capacitor on the net, to any other net):

| net | total fF | to VSS | to its own bank's switch sides | to the other ring nodes |
|---|---|---|---|---|
| n1 | 53.4 | 20.2 | 15.5 | 5.5 |
| n2 | 48.9 | 18.8 | 15.5 | 5.4 |
| n3 | 48.9 | 18.7 | 15.5 | 5.4 |
| nbias | 34.1 | 27.4 | - | 0.1 |
| pbias | 55.9 | 2.3 (34.2 to VDD) | - | 0.26 |

n2 and n3 agree within 0.1 fF; n1 carries the buffer's lane and XMpu besides. About 15.7 fF of each
node's wiring is the MIM arrays' own fringe between their m4 top plates and m3 bottom plates (about 1 fF a
2.52 um unit), which the extraction reports beside the kit's MIM devices. The schematic's wire-load
estimate was 12 fF a node (the schematic before this layout). The extraction is capacitance only: the
gates' poly resistance is not in it. With the inverters' 15 and 16 um fingers contacted on both ends it is
about 8 to 9 ps of RC a device by estimate (48 ohm a square, not simulated); contacted on one end it would
be about 30 ps, a large share of a stage's delay.

## Commands

    make layout                                          # build/gds/vco.gds, log build/layout.log
    signoff run signoff/vco.toml --only drc,lvs,pex      # reports in build/signoff/vco/
    signoff extract signoff/vco.toml vco                 # build/extracted/vco.spice
    $PYTHON_EXE tools/plot_layout.py                     # doc/img/vco_layout.png

## Oscillator bench at tt: schematic against the extracted ring

Design runs, one at a time, `tools/dev-sim tt benches/osc.sp RUNDIR` (the osc bench of then: 16 bands x 7 control voltages), with
DEV_CELLDIR a folder holding cells/vtoi.spice and either the schematic with its wire loads or
build/extracted/vco.spice; wall times with the machine shared.

On the band plan's third cut (the sizes drawn now, with 36 starving units; the schematic with its wire
loads, 12 fF a ring node; the extraction of this layout):

| netlist | fmin GHz | fmax GHz | worst adjacent overlap % | largest step at mid-window % | Kv/f min..max /V | wall time |
|---|---|---|---|---|---|---|
| schematic with its wire loads | 0.5702 | 1.7623 | 63.6 | 8.25 | 0.253..0.389 | 6 min 45 s |
| extracted | 0.5113 | 1.4926 | 69.3 | 7.60 | 0.281..0.395 | 8 min 36 s |
| extracted / schematic | 0.897 | 0.847 | | | | |

- The movement at tt: fmax -15.3%, fmin -10.3%, no failed points.
- The wiring adds about the same capacitance to a node in every band, a larger share of band 0's node
  (all switches off) than of band 15's, so the fastest band moves most and adjacent bands overlap more.
- Not run: the other corners. band_high on the extracted ring at tt, ss and ff is judged by `signoff run
  signoff/vco.toml`. From the schematic's ss fmax of 1.316 GHz the tt ratio put the extracted ss fmax near
  1.11 GHz (an estimate; the measured 1.121 GHz led to 44 starving units: Failures, F17).

On the second cut's sizes (MIM unit 2 x 2 um, two fixed units a node in the schematic, none drawn), the
layout's earlier versions (Failures, V8):

| netlist | fmin GHz | fmax GHz | worst adjacent overlap % | wall time |
|---|---|---|---|---|
| schematic with its wire loads (12 fF a ring node) | 0.6226 | 1.5460 | 73.4 | 8 min 21 s |
| extracted, first floorplan (banks under the NMOS row, 44 fF a node) | 0.5920 | 1.4542 | 73.7 | 11 min 24 s |
| extracted, banks beside the rows (39 to 43 fF a node) | 0.6053 | 1.5074 | 72.9 | 11 min 25 s |
