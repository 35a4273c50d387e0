# MBAR: a capacitively gated wireless-power rectifier on IHP SG13G2

MBAR is the receiver front end of a power-management chip: it turns 13.56 MHz AC from a
centre-tapped receiving coil into a clamped 1.2 V rail, VOUT, with its own bias, clamp
and power-good. The rectifier is two sg13_hv NMOS switches, each gated from the opposite
coil end through a MIM coupling capacitor (after "A High-Efficient Low-Voltage Rectifier
for CMOS Technology", Jendernalik et al., Metrology and Measurement Systems, 2016,
section 2): source and body are grounded, so only one on-resistance lies in the current
path and no body diode conducts backwards. What sets MBAR apart is the gate bias: the
gates return through rhigh resistors to a diode-connected replica of the switch fed from
the reference, so the conduction window follows the switch's threshold over process and
temperature, and a 2-bit trim of the coupling ratio re-centres it.

```
 bench:  50 ohm -- primary == secondary, Q 20, tuned to 13.56 MHz     load: 1 kohm || 400 pF
                               LA        CT        LB                          |
 +- mbar ----------------------+---------+---------+---------------------------+ VOUT
 | mbar_core  (to be drawn)    |         +-- VOUT -+---------------------------+
 |   MN1 d=LA g=G1 s,b=VSS     C2: LA -> G2        MN2 d=LB g=G2 s,b=VSS       |
 |   C1: LB -> G1              trim: G1,G2 -> {Ct, 2Ct} -> switch(TRIM1,0) -> VSS
 |   MS  d=VOUT g=SG s,b=VSS  (shunt)                                          |
 | mbar_gbias:  IBG -> replica diode (3 mm) -> GB;  GB -rhigh- G1,  GB -rhigh- G2
 | mbar_iref:   beta multiplier (rppd) + start-up, from VOUT -> IBG, IBC, IBP   |
 | mbar_div:    VOUT -> FBC (clamp tap), FBP (power-good tap, hysteresis by HYS)|
 | mbar_clamp:  five-transistor OTA, FBC vs VREFC, IBC -> SG; Cc from VOUT to SG|
 | mbar_pgood:  comparator with hysteresis, FBP vs VREFP, IBP -> PG, HYS        |
 +-----------------------------------------------------------------------------+
```

Ports of `mbar` (spice/mbar.spice): LA LB VOUT VSS VREFC VREFP TRIM1 TRIM0 PG. VREFC
(0.93 V) and VREFP (0.875 V) come from the PMU and must be valid before RF-on, from a
supply that does not depend on VOUT. TRIM1:0 are static, tied to VOUT or VSS; code 10 is
the default.

## Results

All figures are on the **schematic** (transistors, the kit's resistors and capacitors,
estimated wire loads); nothing is drawn or extracted yet, and there is no model yet.
Run: `signoff run signoff/mbar.toml` on 2026-12-25 (a clean clone under `.ci/run`; its
spec stage 851 s on 8 cores), its table
in build/signoff/mbar/spec/table.md. Corners: tt 27 C; slow = ss, -40 C, wcs passives;
fast = ff, 105 C, bcs passives. Amplitudes are the coil's open-circuit amplitude per
half-winding.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| PCE at 1.2 V out, 1 kohm | >= 70 % | 80.0 % | **67.9 %** | 88.0 % | open at slow |
| VCE, same run | >= 80 % | 89.6 % | 85.3 % | 89.3 % | met |
| stretch: PCE at typical | >= 80 % | 80.0 % | | | met (gates nothing) |
| sg13_hv pair stress, 2.4 V, 100 uA, from RF-on | <= 3.3 V | 3.08 V | 3.01 V | 3.25 V | met |
| clamp level (mean VOUT), 2.4 V, 100 uA | <= 1.3 V | 1.245 V | 1.253 V | 1.243 V | met |
| clamp phase margin, 100 uA shunt | >= 50 deg | 91.9 | 93.2 | 95.2 | met |
| clamp phase margin, 5 mA shunt | >= 50 deg | 90.8 | 92.3 | 89.1 | met |
| power-good rising threshold, mean +- 3 sigma of 30 samples | 1.05 V +- 50 mV | 1.041 to 1.061 V | 1.041 to 1.061 V | 1.040 to 1.061 V | met |
| quiescent current at 1.2 V | <= 20 uA | 4.54 uA | | | met |
| reference start-up (ramps, dips to 0.3 V) | >= 0.9 | 1.00 | 1.00 | 1.00 | met |
| whole circuit from RF-on at 1.8 V | works | yes | yes | yes | met |
| power-good at 1.0 V amplitude | <= 0.3 V | 2.4 mV | 2.5 mV | 2.4 mV | met |
| model PCE against transistors | <= 3 points | | | | not built |
| model bench failures | 0 | | | | not built |
| LU.b, N+ to substrate tie | <= 20 um | | | | not built (no layout) |
| wide-metal spacing errors | 0 | | | | not built (no layout) |
| *project:* coupling ratio k at code 10 | 0.45 to 0.6 | 0.492 | 0.517 | 0.457 | met |
| *project:* one power-good edge on a slow ramp, one on a drop | 0 extra | 0 | 0 | 0 | met |
| *project:* power-good after a drop from 1.8 to 1.0 V | <= 0.3 V | 0 V | 0 V | 0 V | met |
| *project:* switch stress through a load release, 1.8 and 2.4 V | <= 3.3 V | 3.15 V | 3.10 V | 3.29 V | met |
| *project:* switch stress through an amplitude step from 1.25 V | <= 3.3 V | **3.64 V** | **3.48 V** | **3.69 V** | open |

What is not met or not built is listed, with its reason, in `signoff/pending`, which CI
prints. The design notes (`docs/notes/`) keep each design failure with its cause and
fix, and `docs/review.md` maps each design-review finding to the run or test that covers
it.

## Use

Needs: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its PSP and R3 OSDI
models), Python 3 with numpy and pytest, and **`signoff`**, the sign-off command
that this project uses and does not contain. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means everything that failed is on the
pending list.

    make run     # the whole circuit at typical: PCE, VCE, VOUT (bench pce) and
                 # power-good from RF-on (bench whole)
    make test    # the measurements' tests, then signoff run on every configuration

`.ci/run` installs what the tests use and calls `make test`; on a clean clone with
8 cores `make test` took 857 s, of which the spec stage of `signoff run` 851 s
(2026-12-25). While designing, run one bench at one corner:
`signoff sim signoff/mbar.toml BENCH --corner tt`.

## Files

| where | what |
|---|---|
| spice/ | one hand-written subcircuit a block; spice/mbar.spice joins them |
| benches/ | the benches: decks (`*.sp`), command benches and post scripts (`*.py`); coil.sp (the coil, a bench part) and common.sp (references, trim code, load) |
| mbar/ | the measurements (PCE, VCE, settling, stress, phase margin, edges, turn-on phase) |
| tests/ | their tests; tests/cases holds the project's own inputs, tests/faults the planted faults |
| signoff/ | mbar.toml (the configuration), the locked mbar.limits.toml, parts/ (benches and the project's rows), pending |
| tools/ | window_sweep.py, the conduction-window experiment of docs/notes/r1-window.md |
| docs/ | review.md, notes/ |
