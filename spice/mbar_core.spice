* mbar_core: the capacitively gated two-NMOS rectifier, its coupling trim and the shunts.
* Hand-written. Drawn by layout/core.tcl (build/layout/mbar_core.gds); LVS compares the
* layout with this subcircuit. It has no wire loads: the estimated ones (cparasitic, 100 fF
* on each gate, 300 fF on LA, LB and VOUT) went when the layout came, and every bench now
* simulates the layout's extraction in their place (signoff/mbar.toml, cell mbar_core).
*
* MN1 pulls LA to ground while LA is below ground; its gate G1 is driven from the
* opposite coil end LB through C1, so G1 is high exactly when LA is low. Source and
* body are grounded: no body diode carries reverse current, and only one on-resistance
* lies in the current path ("A High-Efficient Low-Voltage Rectifier for CMOS
* Technology", section 2.1).
*
* Coupling ratio k = Cc/(Cc + Cgs + Cgd + Cgb + Cf + Ctrim + Cwire), the seed paper's
* divider (its eq. 2), with the small-signal capacitances at the bias point (drains at
* VOUT, gates at V_GB): Cc = 7.0 pF against a fixed MIM Cf = 1.2 pF, the switch's gate
* (about 3.2 to 3.7 pF over the corners) and the wire, and a binary trim bank
* Ct = 1.0 pF (bit 0), 2Ct = 2.0 pF (bit 1). MIM carries 0.76 of the gate's load at the
* default code (review R13), so k follows the MIM corner (+-10 %) and not the switch's
* gate capacitance: k at code 10 spans 0.48 to 0.53 over the corners (0.46 to 0.52 with
* the earlier 4.77 pF and no Cf). An .ac run of the switch, the capacitors and 0.25 pF
* of wire at V_GB 0.2 / 0.3 / 0.1 V (private run of the kratio deck's circuit,
* 2026-12-25):
*   code                  00     01     10 (default)   11
*   k, tt/27 C            0.59   0.55   0.51           0.47
*   k, ss/-40 C           0.62   0.57   0.53           0.49
*   k, ff/105 C           0.56   0.52   0.48           0.45
* On the extraction of the drawn core (bench core_k, V_GB 0.2 V at every corner,
* `signoff run signoff/core.toml`, 2026-12-25): k at code 10 is 0.508 tt, 0.525 slow,
* 0.488 fast, with about 0.45 pF of extracted wiring on each gate.
* The default keeps 0.01 above the 0.47 that review R13 asks of the extraction at fast;
* the window is set with the gate bias (mbar_gbias), not with k. Cf keeps code 00 (every
* code at RF-on, before VOUT closes the trim switches) below 0.6 at tt. The effective
* swing ratio k_eff is lower, about 0.41, since Cgd couples the switch's own drain in
* antiphase (review R2); `pce` prints both.
* The trim capacitors hang from each gate to ground through an sg13_hv switch at their
* ground end; a closed switch adds its capacitor to the gate and lowers k.
*
* Headroom (DC operating points of the devices alone, outside the benches): the switches
* need none, their gates being driven through C1, C2. A closed trim switch (gate at VOUT)
* has 670 ohm at VOUT = 1.0 V and 330 ohm at 1.2 V at ss/-40 C (550 and 370 ohm at
* ff/105 C), against 1/(w 2Ct) = 5.9 kohm. The shunt sinks 12 mA at ss/-40 C and 20 mA at
* ff/105 C with SG = 1.1 V and VOUT = 1.3 V, against the 5 mA it must carry.
*
* Ports: LA LB G1 G2 VOUT SG SX TRIM1 TRIM0 VSS
.subckt mbar_core LA LB G1 G2 VOUT SG SX TRIM1 TRIM0 VSS
* Switches. W = 3 mm: Ron about 10 ohm at a gate only 0.2 V over threshold, where the
* conduction window is right; L = 0.6 um, the length rated for 3.3 V drain-gate.
* 150 fingers of 20 um.
XMN1 LA G1 VSS VSS sg13_hv_nmos w=3000u l=0.6u ng=150
XMN2 LB G2 VSS VSS sg13_hv_nmos w=3000u l=0.6u ng=150
* Coupling capacitors, top plate (PLUS) on the gate so that the bottom plate's
* substrate capacitance loads the coil end, not the gate. 68.3 x 68.3 um = 7.0 pF.
XC1 G1 LB cap_cmim w=68.3u l=68.3u
XC2 G2 LA cap_cmim w=68.3u l=68.3u
* Fixed share of the gate's load in MIM: Cf = 1.2 pF (28.3 x 28.3 um), top plate on the
* gate.
XCF1 G1 VSS cap_cmim w=28.3u l=28.3u
XCF2 G2 VSS cap_cmim w=28.3u l=28.3u
* Trim bank. Bit 1: 2Ct = 2.0 pF (36.5 x 36.5 um); bit 0: Ct = 1.0 pF (25.8 x 25.8 um).
* Switch W = 20 um, L = 0.6 um: Ron 0.33 to 0.37 kohm at VOUT = 1.2 V, well below
* 1/(w 2Ct) = 5.9 kohm, so a closed switch grounds its capacitor.
XCT1A G1 T1A cap_cmim w=36.5u l=36.5u
XST1A T1A TRIM1 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2
XCT0A G1 T0A cap_cmim w=25.8u l=25.8u
XST0A T0A TRIM0 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2
XCT1B G2 T1B cap_cmim w=36.5u l=36.5u
XST1B T1B TRIM1 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2
XCT0B G2 T0B cap_cmim w=25.8u l=25.8u
XST0B T0B TRIM0 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2
* Shunt. Sinks 5 mA at VOUT = 1.3 V with its gate 0.35 V over threshold at ss/-40 C:
* about 9 uA per square there, so W/L = 600/0.5. VOUT never exceeds about 1.5 V,
* so the shortest hv length, 0.45 um, would be allowed; 0.5 um keeps some margin.
XMS VOUT SG VSS VSS sg13_hv_nmos w=600u l=0.5u ng=30
* Coil shunt across LA-LB, driven from the same SG ("MBAR architecture", "Device
* stress": the fallback; review R14; docs/notes/coil-shunt.md). While the clamp sinks,
* it loads the tank directly: the coil ends' amplitude falls and the rectifier carries
* no surplus, so VOUT's ripple and Va both fall and the switches' drain-gate peak with
* them (stress bench, fast, 2.4 V: 3.30 V without it, 3.13 V with it). Its source is
* whichever coil end is low, held near VSS by the conducting switch, so it sees the same
* Vgs as MS. Its drain-source reaches the coil ends' peak (about 2.7 V at 2.4 V
* amplitude): L = 0.6 um, the length the kit rates for 3.3 V on sg13_hv NMOS. W = 1000 um
* in 50 fingers of 20 um. It idles at the pce point with up to 2.4 V drain-source and SG
* at 0.33 V (ff/105 C) and leaks there: 4.9 points of PCE at fast, where the row has
* 13 points of margin (a 1.2 um channel leaked 2.7 points but gave 3.19 V of stress).
XMX LA SG LB VSS sg13_hv_nmos w=1000u l=0.6u ng=50
* Fast coil shunt, gate SX from mbar_ovp: about 17 mA at 1.3 V of gate, four times the surplus.
XMF LA SX LB VSS sg13_hv_nmos w=400u l=0.6u ng=40
.ends mbar_core
