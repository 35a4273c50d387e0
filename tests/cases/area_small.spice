* A small netlist of known device area for tests/test_area.py. Hand-written.
* Worked by hand (um^2), z1 = 0.34, z2 = 0.38, lhead = 0.86:
*   XM1  w 10 / ng 2 = 5 per finger, 2 x 1 + 2 x 0.34 + 0.38 = 3.06 long:   15.30
*   XM2  2 x 1, 0.5 + 0.68 = 1.18 long, m = 2:                                4.72
*   XR1  0.5 x (10 + 0.86):                                                   5.43
*   XR2  1 x (20 + 0.86), m = 2 (on a continuation line):                    41.72
*   XC1  10 x 5:                                                             50.00
*   XW   a wire load: no area, not counted
* Sum 117.17 um^2 in 5 devices. The other subcircuit must not be counted.
.subckt other A VSS
XC9 A VSS cap_cmim w=100u l=100u
.ends other
.subckt small A B VOUT VSS
XM1 A B VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XM2 A B VOUT VOUT sg13_hv_pmos w=2u l=0.5u ng=1 m=2 ; two in parallel
XR1 A B VSS rhigh w=0.5u l=10u b=0
XR2 A VSS VSS rppd w=1u
+ l=20u m=2
XC1 A VSS cap_cmim w=10u l=5u
XW A VSS cparasitic c=10f
.ends small
