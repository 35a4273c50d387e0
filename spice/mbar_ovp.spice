* mbar_ovp: overvoltage comparator on FBO against VREFC, driving the fast coil shunt's gate SX

.subckt mbar_ovp FBO VREFC VREFP SX SG VOUT VSS

* bias from VOUT, no reference needed
XRB PB VSS VSS rhigh w=0.5u l=1200u b=0
XMPB PB PB VOUT VOUT sg13_hv_pmos w=2u l=2u ng=1
XMPT T PB VOUT VOUT sg13_hv_pmos w=12u l=2u ng=3     $ tail, six times the bias
* A fast rise of VOUT lends the pair its current through CT. A fast fall takes it back, and
* the tail must then recharge CT before the pair can let MF go: hence the tail's size.
XCT VOUT T cap_cmim w=70u l=70u

* input pair and mirror load
* O falls when FBO passes VREFC. It idles high, so VOUT's edges push it away from the trip
* while the pair is still unbiased.
XMP1 O FBO T VOUT sg13_hv_pmos w=40u l=2u ng=4       $ 80 um^2 each: offset
XMP2 D2 VREFC T VOUT sg13_hv_pmos w=40u l=2u ng=4
XMN1 O D2 VSS VSS sg13_hv_nmos w=16u l=4u ng=2
XMN2 D2 D2 VSS VSS sg13_hv_nmos w=16u l=4u ng=2

* hysteresis: while SX is high, a twentieth of the tail current more out of O
XMK1 K NB VSS VSS sg13_hv_nmos w=1.2u l=4u ng=1
XMK2 O SX K VSS sg13_hv_nmos w=1u l=0.45u ng=1

* inverters
XI1P X1 O VOUT VOUT sg13_hv_pmos w=2u l=0.45u ng=1
XI1N X1 O VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1     $ trips high: O need not fall far
XI2P SXB X1 VOUT VOUT sg13_hv_pmos w=6u l=0.45u ng=1
XI2N SXB X1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1

* SX driver
* Up at once; down by a bias-sized current, so that MF hands the surplus back to the
* load over microseconds; held at VSS once MF is off.
XI4P SX SXB VOUT VOUT sg13_hv_pmos w=40u l=0.45u ng=4
XMPR NB PB VOUT VOUT sg13_hv_pmos w=2u l=2u ng=1
XMNB NB NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMNR SX NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1       $ release
XILP SXL SX VOUT VOUT sg13_hv_pmos w=0.5u l=2u ng=1  $ switches below MF's threshold
XILN SXL SX VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMNE HX SXB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMNH SX SXL HX VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMHK HX VSS VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1     $ off: its leakage keeps HX from floating in a firing
XCSX SX VSS cap_cmim w=30u l=30u                    $ the release rate; holds SX against the coil's swing

* SG preset
* When the comparator fires, MPP pumps the clamp's shunt gate SG up to the level of MRR, a
* replica of MS and MX at a thirteenth of their W/L, where the shunts begin to conduct. The
* clamp's OTA then takes the surplus over from MF within microseconds instead of climbing
* from SG's idle level near VSS. Both are switched through 1.5 us high-pass networks on the
* firing's edge and fade out over about a microsecond, so in a long firing the replica does
* not hold SG against the OTA. A logic cut-off instead stalled ngspice at its edge.
XQ1P Q1 X1 VOUT VOUT sg13_hv_pmos w=2u l=0.45u ng=1
XQ1N Q1 X1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XQ2P Q2 Q1 VOUT VOUT sg13_hv_pmos w=2u l=0.45u ng=1
XQ2N Q2 Q1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCP Q1 GP cap_cmim w=26u l=26u
XRP GP VOUT VSS rhigh w=0.5u l=550u b=0
XCR Q2 GR cap_cmim w=26u l=26u
XRR GR VSS VSS rhigh w=0.5u l=550u b=0
XMPP SG GP VOUT VOUT sg13_hv_pmos w=5u l=0.5u ng=1
XMRR SG SG RS VSS sg13_hv_nmos w=120u l=0.55u ng=12
XMRS RS GR VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
XMRK RS VSS VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1    $ off: its leakage keeps RS from floating

* rail detector, H low below about 1.1 V
* Below it the pair has too little headroom to let MF go, and MF would hold the rail there:
* MFO then holds O high and MFR pulls SX down. MA against a sink on VREFP needs no bias, as
* power-good's detector; CH lets H follow VOUT's fast edges.
XMA H VSS VOUT VOUT sg13_hv_pmos w=0.45u l=4.6u ng=1
XCH VOUT H cap_cmim w=4.5u l=4.5u
XMS1 H VREFP S1 VSS sg13_hv_nmos w=0.6u l=4.2u ng=2
XMS2 S1 VREFP VSS VSS sg13_hv_nmos w=0.6u l=4.2u ng=2
XMYP Y H VOUT VOUT sg13_hv_pmos w=0.5u l=0.5u ng=1
XMYN Y VOUT VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1    $ weak, draws current only while Y is high
XMFO O H VOUT VOUT sg13_hv_pmos w=1u l=0.45u ng=1
XMFR SX Y VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* estimated wire loads: SX, FBO and SG run to other blocks; O stays beside the pair and I1
XWS SX VSS cparasitic c=50f
XWF FBO VSS cparasitic c=20f
XWO O VSS cparasitic c=5f
XWX X1 VSS cparasitic c=10f
XWB SXB VSS cparasitic c=20f
XWL SXL VSS cparasitic c=10f
XWD D2 VSS cparasitic c=10f
XWG SG VSS cparasitic c=20f
.ends mbar_ovp
