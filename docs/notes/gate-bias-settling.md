# The gate bias settles slowly after RF-on

**Seen.** A core + gate-bias run at typical (tools/window_sweep.py's deck, a script removed with the reference-fed gate bias and kept in the history at commit 01b0279; IBG an ideal
50 nA, transient from the operating point, 60 us) took about 50 us before VOUT drifted
less than 1 mV over 20 cycles: VOUT 1.068 V at 10 us, 1.187 V at 30 us, 1.206 V at 50 us,
1.209 V at 60 us; the gate-bias node GB fell from 0.41 V to 0.31 V over the same time. The
first 12 us window of the sweep failed `measure.settled` with 16 mV of drift.

**Cause.** At RF-on the coil ends' DC level rises with VOUT from 0 to 1.2 V, and C1, C2
couple that step into the gates (about 0.67 V, Cc over the gate's total). The gates
return to GB through 300 kohm within a few microseconds, so their charge, about 2 x 8 pF x
0.67 V = 11 pC, must leave through the replica diode, which is biased at only 50 nA to
sit 0.3 V below the switch's threshold. Above its set point the diode's current grows
exponentially, so the bulk leaves quickly, but the tail decays with C_eff n UT / IBG =
19 pF x 34 mV / 50 nA, about 13 us.

**Fix, for now.** None in the circuit: the low current density is what puts V_GB on the
window line, and a larger IBG needs a proportionally wider diode. The benches run long
enough instead: `pce` simulates 45 us+ from RF-on, `whole` 150 us, and every measurement
fails when VOUT has not settled, so a short run can never give a figure. A faster start
(a bias that is stronger while GB is above its set point) is left for when the blocks are
polished; the start time is printed by `whole` (t_vout_us).

**Fixed (review R11), 2026-12-25.** The circuit now settles; docs/notes/gate-bias.md has
the design and the runs. Two things were slow, not one: the replica's 50 nA (GB's own
tail), and the gates' DC level, which relaxes through the gate resistors with a time
constant of about 11 us at slow even with an ideal V_GB (357 kohm of rhigh, 1.46 times
its tt value at -40 C and wcs). The gate bias is now a replica less a resistor drop fed
with 2 uA (GB at about 20 kohm, sinking exponentially more above its set point), the
gate resistors are 50 kohm (rhigh, 73 kohm at slow), and the reference starts at VOUT = 0.79 V at slow
(3.2 to 4.0 us after RF-on). `pce` runs 25 us and fails unless GB moved less than 1 mV over
the last 10 us (mbar.measure.drift) as well as VOUT over the last 20 cycles; it read
+0.14 / -0.10 / -0.10 mV at slow / tt / fast with rppd gate resistors. `whole` now runs
50 us and judges GB's drift the same way (benches/whole.sp, benches/whole_post.py).
