# Device stress margins, per device (datasheet input)

Run: the sign-off of a clean clone (`.ci/run`, `make test`, 2026-12-27, the run whose
times README.md gives): bench stress writes `stress_devices.csv` in each corner's folder,
build/signoff/mbar/spec/stress/CORNER_vdd_2.4/ (mbar.measure.stress_by_device, not
committed), and `python3 tools/stress_margins.py` on the three folders typed the tables
below. **View:** mbar_core's devices (MN1, MN2, MX, MF, MS, the trim switches) are
from its **extraction** (layout/core.tcl, capacitance only, fingers merged:
build/extracted/mbar_core.merged.spice); the other blocks (mbar_gbias, mbar_iref,
mbar_div, mbar_clamp, mbar_pgood, mbar_ovp) are their **schematics**, as no other block is drawn
(signoff prints the row "on the schematic" for that reason). These are not model figures.

**Condition, every row:** bench `stress`, the row `stress` of the specification: the coil
switched on at t = 0 (RF-on) at 2.4 V open-circuit amplitude per half-winding, 100 uA
of load (12 kohm) with 400 pF on VOUT, trim code 10, the PMU's references of
benches/common.sp, 40 us of transient. Each row gives the device's worst terminal pair
over the whole run from RF-on and the time at which it peaks. A pair "a-b" is
|v(a) - v(b)| over the terminals d, g, s, b; where two pairs peak alike (a grounded
source and body) the first in the order d-g, d-s, d-b, g-s, g-b, s-b is named. Margin is
3.3 V less the peak: the row's limit, applied to every pair of every sg13_hv device.
The process specification rates sg13_hv NMOS at 3.3 V for L >= 0.6 um ("MBAR
architecture", "Device stress"); **MS has L = 0.5 um**, which spice/mbar_core.spice takes
as allowed because VOUT never exceeds about 1.5 V. Its margin is given to the same 3.3 V;
its own rating at 0.5 um is not stated in the documents read for this note (its peak,
1.30 to 1.35 V, is VOUT's).

**Not this table's condition:** the project's row `amp_step_stress`, the switches through
an amplitude step from 1.25 V to 1.8 and 2.4 V while the clamp is idle (at 2.4 V landing at
seven phases of the RF cycle) and through RF gaps of 2 and 5 us, 3.22 to 3.29 V at the
three corners (met, the same run) and 3.32 / 3.39 V at 105 C with tt / ss transistors, over
3.3 V (docs/notes/ovp.md, section 10), and the load release (`load_step`, 1.8 and 2.4 V),
3.18 to 3.26 V (met, the same run); `make crossings` gave
3.23 V at ff with wcs passives on an earlier design (docs/notes/crossings.md). These
tables do not cover those cases, and the datasheet's stress margins hold only for the
condition above.

## Summary

| device | worst pair | tt: peak, margin | slow: peak, margin | fast: peak, margin |
|---|---|---|---|---|
| MN1 (switch, LA) | d-g | 3.130 V, 0.170 V | 3.088 V, 0.212 V | 3.155 V, 0.145 V |
| MN2 (switch, LB) | d-g | 3.130 V, 0.170 V | 3.088 V, 0.212 V | 3.155 V, 0.145 V |
| MX (coil shunt) | d-s | 2.760 V, 0.540 V | 2.740 V, 0.560 V | 2.780 V, 0.520 V |
| MF (fast coil shunt) | d-s | 2.760 V, 0.540 V | 2.740 V, 0.560 V | 2.780 V, 0.520 V |
| MS (VOUT shunt, L 0.5 um) | d-s | 1.304 V, 1.996 V | 1.345 V, 1.955 V | 1.310 V, 1.990 V |
| trim switches, the worst of four | mbar_core ST1A d-g, mbar_core ST1B d-g | 1.306 V, 1.994 V | 1.345 V, 1.955 V | 1.313 V, 1.987 V |
| the other blocks' devices, the worst | mbar_ovp MNH d-s, mbar_pgood MA g-s | 1.304 V, 1.996 V | 1.405 V, 1.895 V | 1.310 V, 1.990 V |

### tt

| block | device | role | worst pair | at, from RF-on | peak | margin to 3.3 V |
|---|---|---|---|---:|---:|---:|
| mbar_core | MN1 | switch (LA) | d-g | 39.25 us | 3.130 V | 0.170 V |
| mbar_core | MN2 | switch (LB) | d-g | 39.29 us | 3.130 V | 0.170 V |
| mbar_core | MX | coil shunt LA-LB | d-s | 38.81 us | 2.760 V | 0.540 V |
| mbar_core | MS | VOUT shunt | d-s | 21.11 us | 1.304 V | 1.996 V |
| mbar_core | ST1A | trim switch, bit 1, G1 | d-g | 21.59 us | 1.306 V | 1.994 V |
| mbar_core | ST1B | trim switch, bit 1, G2 | d-g | 21.56 us | 1.306 V | 1.994 V |
| mbar_core | ST0A | trim switch, bit 0, G1 | d-s | 0.65 us | 1.030 V | 2.270 V |
| mbar_core | ST0B | trim switch, bit 0, G2 | d-s | 0.69 us | 1.032 V | 2.268 V |
| mbar_gbias | MR | replica | g-s | 0.66 us | 0.587 V | 2.713 V |
| mbar_iref | MP3 | mirror diode | d-s | 0.47 us | 0.665 V | 2.635 V |
| mbar_iref | MP4 | mirror | d-s | 0.43 us | 0.985 V | 2.315 V |
| mbar_iref | MN1 | core diode | d-s | 0.50 us | 0.730 V | 2.570 V |
| mbar_iref | MN2 | core, 8 units | d-b | 23.84 us | 0.855 V | 2.445 V |
| mbar_iref | MNS | start-up sense | d-s | 0.46 us | 1.046 V | 2.254 V |
| mbar_iref | MSU | start-up device | g-s | 0.46 us | 1.046 V | 2.254 V |
| mbar_iref | MPC | IBC leg | d-s | 0.39 us | 0.979 V | 2.321 V |
| mbar_iref | MPP | IBP leg | d-s | 0.39 us | 0.983 V | 2.317 V |
| mbar_div | MSW | hysteresis switch | g-s | 0.72 us | 1.284 V | 2.016 V |
| mbar_div | MHI | HYS inverter P | d-s | 21.11 us | 1.304 V | 1.996 V |
| mbar_div | MHN | HYS inverter N | d-g | 22.37 us | 1.302 V | 1.998 V |
| mbar_clamp | MN6 | bias diode | d-s | 0.50 us | 0.819 V | 2.481 V |
| mbar_clamp | MN7 | bias leg | d-s | 0.46 us | 1.087 V | 2.213 V |
| mbar_clamp | MP6 | tail's diode | d-s | 0.54 us | 1.082 V | 2.218 V |
| mbar_clamp | MP5 | tail | g-s | 0.54 us | 1.082 V | 2.218 V |
| mbar_clamp | MP1 | pair (FBC) | d-b | 0.57 us | 1.059 V | 2.241 V |
| mbar_clamp | MP2 | pair (VREFC) | g-b | 21.19 us | 0.952 V | 2.348 V |
| mbar_clamp | MN3 | mirror diode | d-s | 2.53 us | 0.594 V | 2.706 V |
| mbar_clamp | MN4 | mirror out (SG) | d-s | 0.87 us | 0.847 V | 2.453 V |
| mbar_clamp | MN8 | SG sink | d-s | 0.87 us | 0.847 V | 2.453 V |
| mbar_pgood | MB | bias diode | d-s | 0.50 us | 0.866 V | 2.434 V |
| mbar_pgood | MT | tail | g-s | 0.50 us | 0.866 V | 2.434 V |
| mbar_pgood | MN4 | stage-2 sink | d-s | 0.72 us | 1.284 V | 2.016 V |
| mbar_pgood | MN1 | pair (FBP) | g-b | 37.98 us | 1.086 V | 2.214 V |
| mbar_pgood | MN2 | pair (VREFP) | d-b | 21.85 us | 1.296 V | 2.004 V |
| mbar_pgood | MP1 | mirror diode | d-s | 0.55 us | 0.720 V | 2.580 V |
| mbar_pgood | MP2 | mirror out | d-s | 0.50 us | 1.081 V | 2.219 V |
| mbar_pgood | MP3 | stage 2 | d-s | 25.61 us | 1.275 V | 2.025 V |
| mbar_pgood | MPU | default-low pull-up | d-s | 25.61 us | 1.275 V | 2.025 V |
| mbar_pgood | MGP | PG inverter P | d-s | 0.72 us | 1.284 V | 2.016 V |
| mbar_pgood | MGN | PG inverter N | d-s | 22.81 us | 1.298 V | 2.002 V |
| mbar_pgood | MHP | HYS inverter P | d-s | 0.72 us | 1.284 V | 2.016 V |
| mbar_pgood | MHN | HYS inverter N | d-s | 22.44 us | 1.302 V | 1.998 V |
| mbar_pgood | MA | rail detector source | g-s | 21.11 us | 1.304 V | 1.996 V |
| mbar_pgood | MS1 | rail detector sink | d-b | 21.78 us | 1.242 V | 2.058 V |
| mbar_pgood | MS2 | rail detector sink | g-s | 0.57 us | 0.877 V | 2.423 V |
| mbar_pgood | MYP | detector inverter P | d-s | 23.33 us | 1.288 V | 2.012 V |
| mbar_pgood | MYN | detector inverter N | g-s | 21.11 us | 1.304 V | 1.996 V |
| mbar_pgood | MPD | PG pull-down | d-s | 22.81 us | 1.298 V | 2.002 V |
| mbar_pgood | MZN | reset hold N | d-g | 28.68 us | 1.252 V | 2.048 V |
| mbar_pgood | MZP | reset hold P | g-s | 21.11 us | 1.304 V | 1.996 V |
| mbar_pgood | MPZ | comparator reset | d-s | 25.61 us | 1.275 V | 2.025 V |
| mbar_core | MF | fast coil shunt LA-LB | d-s | 38.81 us | 2.760 V | 0.540 V |
| mbar_ovp | MPB | bias diode | d-s | 0.69 us | 0.764 V | 2.536 V |
| mbar_ovp | MPT | tail | g-s | 0.69 us | 0.764 V | 2.536 V |
| mbar_ovp | MP1 | pair (FBO) | g-b | 21.26 us | 0.961 V | 2.339 V |
| mbar_ovp | MP2 | pair (VREFC) | g-b | 21.19 us | 0.952 V | 2.348 V |
| mbar_ovp | MN1 | mirror out | d-s | 0.69 us | 1.209 V | 2.091 V |
| mbar_ovp | MN2 | mirror diode | d-s | 0.65 us | 0.738 V | 2.562 V |
| mbar_ovp | MK1 | hysteresis sink | g-s | 0.69 us | 0.603 V | 2.697 V |
| mbar_ovp | MK2 | hysteresis switch | d-b | 0.69 us | 1.209 V | 2.091 V |
| mbar_ovp | I1P | inverter 1 P | d-s | 21.85 us | 1.299 V | 2.001 V |
| mbar_ovp | I1N | inverter 1 N | g-s | 0.69 us | 1.209 V | 2.091 V |
| mbar_ovp | I2P | inverter 2 P | d-g | 21.63 us | 1.299 V | 2.001 V |
| mbar_ovp | I2N | inverter 2 N | d-s | 21.85 us | 1.304 V | 1.996 V |
| mbar_ovp | I4P | SX pull-up | d-s | 21.78 us | 1.300 V | 2.000 V |
| mbar_ovp | MPR | release bias | d-s | 0.39 us | 0.990 V | 2.310 V |
| mbar_ovp | MNB | release bias diode | d-s | 0.69 us | 0.603 V | 2.697 V |
| mbar_ovp | MNR | SX release | d-g | 0.69 us | 0.607 V | 2.693 V |
| mbar_ovp | ILP | hold-down inverter P | g-s | 21.78 us | 1.300 V | 2.000 V |
| mbar_ovp | ILN | hold-down inverter N | d-s | 23.18 us | 1.286 V | 2.014 V |
| mbar_ovp | MNE | hold-down enable | g-s | 21.85 us | 1.304 V | 1.996 V |
| mbar_ovp | MNH | SX hold-down | g-b | 23.18 us | 1.286 V | 2.014 V |
| mbar_ovp | MHK | hold-down keeper | d-g | 0.28 us | 0.121 V | 3.179 V |
| mbar_ovp | MPP | SG pump | d-s | 39.47 us | 0.532 V | 2.768 V |
| mbar_ovp | MRS | SG replica switch | d-g | 39.96 us | 0.481 V | 2.819 V |
| mbar_ovp | MRR | SG replica | d-b | 0.87 us | 0.847 V | 2.453 V |
| mbar_ovp | MRK | replica keeper | d-g | 39.96 us | 0.481 V | 2.819 V |
| mbar_ovp | Q1P | preset inverter 1 P | d-g | 22.81 us | 1.300 V | 2.000 V |
| mbar_ovp | Q1N | preset inverter 1 N | d-s | 21.56 us | 1.303 V | 1.997 V |
| mbar_ovp | Q2P | preset inverter 2 P | d-s | 21.11 us | 1.304 V | 1.996 V |
| mbar_ovp | Q2N | preset inverter 2 N | g-s | 21.56 us | 1.303 V | 1.997 V |
| mbar_ovp | MA | rail detector source | g-s | 21.11 us | 1.304 V | 1.996 V |
| mbar_ovp | MS1 | rail detector sink | d-b | 24.88 us | 1.119 V | 2.181 V |
| mbar_ovp | MS2 | rail detector sink | g-s | 0.57 us | 0.877 V | 2.423 V |
| mbar_ovp | MYP | detector inverter P | d-s | 22.89 us | 1.289 V | 2.011 V |
| mbar_ovp | MYN | detector inverter N | g-s | 21.11 us | 1.304 V | 1.996 V |
| mbar_ovp | MFO | O hold-up | g-s | 1.94 us | 0.935 V | 2.364 V |
| mbar_ovp | MFR | SX forced release | g-s | 0.69 us | 1.228 V | 2.072 V |

### slow

| block | device | role | worst pair | at, from RF-on | peak | margin to 3.3 V |
|---|---|---|---|---:|---:|---:|
| mbar_core | MN1 | switch (LA) | d-g | 39.99 us | 3.088 V | 0.212 V |
| mbar_core | MN2 | switch (LB) | d-g | 39.95 us | 3.088 V | 0.212 V |
| mbar_core | MX | coil shunt LA-LB | d-s | 39.95 us | 2.740 V | 0.560 V |
| mbar_core | MS | VOUT shunt | d-s | 0.72 us | 1.345 V | 1.955 V |
| mbar_core | ST1A | trim switch, bit 1, G1 | d-g | 0.72 us | 1.345 V | 1.955 V |
| mbar_core | ST1B | trim switch, bit 1, G2 | g-s | 0.72 us | 1.345 V | 1.955 V |
| mbar_core | ST0A | trim switch, bit 0, G1 | d-s | 0.72 us | 1.154 V | 2.146 V |
| mbar_core | ST0B | trim switch, bit 0, G2 | d-s | 0.68 us | 1.158 V | 2.142 V |
| mbar_gbias | MR | replica | g-s | 0.69 us | 0.694 V | 2.606 V |
| mbar_iref | MP3 | mirror diode | d-s | 0.54 us | 0.807 V | 2.493 V |
| mbar_iref | MP4 | mirror | d-s | 0.46 us | 1.098 V | 2.202 V |
| mbar_iref | MN1 | core diode | d-s | 0.57 us | 0.844 V | 2.456 V |
| mbar_iref | MN2 | core, 8 units | d-b | 0.35 us | 0.853 V | 2.447 V |
| mbar_iref | MNS | start-up sense | d-s | 0.54 us | 1.145 V | 2.155 V |
| mbar_iref | MSU | start-up device | g-s | 0.54 us | 1.145 V | 2.155 V |
| mbar_iref | MPC | IBC leg | d-s | 0.46 us | 1.105 V | 2.195 V |
| mbar_iref | MPP | IBP leg | d-s | 0.46 us | 1.109 V | 2.191 V |
| mbar_div | MSW | hysteresis switch | g-s | 0.72 us | 1.344 V | 1.956 V |
| mbar_div | MHI | HYS inverter P | g-s | 0.72 us | 1.345 V | 1.955 V |
| mbar_div | MHN | HYS inverter N | d-g | 0.72 us | 1.344 V | 1.956 V |
| mbar_clamp | MN6 | bias diode | d-s | 0.55 us | 0.925 V | 2.375 V |
| mbar_clamp | MN7 | bias leg | d-s | 0.50 us | 1.165 V | 2.135 V |
| mbar_clamp | MP6 | tail's diode | d-s | 0.58 us | 1.169 V | 2.131 V |
| mbar_clamp | MP5 | tail | g-s | 0.58 us | 1.169 V | 2.131 V |
| mbar_clamp | MP1 | pair (FBC) | d-b | 0.69 us | 1.205 V | 2.095 V |
| mbar_clamp | MP2 | pair (VREFC) | g-b | 0.69 us | 0.990 V | 2.310 V |
| mbar_clamp | MN3 | mirror diode | d-s | 5.99 us | 0.669 V | 2.631 V |
| mbar_clamp | MN4 | mirror out (SG) | d-s | 1.31 us | 0.922 V | 2.378 V |
| mbar_clamp | MN8 | SG sink | g-s | 0.55 us | 0.925 V | 2.375 V |
| mbar_pgood | MB | bias diode | d-s | 0.55 us | 0.962 V | 2.338 V |
| mbar_pgood | MT | tail | g-s | 0.55 us | 0.962 V | 2.338 V |
| mbar_pgood | MN4 | stage-2 sink | d-s | 0.72 us | 1.344 V | 1.956 V |
| mbar_pgood | MN1 | pair (FBP) | d-b | 0.54 us | 1.131 V | 2.169 V |
| mbar_pgood | MN2 | pair (VREFP) | d-b | 33.95 us | 1.294 V | 2.006 V |
| mbar_pgood | MP1 | mirror diode | d-s | 0.63 us | 0.808 V | 2.492 V |
| mbar_pgood | MP2 | mirror out | d-s | 0.58 us | 1.179 V | 2.121 V |
| mbar_pgood | MP3 | stage 2 | d-s | 39.92 us | 1.266 V | 2.034 V |
| mbar_pgood | MPU | default-low pull-up | d-s | 39.92 us | 1.266 V | 2.034 V |
| mbar_pgood | MGP | PG inverter P | d-s | 0.72 us | 1.345 V | 1.955 V |
| mbar_pgood | MGN | PG inverter N | d-g | 0.72 us | 1.344 V | 1.956 V |
| mbar_pgood | MHP | HYS inverter P | d-s | 0.72 us | 1.345 V | 1.955 V |
| mbar_pgood | MHN | HYS inverter N | g-s | 0.72 us | 1.344 V | 1.956 V |
| mbar_pgood | MA | rail detector source | g-s | 0.72 us | 1.345 V | 1.955 V |
| mbar_pgood | MS1 | rail detector sink | d-b | 0.72 us | 1.311 V | 1.989 V |
| mbar_pgood | MS2 | rail detector sink | g-s | 0.60 us | 0.877 V | 2.423 V |
| mbar_pgood | MYP | detector inverter P | d-s | 0.69 us | 1.315 V | 1.985 V |
| mbar_pgood | MYN | detector inverter N | g-s | 0.72 us | 1.345 V | 1.955 V |
| mbar_pgood | MPD | PG pull-down | d-s | 34.17 us | 1.295 V | 2.005 V |
| mbar_pgood | MZN | reset hold N | d-g | 39.96 us | 1.250 V | 2.050 V |
| mbar_pgood | MZP | reset hold P | g-s | 0.72 us | 1.345 V | 1.955 V |
| mbar_pgood | MPZ | comparator reset | g-s | 0.69 us | 1.291 V | 2.009 V |
| mbar_core | MF | fast coil shunt LA-LB | d-s | 39.95 us | 2.740 V | 0.560 V |
| mbar_ovp | MPB | bias diode | d-s | 1.09 us | 0.859 V | 2.441 V |
| mbar_ovp | MPT | tail | g-s | 1.09 us | 0.859 V | 2.441 V |
| mbar_ovp | MP1 | pair (FBO) | d-b | 0.72 us | 1.207 V | 2.093 V |
| mbar_ovp | MP2 | pair (VREFC) | d-b | 0.43 us | 1.066 V | 2.234 V |
| mbar_ovp | MN1 | mirror out | d-s | 0.65 us | 1.282 V | 2.018 V |
| mbar_ovp | MN2 | mirror diode | d-s | 0.69 us | 0.825 V | 2.475 V |
| mbar_ovp | MK1 | hysteresis sink | g-s | 1.10 us | 0.688 V | 2.612 V |
| mbar_ovp | MK2 | hysteresis switch | g-b | 0.72 us | 1.329 V | 1.971 V |
| mbar_ovp | I1P | inverter 1 P | d-s | 0.69 us | 1.330 V | 1.970 V |
| mbar_ovp | I1N | inverter 1 N | d-s | 0.72 us | 1.351 V | 1.949 V |
| mbar_ovp | I2P | inverter 2 P | d-g | 0.72 us | 1.349 V | 1.951 V |
| mbar_ovp | I2N | inverter 2 N | g-s | 0.72 us | 1.351 V | 1.949 V |
| mbar_ovp | I4P | SX pull-up | g-s | 0.72 us | 1.342 V | 1.958 V |
| mbar_ovp | MPR | release bias | d-s | 0.50 us | 1.142 V | 2.158 V |
| mbar_ovp | MNB | release bias diode | d-s | 1.10 us | 0.688 V | 2.612 V |
| mbar_ovp | MNR | SX release | d-s | 0.72 us | 1.329 V | 1.971 V |
| mbar_ovp | ILP | hold-down inverter P | d-s | 0.72 us | 1.344 V | 1.956 V |
| mbar_ovp | ILN | hold-down inverter N | d-g | 0.72 us | 1.329 V | 1.971 V |
| mbar_ovp | MNE | hold-down enable | g-s | 0.69 us | 1.341 V | 1.959 V |
| mbar_ovp | MNH | SX hold-down | d-s | 0.76 us | 1.405 V | 1.895 V |
| mbar_ovp | MHK | hold-down keeper | d-g | 0.72 us | 0.481 V | 2.819 V |
| mbar_ovp | MPP | SG pump | g-s | 0.72 us | 1.315 V | 1.985 V |
| mbar_ovp | MRS | SG replica switch | g-s | 0.72 us | 1.297 V | 2.003 V |
| mbar_ovp | MRR | SG replica | d-b | 1.31 us | 0.922 V | 2.378 V |
| mbar_ovp | MRK | replica keeper | d-g | 0.54 us | 0.499 V | 2.801 V |
| mbar_ovp | Q1P | preset inverter 1 P | d-g | 0.72 us | 1.350 V | 1.950 V |
| mbar_ovp | Q1N | preset inverter 1 N | g-s | 0.72 us | 1.351 V | 1.949 V |
| mbar_ovp | Q2P | preset inverter 2 P | d-s | 0.69 us | 1.343 V | 1.957 V |
| mbar_ovp | Q2N | preset inverter 2 N | d-s | 0.72 us | 1.341 V | 1.959 V |
| mbar_ovp | MA | rail detector source | g-s | 0.72 us | 1.345 V | 1.955 V |
| mbar_ovp | MS1 | rail detector sink | d-b | 36.45 us | 1.197 V | 2.103 V |
| mbar_ovp | MS2 | rail detector sink | g-s | 0.60 us | 0.877 V | 2.423 V |
| mbar_ovp | MYP | detector inverter P | d-s | 36.01 us | 1.287 V | 2.013 V |
| mbar_ovp | MYN | detector inverter N | g-s | 0.72 us | 1.345 V | 1.955 V |
| mbar_ovp | MFO | O hold-up | d-s | 0.72 us | 1.207 V | 2.093 V |
| mbar_ovp | MFR | SX forced release | d-g | 0.74 us | 1.346 V | 1.954 V |

### fast

| block | device | role | worst pair | at, from RF-on | peak | margin to 3.3 V |
|---|---|---|---|---:|---:|---:|
| mbar_core | MN1 | switch (LA) | d-g | 27.97 us | 3.155 V | 0.145 V |
| mbar_core | MN2 | switch (LB) | d-g | 28.30 us | 3.155 V | 0.145 V |
| mbar_core | MX | coil shunt LA-LB | d-s | 39.99 us | 2.780 V | 0.520 V |
| mbar_core | MS | VOUT shunt | d-s | 39.18 us | 1.310 V | 1.990 V |
| mbar_core | ST1A | trim switch, bit 1, G1 | d-g | 14.29 us | 1.312 V | 1.988 V |
| mbar_core | ST1B | trim switch, bit 1, G2 | d-g | 14.18 us | 1.313 V | 1.987 V |
| mbar_core | ST0A | trim switch, bit 0, G1 | d-s | 39.95 us | 0.942 V | 2.358 V |
| mbar_core | ST0B | trim switch, bit 0, G2 | d-s | 39.99 us | 0.942 V | 2.358 V |
| mbar_gbias | MR | replica | g-s | 0.62 us | 0.462 V | 2.838 V |
| mbar_iref | MP3 | mirror diode | d-s | 0.43 us | 0.495 V | 2.805 V |
| mbar_iref | MP4 | mirror | d-s | 31.81 us | 0.933 V | 2.367 V |
| mbar_iref | MN1 | core diode | d-s | 0.46 us | 0.628 V | 2.672 V |
| mbar_iref | MN2 | core, 8 units | d-b | 36.97 us | 1.055 V | 2.245 V |
| mbar_iref | MNS | start-up sense | d-s | 0.39 us | 0.921 V | 2.379 V |
| mbar_iref | MSU | start-up device | d-s | 36.97 us | 1.055 V | 2.245 V |
| mbar_iref | MPC | IBC leg | d-s | 39.99 us | 0.902 V | 2.398 V |
| mbar_iref | MPP | IBP leg | d-s | 39.18 us | 0.879 V | 2.421 V |
| mbar_div | MSW | hysteresis switch | g-s | 0.69 us | 1.215 V | 2.085 V |
| mbar_div | MHI | HYS inverter P | d-s | 16.39 us | 1.310 V | 1.990 V |
| mbar_div | MHN | HYS inverter N | d-g | 39.99 us | 1.308 V | 1.992 V |
| mbar_clamp | MN6 | bias diode | d-s | 0.44 us | 0.725 V | 2.575 V |
| mbar_clamp | MN7 | bias leg | d-s | 0.39 us | 0.960 V | 2.340 V |
| mbar_clamp | MP6 | tail's diode | d-s | 0.51 us | 0.999 V | 2.301 V |
| mbar_clamp | MP5 | tail | g-s | 0.51 us | 0.999 V | 2.301 V |
| mbar_clamp | MP1 | pair (FBC) | g-b | 15.95 us | 0.924 V | 2.376 V |
| mbar_clamp | MP2 | pair (VREFC) | g-b | 16.47 us | 0.958 V | 2.342 V |
| mbar_clamp | MN3 | mirror diode | d-s | 1.05 us | 0.525 V | 2.775 V |
| mbar_clamp | MN4 | mirror out (SG) | d-s | 0.80 us | 0.740 V | 2.560 V |
| mbar_clamp | MN8 | SG sink | d-s | 0.80 us | 0.740 V | 2.560 V |
| mbar_pgood | MB | bias diode | d-s | 0.44 us | 0.775 V | 2.525 V |
| mbar_pgood | MT | tail | g-s | 0.44 us | 0.775 V | 2.525 V |
| mbar_pgood | MN4 | stage-2 sink | d-s | 0.69 us | 1.215 V | 2.085 V |
| mbar_pgood | MN1 | pair (FBP) | g-b | 17.84 us | 1.089 V | 2.211 V |
| mbar_pgood | MN2 | pair (VREFP) | d-b | 15.07 us | 1.302 V | 1.998 V |
| mbar_pgood | MP1 | mirror diode | d-s | 0.47 us | 0.604 V | 2.696 V |
| mbar_pgood | MP2 | mirror out | d-s | 0.47 us | 0.916 V | 2.384 V |
| mbar_pgood | MP3 | stage 2 | d-s | 8.36 us | 1.276 V | 2.024 V |
| mbar_pgood | MPU | default-low pull-up | d-s | 8.36 us | 1.276 V | 2.024 V |
| mbar_pgood | MGP | PG inverter P | d-g | 8.14 us | 1.278 V | 2.022 V |
| mbar_pgood | MGN | PG inverter N | d-s | 14.11 us | 1.305 V | 1.995 V |
| mbar_pgood | MHP | HYS inverter P | d-g | 8.14 us | 1.278 V | 2.022 V |
| mbar_pgood | MHN | HYS inverter N | d-s | 39.99 us | 1.308 V | 1.992 V |
| mbar_pgood | MA | rail detector source | g-s | 39.18 us | 1.310 V | 1.990 V |
| mbar_pgood | MS1 | rail detector sink | d-b | 14.03 us | 1.210 V | 2.090 V |
| mbar_pgood | MS2 | rail detector sink | g-s | 0.53 us | 0.877 V | 2.423 V |
| mbar_pgood | MYP | detector inverter P | d-s | 15.29 us | 1.292 V | 2.008 V |
| mbar_pgood | MYN | detector inverter N | g-s | 39.18 us | 1.310 V | 1.990 V |
| mbar_pgood | MPD | PG pull-down | d-s | 14.11 us | 1.305 V | 1.995 V |
| mbar_pgood | MZN | reset hold N | d-g | 17.84 us | 1.255 V | 2.045 V |
| mbar_pgood | MZP | reset hold P | g-s | 39.18 us | 1.310 V | 1.990 V |
| mbar_pgood | MPZ | comparator reset | d-s | 8.36 us | 1.276 V | 2.024 V |
| mbar_core | MF | fast coil shunt LA-LB | d-s | 39.99 us | 2.780 V | 0.520 V |
| mbar_ovp | MPB | bias diode | d-s | 0.61 us | 0.655 V | 2.645 V |
| mbar_ovp | MPT | tail | g-s | 0.61 us | 0.655 V | 2.645 V |
| mbar_ovp | MP1 | pair (FBO) | g-b | 39.99 us | 0.965 V | 2.335 V |
| mbar_ovp | MP2 | pair (VREFC) | g-b | 16.47 us | 0.958 V | 2.342 V |
| mbar_ovp | MN1 | mirror out | d-s | 0.65 us | 1.114 V | 2.186 V |
| mbar_ovp | MN2 | mirror diode | d-s | 0.58 us | 0.650 V | 2.650 V |
| mbar_ovp | MK1 | hysteresis sink | g-s | 15.22 us | 0.509 V | 2.791 V |
| mbar_ovp | MK2 | hysteresis switch | d-b | 0.65 us | 1.114 V | 2.186 V |
| mbar_ovp | I1P | inverter 1 P | d-s | 15.07 us | 1.297 V | 2.003 V |
| mbar_ovp | I1N | inverter 1 N | g-s | 0.65 us | 1.114 V | 2.186 V |
| mbar_ovp | I2P | inverter 2 P | d-g | 14.33 us | 1.297 V | 2.003 V |
| mbar_ovp | I2N | inverter 2 N | d-s | 14.85 us | 1.310 V | 1.990 V |
| mbar_ovp | I4P | SX pull-up | d-s | 14.85 us | 1.305 V | 1.995 V |
| mbar_ovp | MPR | release bias | d-s | 15.58 us | 0.806 V | 2.494 V |
| mbar_ovp | MNB | release bias diode | d-s | 15.22 us | 0.509 V | 2.791 V |
| mbar_ovp | MNR | SX release | d-g | 0.62 us | 0.509 V | 2.791 V |
| mbar_ovp | ILP | hold-down inverter P | g-s | 14.85 us | 1.305 V | 1.995 V |
| mbar_ovp | ILN | hold-down inverter N | d-s | 15.88 us | 1.291 V | 2.009 V |
| mbar_ovp | MNE | hold-down enable | g-s | 14.85 us | 1.310 V | 1.990 V |
| mbar_ovp | MNH | SX hold-down | g-b | 15.88 us | 1.291 V | 2.009 V |
| mbar_ovp | MHK | hold-down keeper | d-g | 0.20 us | 0.059 V | 3.240 V |
| mbar_ovp | MPP | SG pump | d-s | 32.76 us | 0.641 V | 2.659 V |
| mbar_ovp | MRS | SG replica switch | d-g | 39.96 us | 0.558 V | 2.742 V |
| mbar_ovp | MRR | SG replica | d-b | 0.80 us | 0.740 V | 2.560 V |
| mbar_ovp | MRK | replica keeper | d-g | 39.96 us | 0.558 V | 2.742 V |
| mbar_ovp | Q1P | preset inverter 1 P | d-g | 13.89 us | 1.298 V | 2.002 V |
| mbar_ovp | Q1N | preset inverter 1 N | d-s | 14.03 us | 1.310 V | 1.990 V |
| mbar_ovp | Q2P | preset inverter 2 P | d-s | 16.39 us | 1.310 V | 1.990 V |
| mbar_ovp | Q2N | preset inverter 2 N | g-s | 14.03 us | 1.310 V | 1.990 V |
| mbar_ovp | MA | rail detector source | g-s | 39.18 us | 1.310 V | 1.990 V |
| mbar_ovp | MS1 | rail detector sink | d-b | 16.25 us | 0.985 V | 2.315 V |
| mbar_ovp | MS2 | rail detector sink | g-s | 0.53 us | 0.877 V | 2.423 V |
| mbar_ovp | MYP | detector inverter P | d-s | 16.77 us | 1.288 V | 2.012 V |
| mbar_ovp | MYN | detector inverter N | g-s | 39.18 us | 1.310 V | 1.990 V |
| mbar_ovp | MFO | O hold-up | g-s | 1.57 us | 0.922 V | 2.378 V |
| mbar_ovp | MFR | SX forced release | g-s | 2.46 us | 1.217 V | 2.083 V |
