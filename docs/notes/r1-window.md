# The conduction window: PCE against the gate-bias current and the trim code

Reviews R1 and R2. The rectifier (`mbar_core`) and its gate bias (`mbar_gbias`, the 3 mm
replica diode) on the coil of `benches/coil.sp`, into 1 kohm || 400 pF, with the gate-bias
current IBG from an ideal source so that it can be swept; a secant search on the coil
amplitude to VOUT = 1.200 V +- 5 mV at each point. Made by
`python3 tools/window_sweep.py --corner tt` (a script of the reference-fed gate bias, removed with it; commit 01b0279 holds it) (60 us runs from the operating point; the
table is its output, build/window_tt.csv, with the core as committed: Cc = 4.77 pF,
Ct = 0.77 pF, W = 3 mm).

## Typical (tt, 27 C)

| IBG | code | k (.ac) | k_eff | V_GB | PCE | VCE | amplitude for 1.2 V |
|---|---|---|---|---|---|---|---|
| 25 nA | 00 | 0.58 | 0.455 | 0.306 V | 72.4 % | 87.3 % | 1.787 V |
| 25 nA | 01 | 0.53 | 0.423 | 0.303 V | 77.6 % | 88.9 % | 1.709 V |
| 25 nA | 10 | 0.49 | 0.394 | 0.301 V | 82.4 % | 90.0 % | 1.650 V |
| 25 nA | 11 | 0.46 | 0.368 | 0.299 V | 85.7 % | 90.6 % | 1.626 V |
| 50 nA | 00 | 0.58 | 0.454 | 0.316 V | 71.2 % | 86.9 % | 1.807 V |
| 50 nA | 01 | 0.53 | 0.422 | 0.314 V | 76.2 % | 88.5 % | 1.726 V |
| **50 nA** | **10** | **0.49** | **0.393** | **0.313 V** | **80.9 %** | **89.8 %** | **1.670 V** |
| 50 nA | 11 | 0.46 | 0.368 | 0.311 V | 84.5 % | 90.4 % | 1.635 V |
| 100 nA | 00 | 0.58 | 0.452 | 0.332 V | 69.4 % | 86.3 % | 1.840 V |
| 100 nA | 01 | 0.53 | 0.421 | 0.330 V | 74.2 % | 88.0 % | 1.750 V |
| 100 nA | 10 | 0.49 | 0.392 | 0.330 V | 78.7 % | 89.3 % | 1.692 V |
| 100 nA | 11 | 0.46 | 0.367 | 0.328 V | 82.6 % | 90.1 % | 1.650 V |

k is the coupling ratio from an .ac run of the core at the bias point
(`benches/rf.py`, `kratio_deck`), the same at every IBG within 0.005.

**Reading.** PCE rises as the gate's peak falls towards threshold: every 0.03 of k_eff is
about 4 points, every doubling of IBG (18 mV on V_GB) about 2. The gate peak,
V_GB + k_eff Va, is best near Vth + 0.2 V (0.61 V + 0.2 V at typical), as the seed paper
says (section 2.2, eq. 1); at the default it is 0.31 + 0.393 x 1.34 = 0.84 V. The effective
ratio k_eff is 0.8 of k, since the switch's own Cgd couples its drain in antiphase (R2).

**Where the default sits.** Code 10 at IBG = 50 nA. The specification's 0.45 to 0.6 for k
binds at the fast corner, where k is lowest (0.46 at code 10, 0.43 at code 11): code 11
would give 3.6 more points at typical but leaves the range at fast. IBG = 50 nA, not
25 nA, because the gate bias's start time grows as 1/IBG (docs/notes/gate-bias-settling.md).
The whole circuit (`signoff sim signoff/mbar.toml pce --corner tt`, with the reference's
own 52 nA) gives 80.0 %, k 0.492, k_eff 0.393, V_GB 0.316 V, turn-on 24.6 degrees early.

## The slow corner (ss, -40 C): first attempt at the PCE row

`signoff sim signoff/mbar.toml pce --corner slow,fast` with the core as above gives
PCE 68.0 % at slow (row: 70 %), 88.1 % at fast. At slow V_GB = 0.480 V against a switch
threshold of 0.718 V (a gap of 0.24 V; 0.30 V at typical, 0.38 V at fast): the replica
diode at 17 pA/um sits n UT ln(I_th/I) below threshold, a gap proportional to absolute
temperature, so the bias is too close to threshold when cold; and k is highest there
(0.517), since the MIM corner wcs adds 10 % to Cc while the switch's gate capacitance does
not follow. The gate peaks at Vth + 0.34 V and the switch turns on 25 degrees early.

Lowering IBG was tried at slow (`python3 tools/window_sweep.py --corner slow --stop 100e-6
--ibg 5e-9 12.5e-9 25e-9 50e-9 --codes 10 11`):

| IBG | code | k_eff | V_GB | PCE |
|---|---|---|---|---|
| 5 nA | 10 | 0.416 | 0.454 V | 71.5 % |
| 5 nA | 11 | 0.389 | 0.453 V | 75.5 % |
| 12.5 nA | 10 | 0.415 | 0.460 V | 70.8 % |
| 12.5 nA | 11 | 0.388 | 0.459 V | 74.6 % |
| 25 nA | 10 | 0.415 | 0.468 V | 70.0 % |
| 25 nA | 11 | 0.388 | 0.467 V | 73.6 % |
| 50 nA | 10, 11 | | | no figure: "timestep too small" at the first time point, node xcore.t1a (this deck only; the whole circuit runs at slow) |

V_GB hardly falls with IBG here (14 mV from 25 to 5 nA) because within 100 us the bias has
not come down from the charge that RF-on puts on the gates; and a bias of 5 nA would start
in several hundred microseconds. So IBG alone does not close the row at slow: it stays in
signoff/pending with this analysis as its first recorded attempt. What is left to try: a
gate load less dominated by the switch's own capacitance (more MIM, so that k follows the
MIM corner less), a wider switch (lower Ron at the same gate peak), and a bias current
whose temperature coefficient widens the gap when cold.

## Attempt 2: PCE against an ideal V_GB at every corner (review R12)

The whole circuit as committed at 249e85e (Cc 7.0 pF, Cf 1.2 pF, trim 1/2 pF, the coil
shunt MX) with `mbar_gbias` replaced by an ideal DC source V_GB through the same two
rhigh gate resistors (0.5 x 110 um, 357 kohm at tt by the kit's model); everything else
of `mbar` as it is, the reference's IBG leg sinking into the source. A search on the
coil amplitude to VOUT = 1.200 V +- 5 mV at each point, each run 20 us from the
operating point with VOUT held at 1.2 V (a check against a 70 us run from RF-on at slow,
V_GB 0.30 V, 1.6 V, gave the same PCE within 0.03 points). Made by
`python3 tools/vgb_sweep.py --corner C --run build/hdr/spec/iq/C --gap 0.60 0.55 0.50 0.45
0.40 0.35 0.30 0.25` on the headers of `signoff sim signoff/mbar.toml iq --corner
tt,slow,fast --out build/hdr`, 2026-12-25; the slow point at gap 0.25 V did not settle
in 20 us and was run with `--stop 40e-6`. Gap = vth_sw - V_GB, vth_sw the switch's Vgs
at 0.1 uA/um and Vds 0.1 V (0.718 V slow, 0.612 V tt, 0.482 V fast); turn-on phase as
`pce` prints phase_err_deg (positive: the gate passes vth_sw before LA falls through
0 V); amplitude is the coil's open-circuit amplitude that gave 1.2 V.

### Slow (ss, -40 C, wcs passives)

| V_GB | gap | PCE | VCE | amplitude for 1.2 V | k_eff | turn-on phase, deg | runs |
|---|---|---|---|---|---|---|---|
| 0.118 V | 0.60 V | 90.00 % | 89.4 % | 1.617 V | 0.469 | -22.7 | 3 |
| 0.168 V | 0.55 V | **91.03 %** | 90.8 % | 1.599 V | 0.469 | -3.6 | 2 |
| 0.218 V | 0.50 V | 90.89 % | 91.6 % | 1.594 V | 0.469 | +7.2 | 3 |
| 0.268 V | 0.45 V | 88.80 % | 91.6 % | 1.609 V | 0.468 | +14.0 | 3 |
| 0.318 V | 0.40 V | 84.48 % | 90.7 % | 1.652 V | 0.467 | +18.4 | 3 |
| 0.368 V | 0.35 V | 78.55 % | 88.8 % | 1.738 V | 0.465 | +20.8 | 4 |
| 0.418 V | 0.30 V | 72.69 % | 86.5 % | 1.854 V | 0.462 | +22.1 | 4 |
| 0.468 V | 0.25 V | 67.34 % | 84.2 % | 2.002 V | 0.458 | +22.8 | 3 |

### Typical (tt, 27 C)

| V_GB | gap | PCE | VCE | amplitude for 1.2 V | k_eff | turn-on phase, deg | runs |
|---|---|---|---|---|---|---|---|
| 0.012 V | 0.60 V | 88.18 % | 87.6 % | 1.644 V | 0.441 | -36.8 | 3 |
| 0.062 V | 0.55 V | 89.67 % | 89.2 % | 1.622 V | 0.443 | -15.1 | 2 |
| 0.112 V | 0.50 V | **90.35 %** | 90.4 % | 1.600 V | 0.444 | +2.0 | 2 |
| 0.162 V | 0.45 V | 89.72 % | 91.1 % | 1.603 V | 0.444 | +11.1 | 3 |
| 0.212 V | 0.40 V | 87.03 % | 91.1 % | 1.621 V | 0.444 | +17.5 | 3 |
| 0.262 V | 0.35 V | 82.09 % | 90.1 % | 1.666 V | 0.443 | +21.7 | 3 |
| 0.312 V | 0.30 V | 75.75 % | 88.4 % | 1.744 V | 0.442 | +24.2 | 3 |
| 0.362 V | 0.25 V | 69.07 % | 86.2 % | 1.871 V | 0.439 | +25.5 | 4 |

### Fast (ff, 105 C, bcs passives)

| V_GB | gap | PCE | VCE | amplitude for 1.2 V | k_eff | turn-on phase, deg | runs |
|---|---|---|---|---|---|---|---|
| -0.118 V | 0.60 V | 64.88 % | 85.2 % | 1.762 V | 0.403 | gate never reaches vth_sw | 4 |
| -0.068 V | 0.55 V | 72.88 % | 86.9 % | 1.705 V | 0.406 | -31.8 | 4 |
| -0.018 V | 0.50 V | 79.54 % | 88.3 % | 1.657 V | 0.409 | -9.5 | 3 |
| 0.032 V | 0.45 V | 82.80 % | 89.6 % | 1.634 V | 0.411 | +5.4 | 3 |
| 0.082 V | 0.40 V | **83.43 %** | 90.3 % | 1.627 V | 0.412 | +14.0 | 3 |
| 0.132 V | 0.35 V | 81.24 % | 90.4 % | 1.641 V | 0.413 | +20.6 | 3 |
| 0.182 V | 0.30 V | 75.42 % | 89.7 % | 1.690 V | 0.413 | +25.4 | 4 |
| 0.232 V | 0.25 V | 67.63 % | 88.3 % | 1.769 V | 0.412 | +28.4 | 4 |

### The optimum per corner

A parabola through the best point and its two neighbours puts the peak at:

| corner | V_GB at the peak | gap | PCE there (interpolated) | edge of the plateau (PCE within 0.5 points) |
|---|---|---|---|---|
| slow | 0.187 V | 0.531 V | 91.1 % | V_GB 0.15 to 0.22 V |
| tt | 0.113 V | 0.499 V | 90.4 % | V_GB 0.08 to 0.15 V |
| fast | 0.068 V | 0.414 V | 83.5 % | V_GB 0.05 to 0.09 V |

At fast the stress row binds too: the stress bench gave 3.16 V at V_GB 0.106 V with the
coil shunt (mbar_core's header), and each 0.1 V off V_GB adds about 0.1 V to the
switches' drain-gate peak ("MBAR architecture", "Device stress"), so V_GB at fast should
stay above about 0.05 V to keep 3.22 V (3.3 V less the 0.05 V of the stress crossings and
the 28 mV of clamp offset of review R14); the fast peak, 0.068 V, lies just inside it.

**Reading.** The peak sits where the switch turns on within a few degrees of its drain
crossing ground (phase -4 to +14 degrees), the window line of R12. The optimum gap falls
from 0.53 V at slow to 0.41 V at fast: it follows k_eff VOUT (0.56, 0.53, 0.49 V) and
narrows further at fast, where the switch's gate must reach higher over vth_sw to carry
the current. With the window at its optimum, PCE at slow is 91 %, 21 points over the
row: the window, not the switch's on-resistance, was what limited the first cut (67.9 %).
The target for the gate bias is therefore a gap that grows when cold, about
0.53 / 0.50 / 0.41 V (docs/notes/gate-bias.md).
