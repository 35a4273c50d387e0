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
