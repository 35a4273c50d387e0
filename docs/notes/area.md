# Area (datasheet input)

Run: `make area` (`make layout`, then `python3 tools/area.py`), 2026-12-27, with mbar_ovp's 7.35 pF
tail capacitor, SG preset and rail detector, MF, the PMOS-pair clamp and the FBO tap. Its output, unedited:

| block | devices | device area (um²) | area (um²) | area from |
|---|---:|---:|---:|---|
| mbar_core | 17 | 22,825 | 60,686 | drawn: GDS bounding box 380.0 x 159.7 um |
| mbar_gbias | 7 | 3,225 | 9,675 | estimate: device area x 3.0 |
| mbar_iref | 12 | 9,120 | 27,360 | estimate: device area x 3.0 |
| mbar_div | 31 | 6,929 | 20,786 | estimate: device area x 3.0 |
| mbar_clamp | 11 | 8,363 | 25,089 | estimate: device area x 3.0 |
| mbar_pgood | 25 | 890 | 2,670 | estimate: device area x 3.0 |
| mbar_ovp | 44 | 8,934 | 26,803 | estimate: device area x 3.0 |
| total | 147 | 60,286 | 173,070 | drawn core + estimates |

Packing factor of the estimates: 3.0. The drawn core's bounding box is 2.66 times its own device area by the same count.

**What each figure is.** mbar_core's area is **drawn**: the bounding box of the cell
mbar_core in build/layout/mbar_core.gds, made by `make layout` from layout/core.tcl (380.0
x 159.7 um, the tie ring included), the 60,686 um² that README.md's sign-off table gives
for the core. Every other block is an **estimate**, not a layout: the sum of its devices'
areas from its subcircuit in spice/ (MOS channels with their source/drain diffusion per
finger, rhigh and rppd with their heads, MIM squares; tools/area.py's docstring gives each
rule and the kit's figures it uses) times a packing factor of 3.0 for spacing, wells,
guard rings, dummies and wiring. The factor is a judgement: the one drawn block comes to
2.66 times its own device area by the same count, and the estimated blocks' small matched
devices and long folded resistors pack worse than the core's arrays, so the factor is
rounded up. Read the estimates as good to perhaps +-50 %. The estimated wire loads
(cparasitic) have no area and are not counted as devices.

Where the estimates go: mbar_clamp's is mostly its 5 pF Miller capacitor CC, a 57.7 um
MIM square, its 20 Mohm pull-down RPD (0.5 x 7352 um of rhigh) and its 160/2 um pair; mbar_gbias's is its 4.0 pF GB capacitor (51.6 um square) and R1's 516 um of rppd;
mbar_div's is mostly its two rhigh strings, mbar_pgood's its delay capacitor CBD and
the comparator's pair and mirror, and mbar_iref's its 20 Mohm start-up resistor RS (0.5 x
7350 um of rhigh over an n-well), its two 1.5 pF ripple filters and its wide PMOS mirror;
mbar_ovp's is its MIM: the tail's 7.35 pF (70 um square), 1.35 pF on SX (30 um square) and
the SG preset's two 1 pF high-pass capacitors (26 um squares), with their rhigh resistors.

The total, 173,070 um², is the drawn core plus the six estimates. It leaves out what
joins the blocks, since no top level is drawn: their spacing, the wiring between them and
any pads.
