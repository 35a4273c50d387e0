* mbar_core: the capacitively gated two-NMOS rectifier, its coupling trim and the shunt.
* Hand-written. This is the block to be drawn (layout/core.tcl, not written yet).
*
* MN1 pulls LA to ground while LA is below ground; its gate G1 is driven from the
* opposite coil end LB through C1, so G1 is high exactly when LA is low. Source and
* body are grounded: no body diode carries reverse current, and only one on-resistance
* lies in the current path ("A High-Efficient Low-Voltage Rectifier for CMOS
* Technology", section 2.1).
*
* Coupling ratio k = Cc/(Cc + Cgs + Cgd + Cgb + Ctrim + Cwire), the seed paper's divider
* (its eq. 2), with the small-signal capacitances at the bias point (drains at VOUT, gates
* at V_GB): Cc = 4.77 pF against about 3.4 pF of switch gate and wire, and a binary trim
* bank Ct = 0.77 pF (bit 0), 2Ct = 1.55 pF (bit 1). The bench `pce` measures k at the
* default code by .ac (benches/rf.py, kratio_deck); with V_GB at each corner's value:
*   code                  00     01     10 (default)   11
*   k, tt/27 C            0.58   0.53   0.49           0.46
*   k, ss/-40 C           0.62   0.56   0.52           0.48
*   k, ff/105 C           0.54   0.49   0.46           0.43
* The default sits near the low end of the specification's 0.45 to 0.6 at every corner,
* where PCE is highest (docs/notes/r1-window.md); the effective swing ratio k_eff is lower
* still, about 0.38 at code 10, since Cgd couples the switch's own drain in antiphase
* (review R2).
* The trim capacitors hang from each gate to ground through an sg13_hv switch at their
* ground end; a closed switch adds its capacitor to the gate and lowers k.
*
* Headroom (DC operating points of the devices alone, outside the benches): the switches
* need none, their gates being driven through C1, C2. A closed trim switch (gate at VOUT)
* has 670 ohm at VOUT = 1.0 V and 330 ohm at 1.2 V at ss/-40 C (550 and 370 ohm at
* ff/105 C), against 1/(w Ct) = 15 kohm. The shunt sinks 12 mA at ss/-40 C and 20 mA at
* ff/105 C with SG = 1.1 V and VOUT = 1.3 V, against the 5 mA it must carry.
*
* Ports: LA LB G1 G2 VOUT SG TRIM1 TRIM0 VSS
.subckt mbar_core LA LB G1 G2 VOUT SG TRIM1 TRIM0 VSS
* Switches. W = 3 mm: Ron about 10 ohm at a gate only 0.2 V over threshold, where the
* conduction window is right; L = 0.6 um, the length rated for 3.3 V drain-gate.
* 150 fingers of 20 um.
XMN1 LA G1 VSS VSS sg13_hv_nmos w=3000u l=0.6u ng=150
XMN2 LB G2 VSS VSS sg13_hv_nmos w=3000u l=0.6u ng=150
* Coupling capacitors, top plate (PLUS) on the gate so that the bottom plate's
* substrate capacitance loads the coil end, not the gate. 56.4 x 56.4 um = 4.77 pF.
XC1 G1 LB cap_cmim w=56.4u l=56.4u
XC2 G2 LA cap_cmim w=56.4u l=56.4u
* Trim bank. Bit 1: 2Ct = 1.55 pF (32.1 x 32.1 um); bit 0: Ct = 0.77 pF (22.7 x 22.7 um).
* Switch W = 20 um, L = 0.6 um: Ron 0.33 to 0.37 kohm at VOUT = 1.2 V, well below
* 1/(w Ct) = 15 kohm, so a closed switch grounds its capacitor.
XCT1A G1 T1A cap_cmim w=32.1u l=32.1u
XST1A T1A TRIM1 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2
XCT0A G1 T0A cap_cmim w=22.7u l=22.7u
XST0A T0A TRIM0 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2
XCT1B G2 T1B cap_cmim w=32.1u l=32.1u
XST1B T1B TRIM1 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2
XCT0B G2 T0B cap_cmim w=22.7u l=22.7u
XST0B T0B TRIM0 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2
* Shunt. Sinks 5 mA at VOUT = 1.3 V with its gate 0.35 V over threshold at ss/-40 C:
* about 9 uA per square there, so W/L = 600/0.5. VOUT never exceeds about 1.5 V,
* so the shortest hv length, 0.45 um, would be allowed; 0.5 um keeps some margin.
XMS VOUT SG VSS VSS sg13_hv_nmos w=600u l=0.5u ng=30
* Estimated wire loads until the layout is extracted: gate runs about 150 um,
* coil ends about 300 um of wide metal, the output about 300 um.
XW1 G1 VSS cparasitic c=100f
XW2 G2 VSS cparasitic c=100f
XWA LA VSS cparasitic c=300f
XWB LB VSS cparasitic c=300f
XWO VOUT VSS cparasitic c=300f
.ends mbar_core
