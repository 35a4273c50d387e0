# Device stress margins, per device (datasheet input)

Run: the sign-off of a clean clone (`.ci/run`, `make test`, 2026-12-26, the run whose
times README.md gives): bench stress writes `stress_devices.csv` in each corner's folder,
build/signoff/mbar/spec/stress/CORNER_vdd_2.4/ (mbar.measure.stress_by_device, not
committed), and `python3 tools/stress_margins.py` on the three folders typed the tables
below. **View:** mbar_core's devices (MN1, MN2, MX, MF, MS, the trim switches) are
from its **extraction** (layout/core.tcl, capacitance only, fingers merged:
build/extracted/mbar_core.merged.spice); the other blocks (mbar_gbias, mbar_iref,
mbar_div, mbar_clamp, mbar_pgood) are their **schematics**, as no other block is drawn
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
1.30 to 1.31 V, is VOUT's).

**Not this table's condition:** the project's row `amp_step_stress`, the switches through
an amplitude step from 1.25 V to 2.4 V (and 1.8 V) while the clamp is idle, is **open at
3.36 to 4.05 V** against 3.3 V (signoff/pending, the same run; worst 4.05 V at slow,
2.4 V). An idle clamp lets VOUT overshoot before any shunt acts, so the
switches see more than they do from RF-on; these tables do not cover that case, and
the datasheet's stress margins hold only for the condition above. Two further
conditions were not run here and are read from README.md ("Results"): the load release
(`load_step`, 1.8 and 2.4 V) reached 3.24 / 3.19 / 3.23 V at tt / slow / fast, and `make
crossings` 3.23 V at ff with wcs passives (docs/notes/crossings.md).

## Summary

| device | worst pair | tt: peak, margin | slow: peak, margin | fast: peak, margin |
|---|---|---|---|---|
| MN1 (switch, LA) | d-g | 3.130 V, 0.170 V | 3.088 V, 0.212 V | 3.155 V, 0.145 V |
| MN2 (switch, LB) | d-g | 3.130 V, 0.170 V | 3.088 V, 0.212 V | 3.155 V, 0.145 V |
| MX (coil shunt) | d-s | 2.760 V, 0.540 V | 2.740 V, 0.560 V | 2.780 V, 0.520 V |
| MF (fast coil shunt) | d-s | 2.760 V, 0.540 V | 2.740 V, 0.560 V | 2.780 V, 0.520 V |
| MS (VOUT shunt, L 0.5 um) | d-s | 1.305 V, 1.995 V | 1.335 V, 1.965 V | 1.310 V, 1.990 V |
| trim switches, the worst of four | mbar_core ST1A d-g, mbar_core ST1B d-g | 1.307 V, 1.993 V | 1.336 V, 1.964 V | 1.313 V, 1.987 V |
| the other blocks' devices, the worst | mbar_ovp ILN d-s, mbar_pgood MA g-s | 1.514 V, 1.786 V | 1.636 V, 1.664 V | 1.310 V, 1.990 V |

### tt

| block | device | role | worst pair | at, from RF-on | peak | margin to 3.3 V |
|---|---|---|---|---:|---:|---:|
| mbar_core | MN1 | switch (LA) | d-g | 39.92 us | 3.130 V | 0.170 V |
| mbar_core | MN2 | switch (LB) | d-g | 39.95 us | 3.130 V | 0.170 V |
| mbar_core | MX | coil shunt LA-LB | d-s | 39.47 us | 2.760 V | 0.540 V |
| mbar_core | MS | VOUT shunt | d-s | 8.43 us | 1.305 V | 1.995 V |
| mbar_core | ST1A | trim switch, bit 1, G1 | d-g | 8.39 us | 1.307 V | 1.993 V |
| mbar_core | ST1B | trim switch, bit 1, G2 | d-g | 8.43 us | 1.307 V | 1.993 V |
| mbar_core | ST0A | trim switch, bit 0, G1 | d-s | 0.65 us | 1.023 V | 2.277 V |
| mbar_core | ST0B | trim switch, bit 0, G2 | d-s | 0.61 us | 1.014 V | 2.286 V |
| mbar_gbias | MR | replica | g-s | 0.62 us | 0.585 V | 2.715 V |
| mbar_iref | MP3 | mirror diode | d-s | 0.47 us | 0.660 V | 2.640 V |
| mbar_iref | MP4 | mirror | d-s | 0.43 us | 0.984 V | 2.316 V |
| mbar_iref | MN1 | core diode | d-s | 0.54 us | 0.728 V | 2.572 V |
| mbar_iref | MN2 | core, 8 units | d-b | 21.92 us | 0.855 V | 2.445 V |
| mbar_iref | MNS | start-up sense | d-s | 0.46 us | 1.034 V | 2.266 V |
| mbar_iref | MSU | start-up device | g-s | 0.46 us | 1.034 V | 2.266 V |
| mbar_iref | MPC | IBC leg | d-s | 0.43 us | 0.975 V | 2.325 V |
| mbar_iref | MPP | IBP leg | d-s | 0.43 us | 0.979 V | 2.321 V |
| mbar_div | MSW | hysteresis switch | g-s | 0.65 us | 1.260 V | 2.040 V |
| mbar_div | MHI | HYS inverter P | d-s | 8.43 us | 1.305 V | 1.995 V |
| mbar_div | MHN | HYS inverter N | d-g | 8.43 us | 1.303 V | 1.997 V |
| mbar_clamp | MN6 | bias diode | d-s | 0.50 us | 0.823 V | 2.477 V |
| mbar_clamp | MN7 | bias leg | d-s | 0.46 us | 1.076 V | 2.224 V |
| mbar_clamp | MP6 | tail's diode | d-s | 0.54 us | 1.082 V | 2.218 V |
| mbar_clamp | MP5 | tail | g-s | 0.54 us | 1.082 V | 2.218 V |
| mbar_clamp | MP1 | pair (FBC) | d-b | 0.61 us | 1.056 V | 2.244 V |
| mbar_clamp | MP2 | pair (VREFC) | g-b | 8.43 us | 0.953 V | 2.347 V |
| mbar_clamp | MN3 | mirror diode | d-s | 2.31 us | 0.593 V | 2.707 V |
| mbar_clamp | MN4 | mirror out (SG) | d-s | 0.46 us | 0.824 V | 2.476 V |
| mbar_clamp | MN8 | SG sink | d-s | 0.46 us | 0.824 V | 2.476 V |
| mbar_pgood | MB | bias diode | d-s | 0.51 us | 0.872 V | 2.428 V |
| mbar_pgood | MT | tail | g-s | 0.51 us | 0.872 V | 2.428 V |
| mbar_pgood | MN4 | stage-2 sink | d-s | 0.65 us | 1.259 V | 2.041 V |
| mbar_pgood | MN1 | pair (FBP) | g-b | 39.97 us | 1.086 V | 2.214 V |
| mbar_pgood | MN2 | pair (VREFP) | d-b | 8.43 us | 1.297 V | 2.003 V |
| mbar_pgood | MP1 | mirror diode | d-s | 0.55 us | 0.720 V | 2.580 V |
| mbar_pgood | MP2 | mirror out | d-s | 0.50 us | 1.059 V | 2.241 V |
| mbar_pgood | MP3 | stage 2 | d-s | 8.43 us | 1.276 V | 2.024 V |
| mbar_pgood | MPU | default-low pull-up | d-s | 8.43 us | 1.276 V | 2.024 V |
| mbar_pgood | MGP | PG inverter P | d-g | 8.43 us | 1.279 V | 2.021 V |
| mbar_pgood | MGN | PG inverter N | d-s | 8.43 us | 1.299 V | 2.001 V |
| mbar_pgood | MHP | HYS inverter P | d-g | 8.43 us | 1.278 V | 2.022 V |
| mbar_pgood | MHN | HYS inverter N | d-s | 8.43 us | 1.303 V | 1.997 V |
| mbar_pgood | MA | rail detector source | g-s | 8.43 us | 1.305 V | 1.995 V |
| mbar_pgood | MS1 | rail detector sink | d-b | 8.43 us | 1.243 V | 2.057 V |
| mbar_pgood | MS2 | rail detector sink | g-s | 0.57 us | 0.876 V | 2.424 V |
| mbar_pgood | MYP | detector inverter P | d-s | 8.43 us | 1.289 V | 2.011 V |
| mbar_pgood | MYN | detector inverter N | g-s | 8.43 us | 1.305 V | 1.995 V |
| mbar_pgood | MPD | PG pull-down | d-s | 8.43 us | 1.299 V | 2.001 V |
| mbar_pgood | MZN | reset hold N | d-g | 29.49 us | 1.252 V | 2.048 V |
| mbar_pgood | MZP | reset hold P | g-s | 8.43 us | 1.305 V | 1.995 V |
| mbar_pgood | MPZ | comparator reset | d-s | 8.43 us | 1.276 V | 2.024 V |
| mbar_core | MF | fast coil shunt LA-LB | d-s | 39.47 us | 2.760 V | 0.540 V |
| mbar_ovp | MPB | bias diode | d-s | 0.65 us | 0.791 V | 2.509 V |
| mbar_ovp | MPT | tail | g-s | 0.65 us | 0.791 V | 2.509 V |
| mbar_ovp | MP1 | pair (FBO) | g-b | 8.43 us | 0.962 V | 2.338 V |
| mbar_ovp | MP2 | pair (VREFC) | g-b | 8.43 us | 0.953 V | 2.347 V |
| mbar_ovp | MN1 | mirror out | d-s | 0.61 us | 1.136 V | 2.164 V |
| mbar_ovp | MN2 | mirror diode | d-s | 0.62 us | 0.671 V | 2.629 V |
| mbar_ovp | MK1 | hysteresis sink | d-s | 0.66 us | 0.662 V | 2.638 V |
| mbar_ovp | MK2 | hysteresis switch | g-b | 0.66 us | 1.347 V | 1.953 V |
| mbar_ovp | I1P | inverter 1 P | d-s | 8.43 us | 1.303 V | 1.997 V |
| mbar_ovp | I1N | inverter 1 N | d-s | 0.65 us | 1.238 V | 2.062 V |
| mbar_ovp | I2P | inverter 2 P | d-g | 8.43 us | 1.303 V | 1.997 V |
| mbar_ovp | I2N | inverter 2 N | d-s | 8.43 us | 1.305 V | 1.995 V |
| mbar_ovp | I4P | SX pull-up | d-s | 8.43 us | 1.301 V | 1.999 V |
| mbar_ovp | MPR | release bias | d-s | 0.32 us | 0.842 V | 2.458 V |
| mbar_ovp | MNB | release bias diode | d-s | 0.65 us | 0.643 V | 2.657 V |
| mbar_ovp | MNR | SX release | d-s | 0.66 us | 1.347 V | 1.953 V |
| mbar_ovp | ILP | hold-down inverter P | d-g | 0.66 us | 1.347 V | 1.953 V |
| mbar_ovp | ILN | hold-down inverter N | d-s | 0.65 us | 1.514 V | 1.786 V |
| mbar_ovp | MNE | hold-down enable | g-s | 8.43 us | 1.305 V | 1.995 V |
| mbar_ovp | MNH | SX hold-down | g-b | 0.65 us | 1.514 V | 1.786 V |

### slow

| block | device | role | worst pair | at, from RF-on | peak | margin to 3.3 V |
|---|---|---|---|---:|---:|---:|
| mbar_core | MN1 | switch (LA) | d-g | 39.99 us | 3.088 V | 0.212 V |
| mbar_core | MN2 | switch (LB) | d-g | 39.95 us | 3.088 V | 0.212 V |
| mbar_core | MX | coil shunt LA-LB | d-s | 39.95 us | 2.740 V | 0.560 V |
| mbar_core | MS | VOUT shunt | d-s | 0.72 us | 1.335 V | 1.965 V |
| mbar_core | ST1A | trim switch, bit 1, G1 | d-g | 0.72 us | 1.336 V | 1.964 V |
| mbar_core | ST1B | trim switch, bit 1, G2 | g-s | 0.72 us | 1.335 V | 1.965 V |
| mbar_core | ST0A | trim switch, bit 0, G1 | d-s | 0.72 us | 1.149 V | 2.151 V |
| mbar_core | ST0B | trim switch, bit 0, G2 | d-s | 0.68 us | 1.140 V | 2.160 V |
| mbar_gbias | MR | replica | g-s | 0.69 us | 0.692 V | 2.608 V |
| mbar_iref | MP3 | mirror diode | d-s | 0.54 us | 0.803 V | 2.497 V |
| mbar_iref | MP4 | mirror | d-s | 0.46 us | 1.089 V | 2.211 V |
| mbar_iref | MN1 | core diode | d-s | 0.57 us | 0.839 V | 2.461 V |
| mbar_iref | MN2 | core, 8 units | d-b | 0.35 us | 0.852 V | 2.448 V |
| mbar_iref | MNS | start-up sense | d-s | 0.54 us | 1.133 V | 2.167 V |
| mbar_iref | MSU | start-up device | g-s | 0.54 us | 1.133 V | 2.167 V |
| mbar_iref | MPC | IBC leg | d-s | 0.46 us | 1.097 V | 2.203 V |
| mbar_iref | MPP | IBP leg | d-s | 0.46 us | 1.101 V | 2.199 V |
| mbar_div | MSW | hysteresis switch | g-s | 0.72 us | 1.335 V | 1.965 V |
| mbar_div | MHI | HYS inverter P | g-s | 0.72 us | 1.335 V | 1.965 V |
| mbar_div | MHN | HYS inverter N | d-g | 0.72 us | 1.335 V | 1.965 V |
| mbar_clamp | MN6 | bias diode | d-s | 0.55 us | 0.901 V | 2.399 V |
| mbar_clamp | MN7 | bias leg | d-s | 0.50 us | 1.153 V | 2.147 V |
| mbar_clamp | MP6 | tail's diode | d-s | 0.58 us | 1.147 V | 2.153 V |
| mbar_clamp | MP5 | tail | g-s | 0.58 us | 1.147 V | 2.153 V |
| mbar_clamp | MP1 | pair (FBC) | d-b | 0.72 us | 1.196 V | 2.104 V |
| mbar_clamp | MP2 | pair (VREFC) | g-b | 0.72 us | 0.981 V | 2.319 V |
| mbar_clamp | MN3 | mirror diode | d-s | 5.18 us | 0.667 V | 2.633 V |
| mbar_clamp | MN4 | mirror out (SG) | d-s | 0.54 us | 0.919 V | 2.381 V |
| mbar_clamp | MN8 | SG sink | d-s | 0.54 us | 0.919 V | 2.381 V |
| mbar_pgood | MB | bias diode | d-s | 0.55 us | 0.933 V | 2.367 V |
| mbar_pgood | MT | tail | g-s | 0.55 us | 0.933 V | 2.367 V |
| mbar_pgood | MN4 | stage-2 sink | d-s | 0.72 us | 1.335 V | 1.965 V |
| mbar_pgood | MN1 | pair (FBP) | d-b | 0.54 us | 1.122 V | 2.178 V |
| mbar_pgood | MN2 | pair (VREFP) | d-b | 14.77 us | 1.294 V | 2.006 V |
| mbar_pgood | MP1 | mirror diode | d-s | 0.63 us | 0.805 V | 2.495 V |
| mbar_pgood | MP2 | mirror out | d-s | 0.58 us | 1.162 V | 2.138 V |
| mbar_pgood | MP3 | stage 2 | d-s | 14.92 us | 1.266 V | 2.034 V |
| mbar_pgood | MPU | default-low pull-up | d-s | 14.92 us | 1.266 V | 2.034 V |
| mbar_pgood | MGP | PG inverter P | d-s | 0.72 us | 1.335 V | 1.965 V |
| mbar_pgood | MGN | PG inverter N | d-g | 0.72 us | 1.335 V | 1.965 V |
| mbar_pgood | MHP | HYS inverter P | d-s | 0.72 us | 1.335 V | 1.965 V |
| mbar_pgood | MHN | HYS inverter N | g-s | 0.72 us | 1.335 V | 1.965 V |
| mbar_pgood | MA | rail detector source | g-s | 0.72 us | 1.335 V | 1.965 V |
| mbar_pgood | MS1 | rail detector sink | d-b | 0.72 us | 1.301 V | 1.999 V |
| mbar_pgood | MS2 | rail detector sink | g-s | 0.64 us | 0.877 V | 2.423 V |
| mbar_pgood | MYP | detector inverter P | d-s | 0.72 us | 1.302 V | 1.998 V |
| mbar_pgood | MYN | detector inverter N | g-s | 0.72 us | 1.335 V | 1.965 V |
| mbar_pgood | MPD | PG pull-down | d-s | 14.70 us | 1.295 V | 2.005 V |
| mbar_pgood | MZN | reset hold N | d-g | 39.96 us | 1.250 V | 2.050 V |
| mbar_pgood | MZP | reset hold P | g-s | 0.72 us | 1.335 V | 1.965 V |
| mbar_pgood | MPZ | comparator reset | g-s | 0.72 us | 1.271 V | 2.029 V |
| mbar_core | MF | fast coil shunt LA-LB | d-s | 39.95 us | 2.740 V | 0.560 V |
| mbar_ovp | MPB | bias diode | d-s | 0.68 us | 0.891 V | 2.409 V |
| mbar_ovp | MPT | tail | g-s | 0.68 us | 0.891 V | 2.409 V |
| mbar_ovp | MP1 | pair (FBO) | d-b | 0.80 us | 1.101 V | 2.199 V |
| mbar_ovp | MP2 | pair (VREFC) | d-b | 0.46 us | 1.060 V | 2.240 V |
| mbar_ovp | MN1 | mirror out | d-s | 0.65 us | 1.249 V | 2.051 V |
| mbar_ovp | MN2 | mirror diode | d-s | 0.69 us | 0.767 V | 2.533 V |
| mbar_ovp | MK1 | hysteresis sink | g-s | 0.72 us | 0.732 V | 2.568 V |
| mbar_ovp | MK2 | hysteresis switch | g-b | 0.74 us | 1.404 V | 1.896 V |
| mbar_ovp | I1P | inverter 1 P | d-s | 0.69 us | 1.318 V | 1.982 V |
| mbar_ovp | I1N | inverter 1 N | d-s | 0.72 us | 1.342 V | 1.958 V |
| mbar_ovp | I2P | inverter 2 P | d-g | 0.72 us | 1.339 V | 1.961 V |
| mbar_ovp | I2N | inverter 2 N | g-s | 0.72 us | 1.342 V | 1.958 V |
| mbar_ovp | I4P | SX pull-up | g-s | 0.72 us | 1.332 V | 1.968 V |
| mbar_ovp | MPR | release bias | d-s | 0.39 us | 1.009 V | 2.291 V |
| mbar_ovp | MNB | release bias diode | d-s | 0.72 us | 0.732 V | 2.568 V |
| mbar_ovp | MNR | SX release | d-s | 0.74 us | 1.404 V | 1.896 V |
| mbar_ovp | ILP | hold-down inverter P | d-g | 0.74 us | 1.404 V | 1.896 V |
| mbar_ovp | ILN | hold-down inverter N | d-s | 0.72 us | 1.636 V | 1.664 V |
| mbar_ovp | MNE | hold-down enable | g-s | 0.69 us | 1.319 V | 1.981 V |
| mbar_ovp | MNH | SX hold-down | g-b | 0.72 us | 1.636 V | 1.664 V |

### fast

| block | device | role | worst pair | at, from RF-on | peak | margin to 3.3 V |
|---|---|---|---|---:|---:|---:|
| mbar_core | MN1 | switch (LA) | d-g | 39.99 us | 3.155 V | 0.145 V |
| mbar_core | MN2 | switch (LB) | d-g | 21.96 us | 3.155 V | 0.145 V |
| mbar_core | MX | coil shunt LA-LB | d-s | 39.99 us | 2.780 V | 0.520 V |
| mbar_core | MS | VOUT shunt | d-s | 15.36 us | 1.310 V | 1.990 V |
| mbar_core | ST1A | trim switch, bit 1, G1 | d-g | 14.00 us | 1.312 V | 1.988 V |
| mbar_core | ST1B | trim switch, bit 1, G2 | d-g | 39.99 us | 1.313 V | 1.987 V |
| mbar_core | ST0A | trim switch, bit 0, G1 | d-s | 39.95 us | 0.942 V | 2.358 V |
| mbar_core | ST0B | trim switch, bit 0, G2 | d-s | 39.99 us | 0.943 V | 2.357 V |
| mbar_gbias | MR | replica | g-s | 0.62 us | 0.461 V | 2.839 V |
| mbar_iref | MP3 | mirror diode | d-s | 0.43 us | 0.495 V | 2.805 V |
| mbar_iref | MP4 | mirror | d-s | 19.42 us | 0.933 V | 2.367 V |
| mbar_iref | MN1 | core diode | d-s | 0.46 us | 0.626 V | 2.674 V |
| mbar_iref | MN2 | core, 8 units | d-b | 19.05 us | 1.056 V | 2.244 V |
| mbar_iref | MNS | start-up sense | d-s | 0.43 us | 0.920 V | 2.380 V |
| mbar_iref | MSU | start-up device | d-s | 19.05 us | 1.056 V | 2.244 V |
| mbar_iref | MPC | IBC leg | d-s | 19.79 us | 0.903 V | 2.397 V |
| mbar_iref | MPP | IBP leg | d-s | 19.93 us | 0.879 V | 2.421 V |
| mbar_div | MSW | hysteresis switch | g-s | 1.68 us | 1.209 V | 2.091 V |
| mbar_div | MHI | HYS inverter P | d-s | 15.29 us | 1.310 V | 1.990 V |
| mbar_div | MHN | HYS inverter N | d-g | 15.66 us | 1.308 V | 1.992 V |
| mbar_clamp | MN6 | bias diode | d-s | 0.44 us | 0.719 V | 2.581 V |
| mbar_clamp | MN7 | bias leg | d-s | 0.39 us | 0.951 V | 2.349 V |
| mbar_clamp | MP6 | tail's diode | d-s | 0.51 us | 0.990 V | 2.310 V |
| mbar_clamp | MP5 | tail | g-s | 0.51 us | 0.990 V | 2.310 V |
| mbar_clamp | MP1 | pair (FBC) | g-b | 15.51 us | 0.924 V | 2.376 V |
| mbar_clamp | MP2 | pair (VREFC) | g-b | 15.88 us | 0.958 V | 2.342 V |
| mbar_clamp | MN3 | mirror diode | d-s | 1.05 us | 0.524 V | 2.776 V |
| mbar_clamp | MN4 | mirror out (SG) | d-s | 0.80 us | 0.739 V | 2.561 V |
| mbar_clamp | MN8 | SG sink | d-s | 0.80 us | 0.739 V | 2.561 V |
| mbar_pgood | MB | bias diode | d-s | 0.44 us | 0.766 V | 2.534 V |
| mbar_pgood | MT | tail | g-s | 0.44 us | 0.766 V | 2.534 V |
| mbar_pgood | MN4 | stage-2 sink | d-s | 0.69 us | 1.204 V | 2.096 V |
| mbar_pgood | MN1 | pair (FBP) | g-b | 27.21 us | 1.089 V | 2.211 V |
| mbar_pgood | MN2 | pair (VREFP) | d-b | 14.62 us | 1.302 V | 1.998 V |
| mbar_pgood | MP1 | mirror diode | d-s | 0.47 us | 0.601 V | 2.699 V |
| mbar_pgood | MP2 | mirror out | d-s | 0.47 us | 0.908 V | 2.392 V |
| mbar_pgood | MP3 | stage 2 | d-s | 8.36 us | 1.276 V | 2.024 V |
| mbar_pgood | MPU | default-low pull-up | d-s | 8.36 us | 1.276 V | 2.024 V |
| mbar_pgood | MGP | PG inverter P | d-g | 8.06 us | 1.278 V | 2.022 V |
| mbar_pgood | MGN | PG inverter N | d-s | 39.99 us | 1.305 V | 1.995 V |
| mbar_pgood | MHP | HYS inverter P | d-g | 8.06 us | 1.278 V | 2.022 V |
| mbar_pgood | MHN | HYS inverter N | d-s | 15.95 us | 1.308 V | 1.992 V |
| mbar_pgood | MA | rail detector source | g-s | 15.36 us | 1.310 V | 1.990 V |
| mbar_pgood | MS1 | rail detector sink | d-b | 39.99 us | 1.210 V | 2.090 V |
| mbar_pgood | MS2 | rail detector sink | g-s | 0.53 us | 0.876 V | 2.424 V |
| mbar_pgood | MYP | detector inverter P | d-s | 15.07 us | 1.292 V | 2.008 V |
| mbar_pgood | MYN | detector inverter N | g-s | 15.36 us | 1.310 V | 1.990 V |
| mbar_pgood | MPD | PG pull-down | d-s | 39.99 us | 1.305 V | 1.995 V |
| mbar_pgood | MZN | reset hold N | d-g | 19.17 us | 1.255 V | 2.045 V |
| mbar_pgood | MZP | reset hold P | g-s | 15.36 us | 1.310 V | 1.990 V |
| mbar_pgood | MPZ | comparator reset | d-s | 8.36 us | 1.276 V | 2.024 V |
| mbar_core | MF | fast coil shunt LA-LB | d-s | 39.99 us | 2.780 V | 0.520 V |
| mbar_ovp | MPB | bias diode | d-s | 0.61 us | 0.679 V | 2.621 V |
| mbar_ovp | MPT | tail | g-s | 0.61 us | 0.679 V | 2.621 V |
| mbar_ovp | MP1 | pair (FBO) | g-b | 15.58 us | 0.965 V | 2.335 V |
| mbar_ovp | MP2 | pair (VREFC) | g-b | 15.88 us | 0.958 V | 2.342 V |
| mbar_ovp | MN1 | mirror out | d-s | 0.58 us | 1.012 V | 2.288 V |
| mbar_ovp | MN2 | mirror diode | d-s | 0.54 us | 0.542 V | 2.758 V |
| mbar_ovp | MK1 | hysteresis sink | g-s | 0.62 us | 0.520 V | 2.780 V |
| mbar_ovp | MK2 | hysteresis switch | d-b | 0.58 us | 1.012 V | 2.288 V |
| mbar_ovp | I1P | inverter 1 P | d-s | 13.74 us | 1.293 V | 2.007 V |
| mbar_ovp | I1N | inverter 1 N | d-g | 0.58 us | 1.014 V | 2.286 V |
| mbar_ovp | I2P | inverter 2 P | d-g | 39.99 us | 1.294 V | 2.006 V |
| mbar_ovp | I2N | inverter 2 N | d-s | 14.77 us | 1.310 V | 1.990 V |
| mbar_ovp | I4P | SX pull-up | d-s | 14.40 us | 1.306 V | 1.994 V |
| mbar_ovp | MPR | release bias | d-s | 14.55 us | 0.804 V | 2.496 V |
| mbar_ovp | MNB | release bias diode | d-s | 0.62 us | 0.520 V | 2.780 V |
| mbar_ovp | MNR | SX release | d-g | 0.62 us | 0.521 V | 2.779 V |
| mbar_ovp | ILP | hold-down inverter P | g-s | 14.40 us | 1.306 V | 1.994 V |
| mbar_ovp | ILN | hold-down inverter N | d-s | 15.29 us | 1.300 V | 2.000 V |
| mbar_ovp | MNE | hold-down enable | g-s | 14.77 us | 1.310 V | 1.990 V |
| mbar_ovp | MNH | SX hold-down | g-b | 15.29 us | 1.300 V | 2.000 V |
