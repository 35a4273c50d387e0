# The rectifier core's sizes and figures

`spice/mbar_core.spice` holds the circuit; this note keeps the figures that its head used to
carry, each with the run that made it. The core is drawn by `layout/core.tcl`
(docs/notes/layout.md) and every bench simulates its extraction.

MN1 pulls LA to ground while LA is below ground; its gate G1 is driven from the
opposite coil end LB through C1, so G1 is high exactly when LA is low. Source and
body are grounded: no body diode carries reverse current, and only one on-resistance
lies in the current path ("A High-Efficient Low-Voltage Rectifier for CMOS
Technology", section 2.1).

Coupling ratio k = Cc/(Cc + Cgs + Cgd + Cgb + Cf + Ctrim + Cwire), the seed paper's
divider (its eq. 2), with the small-signal capacitances at the bias point (drains at
VOUT, gates at V_GB): Cc = 7.0 pF against a fixed MIM Cf = 1.2 pF, the switch's gate
(about 3.2 to 3.7 pF over the corners) and the wire, and a binary trim bank
Ct = 1.0 pF (bit 0), 2Ct = 2.0 pF (bit 1). MIM carries 0.76 of the gate's load at the
default code (review R13), so k follows the MIM corner (+-10 %) and not the switch's
gate capacitance: k at code 10 spans 0.48 to 0.53 over the corners (0.46 to 0.52 with
the earlier 4.77 pF and no Cf). An .ac run of the switch, the capacitors and 0.25 pF
of wire at V_GB 0.2 / 0.3 / 0.1 V (private run of the kratio deck's circuit,
2026-12-25):
```
  code                  00     01     10 (default)   11
  k, tt/27 C            0.59   0.55   0.51           0.47
  k, ss/-40 C           0.62   0.57   0.53           0.49
  k, ff/105 C           0.56   0.52   0.48           0.45
```

On the extraction of the drawn core (bench core_k, V_GB 0.2 V at every corner,
`signoff run signoff/core.toml`, 2026-12-25): k at code 10 is 0.508 tt, 0.525 slow,
0.488 fast, with about 0.45 pF of extracted wiring on each gate.
The default keeps 0.01 above the 0.47 that review R13 asks of the extraction at fast;
the window is set with the gate bias (mbar_gbias), not with k. Cf keeps code 00 (every
code at RF-on, before VOUT closes the trim switches) below 0.6 at tt. The effective
swing ratio k_eff is lower, about 0.41, since Cgd couples the switch's own drain in
antiphase (review R2); `pce` prints both.
The trim capacitors hang from each gate to ground through an sg13_hv switch at their
ground end; a closed switch adds its capacitor to the gate and lowers k.

Headroom (DC operating points of the devices alone, outside the benches): the switches
need none, their gates being driven through C1, C2. A closed trim switch (gate at VOUT)
has 670 ohm at VOUT = 1.0 V and 330 ohm at 1.2 V at ss/-40 C (550 and 370 ohm at
ff/105 C), against 1/(w 2Ct) = 5.9 kohm. The shunt sinks 12 mA at ss/-40 C and 20 mA at
ff/105 C with SG = 1.1 V and VOUT = 1.3 V, against the 5 mA it must carry.

The coil shunt MX (1000/0.6 um on SG) took the stress at fast and 2.4 V from 3.30 to 3.13 V
in the stress bench, and leaked 4.9 points of PCE at fast while SG idled at 0.33 V; with SG
now near VSS the two shunts cost 0.02 points there (docs/notes/coil-shunt.md,
docs/notes/clamp.md).

## The fast coil shunt MF

MF (400/0.6 um, 40 fingers of 10 um, on the core's axis above the LA bar) is driven from
`mbar_ovp` (docs/notes/ovp.md). 200 um left `amp_step` at 3.291 V at slow and 2.4 V; 400 um
gave 3.218 V (scratch copies of `amp_step` made by `signoff sim`, 2026-12-26), since the
first cycles after the trip then lose more of the tank's energy.
