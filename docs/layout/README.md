# mbar_core, drawn

`layout/core.tcl` (hand-written, Magic) places the kit's generators (`sg13_hv_nmos_draw`,
`cap_cmim_draw`) for every device of `spice/mbar_core.spice` at the schematic's sizes and
joins them with plain paint. `make layout` writes `build/layout/mbar_core.gds` (1.4 s);
`make layout-png` renders `mbar_core.png` from it with `mbar_core_png.py` (KLayout). The
PNG is generated: it shows the GDS that `layout/core.tcl` of the same commit writes.

![mbar_core](mbar_core.png)

Floorplan (380 x 159.7 um), mirrored about the vertical centre line: MN1, MX, MN2 in one
row (150, 50, 150 fingers of 20 um), a substrate-tie row above and below it; the VSS bus
(Metal2 and Metal3, 14 um) under it; MS at the lower (VOUT) edge with VOUT's Metal3
plate; the trim switches under their caps; the MIM caps in a row on top, C1 and C2 beside
the centre line with LB and LA rising to them on Metal4, their top plates joined on
TopMetal1 to the gate risers at the outer edges; a tie ring around it all. LA and LB leave
the drains on Via2 columns into a Metal3 plate with Metal4 over it, 17 um of each, for
the switches' 25 mA peaks.

## Sign-off of the drawn core

`signoff run signoff/core.toml`, 2026-12-25 (15 s wall, 40 s CPU; `SIGNOFF PASS`):

| item | result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors (density and antenna rules not run: not a finished tile) |
| LVS, Magic and netgen | match: 388 MOS fingers, 8 MIM, every port on its net |
| area (`mbar_core.area_um2`) | 60 686 um2 |
| wiring capacitance (`mbar_core.wiring_fF`, C only) | 2442 fF, of which about 0.45 pF on each gate |
| coupling ratio k at code 10 (`core_k`, extraction) | 0.508 tt, 0.525 slow, 0.488 fast (row: 0.45 to 0.6) |

G1's 0.45 pF (0.31 pF to VSS, 0.12 pF to LA; G2 the mirror) is mostly the generator's
source and drain contact stripes beside the gate poly, about 1.2 fF a finger side in
Magic's extraction of the switch cell alone; the schematic had estimated 0.1 pF of gate
wire. k at fast stays 0.018 above the 0.47 that "MBAR design review", R13 asks.

The project's own layout rules run as the bench `own_rules` (benches/own_rules.py,
mbar/own_rules.py) under `signoff run signoff/mbar.toml`: the farthest N+ lies 17.47 um
from a substrate tie (row latchup_tie, 20 um) and no space beside a wide line is below
its rule (row wide_metal_space); with the tie row over MN1 left out (the planted fault
tests/faults/tie_gap.patch) the figure is 25.06 um and the row fails, as it must
(`make test`, 2026-12-25). Magic's full-rules DRC, run by hand, flags only the kit's own
MIM cells (docs/notes/layout.md).
