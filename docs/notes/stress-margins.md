# Device stress margins, per device (datasheet input)

Run: the sign-off of a clean clone (`.ci/run`, `make test`, 2026-12-25, the run whose
times README.md gives): bench stress writes `stress_devices.csv` in each corner's folder,
build/signoff/mbar/spec/stress/CORNER_vdd_2.4/ (mbar.measure.stress_by_device, not
committed), and `python3 tools/stress_margins.py` on the three folders typed the tables
below. **View:** mbar_core's devices (MN1, MN2, MX, MS, the trim switches) are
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
| MN1 (switch, LA) | d-g | 3.128 V, 0.172 V | 3.092 V, 0.208 V | 3.147 V, 0.153 V |
| MN2 (switch, LB) | d-g | 3.128 V, 0.172 V | 3.092 V, 0.208 V | 3.147 V, 0.153 V |
| MX (coil shunt) | d-s | 2.756 V, 0.544 V | 2.741 V, 0.559 V | 2.773 V, 0.527 V |
| MS (VOUT shunt, L 0.5 um) | d-s | 1.339 V, 1.961 V | 1.332 V, 1.968 V | 1.341 V, 1.959 V |
| trim switches, the worst of four | mbar_core ST1B d-g | 1.340 V, 1.960 V | 1.333 V, 1.967 V | 1.343 V, 1.957 V |
| the other blocks' devices, the worst | mbar_div MHI d-s, mbar_div MHI g-s | 1.339 V, 1.961 V | 1.332 V, 1.968 V | 1.341 V, 1.959 V |

The overall worst, MN1 d-g, is the bench's `max_pair_v` at each corner (3.1279, 3.0917,
3.1468 V), the figure of the row `stress`. It comes near the end of the run and is
settled (`stress_creep_mv` 0.06 / 0.04 / -0.04 mV, limit 2 mV); at that peak VOUT was
1.279 / 1.280 / 1.281 V and V_GB 0.111 / 0.172 / 0.059 V (tt / slow / fast). MX's
drain-source peak is the coil ends' swing. Every other device stays within VOUT's peak
of 1.33 to 1.34 V, which comes in the first microseconds after RF-on, with about 2 V of
margin.

## Per device

Devices in the designer's names of each block's file (spice/*.spice); ngspice's names
are xdut.BLOCK.NAME (xcore, xgb, xref, xdiv, xcl, xpg).

### tt

| block | device | role | worst pair | at, from RF-on | peak | margin to 3.3 V |
|---|---|---|---|---:|---:|---:|
| mbar_core | MN1 | switch (LA) | d-g | 39.99 us | 3.128 V | 0.172 V |
| mbar_core | MN2 | switch (LB) | d-g | 39.95 us | 3.128 V | 0.172 V |
| mbar_core | MX | coil shunt LA-LB | d-s | 36.52 us | 2.756 V | 0.544 V |
| mbar_core | MS | VOUT shunt | d-s | 2.38 us | 1.339 V | 1.961 V |
| mbar_core | ST1A | trim switch, bit 1, G1 | d-g | 2.42 us | 1.340 V | 1.960 V |
| mbar_core | ST1B | trim switch, bit 1, G2 | d-g | 2.38 us | 1.340 V | 1.960 V |
| mbar_core | ST0A | trim switch, bit 0, G1 | d-s | 1.16 us | 0.972 V | 2.328 V |
| mbar_core | ST0B | trim switch, bit 0, G2 | d-s | 1.20 us | 0.972 V | 2.328 V |
| mbar_gbias | MR | replica | g-s | 1.36 us | 0.579 V | 2.721 V |
| mbar_iref | MP3 | mirror diode | d-s | 0.54 us | 0.629 V | 2.671 V |
| mbar_iref | MP4 | mirror | d-s | 0.43 us | 0.913 V | 2.387 V |
| mbar_iref | MN1 | core diode | d-s | 0.61 us | 0.692 V | 2.608 V |
| mbar_iref | MN2 | core, 8 units | d-b | 2.68 us | 0.869 V | 2.431 V |
| mbar_iref | MNS | start-up sense | d-s | 0.54 us | 0.938 V | 2.362 V |
| mbar_iref | MSU | start-up device | g-s | 0.54 us | 0.938 V | 2.362 V |
| mbar_iref | MPC | IBC leg | d-s | 0.43 us | 0.922 V | 2.378 V |
| mbar_iref | MPP | IBP leg | d-s | 0.43 us | 0.919 V | 2.381 V |
| mbar_div | MSW | hysteresis switch | g-s | 2.16 us | 1.338 V | 1.962 V |
| mbar_div | MHI | HYS inverter P | d-s | 2.38 us | 1.339 V | 1.961 V |
| mbar_div | MHN | HYS inverter N | d-s | 2.16 us | 1.338 V | 1.962 V |
| mbar_clamp | MN6 | bias diode | d-s | 0.61 us | 0.731 V | 2.569 V |
| mbar_clamp | MN5 | tail | g-s | 0.61 us | 0.731 V | 2.569 V |
| mbar_clamp | MN1 | pair (FBC) | g-b | 2.01 us | 1.040 V | 2.260 V |
| mbar_clamp | MN2 | pair (VREFC) | g-b | 0.16 us | 0.931 V | 2.369 V |
| mbar_clamp | MP3 | mirror diode | d-s | 0.91 us | 0.821 V | 2.479 V |
| mbar_clamp | MP4 | mirror out (SG) | g-s | 0.91 us | 0.821 V | 2.479 V |
| mbar_pgood | MB | bias diode | d-s | 0.59 us | 0.798 V | 2.502 V |
| mbar_pgood | MT | tail | g-s | 0.59 us | 0.798 V | 2.502 V |
| mbar_pgood | MN4 | stage-2 sink | d-s | 1.20 us | 1.260 V | 2.040 V |
| mbar_pgood | MN1 | pair (FBP) | g-b | 3.83 us | 1.087 V | 2.213 V |
| mbar_pgood | MN2 | pair (VREFP) | d-b | 2.46 us | 1.329 V | 1.971 V |
| mbar_pgood | MP1 | mirror diode | d-s | 0.62 us | 0.689 V | 2.611 V |
| mbar_pgood | MP2 | mirror out | d-s | 0.61 us | 0.920 V | 2.380 V |
| mbar_pgood | MP3 | stage 2 | d-s | 3.19 us | 1.292 V | 2.008 V |
| mbar_pgood | MPU | default-low pull-up | d-s | 3.19 us | 1.292 V | 2.008 V |
| mbar_pgood | MGP | PG inverter P | d-s | 2.09 us | 1.336 V | 1.964 V |
| mbar_pgood | MGN | PG inverter N | d-s | 2.90 us | 1.274 V | 2.026 V |
| mbar_pgood | MHP | HYS inverter P | d-s | 2.05 us | 1.335 V | 1.965 V |
| mbar_pgood | MHN | HYS inverter N | d-s | 2.38 us | 1.337 V | 1.963 V |

### slow

| block | device | role | worst pair | at, from RF-on | peak | margin to 3.3 V |
|---|---|---|---|---:|---:|---:|
| mbar_core | MN1 | switch (LA) | d-g | 39.77 us | 3.092 V | 0.208 V |
| mbar_core | MN2 | switch (LB) | d-g | 39.95 us | 3.092 V | 0.208 V |
| mbar_core | MX | coil shunt LA-LB | d-s | 39.99 us | 2.741 V | 0.559 V |
| mbar_core | MS | VOUT shunt | d-s | 3.49 us | 1.332 V | 1.968 V |
| mbar_core | ST1A | trim switch, bit 1, G1 | d-g | 3.45 us | 1.333 V | 1.967 V |
| mbar_core | ST1B | trim switch, bit 1, G2 | d-g | 3.49 us | 1.333 V | 1.967 V |
| mbar_core | ST0A | trim switch, bit 0, G1 | d-s | 1.53 us | 1.048 V | 2.252 V |
| mbar_core | ST0B | trim switch, bit 0, G2 | d-s | 1.50 us | 1.048 V | 2.252 V |
| mbar_gbias | MR | replica | g-s | 1.98 us | 0.678 V | 2.622 V |
| mbar_iref | MP3 | mirror diode | d-s | 0.65 us | 0.767 V | 2.533 V |
| mbar_iref | MP4 | mirror | d-s | 0.50 us | 1.001 V | 2.299 V |
| mbar_iref | MN1 | core diode | d-s | 0.68 us | 0.784 V | 2.516 V |
| mbar_iref | MN2 | core, 8 units | d-b | 0.35 us | 0.838 V | 2.462 V |
| mbar_iref | MNS | start-up sense | d-s | 0.65 us | 1.019 V | 2.281 V |
| mbar_iref | MSU | start-up device | g-s | 0.65 us | 1.019 V | 2.281 V |
| mbar_iref | MPC | IBC leg | d-s | 0.50 us | 1.016 V | 2.284 V |
| mbar_iref | MPP | IBP leg | d-s | 0.50 us | 1.012 V | 2.287 V |
| mbar_div | MSW | hysteresis switch | g-s | 3.41 us | 1.332 V | 1.968 V |
| mbar_div | MHI | HYS inverter P | g-s | 3.49 us | 1.332 V | 1.968 V |
| mbar_div | MHN | HYS inverter N | d-g | 3.49 us | 1.332 V | 1.968 V |
| mbar_clamp | MN6 | bias diode | d-s | 0.69 us | 0.802 V | 2.498 V |
| mbar_clamp | MN5 | tail | g-s | 0.69 us | 0.802 V | 2.498 V |
| mbar_clamp | MN1 | pair (FBC) | d-b | 0.57 us | 1.064 V | 2.236 V |
| mbar_clamp | MN2 | pair (VREFC) | d-b | 0.57 us | 0.941 V | 2.359 V |
| mbar_clamp | MP3 | mirror diode | d-s | 0.95 us | 0.895 V | 2.405 V |
| mbar_clamp | MP4 | mirror out (SG) | g-s | 0.95 us | 0.895 V | 2.405 V |
| mbar_pgood | MB | bias diode | d-s | 0.68 us | 0.867 V | 2.433 V |
| mbar_pgood | MT | tail | g-s | 0.68 us | 0.867 V | 2.433 V |
| mbar_pgood | MN4 | stage-2 sink | d-s | 2.46 us | 1.279 V | 2.021 V |
| mbar_pgood | MN1 | pair (FBP) | g-b | 39.67 us | 1.087 V | 2.213 V |
| mbar_pgood | MN2 | pair (VREFP) | d-b | 3.56 us | 1.321 V | 1.979 V |
| mbar_pgood | MP1 | mirror diode | d-s | 0.74 us | 0.782 V | 2.518 V |
| mbar_pgood | MP2 | mirror out | d-s | 0.69 us | 1.028 V | 2.272 V |
| mbar_pgood | MP3 | stage 2 | d-s | 6.33 us | 1.271 V | 2.029 V |
| mbar_pgood | MPU | default-low pull-up | d-s | 6.33 us | 1.271 V | 2.029 V |
| mbar_pgood | MGP | PG inverter P | d-s | 3.49 us | 1.332 V | 1.968 V |
| mbar_pgood | MGN | PG inverter N | g-s | 2.46 us | 1.279 V | 2.021 V |
| mbar_pgood | MHP | HYS inverter P | d-s | 3.49 us | 1.332 V | 1.968 V |
| mbar_pgood | MHN | HYS inverter N | d-s | 4.34 us | 1.324 V | 1.976 V |

### fast

| block | device | role | worst pair | at, from RF-on | peak | margin to 3.3 V |
|---|---|---|---|---:|---:|---:|
| mbar_core | MN1 | switch (LA) | d-g | 21.70 us | 3.147 V | 0.153 V |
| mbar_core | MN2 | switch (LB) | d-g | 22.03 us | 3.147 V | 0.153 V |
| mbar_core | MX | coil shunt LA-LB | d-s | 2.23 us | 2.773 V | 0.527 V |
| mbar_core | MS | VOUT shunt | d-s | 1.79 us | 1.341 V | 1.959 V |
| mbar_core | ST1A | trim switch, bit 1, G1 | d-g | 1.76 us | 1.343 V | 1.957 V |
| mbar_core | ST1B | trim switch, bit 1, G2 | d-g | 1.79 us | 1.343 V | 1.957 V |
| mbar_core | ST0A | trim switch, bit 0, G1 | d-s | 39.95 us | 0.939 V | 2.361 V |
| mbar_core | ST0B | trim switch, bit 0, G2 | d-s | 39.99 us | 0.939 V | 2.361 V |
| mbar_gbias | MR | replica | g-s | 1.02 us | 0.460 V | 2.840 V |
| mbar_iref | MP3 | mirror diode | d-s | 0.47 us | 0.463 V | 2.837 V |
| mbar_iref | MP4 | mirror | d-s | 29.59 us | 0.929 V | 2.371 V |
| mbar_iref | MN1 | core diode | d-s | 0.54 us | 0.568 V | 2.732 V |
| mbar_iref | MN2 | core, 8 units | d-b | 2.16 us | 1.055 V | 2.245 V |
| mbar_iref | MNS | start-up sense | d-s | 0.46 us | 0.843 V | 2.457 V |
| mbar_iref | MSU | start-up device | d-s | 2.16 us | 1.055 V | 2.245 V |
| mbar_iref | MPC | IBC leg | d-s | 2.23 us | 0.899 V | 2.401 V |
| mbar_iref | MPP | IBP leg | d-s | 29.59 us | 0.874 V | 2.426 V |
| mbar_div | MSW | hysteresis switch | g-s | 1.17 us | 1.302 V | 1.998 V |
| mbar_div | MHI | HYS inverter P | d-s | 1.79 us | 1.341 V | 1.959 V |
| mbar_div | MHN | HYS inverter N | d-g | 1.79 us | 1.339 V | 1.961 V |
| mbar_clamp | MN6 | bias diode | d-s | 0.50 us | 0.629 V | 2.671 V |
| mbar_clamp | MN5 | tail | g-s | 0.50 us | 0.629 V | 2.671 V |
| mbar_clamp | MN1 | pair (FBC) | g-b | 1.57 us | 1.038 V | 2.262 V |
| mbar_clamp | MN2 | pair (VREFC) | g-b | 0.16 us | 0.930 V | 2.369 V |
| mbar_clamp | MP3 | mirror diode | d-s | 0.87 us | 0.735 V | 2.565 V |
| mbar_clamp | MP4 | mirror out (SG) | g-s | 0.87 us | 0.735 V | 2.565 V |
| mbar_pgood | MB | bias diode | d-s | 0.50 us | 0.704 V | 2.596 V |
| mbar_pgood | MT | tail | g-s | 0.50 us | 0.704 V | 2.596 V |
| mbar_pgood | MN4 | stage-2 sink | d-s | 1.02 us | 1.264 V | 2.036 V |
| mbar_pgood | MN1 | pair (FBP) | g-b | 2.65 us | 1.089 V | 2.211 V |
| mbar_pgood | MN2 | pair (VREFP) | d-b | 1.79 us | 1.330 V | 1.970 V |
| mbar_pgood | MP1 | mirror diode | d-s | 0.51 us | 0.564 V | 2.736 V |
| mbar_pgood | MP2 | mirror out | d-s | 0.54 us | 0.811 V | 2.489 V |
| mbar_pgood | MP3 | stage 2 | d-s | 1.94 us | 1.313 V | 1.987 V |
| mbar_pgood | MPU | default-low pull-up | d-s | 1.94 us | 1.313 V | 1.987 V |
| mbar_pgood | MGP | PG inverter P | g-s | 1.94 us | 1.313 V | 1.987 V |
| mbar_pgood | MGN | PG inverter N | d-g | 2.02 us | 1.276 V | 2.024 V |
| mbar_pgood | MHP | HYS inverter P | d-g | 1.87 us | 1.315 V | 1.985 V |
| mbar_pgood | MHN | HYS inverter N | d-s | 1.79 us | 1.339 V | 1.961 V |
