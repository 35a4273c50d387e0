# The conduction window: PCE against the gate-bias current and the trim code

Reviews R1 and R2. The rectifier (`mbar_core`) and its gate bias (`mbar_gbias`, the 3 mm
replica diode) on the coil of `benches/coil.sp`, into 1 kohm || 400 pF, with the gate-bias
current IBG from an ideal source so that it can be swept; a secant search on the coil
amplitude to VOUT = 1.200 V +- 5 mV at each point. Made by
`python3 tools/window_sweep.py --corner tt` (60 us runs from the operating point; the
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
