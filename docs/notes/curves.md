# PCE and VCE against the coil's amplitude

Run: `make curves` (`signoff sim sweeps/curves.toml curves --corner tt,slow,fast -j 3
--samples 0 --out build/sweeps/curves`), 2026-12-25, log in build/sweeps/curves.log,
tables in build/sweeps/curves/CORNER.csv. **View**: transistors, mbar_core extracted
(`make extracted`), other blocks schematic, nominal devices (no mismatch). Bench curves
(benches/curves.py): one RF-on run of 25 us a point at the open-circuit amplitude per
half-winding given, 1 kohm || 400 pF, default trim code 10 (the bench printed
`trim_code = 10` at each corner), each run judged as in bench pce: VOUT settled over its
last 20 cycles, V_GB moved less than 1 mV over its last 10 us. Va is the amplitude at the
terminals (architecture, definitions); V_GB is GB's mean over the settled cycles.
Corners as in signoff/mbar.limits.toml: tt 27 C; slow = ss, -40 C, wcs passives;
fast = ff, 105 C, bcs passives.

## tt

| Va open V | Va V | VOUT V | ripple V | P_in mW | P_out mW | PCE % | VCE % | V_GB V |
|---|---|---|---|---|---|---|---|---|
| 1.0 | 0.837 | 0.702 | 0.045 | 0.592 | 0.493 | 83.3 | 83.9 | 0.177 |
| 1.2 | 1.005 | 0.836 | 0.054 | 0.842 | 0.698 | 83.0 | 83.1 | 0.120 |
| 1.4 | 1.164 | 1.018 | 0.068 | 1.184 | 1.036 | 87.5 | 87.4 | 0.114 |
| 1.6 | 1.321 | 1.192 | 0.086 | 1.580 | 1.422 | 90.0 | 90.2 | 0.110 |
| 1.8 | 1.368 | 1.238 | 0.097 | 2.604 | 1.533 | 58.9 | 90.5 | 0.108 |
| 2.0 | 1.378 | 1.238 | 0.110 | 3.842 | 1.535 | 39.9 | 89.9 | 0.108 |
| 2.2 | 1.388 | 1.239 | 0.123 | 5.098 | 1.536 | 30.1 | 89.2 | 0.107 |
| 2.4 | 1.398 | 1.239 | 0.137 | 6.373 | 1.536 | 24.1 | 88.6 | 0.107 |

## slow

| Va open V | Va V | VOUT V | ripple V | P_in mW | P_out mW | PCE % | VCE % | V_GB V |
|---|---|---|---|---|---|---|---|---|
| 1.0 | failed | | | | | | | |
| 1.2 | 0.999 | 0.858 | 0.056 | 0.866 | 0.737 | 85.1 | 85.9 | 0.194 |
| 1.4 | 1.163 | 1.022 | 0.068 | 1.186 | 1.044 | 88.1 | 87.9 | 0.184 |
| 1.6 | 1.319 | 1.199 | 0.086 | 1.583 | 1.437 | 90.8 | 90.8 | 0.177 |
| 1.8 | 1.361 | 1.239 | 0.097 | 2.629 | 1.537 | 58.5 | 91.1 | 0.175 |
| 2.0 | 1.370 | 1.240 | 0.109 | 3.866 | 1.538 | 39.8 | 90.5 | 0.175 |
| 2.2 | 1.379 | 1.240 | 0.122 | 5.117 | 1.539 | 30.1 | 89.9 | 0.174 |
| 2.4 | 1.388 | 1.240 | 0.136 | 6.386 | 1.539 | 24.1 | 89.3 | 0.173 |

## fast

| Va open V | Va V | VOUT V | ripple V | P_in mW | P_out mW | PCE % | VCE % | V_GB V |
|---|---|---|---|---|---|---|---|---|
| 1.0 | 0.840 | 0.684 | 0.043 | 0.579 | 0.468 | 80.9 | 81.5 | 0.096 |
| 1.2 | 1.001 | 0.856 | 0.056 | 0.861 | 0.734 | 85.2 | 85.6 | 0.089 |
| 1.4 | 1.158 | 1.027 | 0.073 | 1.207 | 1.055 | 87.4 | 88.6 | 0.086 |
| 1.6 | 1.307 | 1.179 | 0.096 | 1.638 | 1.391 | 85.0 | 90.2 | 0.084 |
| 1.8 | 1.367 | 1.233 | 0.113 | 2.587 | 1.521 | 58.8 | 90.2 | 0.083 |
| 2.0 | 1.380 | 1.236 | 0.127 | 3.808 | 1.529 | 40.1 | 89.5 | 0.083 |
| 2.2 | 1.392 | 1.237 | 0.142 | 5.058 | 1.531 | 30.3 | 88.8 | 0.082 |
| 2.4 | 1.403 | 1.237 | 0.156 | 6.331 | 1.533 | 24.2 | 88.2 | 0.082 |

Each run took 29 to 36 s of ngspice analysis time; 23 runs gave figures, 24 ran.

## What the curves show

- Up to 1.6 V the rectifier alone sets VOUT, and PCE rises with amplitude (83 to 91 %
  at tt and slow, 81 to 87 % at fast), as losses that do not grow with the load's power
  would (bias, divider, gate resistors; the losses were not split out here). At fast
  PCE falls again from 87.4 % at 1.4 V to 85.0 % at 1.6 V: SG, the coil shunt's gate, rises with
  VOUT, and so does the shunt's leakage (looked into after this run: docs/notes/model.md,
  section 4; docs/datasheet.md, section 3). At 1.6 V, just under the 1.2 V point
  that bench pce searches (1.61 V open circuit at tt), PCE is 90.0 % at tt and 90.8 % at
  slow, as pce's 90.0 and 90.8 %; fast gives 85.0 % at VOUT 1.18 V against pce's 83.1 %
  at 1.20 V.
- From 1.8 V the clamp holds VOUT at 1.233 to 1.240 V, so P_out stays at 1.52 to
  1.54 mW while P_in grows with the amplitude: the surplus goes into the shunts (MS on
  VOUT and MX across LA-LB), which P_in counts, since it is the power into the
  rectifier's terminals (architecture, definitions). PCE falls to 24 % at 2.4 V at
  every corner. This is the clamp doing its job, not a loss in the switches: VCE stays at
  88 to 91 % there.
- Va at the terminals rises only from 1.37 to 1.40 V between 1.8 and 2.4 V open
  circuit: the coil shunt de-Qs the tank. The ripple grows with the shunted current,
  from 0.10 V to 0.14 V (tt, slow) and 0.16 V (fast) at 2.4 V.
- At 1.0 V VOUT is 0.68 to 0.70 V at tt and fast, below the rail's 1.05 V power-good
  threshold; the points are given as measured.

## Failed

`make curves` failed: at slow the bench exited 1 after its eight runs ("curves: 1 of 8
points failed, at 1.0 V"), and signoff reported it; tt and fast exited 0. All three CSVs
were written and copied.

- **slow, 1.0 V: not settled.** "drift: V_GB moved +1.512 mV over the last 10 us (limit
  1 mV)". In that run (build/sweeps/curves/spec/curves/slow/run0/wave.txt) GB sits at
  0.400 V at 10 us and 0.404 V at 25 us, still rising, and VOUT at 0.728 to 0.735 V,
  against 0.177 V for V_GB at slow from 1.2 V up. That is the state of
  docs/notes/gate-bias.md, section "1.0 V at slow": at VOUT 0.73 V the reference does not
  start when cold, IBG is zero and the gates' RF-on charge holds GB near 0.40 V; it is
  also the sign-off's open row pg_low at slow (signoff/pending). The reference's own
  nodes were not saved in this bench, so this run does not show the reference off
  directly. Not mended here.
- At tt, 1.0 V, the point passed with V_GB's drift at -0.744 mV, near the 1 mV limit: GB
  fell from about 0.35 V to 0.18 V between 5 and 15 us, as the reference started.

## Not run

The trim codes other than 10 (see docs/notes/trim.md for the 1.2 V point at each code);
loads other than 1 kohm || 400 pF; amplitudes between the 0.2 V steps (the 1.2 V-out
point lies between 1.6 and 1.8 V); mismatch; the crossings corners of sweeps/crossings.toml.
The plot, with the model's curves over these points, is docs/datasheet/pce_amplitude.png
(`make datasheet-plots`), drawn from a second `make curves` run of the same day whose
figures equal those above (the same failure at slow, 1.0 V).
