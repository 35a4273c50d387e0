* mbar_core: the capacitively gated two-NMOS rectifier, its coupling trim and the shunts

.subckt mbar_core LA LB G1 G2 VOUT SG SX TRIM1 TRIM0 VSS

* switches, 150 fingers of 20 um
* Gate driven from the opposite coil end through C1 (C2): on exactly while its drain is low.
XMN1 LA G1 VSS VSS sg13_hv_nmos w=3000u l=0.6u ng=150   $ 10 ohm at 0.2 V over threshold; L rated for 3.3 V
XMN2 LB G2 VSS VSS sg13_hv_nmos w=3000u l=0.6u ng=150

* coupling capacitors, top plate on the gate
XC1 G1 LB cap_cmim w=68.3u l=68.3u                      $ 7.0 pF
XC2 G2 LA cap_cmim w=68.3u l=68.3u

* fixed share of the gate's load, so that k follows MIM, not the switch
XCF1 G1 VSS cap_cmim w=28.3u l=28.3u                    $ 1.2 pF
XCF2 G2 VSS cap_cmim w=28.3u l=28.3u

* trim bank: 2.0 pF (bit 1) and 1.0 pF (bit 0) a gate, each grounded by a switch
XCT1A G1 T1A cap_cmim w=36.5u l=36.5u
XST1A T1A TRIM1 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2  $ well under 1/(w 2Ct) when closed
XCT0A G1 T0A cap_cmim w=25.8u l=25.8u
XST0A T0A TRIM0 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2
XCT1B G2 T1B cap_cmim w=36.5u l=36.5u
XST1B T1B TRIM1 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2
XCT0B G2 T0B cap_cmim w=25.8u l=25.8u
XST0B T0B TRIM0 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2

* VOUT shunt
XMS VOUT SG VSS VSS sg13_hv_nmos w=600u l=0.5u ng=30     $ 5 mA at 0.35 V over threshold, cold

* coil shunts across LA-LB
* MX shares SG with MS and takes the surplus from the tank, so the coil's swing and the
* switches' stress fall with it; MF is the overvoltage comparator's. L rated for 3.3 V.
XMX LA SG LB VSS sg13_hv_nmos w=1000u l=0.6u ng=50
XMF LA SX LB VSS sg13_hv_nmos w=400u l=0.6u ng=40
.ends mbar_core
