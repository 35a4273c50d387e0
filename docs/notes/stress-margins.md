# Device stress margins, per device (datasheet input)

Run: `make all`, then `signoff sim signoff/mbar.toml stress --corner tt,slow,fast -j 3
--out build/runs/stress`, 2026-12-25, with the change that adds the
per-device table (mbar.measure.stress_by_device; benches/stress.py writes
`stress_devices.csv` in each run's folder, build/runs/stress/spec/stress/CORNER_vdd_2.4/,
not committed). **View:** mbar_core's devices (MN1, MN2, MX, MS, the trim switches) are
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
3.35 to 4.15 V** against 3.3 V (signoff/pending, from `make test` on 2026-12-25; worst
4.15 V at slow, 2.4 V). An idle clamp lets VOUT overshoot before any shunt acts, so the
switches see more than they do from RF-on; these tables do not cover that case, and
the datasheet's stress margins hold only for the condition above. Two further
conditions were not run here and are read from README.md ("Results"): the load release
(`load_step`, 1.8 and 2.4 V) reached 3.24 / 3.19 / 3.23 V at tt / slow / fast, and `make
crossings` 3.23 V at ff with wcs passives (docs/notes/crossings.md).

## Summary

| device | worst pair | tt: peak, margin | slow: peak, margin | fast: peak, margin |
|---|---|---|---|---|
| MN1 (switch, LA) | d-g | 3.134 V, 0.166 V | 3.091 V, 0.209 V | 3.129 V, 0.171 V |
| MN2 (switch, LB) | d-g | 3.134 V, 0.166 V | 3.091 V, 0.209 V | 3.129 V, 0.171 V |
| MX (coil shunt) | d-s | 2.759 V, 0.541 V | 2.741 V, 0.559 V | 2.770 V, 0.530 V |
| MS (VOUT shunt, L 0.5 um) | d-s | 1.301 V, 1.999 V | 1.301 V, 1.999 V | 1.311 V, 1.989 V |
| trim switches, worst of four (ST1A, ST1B) | d-g | 1.303 V, 1.997 V | 1.304 V, 1.996 V | 1.313 V, 1.986 V |
| the other blocks' 33 devices (bias, reference, divider, clamp, power-good), the worst | | 1.301 V, 1.999 V (mbar_div MHI, d-s) | 1.301 V, 1.999 V (mbar_div MHI, d-s) | 1.311 V, 1.989 V (mbar_div MHI, d-s) |

The overall worst, MN1 d-g, is the bench's `max_pair_v` at each corner (3.1337, 3.0912,
3.1288 V), the figure of the row `stress`. The switches' drain-gate peaks come at the end
of the run (33 to 40 us) and are settled: the worst pair's peak over the last 5 us rose
0.06 / 0.03 / 0.002 mV against 10 us earlier (`stress_creep_mv`, limit 2 mV). At that
peak VOUT was 1.279 / 1.281 / 1.289 V and the gate bias V_GB 0.108 / 0.176 / 0.082 V
(tt / slow / fast). MX's drain-source peak is the coil ends' swing. Every other
device stays below VOUT's peak (1.30 to 1.31 V, MS's drain-source) or, for the trim
switches ST1A and ST1B, within 3 mV above it, with about 2 V of margin. Many of the
devices outside mbar_core peak during start-up (0.2 to 3 us after RF-on, VOUT near
1.0 V, the reference starting), the rest later in the run.

## Per device

Devices in the designer's names of each block's file (spice/*.spice); ngspice's names
are xdut.BLOCK.NAME (xcore, xgb, xref, xdiv, xcl, xpg). The rows are those of the
runs' stress_devices.csv, rounded to mV and 10 ns.

### tt, 27 C

| block | device | role | worst pair | condition: 2.4 V, 100 uA, from RF-on at | peak | margin to 3.3 V |
|---|---|---|---|---:|---:|---:|
| mbar_core | MN1 | switch (LA) | d-g | 39.99 us | 3.134 V | 0.166 V |
| mbar_core | MN2 | switch (LB) | d-g | 39.95 us | 3.134 V | 0.166 V |
| mbar_core | MX | coil shunt LA-LB | d-s | 31.21 us | 2.759 V | 0.541 V |
| mbar_core | MS | VOUT shunt | d-s | 13.52 us | 1.301 V | 1.999 V |
| mbar_core | ST1A | trim switch, bit 1, G1 | d-g | 14.15 us | 1.303 V | 1.997 V |
| mbar_core | ST1B | trim switch, bit 1, G2 | d-g | 14.11 us | 1.303 V | 1.997 V |
| mbar_core | ST0A | trim switch, bit 0, G1 | d-s | 39.95 us | 0.878 V | 2.422 V |
| mbar_core | ST0B | trim switch, bit 0, G2 | d-s | 39.99 us | 0.878 V | 2.422 V |
| mbar_gbias | MR | replica | g-s | 1.72 us | 1.031 V | 2.269 V |
| mbar_iref | MP3 | mirror diode | d-s | 1.42 us | 0.656 V | 2.644 V |
| mbar_iref | MP4 | mirror | d-s | 1.05 us | 0.888 V | 2.412 V |
| mbar_iref | MN1 | core diode | d-s | 1.50 us | 0.612 V | 2.688 V |
| mbar_iref | MN2 | core, 8 units | d-b | 0.43 us | 0.941 V | 2.359 V |
| mbar_iref | MSUP | start-up inverter P | d-s | 13.67 us | 1.297 V | 2.003 V |
| mbar_iref | MSUN | start-up inverter N | d-s | 1.39 us | 0.979 V | 2.321 V |
| mbar_iref | MSU | start-up device | g-s | 1.39 us | 0.979 V | 2.321 V |
| mbar_iref | MPG | IBG leg | g-s | 1.42 us | 0.656 V | 2.644 V |
| mbar_iref | MPC | IBC leg | d-s | 0.98 us | 0.905 V | 2.395 V |
| mbar_iref | MPP | IBP leg | d-s | 0.91 us | 0.956 V | 2.344 V |
| mbar_div | MSW | hysteresis switch | g-s | 3.34 us | 1.252 V | 2.048 V |
| mbar_div | MHI | HYS inverter P | d-s | 13.52 us | 1.301 V | 1.999 V |
| mbar_div | MHN | HYS inverter N | d-g | 13.44 us | 1.299 V | 2.001 V |
| mbar_clamp | MN6 | bias diode | d-s | 1.46 us | 0.670 V | 2.630 V |
| mbar_clamp | MN5 | tail | g-s | 1.46 us | 0.670 V | 2.630 V |
| mbar_clamp | MN1 | pair (FBC) | g-b | 13.67 us | 0.992 V | 2.308 V |
| mbar_clamp | MN2 | pair (VREFC) | g-b | 0.16 us | 0.931 V | 2.369 V |
| mbar_clamp | MP3 | mirror diode | d-s | 30.93 us | 0.697 V | 2.603 V |
| mbar_clamp | MP4 | mirror out (SG) | g-s | 30.93 us | 0.697 V | 2.603 V |
| mbar_pgood | MB | bias diode | d-s | 1.42 us | 0.598 V | 2.702 V |
| mbar_pgood | MT | tail | g-s | 1.42 us | 0.598 V | 2.702 V |
| mbar_pgood | MN4 | stage-2 sink | d-s | 2.24 us | 1.183 V | 2.117 V |
| mbar_pgood | MN1 | pair (FBP) | g-b | 39.89 us | 1.087 V | 2.213 V |
| mbar_pgood | MN2 | pair (VREFP) | d-b | 13.15 us | 1.294 V | 2.006 V |
| mbar_pgood | MP1 | mirror diode | d-s | 1.60 us | 0.595 V | 2.705 V |
| mbar_pgood | MP2 | mirror out | d-s | 1.57 us | 0.827 V | 2.473 V |
| mbar_pgood | MP3 | stage 2 | d-s | 13.59 us | 1.277 V | 2.023 V |
| mbar_pgood | MPU | default-low pull-up | d-s | 13.59 us | 1.277 V | 2.023 V |
| mbar_pgood | MGP | PG inverter P | g-s | 13.59 us | 1.277 V | 2.023 V |
| mbar_pgood | MGN | PG inverter N | d-s | 16.77 us | 1.262 V | 2.038 V |
| mbar_pgood | MHP | HYS inverter P | d-g | 13.67 us | 1.278 V | 2.022 V |
| mbar_pgood | MHN | HYS inverter N | d-s | 13.44 us | 1.299 V | 2.001 V |

### slow: ss, -40 C, wcs passives

| block | device | role | worst pair | condition: 2.4 V, 100 uA, from RF-on at | peak | margin to 3.3 V |
|---|---|---|---|---:|---:|---:|
| mbar_core | MN1 | switch (LA) | d-g | 39.33 us | 3.091 V | 0.209 V |
| mbar_core | MN2 | switch (LB) | d-g | 39.81 us | 3.091 V | 0.209 V |
| mbar_core | MX | coil shunt LA-LB | d-s | 39.84 us | 2.741 V | 0.559 V |
| mbar_core | MS | VOUT shunt | d-s | 20.01 us | 1.301 V | 1.999 V |
| mbar_core | ST1A | trim switch, bit 1, G1 | d-g | 20.04 us | 1.304 V | 1.996 V |
| mbar_core | ST1B | trim switch, bit 1, G2 | d-g | 20.75 us | 1.304 V | 1.996 V |
| mbar_core | ST0A | trim switch, bit 0, G1 | d-s | 0.50 us | 0.975 V | 2.325 V |
| mbar_core | ST0B | trim switch, bit 0, G2 | d-s | 0.46 us | 0.974 V | 2.326 V |
| mbar_gbias | MR | replica | g-s | 1.83 us | 1.111 V | 2.189 V |
| mbar_iref | MP3 | mirror diode | d-s | 1.53 us | 0.806 V | 2.494 V |
| mbar_iref | MP4 | mirror | d-s | 1.24 us | 0.969 V | 2.331 V |
| mbar_iref | MN1 | core diode | d-s | 1.57 us | 0.731 V | 2.569 V |
| mbar_iref | MN2 | core, 8 units | d-b | 0.54 us | 1.029 V | 2.271 V |
| mbar_iref | MSUP | start-up inverter P | d-s | 19.64 us | 1.298 V | 2.002 V |
| mbar_iref | MSUN | start-up inverter N | d-s | 1.53 us | 1.111 V | 2.189 V |
| mbar_iref | MSU | start-up device | g-s | 1.53 us | 1.111 V | 2.189 V |
| mbar_iref | MPG | IBG leg | g-s | 1.53 us | 0.806 V | 2.494 V |
| mbar_iref | MPC | IBC leg | d-s | 1.20 us | 0.989 V | 2.311 V |
| mbar_iref | MPP | IBP leg | d-s | 1.16 us | 1.039 V | 2.261 V |
| mbar_div | MSW | hysteresis switch | g-s | 5.22 us | 1.281 V | 2.019 V |
| mbar_div | MHI | HYS inverter P | d-s | 20.01 us | 1.301 V | 1.999 V |
| mbar_div | MHN | HYS inverter N | d-g | 20.60 us | 1.299 V | 2.001 V |
| mbar_clamp | MN6 | bias diode | d-s | 1.57 us | 0.790 V | 2.510 V |
| mbar_clamp | MN5 | tail | g-s | 1.57 us | 0.790 V | 2.510 V |
| mbar_clamp | MN1 | pair (FBC) | d-b | 0.57 us | 1.064 V | 2.236 V |
| mbar_clamp | MN2 | pair (VREFC) | d-b | 0.57 us | 0.941 V | 2.359 V |
| mbar_clamp | MP3 | mirror diode | d-s | 1.76 us | 0.812 V | 2.488 V |
| mbar_clamp | MP4 | mirror out (SG) | g-s | 1.76 us | 0.812 V | 2.488 V |
| mbar_pgood | MB | bias diode | d-s | 1.53 us | 0.729 V | 2.571 V |
| mbar_pgood | MT | tail | g-s | 1.53 us | 0.729 V | 2.571 V |
| mbar_pgood | MN4 | stage-2 sink | d-s | 2.93 us | 1.244 V | 2.056 V |
| mbar_pgood | MN1 | pair (FBP) | g-b | 34.95 us | 1.087 V | 2.213 V |
| mbar_pgood | MN2 | pair (VREFP) | d-b | 20.60 us | 1.294 V | 2.006 V |
| mbar_pgood | MP1 | mirror diode | d-s | 1.68 us | 0.741 V | 2.559 V |
| mbar_pgood | MP2 | mirror out | d-s | 1.61 us | 0.935 V | 2.365 V |
| mbar_pgood | MP3 | stage 2 | d-s | 23.70 us | 1.272 V | 2.028 V |
| mbar_pgood | MPU | default-low pull-up | d-s | 23.70 us | 1.272 V | 2.028 V |
| mbar_pgood | MGP | PG inverter P | d-s | 5.11 us | 1.279 V | 2.021 V |
| mbar_pgood | MGN | PG inverter N | d-s | 24.81 us | 1.263 V | 2.037 V |
| mbar_pgood | MHP | HYS inverter P | d-s | 4.96 us | 1.277 V | 2.023 V |
| mbar_pgood | MHN | HYS inverter N | d-s | 20.60 us | 1.299 V | 2.001 V |

### fast: ff, 105 C, bcs passives

| block | device | role | worst pair | condition: 2.4 V, 100 uA, from RF-on at | peak | margin to 3.3 V |
|---|---|---|---|---:|---:|---:|
| mbar_core | MN1 | switch (LA) | d-g | 33.21 us | 3.129 V | 0.171 V |
| mbar_core | MN2 | switch (LB) | d-g | 33.83 us | 3.129 V | 0.171 V |
| mbar_core | MX | coil shunt LA-LB | d-s | 13.37 us | 2.770 V | 0.530 V |
| mbar_core | MS | VOUT shunt | d-s | 10.57 us | 1.311 V | 1.989 V |
| mbar_core | ST1A | trim switch, bit 1, G1 | d-g | 10.38 us | 1.313 V | 1.987 V |
| mbar_core | ST1B | trim switch, bit 1, G2 | d-g | 10.35 us | 1.313 V | 1.986 V |
| mbar_core | ST0A | trim switch, bit 0, G1 | d-s | 39.95 us | 0.939 V | 2.361 V |
| mbar_core | ST0B | trim switch, bit 0, G2 | d-s | 39.99 us | 0.939 V | 2.361 V |
| mbar_gbias | MR | replica | g-s | 1.17 us | 0.828 V | 2.472 V |
| mbar_iref | MP3 | mirror diode | d-s | 1.17 us | 0.463 V | 2.837 V |
| mbar_iref | MP4 | mirror | d-s | 11.01 us | 0.875 V | 2.425 V |
| mbar_iref | MN1 | core diode | d-s | 1.35 us | 0.460 V | 2.840 V |
| mbar_iref | MN2 | core, 8 units | d-b | 10.86 us | 0.882 V | 2.418 V |
| mbar_iref | MSUP | start-up inverter P | d-s | 9.54 us | 1.274 V | 2.026 V |
| mbar_iref | MSUN | start-up inverter N | d-s | 1.02 us | 0.838 V | 2.462 V |
| mbar_iref | MSU | start-up device | d-s | 10.86 us | 0.882 V | 2.418 V |
| mbar_iref | MPG | IBG leg | d-s | 39.99 us | 0.712 V | 2.588 V |
| mbar_iref | MPC | IBC leg | d-s | 10.94 us | 0.829 V | 2.471 V |
| mbar_iref | MPP | IBP leg | d-s | 10.86 us | 0.880 V | 2.420 V |
| mbar_div | MSW | hysteresis switch | g-s | 2.49 us | 1.215 V | 2.085 V |
| mbar_div | MHI | HYS inverter P | d-s | 10.57 us | 1.311 V | 1.989 V |
| mbar_div | MHN | HYS inverter N | d-g | 10.64 us | 1.309 V | 1.991 V |
| mbar_clamp | MN6 | bias diode | d-s | 1.24 us | 0.515 V | 2.785 V |
| mbar_clamp | MN5 | tail | d-s | 0.98 us | 0.582 V | 2.718 V |
| mbar_clamp | MN1 | pair (FBC) | g-b | 10.27 us | 1.001 V | 2.299 V |
| mbar_clamp | MN2 | pair (VREFC) | g-b | 0.16 us | 0.931 V | 2.369 V |
| mbar_clamp | MP3 | mirror diode | d-s | 10.35 us | 0.575 V | 2.725 V |
| mbar_clamp | MP4 | mirror out (SG) | d-s | 17.57 us | 0.625 V | 2.675 V |
| mbar_pgood | MB | bias diode | d-s | 2.31 us | 0.436 V | 2.864 V |
| mbar_pgood | MT | tail | d-s | 37.02 us | 0.507 V | 2.793 V |
| mbar_pgood | MN4 | stage-2 sink | d-s | 2.27 us | 1.178 V | 2.122 V |
| mbar_pgood | MN1 | pair (FBP) | g-b | 34.66 us | 1.088 V | 2.212 V |
| mbar_pgood | MN2 | pair (VREFP) | d-b | 10.57 us | 1.303 V | 1.997 V |
| mbar_pgood | MP1 | mirror diode | d-s | 3.27 us | 0.422 V | 2.878 V |
| mbar_pgood | MP2 | mirror out | d-s | 1.39 us | 0.670 V | 2.630 V |
| mbar_pgood | MP3 | stage 2 | d-s | 10.64 us | 1.280 V | 2.020 V |
| mbar_pgood | MPU | default-low pull-up | d-s | 10.64 us | 1.280 V | 2.020 V |
| mbar_pgood | MGP | PG inverter P | g-s | 10.64 us | 1.280 V | 2.020 V |
| mbar_pgood | MGN | PG inverter N | d-s | 11.97 us | 1.263 V | 2.037 V |
| mbar_pgood | MHP | HYS inverter P | d-g | 10.72 us | 1.280 V | 2.020 V |
| mbar_pgood | MHN | HYS inverter N | d-s | 10.72 us | 1.309 V | 1.991 V |
