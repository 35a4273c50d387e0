# PCE and VCE against the coil's amplitude

Run: `make curves` (`signoff sim sweeps/curves.toml curves --corner tt,slow,fast -j 3
--samples 0 --out build/sweeps/curves`), 2026-12-27, on the current design (the
PMOS-pair clamp, mbar_ovp and MF; commit 928552d), log in build/sweeps/curves.log,
tables in build/sweeps/curves/CORNER.csv. **View**: transistors, mbar_core extracted
(`make extracted`), other blocks schematic, nominal devices (no mismatch). Bench curves
(benches/curves.py): one RF-on run of 30 us a point (bench pce's run, pce.STOP) at the
open-circuit amplitude per half-winding given, 1 kohm || 400 pF, default trim code 10
(the bench printed `trim_code = 10` at each corner), each run judged as in bench pce:
VOUT settled over its last 20 cycles, V_GB moved less than 1 mV over its last 10 us. Va
is the amplitude at the terminals (architecture, definitions); V_GB is GB's mean over the
settled cycles. Corners as in signoff/mbar.limits.toml: tt 27 C; slow = ss, -40 C, wcs
passives; fast = ff, 105 C, bcs passives.

## tt

| Va open V | Va V | VOUT V | ripple V | P_in mW | P_out mW | PCE % | VCE % | V_GB V |
|---|---|---|---|---|---|---|---|---|
| 1.0 | 0.824 | 0.735 | 0.054 | 0.621 | 0.540 | 87.0 | 89.2 | 0.291 |
| 1.2 | 0.989 | 0.886 | 0.066 | 0.890 | 0.785 | 88.2 | 89.6 | 0.259 |
| 1.4 | 1.152 | 1.040 | 0.079 | 1.216 | 1.082 | 89.0 | 90.3 | 0.201 |
| 1.6 | 1.316 | 1.194 | 0.090 | 1.588 | 1.427 | 89.8 | 90.7 | 0.133 |
| 1.8 | 1.366 | 1.237 | 0.098 | 2.599 | 1.531 | 58.9 | 90.5 | 0.114 |
| 2.0 | 1.377 | 1.237 | 0.113 | 3.832 | 1.532 | 40.0 | 89.9 | 0.113 |
| 2.2 | 1.387 | 1.238 | 0.128 | 5.082 | 1.533 | 30.2 | 89.2 | 0.113 |
| 2.4 | 1.397 | 1.238 | 0.144 | 6.351 | 1.533 | 24.1 | 88.6 | 0.113 |

## slow

| Va open V | Va V | VOUT V | ripple V | P_in mW | P_out mW | PCE % | VCE % | V_GB V |
|---|---|---|---|---|---|---|---|---|
| 1.0 | failed | | | | | | | |
| 1.2 | 0.979 | 0.896 | 0.077 | 0.908 | 0.803 | 88.4 | 91.5 | 0.367 |
| 1.4 | 1.147 | 1.047 | 0.085 | 1.220 | 1.096 | 89.9 | 91.3 | 0.293 |
| 1.6 | 1.315 | 1.200 | 0.090 | 1.588 | 1.442 | 90.8 | 91.3 | 0.199 |
| 1.8 | failed | | | | | | | |
| 2.0 | failed | | | | | | | |
| 2.2 | failed | | | | | | | |
| 2.4 | failed | | | | | | | |

## fast

| Va open V | Va V | VOUT V | ripple V | P_in mW | P_out mW | PCE % | VCE % | V_GB V |
|---|---|---|---|---|---|---|---|---|
| 1.0 | 0.831 | 0.714 | 0.048 | 0.603 | 0.510 | 84.6 | 85.9 | 0.177 |
| 1.2 | 0.992 | 0.873 | 0.063 | 0.884 | 0.763 | 86.3 | 88.0 | 0.150 |
| 1.4 | 1.153 | 1.029 | 0.078 | 1.217 | 1.060 | 87.1 | 89.3 | 0.114 |
| 1.6 | 1.315 | 1.185 | 0.094 | 1.597 | 1.405 | 88.0 | 90.1 | 0.074 |
| 1.8 | 1.373 | 1.237 | 0.106 | 2.561 | 1.530 | 59.8 | 90.1 | 0.062 |
| 2.0 | 1.385 | 1.238 | 0.121 | 3.792 | 1.534 | 40.4 | 89.4 | 0.061 |
| 2.2 | 1.397 | 1.238 | 0.137 | 5.044 | 1.535 | 30.4 | 88.6 | 0.061 |
| 2.4 | 1.408 | 1.239 | 0.153 | 6.318 | 1.537 | 24.3 | 88.0 | 0.061 |

The 19 settled runs took 137 to 202 s of ngspice each (the CSVs' cpu_s); the target took
about 25 minutes of wall time on 3 cores, its time-out 60 minutes a corner
(sweeps/curves.toml). 19 of the 24 runs gave figures.

## What the curves show

- Up to 1.6 V the rectifier alone sets VOUT, and PCE rises with amplitude: 87.0 to
  89.8 % at tt, 84.6 to 88.0 % at fast, 88.4 to 90.8 % at slow from 1.2 V. V_GB follows
  VOUT: at tt it is 0.291 V at VOUT 0.735 V and falls to 0.133 V at 1.194 V.
- At fast PCE now rises up to 1.6 V (88.0 %). On the design before the PMOS-pair clamp
  it fell from 87.4 % at 1.4 V to 85.0 % at 1.6 V, where the old clamp's SG, the coil
  shunt MX's gate, rose with VOUT to about 0.3 V and MX's leakage with it; the present
  clamp idles SG near VSS (docs/notes/clamp.md).
- From 1.8 V the clamp holds VOUT at 1.237 to 1.239 V at tt and fast, P_out stays at
  1.53 mW and PCE falls to 24 % at 2.4 V, while VCE stays at 88 to 91 %: the surplus goes
  into the coil shunt, which P_in counts. V_GB there is 0.113 V at tt and 0.061 V at
  fast.
- Va at the terminals rises only from 1.37 to 1.41 V between 1.8 and 2.4 V open circuit,
  since the coil shunt de-Qs the tank, and the ripple grows with the shunted current to
  0.14 V (tt) and 0.15 V (fast) at 2.4 V.

PCE in per cent, the design before the PMOS-pair clamp, mbar_ovp and MF (`make curves`,
2026-12-25, the same bench) against this run:

| Va open V | tt: before, now | slow: before, now | fast: before, now |
|---|---|---|---|
| 1.0 | 87.1, 87.0 | failed, failed | 84.8, 84.6 |
| 1.2 | 88.3, 88.2 | failed, 88.4 | 86.6, 86.3 |
| 1.4 | 89.3, 89.0 | 89.9, 89.9 | 87.4, 87.1 |
| 1.6 | 90.0, 89.8 | 90.9, 90.8 | 85.0, 88.0 |
| 1.8 | 58.8, 58.9 | 58.5, failed | 58.8, 59.8 |
| 2.4 | 24.1, 24.1 | 24.1, failed | 24.2, 24.3 |

## Failure: slow, 1.0 V and 1.8 to 2.4 V, the gate bias not settled

**Seen.** `make curves` failed: at slow the bench exited 1 after its eight runs
("curves: 5 of 8 points failed, at 1.0, 1.8, 2.0, 2.2, 2.4 V"), and signoff reported it;
tt and fast exited 0, and all three CSVs were written and copied. Every failed point
failed the drift check on GB: "V_GB moved" -2.371 mV over the last 10 us at 1.0 V, and
-1.457, -1.203, -1.191 and -1.258 mV at 1.8, 2.0, 2.2 and 2.4 V (limit 1 mV). The 1.2 V
point passed with -0.957 mV. GB's and VOUT's means over 20 cycles, read from the runs'
wave.txt:

| Va open V | 10 us | 20 us | 25 us | 30 us |
|---|---|---|---|---|
| 1.0: VOUT, GB | 0.7397, 0.3860 V | 0.7409, 0.3784 V | 0.7410, 0.3768 V | 0.7411, 0.3759 V |
| 1.8: VOUT, GB | 1.2137, 0.2037 V | 1.2349, 0.1776 V | 1.2360, 0.1762 V | 1.2364, 0.1758 V |
| 2.4: VOUT, GB | 1.2115, 0.2052 V | 1.2339, 0.1777 V | 1.2348, 0.1764 V | 1.2351, 0.1761 V |

**Cause.** GB is still falling at the end of the 30 us run. In the clamp VOUT is some
22 mV under its level 10 us after RF-on and reaches it only after about 20 us, and GB,
which follows VOUT, falls with it (26 mV from 10 to 20 us, 1.4 mV and then 0.4 mV in
the next two 5 us). At 1.0 V VOUT is flat from 10 us and GB still falls by 1.6 and
0.9 mV in the last two 5 us, as on the design before. The settling target of GB stands
in signoff/pending as gbias_settle (16.2 us at slow in bench pce).

**Fix.** None yet. The five points stay failed in the table and on the plot, and runs
that settle at slow stand in signoff/pending as curves_baseline.

## Not run

The trim codes other than 10 (see docs/notes/trim.md for the 1.2 V point at each code);
loads other than 1 kohm || 400 pF; amplitudes between the 0.2 V steps (the 1.2 V-out point
lies between 1.6 and 1.8 V); mismatch; the crossings corners of sweeps/crossings.toml;
longer runs at slow's failed points. The plot, with the model's curves over these points,
is docs/datasheet/pce_amplitude.png (`make datasheet-plots`).
