# The drawn core (layout/core.tcl): failures met, their causes and fixes

Runs named here are `signoff run signoff/core.toml` unless called private; private runs
(Magic's own DRC, timing decks) are kept out of the repository.

## 1. Notches where a wire meets a generated gate strip (M2.b)

Cause: the kit's MOS generator joins the gates of a multi-finger device with a Metal2
strip 0.2 um high, and draws each gate's Via1 pad 0.29 um high, so the strip's edge steps
by 0.045 um at every gate. The first cut stood a 0.4 um Metal2 spur on each trim switch's
strip and a 1 um pad on MX's strip (the SG connection); their edges fell 0.1 um from a via
pad's edge and left 0.1 um notches. The kit's KLayout deck found 20 (M2.b), Magic's full
rules 58 (private run), at the four trim switches and the two SG pads.

Fix: a join covers the strip's whole height over whole fingers, so no edge of it lies
within 0.21 um of a step: on each trim switch a Metal2 cap over the whole strip with the
spur on it, and on MX a pad over columns 40 to 42 (SG's riser moved to x = +-15.68 um).
Wires that meet a strip at its end (MN1's and MN2's gates, MS's gate) abut it there and
need nothing. DRC then found 0 errors.

## 2. Magic's full rules and the kit's MIM cells (not fixed; the deck that signs off passes)

Magic's `drc(full)` style, run by hand on build/layout/mbar_core.gds, reports errors only
inside the cells that `cap_cmim_draw` makes: MIM.e (TopMetal1 drawn 0.2 um inside the
MIM edge), on all eight caps, and on one generated cap alone too; and Slt.c (TopMetal1
wider than 30 um without slots), on the top plates of C1, C2 (68.3 um) and CT1A, CT1B
(36.5 um). The kit's KLayout deck, which signoff runs, takes TopMetal1 over MIM out of
the slot rule and passes both. The caps stay single: C1 drawn as nine 22.8 um units
would no longer match the schematic's w and l, and its perimeter term would add 1.5 %.

## 3. The main configuration on the extraction is slow (fixed)

Cause: Magic extracts each finger as a device, so mbar_core's extraction holds 388
sg13_hv_nmos instances where the schematic has 8 (ng = 150, 150, 50, 30 and four of 2). A private timing
of the `pce` deck (tt, 1.65 V, its first 2 us) took 51 s on the extraction against 6.7 s
on the schematic; a whole 45 us `pce` run at tt (`signoff sim signoff/mbar.toml pce
--corner tt`) had not finished after 17.5 min and was stopped. The spec stage of
`signoff run signoff/mbar.toml` took 851 s on the schematic.

Fix: `make extracted` runs `signoff extract signoff/core.toml mbar_core` (Magic's
extraction and the match) and tools/merge_fingers.py, which folds each transistor's
fingers back into one device named as in the schematic (w and ng added up, junction
areas and perimeters summed on their sides) and keeps every capacitor line; signoff/
mbar.toml's cell mbar_core reads it through its `extracted` key. The same `pce` run at
tt then took 113 s for its first 45 us run (`signoff sim signoff/mbar.toml pce --corner
tt`, 2026-12-25), as the schematic did.

## Floorplan, currents and ties of layout/core.tcl

```
Floorplan (um; the axis x = 0 is the mirror line, y = 0 the switch row's centre):

  y  107  ---------------------------- tie ring (top) ------------------------------
       35 .. 105  CF1 CT0A CT1A C1 | C2 CT1B CT0B CF2   MIM caps, bottoms at y = 35
       26 .. 30   TRIM1, TRIM0 (Metal3) across both halves
       14 .. 26   ST0A ST1A under their caps   MF (40 x 10 um)   ST1B ST0B
       12         top tie row (one segment per transistor array)
      -10 .. 10   MN1 (150 x 20 um)   MX (50 x 20 um)   MN2 (150 x 20 um)
      -15         bottom tie row
      -27 .. -13  VSS bus, Metal2 + Metal3
      -48 .. -28  MS (30 x 20 um), VOUT plate (Metal3) to the bottom edge
      -51         tie ring (bottom)
```

Currents (about 1 mA per um of Metal1/2 width taken as safe): LA, LB and VSS carry
about 25 mA peak per switch. LA leaves MN1's drains on 76 Via2 columns into a Metal3
plate with a Metal4 plate over it (17 um + 17 um); LB the same on MN2; VSS collects
the sources on Metal2 stripes into a 14 um Metal2 bus with Metal3 over it. MX, MF and MS
(5 to 17 mA) use the same plates; MF's drains drop onto the LA bar and its sources
rise to a Metal3 strap on the LB riser.

Latch-up (LU.b, N+ within 20 um of a substrate tie): a tie ring, a tie row above and
one below the transistor row, and a tie beside each trim switch. Each tie is one
command (tie ...), commented, so that a copy without one segment is easy to make:
without MN1's top segment its drains' top edge lies 25.1 um from the bottom row.
