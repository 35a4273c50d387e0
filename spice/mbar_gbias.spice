* mbar_gbias: the switches' gate bias, a diode-connected replica of the switch.
* Hand-written.
*
* The conduction window opens when V_GB + k_eff Va sin(wt) passes the switch's Vth_eff
* and should open when the drain falls below ground, so V_GB = Vth_eff - k_eff VOUT
* (architecture, "The conduction window"). A diode-connected copy of the switch, fed a
* small current, sits a fixed number of n UT decades below the switch's threshold, so
* V_GB follows Vth over process and temperature.
*
* MD is the switch's exact geometry (W 3 mm, L 0.6 um, 150 fingers) at IBG = 50 nA,
* 17 pA per um of width. Bench pce (whole circuit, mbar_iref's own IBG) measures
* V_GB = 0.316 V at tt/27 C, 0.480 V at ss/-40 C, 0.106 V at ff/105 C, against switch
* thresholds (Vgs at 0.1 uA/um) of 0.612, 0.718 and 0.482 V: the gap is proportional to
* absolute temperature (n UT ln of the density ratio), 0.24 V cold and 0.38 V hot, which
* is what leaves PCE short at slow (docs/notes/r1-window.md).
* Headroom: none needed; IBG is a PMOS mirror output of mbar_iref, which holds its
* current down to its drain at VOUT - 0.15 V, far above 0.48 V on a 1.0 V rail.
*
* Each gate returns to GB through an rhigh resistor: 300 kohm (R1, R2) with about 9.7 pF
* at the gate (Cc + Cg + 2Ct at code 10) makes a 2.9 us high-pass, 40x the RF period, so
* the gate follows the coupling capacitor; each loses V_gate^2/2R = 0.5 uW at the 0.53 V
* of gate amplitude at typical (k_eff 0.39 x Va 1.34 V).
* 0.5 um x 110 um, b = 0 (one bar): 1360 ohm/sq x 220 sq = 300 kohm.
* GB needs no capacitor of its own: MD's 3.3 pF of gate holds it against the 27 MHz
* even-harmonic currents of the two resistors (their fundamentals cancel, since G1 and
* G2 swing in antiphase), and more would slow the bias's start from 50 nA.
*
* Ports: IBG G1 G2 VSS
.subckt mbar_gbias IBG G1 G2 VSS
XMD IBG IBG VSS VSS sg13_hv_nmos w=3000u l=0.6u ng=150
XR1 IBG G1 VSS rhigh w=0.5u l=110u b=0
XR2 IBG G2 VSS rhigh w=0.5u l=110u b=0
.ends mbar_gbias
