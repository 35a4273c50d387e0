# PCE and VCE against the coil's amplitude

Run: `make curves` (`signoff sim sweeps/curves.toml curves --corner tt,slow,fast -j 3
--samples 0 --out build/sweeps/curves`), 2026-12-25, with the gate bias fed from VOUT
(spice/mbar_gbias.spice, a replica less a drop through rhigh), log in
build/sweeps/curves.log, tables in build/sweeps/curves/CORNER.csv. **View**: transistors,
mbar_core extracted (`make extracted`), other blocks schematic, nominal devices (no
mismatch). Bench curves (benches/curves.py): one RF-on run of 30 us a point (bench pce's
run, pce.STOP) at the open-circuit amplitude per half-winding given, 1 kohm || 400 pF,
default trim code 10 (the bench printed `trim_code = 10` at each corner), each run judged
as in bench pce: VOUT settled over its last 20 cycles, V_GB moved less than 1 mV over its
last 10 us. The same target on the final tree of this change (the reference of
docs/notes/reference.md and the clamp's wider bias diode) gave every figure below within
0.1 point and the same two failures at slow. Va is the amplitude at the terminals (architecture, definitions); V_GB is
GB's mean over the settled cycles. Corners as in signoff/mbar.limits.toml: tt 27 C;
slow = ss, -40 C, wcs passives; fast = ff, 105 C, bcs passives.

## tt

| Va open V | Va V | VOUT V | ripple V | P_in mW | P_out mW | PCE % | VCE % | V_GB V |
|---|---|---|---|---|---|---|---|---|
| 1.0 | 0.825 | 0.736 | 0.055 | 0.622 | 0.541 | 87.1 | 89.2 | 0.291 |
| 1.2 | 0.990 | 0.887 | 0.066 | 0.891 | 0.786 | 88.3 | 89.6 | 0.258 |
| 1.4 | 1.153 | 1.041 | 0.079 | 1.215 | 1.085 | 89.3 | 90.3 | 0.200 |
| 1.6 | 1.318 | 1.195 | 0.090 | 1.589 | 1.430 | 90.0 | 90.7 | 0.133 |
| 1.8 | 1.367 | 1.238 | 0.098 | 2.606 | 1.533 | 58.8 | 90.5 | 0.113 |
| 2.0 | 1.377 | 1.239 | 0.111 | 3.843 | 1.535 | 39.9 | 89.9 | 0.113 |
| 2.2 | 1.387 | 1.239 | 0.125 | 5.097 | 1.536 | 30.1 | 89.3 | 0.113 |
| 2.4 | 1.397 | 1.239 | 0.139 | 6.370 | 1.537 | 24.1 | 88.7 | 0.113 |

## slow

| Va open V | Va V | VOUT V | ripple V | P_in mW | P_out mW | PCE % | VCE % | V_GB V |
|---|---|---|---|---|---|---|---|---|
| 1.0 | failed | | | | | | | |
| 1.2 | failed | | | | | | | |
| 1.4 | 1.148 | 1.048 | 0.085 | 1.221 | 1.098 | 89.9 | 91.3 | 0.293 |
| 1.6 | 1.316 | 1.202 | 0.091 | 1.589 | 1.445 | 90.9 | 91.3 | 0.198 |
| 1.8 | 1.361 | 1.239 | 0.096 | 2.628 | 1.537 | 58.5 | 91.0 | 0.174 |
| 2.0 | 1.370 | 1.240 | 0.109 | 3.865 | 1.539 | 39.8 | 90.5 | 0.173 |
| 2.2 | 1.380 | 1.240 | 0.122 | 5.117 | 1.539 | 30.1 | 89.9 | 0.173 |
| 2.4 | 1.389 | 1.240 | 0.136 | 6.386 | 1.539 | 24.1 | 89.3 | 0.173 |

## fast

| Va open V | Va V | VOUT V | ripple V | P_in mW | P_out mW | PCE % | VCE % | V_GB V |
|---|---|---|---|---|---|---|---|---|
| 1.0 | 0.832 | 0.715 | 0.048 | 0.603 | 0.511 | 84.8 | 85.9 | 0.177 |
| 1.2 | 0.993 | 0.875 | 0.063 | 0.884 | 0.765 | 86.6 | 88.0 | 0.150 |
| 1.4 | 1.154 | 1.031 | 0.078 | 1.217 | 1.063 | 87.4 | 89.3 | 0.113 |
| 1.6 | 1.308 | 1.179 | 0.094 | 1.636 | 1.391 | 85.0 | 90.1 | 0.076 |
| 1.8 | 1.369 | 1.233 | 0.106 | 2.589 | 1.521 | 58.8 | 90.0 | 0.062 |
| 2.0 | 1.383 | 1.236 | 0.119 | 3.815 | 1.529 | 40.1 | 89.4 | 0.062 |
| 2.2 | 1.395 | 1.237 | 0.134 | 5.068 | 1.532 | 30.2 | 88.7 | 0.062 |
| 2.4 | 1.405 | 1.237 | 0.148 | 6.343 | 1.533 | 24.2 | 88.1 | 0.061 |

Each run took 37 to 46 s of ngspice (the CSVs' cpu_s); 22 of the 24 runs gave figures.
The whole target took 994 s of user CPU and 5 min 53 s of wall time on 3 cores (GNU
time).

## What the curves show

- Up to 1.6 V the rectifier alone sets VOUT, and PCE rises with amplitude: 87.1 to
  90.0 % at tt, 84.8 to 87.4 % at fast up to 1.4 V, 89.9 and 90.9 % at slow at 1.4 and
  1.6 V. V_GB now follows VOUT: at tt it is 0.291 V at VOUT 0.736 V and falls to 0.133 V
  at 1.196 V, close to the gate bias's DC values on its own (docs/notes/mismatch.md,
  section 1: 0.290 V at 0.74 V).
- At the low amplitudes PCE is well above the reference-fed gate bias's (the table
  below): at tt 3.8 points higher at 1.0 V and 5.3 points at 1.2 V, at fast 3.9 and 1.4
  points. That gate bias gave 0.177 V at tt at 1.0 V, far under the window line, which
  rises as VOUT falls (V_GB* = Vth_eff - k_eff VOUT, architecture, "Revision after the
  model landed", step 2). VOUT and VCE are higher now too (tt, 1.0 V: VOUT 0.736
  against 0.702 V, VCE 89.2 against 83.9 %).
- At 1.6 V, just under the 1.2 V point that bench pce searches, PCE is within 0.1 point of
  what it was (90.0 % at tt, 90.9 % at slow, 85.0 % at fast). At fast PCE falls from 87.4
  % at 1.4 V to 85.0 % at 1.6 V as before: SG, the coil shunt's gate, rises with VOUT and
  so does the shunt's leakage (docs/notes/model.md, section 4; docs/datasheet.md, section
  3).
- From 1.8 V the clamp holds VOUT at 1.233 to 1.240 V, P_out stays at 1.52 to 1.54 mW and
  PCE falls to 24 % at 2.4 V at every corner, while VCE stays at 88 to 91 %: the surplus
  goes into the shunts, which P_in counts. V_GB there is 0.113 V at tt, 0.173 V at slow
  and 0.061 to 0.062 V at fast, against 0.108, 0.175 and 0.083 V with the reference-fed
  gate bias.
- Va at the terminals rises only from 1.36 to 1.41 V between 1.8 and 2.4 V open circuit,
  since the coil shunt de-Qs the tank, and the ripple grows with the shunted current to
  0.14 V (tt, slow) and 0.15 V (fast) at 2.4 V.

PCE in per cent, the reference-fed gate bias (the earlier `make curves` of the same day,
25 us runs) against this run:

| Va open V | tt: before, now | slow: before, now | fast: before, now |
|---|---|---|---|
| 1.0 | 83.3, 87.1 | failed, failed | 80.9, 84.8 |
| 1.2 | 83.0, 88.3 | 85.1, failed | 85.2, 86.6 |
| 1.4 | 87.5, 89.3 | 88.1, 89.9 | 87.4, 87.4 |
| 1.6 | 90.0, 90.0 | 90.8, 90.9 | 85.0, 85.0 |

## Failure: slow, 1.0 and 1.2 V, the gate bias not settled

**Seen.** `make curves` failed: at slow the bench exited 1 after its eight runs
("curves: 2 of 8 points failed, at 1.0, 1.2 V"), and signoff reported it; tt and fast
exited 0, and all three CSVs were written and copied. Both points failed the drift check
on GB: "V_GB moved -1.447 mV over the last 10 us" at 1.0 V and -2.855 mV at 1.2 V (limit
1 mV). The 1.4 V point passed with -0.820 mV. GB's and VOUT's means over 20 cycles,
read from the runs' wave.txt:

| Va open V | 10 us | 20 us | 25 us | 30 us |
|---|---|---|---|---|
| 1.0: VOUT, GB | 0.7295, 0.3827 V | 0.7355, 0.3769 V | 0.7376, 0.3759 V | 0.7390, 0.3753 V |
| 1.2: VOUT, GB | 0.8741, 0.3979 V | 0.8958, 0.3703 V | 0.8963, 0.3678 V | 0.8964, 0.3669 V |

**Cause.** GB is still falling towards its DC value at the end of the 30 us run. At
1.2 V VOUT reaches its level only about 15 us after RF-on, and GB then falls by 7.5,
2.5 and 0.9 mV in successive 5 us, a time constant of about 5 us. At 1.0 V VOUT itself
still creeps up by 1.4 mV in the last 5 us, and GB, at 0.3753 V, is within 1.3 mV of the
gate bias's DC value at VOUT 0.74 V (0.3740 V, docs/notes/mismatch.md, section 1). No
reference is involved, unlike the failure at 1.0 V with the reference-fed gate bias,
where GB sat at 0.40 V because the reference had not started. At these points GB is
not within 1 mV of its final value 10 us after RF-on, the gate bias's settling target
(architecture, "Revision after the model landed", step 2); why it settles more slowly
cold and at low VOUT was not analysed further here.

**Fix.** None yet. The two points stay failed in the table and on the plot, and the
settling target stands in signoff/pending as gbias_settle.

## Not run

The trim codes other than 10 (see docs/notes/trim.md for the 1.2 V point at each code);
loads other than 1 kohm || 400 pF; amplitudes between the 0.2 V steps (the 1.2 V-out point
lies between 1.6 and 1.8 V); mismatch; the crossings corners of sweeps/crossings.toml;
longer runs at slow's failed points. The plot, with the model's curves over these points,
is docs/datasheet/pce_amplitude.png (`make datasheet-plots`).
