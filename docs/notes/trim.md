# The trim table: k, PCE and VCE at each code

Run: `make trim` (for each code XY of 00, 01, 10, 11: `signoff sim sweeps/trim.toml pce
--corner tt_cXY,slow_cXY,fast_cXY -j 3 --samples 0 --out build/sweeps/trim_cXY`),
2026-12-25, logs in build/sweeps/trim_cXY.log. **View**: transistors, mbar_core extracted
(`make extracted`), other blocks schematic, nominal devices (no mismatch). Bench pce:
PCE and VCE at the amplitude that gives 1.200 V +- 5 mV out at 1 kohm || 400 pF, each run
settled (VOUT over 20 cycles, V_GB over 10 us), and the coupling ratio k from the .ac run
of the extracted core at the measured V_GB, all at the corner's code. The corners are
the sign-off's tt (27 C), slow (ss, -40 C, wcs passives) and fast (ff, 105 C, bcs
passives), each with the code as parameters trim1, trim0 (sweeps/trim.toml).

## The code did not reach the circuit at first

signoff writes a corner's parameters into its header as `.param trim1=0` and
`.param trim0=0`; the RF deck includes that header first and benches/common.sp after it,
whose `.param ... trim1=1 trim0=0` ngspice keeps, the last definition winning, without a
warning in the log. Seen on a run of the unchanged bench at tt_c00
(`signoff sim sweeps/trim.toml pce --corner tt_c00 --samples 0`, build/sweeps/trim_before):
its header held code 00, but its figures were those of code 10 to the last digit
(PCE 90.019 %, k 0.5052, V_GB 0.1096 V, the same as `signoff sim signoff/mbar.toml pce
--corner tt`), and its run0 deck, loaded in ngspice with its control section replaced by
an operating point and `show r : resistance`, gave RT1H (TRIM1 to VOUT) and RT0L (TRIM0
to VSS) 1 ohm: code 10. The k run used the bench's fixed code 10 as well.

Fix (benches/rf.py, trim_code and deck; benches/pce.py): the code comes from
SIGNOFF_TRIM1 and SIGNOFF_TRIM0 when the corner gives them (both, each 0 or 1; one alone
or another value fails the run), the default 10 otherwise; rf.deck writes
`.param trim1=X trim0=Y` right after common.sp's include, and pce gives the same code to
the k run and prints it as `trim_code`. Checked on the tt_c00 run of `make trim`: its
deck holds `.param trim1=0 trim0=0` after common.sp, the same `show` gave RT1L and RT0L
1 ohm (both pins to VSS), the k deck drives T1 and T0 at 0 V, and the bench printed
`trim_code = 00`. The sign-off's pce, whose corners give no code, is unchanged:
`signoff sim signoff/mbar.toml pce --corner tt` after the change gave PCE 90.019 %, VCE
90.33 %, k 0.5052, as before, and the code-10 rows below equal the sign-off's figures at
slow and fast (README, Results). signoff's one-line summary reads trim_code as a number
(0, 1, 10, 11); the bench's log prints it as 00, 01, 10, 11.

## Figures

| code | corner | k (k_ratio) | k_eff | PCE % | VCE % | VOUT V | Va open V | ripple V | V_GB V | turn-on phase err, deg | search runs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 00 | tt | 0.589 | 0.506 | 88.98 | 91.36 | 1.1995 | 1.606 | 0.110 | 0.109 | +12.8 | 3 |
| 00 | slow | **0.615** | 0.540 | 89.54 | 91.79 | 1.1994 | 1.603 | 0.116 | 0.176 | +11.3 | 3 |
| 00 | fast | 0.559 | 0.466 | 80.81 | 90.50 | 1.1965 | 1.644 | 0.130 | 0.083 | +21.0 | 3 |
| 01 | tt | 0.544 | 0.472 | 90.06 | 91.00 | 1.1955 | 1.597 | 0.094 | 0.110 | +7.5 | 2 |
| 01 | slow | 0.566 | 0.501 | 90.96 | 91.59 | 1.1954 | 1.589 | 0.095 | 0.177 | +5.5 | 2 |
| 01 | fast | 0.519 | 0.436 | 82.56 | 90.56 | 1.1972 | 1.632 | 0.112 | 0.084 | +18.1 | 3 |
| 10 (default) | tt | 0.505 | 0.441 | 90.02 | 90.33 | 1.2003 | 1.610 | 0.087 | 0.110 | +1.6 | 2 |
| 10 (default) | slow | 0.524 | 0.466 | 90.85 | 90.88 | 1.2013 | 1.603 | 0.087 | 0.177 | -1.9 | 2 |
| 10 (default) | fast | 0.483 | 0.409 | 83.12 | 90.34 | 1.1975 | 1.630 | 0.100 | 0.084 | +14.8 | 3 |
| 11 | tt | 0.472 | 0.414 | 89.54 | 89.47 | 1.2039 | 1.626 | 0.083 | 0.110 | -9.5 | 2 |
| 11 | slow | 0.488 | 0.436 | 90.13 | 89.83 | 1.2001 | 1.616 | 0.083 | 0.177 | -17.1 | 3 |
| 11 | fast | 0.453 | 0.386 | 82.75 | 89.90 | 1.1975 | 1.635 | 0.092 | 0.084 | +10.7 | 3 |

Every search converged (2 or 3 runs); no run failed its settling checks. Each search took
64 to 114 s of ngspice analysis time.

## What the table shows

- k falls with each code as mbar_core's comment says (00 > 01 > 10 > 11): at tt 0.589,
  0.544, 0.505, 0.472 on the extraction, against 0.59, 0.55, 0.51, 0.47 from the
  schematic's .ac run in spice/mbar_core.spice. From 10 to 11 k falls by 0.03 to 0.04.
- V_GB does not depend on the code (0.109 to 0.110 V at tt, 0.176 to 0.177 V at slow,
  0.083 to 0.084 V at fast); the turn-on phase moves with k: a higher k opens the switch
  earlier (+12.8 deg at 00, -9.5 deg at 11, tt).
- PCE moves by 1.1 points over the codes at tt (88.98 to 90.06 %), 1.4 at slow (89.54 to
  90.96 %) and 2.3 at fast (80.81 to 83.12 %). Best is 01 at tt (90.06 %, 0.04 above
  10) and at slow (90.96 %, 0.11 above 10), and 10 at fast; 00 is the lowest at every
  corner, 1.0 to 2.3 points below 10. Every code meets the PCE row (>= 70 %) and the VCE
  row (>= 80 %) at every corner. VCE rises with k at tt and slow (89.5 % at 11 to
  91.4 % at 00, tt); at fast it is 89.9 to 90.6 %, highest at 01.
- At fast the turn-on phase error stays positive at every code (+10.7 deg at 11 to
  +21.0 deg at 00, V_GB 0.083 to 0.084 V): within the codes' range of k the switch still turns on
  before its drain's zero crossing there.

## Failed

- `make trim` exited 1. Every bench run exited 0 and every search converged; the exit
  came from `signoff sim` at code 00, which printed "row coupling_ratio, missed on the
  schematic: 0.6146 (at least 0.45, at most 0.6) at slow_c00" and so exits 1 (signoff
  sim exits 1 on a missed row; checked on a one-row configuration, not kept). The row
  coupling_ratio holds k at the default code (architecture, "The conduction window");
  these corners apply it to every code, so code 00's k of 0.615 at slow is outside that
  range but judges no row of the sign-off. The other three codes printed "met" for every
  row at every corner.

## Not run

The codes at the crossings corners (sweeps/crossings.toml), the stress bench at each code
(its deck includes benches/common.sp and does not read the corner's code; the
architecture's stress budget assumes code 00's k at RF-on), mismatch, and PCE against
amplitude at codes other than 10 (docs/notes/curves.md is at code 10).
