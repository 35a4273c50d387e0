* mbar_div: the two rhigh dividers on VOUT, the clamp tap FBC and the power-good tap FBP
* with its hysteresis switch and filter. Hand-written.
*
* Ports: VOUT  the rail
*        FBC   clamp tap, 0.754 of VOUT (set point 0.93 V / 0.754 = 1.234 V, mbar_clamp)
*        FBP   power-good tap, filtered: 0.8333 of VOUT while HYS is low (rising
*              threshold 0.875 V / 0.8333 = 1.050 V), 0.875 of VOUT while HYS is high
*              (falling threshold 0.875 V / 0.875 = 1.000 V): 50 mV of hysteresis
*        HYS   VOUT-domain logic level from mbar_pgood, high while PG is high
*        VSS   ground
*
* Unit segment: rhigh w = 1 um, l = 169 um, 250 kohm at tt/27 C (364 kohm at ss/-40 C,
* 156 kohm at ff/105 C: rhigh's -2300 ppm/K). Every segment of both strings has the
* same width; the FBP string uses eight identical units, to be drawn as one array
* interleaved with the FBC string's units (P1 C1 P2 C2 ... with dummies at both ends) so that
* gradients cancel in the FBP ratio. w = 1 um rather than 0.5 um: four times the area
* per ohm, half the mismatch (estimated 0.2 % sigma on the FBP ratio, 2 mV at VOUT;
* the pg bench's 30 samples give 3.5 mV sigma of the rising threshold for divider and
* comparator together).
*
* FBP string, 8 units = 2.0 Mohm, 0.60 uA at 1.2 V (tt, HYS high):
*   VOUT - RP1 (1 unit) - FBP - RP2..RP6 (5 units) - PB - RP7, RP8 (2 units) - VSS
*   HYS low : MSW shorts PB to VSS, FBP/VOUT = 5/6 = 0.8333.
*   HYS high: MSW is off, FBP/VOUT = 7/8 = 0.875.
* MSW's gate is HYS inverted (MHI, MHN), so the NMOS switch sits at ground, where its
* gate has the full VOUT of drive: Ron about 3 kohm at VOUT = 1.0 V, against 5 units
* (0.8 to 1.8 Mohm) above it: the HYS-low ratio is 0.83355 to 0.8338 instead of 0.83333,
* which lowers the rising threshold by 0.3 to 0.6 mV. While VOUT is below the inverter's
* threshold MSW is off and the ratio is 0.875; PG is low there anyway.
*
* FBP filter: CFP = 0.36 pF (cap_cmim 15.5 x 15.5 um) to VSS against the tap's
* Thevenin resistance, 1 || 5 units = 208 kohm (HYS low) or 1 || 7 units = 219 kohm (HYS
* high) at tt, with the strings' own distributed capacitance (about 0.1 pF) and the
* wire. Corner, FBP/VOUT 3 dB below its DC ratio (benches/bias_dc.sp, HYS high, 1.2 V):
* 1.58 MHz at tt, 1.01 MHz at ss/-40 C, 2.76 MHz at ff/105 C (rhigh's TC spreads it).
* Why this corner: VOUT carries about 70 mV peak-to-peak of 27 MHz ripple near the
* threshold (review R8). At 27.12 MHz FBP/VOUT is -25.0 dB (tt), -28.9 dB (ss/-40 C),
* -20.2 dB (ff/105 C): at most 6.9 mV peak-to-peak at FBP, 7.9 mV referred to VOUT,
* against the 50 mV hysteresis, so the ripple cannot make PG chatter, and the shift a
* slow comparator could make by rectifying it is at most half of that, 4 mV. That is the
* purpose of R8's 100 kHz, met with a corner 10 to 30 times higher. Review case S3's
* 1 to 2 MHz is met at tt and ss/-40 C (ff/105 C is faster still): the filter's time
* constant is 0.06 to 0.16 us, so when the RF amplitude drops fast, FBP follows VOUT
* through the falling threshold within a fraction of a microsecond, and the
* comparator, not the filter, sets how fast PG falls. A 100 kHz corner would add 1.6 us
* per time constant, while the rail can collapse in about that time.
*
* FBC string, 2.0 Mohm, 0.60 uA at 1.2 V (tt):
*   VOUT - RC1, RC2 (2 segments of 0.979 unit) - FBC - RC3..RC8 (6 units) - VSS
*   FBC/VOUT = 6 / (6 + 1.958) = 0.7540.
* Speed-up capacitor CFC = 1.0 pF (cap_cmim 25.8 x 25.8 um) across the upper resistor
* (0.49 Mohm): zero at 1/(2 pi 0.49 Mohm 1 pF) = 0.32 MHz, pole at 1/(2 pi 0.37 Mohm
* (1 pF + Cin)). A divider is flat when Cf = Cin Rlow / Rup = 3.1 Cin: CFC compensates
* it for Cin up to 0.33 pF, the clamp's input pair (4 um x 2 um) and its wire being about
* 0.05 to 0.1 pF. So the pole/zero pair nearly cancels and the tap neither lags nor
* leads much at the clamp loop's crossover (0.2 to 0.4 MHz). Phase of FBC from VOUT
* at 0.4 MHz (benches/bias_dc.sp): +2.4 to +3.1 degrees with Cin = 0.1 pF, -2.1 to
* -0.5 degrees with Cin = 0.3 pF, over the three corners. Without CFC the tap would
* lag 6 to 16 degrees there (hand estimate: its pole at 1.4 to 4.3 MHz for 0.3 to
* 0.1 pF). Above
* a few MHz FBC follows VOUT at Cf / (Cf + Cin), 0.77 to 0.91, which is what the
* clamp's fast local path through its Miller capacitor wants anyway.
*
* Headroom: none in the strings; the switch and its inverter need VOUT above about
* 0.8 V. Ratios at VOUT = 1.0 V (benches/bias_dc.sp, run by hand with signoff sim ...
* bias_dc --corner slow / fast): HYS low 0.83355 (ss/-40 C) and 0.8338 (ff/105 C),
* from MSW's Ron; HYS high 0.8750; FBC 0.7539 at both.
.subckt mbar_div VOUT FBC FBO FBP HYS VSS
* FBP string: eight identical units.
XRP1 VOUT FBP VSS rhigh w=1u l=169u b=0
XRP2 FBP P2 VSS rhigh w=1u l=169u b=0
XRP3 P2 P3 VSS rhigh w=1u l=169u b=0
XRP4 P3 P4 VSS rhigh w=1u l=169u b=0
XRP5 P4 P5 VSS rhigh w=1u l=169u b=0
XRP6 P5 PB VSS rhigh w=1u l=169u b=0
XRP7 PB P7 VSS rhigh w=1u l=169u b=0
XRP8 P7 VSS VSS rhigh w=1u l=169u b=0
* Hysteresis switch: shorts RP7 + RP8 while HYS is low. W/L = 4/0.6.
XMSW PB HB VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
* HYS inverter, minimum-current: nothing flows while HYS is at a rail.
XMHI HB HYS VOUT VOUT sg13_hv_pmos w=1u l=0.6u ng=1
XMHN HB HYS VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* FBP filter capacitor.
XCFP FBP VSS cap_cmim w=15.5u l=15.5u
* FBC string: two short upper segments, six units below.
XRC1 VOUT C1 VSS rhigh w=1u l=165.5u b=0
XRC2 C1 FBC VSS rhigh w=1u l=165.5u b=0
XRC3 FBC C3 VSS rhigh w=1u l=169u b=0
XRC4 C3 C4 VSS rhigh w=1u l=169u b=0
XRC5 C4 C5 VSS rhigh w=1u l=169u b=0
XRC6 C5 C6 VSS rhigh w=1u l=169u b=0
XRC7 C6 C7 VSS rhigh w=1u l=169u b=0
XRC8 C7 VSS VSS rhigh w=1u l=169u b=0
* Speed-up capacitor across the FBC string's upper resistor.
XCFC VOUT FBC cap_cmim w=25.8u l=25.8u
* FBO string, the overvoltage tap: six upper segments of 0.933 unit, two units below,
* FBO/VOUT = 2 / 7.6 = 0.2632, trip 0.35 V / 0.2632 = 1.33 V.
XRO1 VOUT O1 VSS rhigh w=1u l=157.7u b=0
XRO2 O1 O2 VSS rhigh w=1u l=157.7u b=0
XRO3 O2 O3 VSS rhigh w=1u l=157.7u b=0
XRO4 O3 O4 VSS rhigh w=1u l=157.7u b=0
XRO5 O4 O5 VSS rhigh w=1u l=157.7u b=0
XRO6 O5 FBO VSS rhigh w=1u l=157.7u b=0
XRO7 FBO O7 VSS rhigh w=1u l=169u b=0
XRO8 O7 VSS VSS rhigh w=1u l=169u b=0
* capacitive divider across the string: FBO keeps the string's ratio through VOUT's fast edges
XCOH VOUT FBO cap_cmim w=21u l=21u
XCOL FBO VSS cap_cmim w=36u l=36u
* Estimated wire loads: FBC runs about 150 um to the clamp, FBP about 150 um to the
* comparator.
XWC FBC VSS cparasitic c=20f
XWP FBP VSS cparasitic c=20f
.ends mbar_div
