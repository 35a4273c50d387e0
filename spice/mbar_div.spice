* mbar_div: rhigh dividers on VOUT, the clamp tap FBC and the power-good tap FBP

.subckt mbar_div VOUT FBC FBO FBP HYS VSS

* FBP string, eight identical units, 250 kohm each
* Drawn as one array interleaved with the FBC string, dummies at both ends.
XRP1 VOUT FBP VSS rhigh w=1u l=169u b=0
XRP2 FBP P2 VSS rhigh w=1u l=169u b=0
XRP3 P2 P3 VSS rhigh w=1u l=169u b=0
XRP4 P3 P4 VSS rhigh w=1u l=169u b=0
XRP5 P4 P5 VSS rhigh w=1u l=169u b=0
XRP6 P5 PB VSS rhigh w=1u l=169u b=0
XRP7 PB P7 VSS rhigh w=1u l=169u b=0
XRP8 P7 VSS VSS rhigh w=1u l=169u b=0

* hysteresis switch: shorts RP7 and RP8 while HYS is low
XMSW PB HB VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1   $ at ground, so its gate has all of VOUT
XMHI HB HYS VOUT VOUT sg13_hv_pmos w=1u l=0.6u ng=1
XMHN HB HYS VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* FBP filter
XCFP FBP VSS cap_cmim w=15.5u l=15.5u

* FBC string: five segments above the tap, two below, near-equal lengths
* Tap 0.2836 = VREFC / 1.234 V, the clamp's set point; about 2 Mohm in all.
XRC1 VOUT C1 VSS rhigh w=1u l=192.69u b=0
XRC2 C1 C2 VSS rhigh w=1u l=192.69u b=0
XRC3 C2 C3 VSS rhigh w=1u l=192.69u b=0
XRC4 C3 C4 VSS rhigh w=1u l=192.69u b=0
XRC5 C4 FBC VSS rhigh w=1u l=192.69u b=0
XRC6 FBC C6 VSS rhigh w=1u l=190.72u b=0
XRC7 C6 VSS VSS rhigh w=1u l=190.72u b=0

* FBC's capacitive divider, matched to the string
* CFL with the clamp's input pair (0.34 pF) and the wire makes the tap flat in frequency.
XCFC VOUT FBC cap_cmim w=18.3u l=18.3u
XCFL FBC VSS cap_cmim w=24.5u l=24.5u

* FBO string, the overvoltage tap: six upper segments of 0.941 unit, two units below
* FBO = 2 / 7.646 = 0.2616 of VOUT, trip 0.35 V / 0.2616 = 1.338 V.
XRO1 VOUT O1 VSS rhigh w=1u l=159.0u b=0
XRO2 O1 O2 VSS rhigh w=1u l=159.0u b=0
XRO3 O2 O3 VSS rhigh w=1u l=159.0u b=0
XRO4 O3 O4 VSS rhigh w=1u l=159.0u b=0
XRO5 O4 O5 VSS rhigh w=1u l=159.0u b=0
XRO6 O5 FBO VSS rhigh w=1u l=159.0u b=0
XRO7 FBO O7 VSS rhigh w=1u l=169u b=0
XRO8 O7 VSS VSS rhigh w=1u l=169u b=0

* FBO's capacitive divider: FBO keeps the string's ratio through VOUT's fast edges
XCOH VOUT FBO cap_cmim w=21u l=21u
XCOL FBO VSS cap_cmim w=36u l=36u

* wires: FBC to the clamp, FBP to the comparator
XWC FBC VSS cparasitic c=20f
XWP FBP VSS cparasitic c=20f
.ends mbar_div
