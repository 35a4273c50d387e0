* mbar_ovp: overvoltage comparator on FBO against VREFC, driving the fast coil shunt's gate SX

.subckt mbar_ovp FBO VREFC SX VOUT VSS

* bias from VOUT, no reference needed
XRB PB VSS VSS rhigh w=0.5u l=1200u b=0
XMPB PB PB VOUT VOUT sg13_hv_pmos w=2u l=2u ng=1
XMPT T PB VOUT VOUT sg13_hv_pmos w=4u l=2u ng=1      $ tail, twice the bias
* A fast rise of VOUT lends the pair its current through CT.
XCT VOUT T cap_cmim w=50u l=50u

* input pair and mirror load
* O falls when FBO passes VREFC. It idles high, so VOUT's edges push it away from the trip
* while the pair is still unbiased.
XMP1 O FBO T VOUT sg13_hv_pmos w=40u l=2u ng=4       $ 80 um^2 each: offset
XMP2 D2 VREFC T VOUT sg13_hv_pmos w=40u l=2u ng=4
XMN1 O D2 VSS VSS sg13_hv_nmos w=16u l=4u ng=2
XMN2 D2 D2 VSS VSS sg13_hv_nmos w=16u l=4u ng=2

* hysteresis: while SX is high, a tenth of the bias current more out of O
XMK1 K NB VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1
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
XCSX SX VSS cap_cmim w=30u l=30u                    $ the release rate; holds SX against the coil's swing

* estimated wire loads
XWS SX VSS cparasitic c=50f
XWF FBO VSS cparasitic c=20f
.ends mbar_ovp
