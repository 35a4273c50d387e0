# The gate bias: a replica less a resistor drop (reviews R11, R12)

## What it has to do

The PCE-against-V_GB sweep (docs/notes/r1-window.md, attempt 2) puts the optimum gate bias
at 0.187 V at slow (gap to vth_sw 0.531 V), 0.113 V at tt (0.499 V) and 0.068 V at fast
(0.414 V), with the stress row asking V_GB at fast to stay above about 0.05 V. So the
gap must grow when cold, the opposite of the first cut's diode-connected replica at
17 pA/um (gap 0.24 / 0.29 / 0.37 V, PTAT). And GB has to settle within about 10 us of
RF-on, so that `pce` can judge it over a run of 20 to 25 us (review R11).

## The design (spice/mbar_gbias.spice)

IBG, a PTAT current from `mbar_iref` (2.0 uA at tt), enters at the gate of MR, a replica
of the switch (L 0.6 um, one 8 um finger), and flows through RD (269 kohm of rhigh) into
GB, MR's drain:

    V_GB = Vgs_MR(IBG) - IBG RD

- MR carries the switch's process and threshold. At 0.25 uA/um it runs at 2.5 times the
  density at which vth_sw is defined, so Vgs_MR - vth_sw grows with temperature.
- IBG RD is the drop: IBG is PTAT, rhigh falls 2300 ppm/K, so the drop rises only 9 %
  from -40 C to 27 C; the replica's term takes that back when hot.
- GB sees MR's 1/gm, about 20 kohm at slow; above its set point MR sinks exponentially
  more, which is what takes the gates' RF-on charge away.
- The gate resistors are 50 kohm of rhigh (18.3 um x 0.5 um; 73 kohm at slow); GB has 4 pF of MIM for the resistors' 27 MHz
  currents.

`mbar_iref` changed with it: the IBG leg is 8 units (2.0 uA, was 50 nA), the PMOS mirror's
unit is 40/2 (was 10/2) and the start-up inverter's PMOS is 1/5 (was 0.5/20), so that
the reference runs from VOUT = 0.79 V at ss/-40 C (below). Ports are unchanged, so
spice/mbar.spice and the benches that instantiate `mbar_gbias` are as they were. The
node GB is inside the block: benches read it as `xdut.xgb.gb` (`pce`).

## Figures

DC operating points, `python3 tools/gbias_dc.py build/so/bias_dc/spec/bias_dc/{slow,tt,fast}
--split` on the headers of `signoff sim signoff/mbar.toml bias_dc --corner tt,slow,fast`
(2026-12-25):

| corner | V_GB | optimum | vth_sw | gap | IBG |
|---|---|---|---|---|---|
| slow | 0.179 V | 0.187 V | 0.718 V | 0.539 V | 1.42 uA |
| tt | 0.111 V | 0.113 V | 0.612 V | 0.501 V | 2.00 uA |
| fast | 0.085 V | 0.068 V | 0.482 V | 0.398 V | 2.79 uA |
| tt at -40 C | 0.189 V | | 0.664 V | 0.475 V | 1.58 uA |
| tt at 105 C | 0.056 V | | 0.538 V | 0.482 V | 2.49 uA |
| tt, resistors wcs | 0.049 V | | 0.612 V | 0.563 V | 1.81 uA |
| tt, resistors bcs | 0.199 V | | 0.612 V | 0.413 V | 2.24 uA |

Across the sign-off corners the gap grows when cold (0.539 / 0.501 / 0.398 V). Over
temperature alone (tt process, typical resistors) it is flat within 26 mV, but 26 mV
smaller at -40 C than at 27 C: not CTAT there. rhigh's sheet corner against rppd's moves
it by +62 / -88 mV; the sign-off corners pair wcs with cold and bcs with hot.

The whole circuit from RF-on, `signoff sim signoff/mbar.toml pce --corner C` (runs of
25 us; 2026-12-25):

| | slow | tt | fast |
|---|---|---|---|
| PCE | 90.72 % | 89.95 % | 83.07 % |
| VCE | 90.96 % | 90.40 % | 90.34 % |
| k_ratio | 0.527 | 0.509 | 0.487 |
| k_eff | 0.469 | 0.444 | 0.412 |
| v_gb (mean, settled cycles) | 0.177 V | 0.110 V | 0.084 V |
| v_gb_drift_mv (last 10 us) | +0.136 | -0.096 | -0.097 |
| vth_sw | 0.718 V | 0.612 V | 0.482 V |
| phase_err_deg | -0.56 | +2.45 | +14.99 |
| amplitude for 1.2 V | 1.600 V | 1.607 V | 1.628 V |
| search runs (ngspice analysis time each) | 2 (61.3, 61.2 s) | 2 (50.8, 49.2 s) | 3 (53.0, 46.9, 55.9 s) |
| GB within 1 mV of its final value from | 12.1 us | 7.8 us | 9.1 us |

The last row is read from the runs' waveforms (per-cycle means of GB). Slow misses "within
10 us of RF-on" by 2 us: the reference starts 3.2 to 4.0 us after RF-on there (2.4 to 2.7
us at tt, 1.8 to 2.0 us at fast), its start-up kick pulls GB down to 0.03 V, and GB and
the gates take 8 to 9 us to come back (below). With the gate resistors of rhigh
(attempt 1 below; 73 kohm at slow against rppd's 50) the same reading on the sign-off
run's `pce` waveforms (`make test`, 2026-12-25, build/signoff/mbar/spec/pce) gives
10.0 / 6.8 / 8.3 us at slow / tt / fast: slow just at the aim, with no margin.

Stress, `signoff sim signoff/mbar.toml stress --corner fast` (2.4 V, 100 uA, 2026-12-25):
3.135 V (row 3.3 V; 3.22 V leaves the 0.05 V of the stress crossings and the 28 mV
of clamp offset that review R14 counts), clamp level 1.239 V. At the time the bench
printed v_gb_v = 0.589 V: it read node `xdut.ibg`, by then the replica's gate, not GB;
benches/stress.py has since read `xdut.xgb.gb` (0.082 V at fast in `make crossings`,
docs/notes/crossings.md).

## Failures met, with cause and fix

1. **The sweep's runs from RF-on did not settle in 20 us.** With an ideal V_GB at slow
   the gates' mean was still 66 mV above it at 25 us and VOUT rose 4 mV/us. Cause: the
   gates' DC level relaxes through the gate resistors with a time constant of about
   11 us at slow (357 kohm of rhigh, 1.46 times its tt value at -40 C with wcs, times
   about 25 pF: the gate, its Cc to a coil end whose DC level is VOUT, and VOUT's own
   dependence on the window). Fix for the sweep: start from the operating point with
   VOUT held at 1.2 V (the same PCE within 0.03 points as a 70 us run from RF-on). Fix
   in the circuit: gate resistors of 50 kohm (first rppd, within 10 % at every corner;
   then rhigh, the material the specification names, 18.3 um: 73 kohm and 1.8 us at
   slow), at 0.5 % of P_out for both. With rhigh, `pce` read 90.02 / 90.85 / 83.12 % at
   tt / slow / fast, V_GB drift under 0.13 mV (`signoff sim signoff/mbar.toml pce`, the
   extracted core, 2026-12-25), the same as with rppd within 0.1 point.
2. **First sizing of the cell, across the corners.** With MR 40 um wide (0.05 uA/um)
   V_GB landed within 14 mV at every sign-off corner, but the gap at tt was 36 mV
   smaller at -40 C than at 27 C; with 4 um (0.5 uA/um) the gap over temperature was
   flatter but fast sat 28 mV high, and 2 um was flat over temperature and 90 mV low at
   slow. Cause: the drop is slightly PTAT over temperature and moves 13 to 17 % with
   rhigh's sheet corner, while the replica's term turns CTAT only at high density. Fix:
   8 um, the compromise in the table above; a drop that does not follow rhigh's corner
   (from VREFC by a resistor ratio) would need a port and was not tried.
3. **The reference started late at slow, and GB floated until it did.** At RF-on the clamp
   holds VOUT near 0.82 to 0.86 V at slow (mbar_clamp's Miller path, released at RPD/CC
   rates), while the reference needed VOUT = 0.84 V for 90 % of its current; it started 7
   to 15 us after RF-on, and until then GB had no current and sat at the gates' DC level
   (0.2 to 0.47 V). With 100 kohm gate resistors the reference had not started after 25 us
   at 1.6 V. Fix in mbar_iref: the PMOS mirror four times wider (Vsg 49 mV lower at ss/-40
   C; the core then runs down to 0.79 V). That alone moved the start-up's trip to 0.86 V:
   MP4's leakage held VN at 0.12 V and MSUN kept X below MSU's threshold. A wider MSU
   (10/2) made it worse (0.91 V). MSUP of 1/5 instead of 0.5/20 lifts X at 0.79 V: the
   reference now starts 3.2 to 4.0 us after RF-on at slow (the pce runs).
4. **A large GB capacitor slowed the settling.** 40 pF on GB held it near 0.2 V before the
   reference started, but the start-up kick (every mirror leg on at once) drove MR's gate
   high and pulled GB down to 0.07 V, and IBG alone (1.4 uA) had to charge GB and the
   gates back: 2.8 to 6 mV of drift over the last 10 us of a 25 us run at slow. Fix: 4 pF;
   GB then floats higher before the start, which does not hold VOUT back (the clamp does),
   and recovers within 9 us of the start.
5. **The pce search started on the clamp.** With the window at its optimum, 1.2 V needs
   only 1.60 to 1.63 V, so the old start points, 1.65 and 1.75 V, give VOUT at or near the
   clamp (1.234 V) at every corner, with no slope to follow (R12). Fix: the search starts
   at 1.50 V (VOUT 1.11 V at every corner), a second run a nominal slope away, then the
   secant through runs below the clamp, inside the bracket.

## Other runs with this bias (2026-12-25)

- `whole --corner slow` (tt, fast): at 1.8 V ok = 1 at each, reference up at 2.65 /
  2.12 / 1.64 us, VOUT within 2 % at 5.48 / 4.63 / 4.00 us, power-good at 6.62 / 4.44 /
  3.86 us; at 1.0 V power-good peak 2.5 / 2.3 / 2.4 mV (row 0.3 V).
- `ref_start --corner slow,tt,fast`: iref_ratio 1 at each.
- `pg --corner tt,slow,fast`: rise_v 1.0408 to 1.0615 V over the samples.
- `iq --corner tt,slow,fast`: 6.51 / 4.51 / 15.02 uA (4.54 uA at tt before: mostly the 2 uA of
  IBG).
- `clamp_ac --corner tt,slow,fast`: pm_light 89.9 to 96.7 deg, pm_full 88.4 to 92.6 deg.
- `load_step --corner fast`: vdg_peak_v 3.228 V at 1.8 V, 3.231 V at 2.4 V (row 3.3 V).
- `bias_dc --corner tt,slow,fast`: the figures in spice/mbar_iref.spice's header.
- Not rerun at the time: `amp_step`, `pg_amp`, and `stress` at slow and tt; every one of
  them runs in the sign-off since (README, Results).

## Open

- GB settles to 1 mV 10.0 us after RF-on at slow with rhigh gate resistors (12.1 us
  with rppd's), at the 10 us aim with no margin (the start-up kick, above); `pce` passes
  its 1 mV judgement there with runs of 25 us (0.06 mV), not with 20 us.
- The gap over temperature alone is not CTAT on the cold side (item 2).
- Tried against the undershoot after the start-up kick (item 4), at slow, 1.6 V: 1 pF
  from IBG to GB, or 2 pF from IBG to VSS, to slow MR's gate during the kick. GB still
  fell to 0.04 to 0.05 V and came back no sooner; not kept.
- tests/faults/startup_open.patch (the planted start-up fault) no longer applied to
  spice/mbar_iref.spice once the lines around MSU that it quotes (MSUP, the output legs)
  changed; it was written again for them, and the sign-off catches it.
- V_GB over mismatch: `make mismatch` put it at 0.083 to 0.147 V over ten samples at tt
  (docs/notes/mismatch.md), far more than MR's sigma(Vth) of about 3 mV (the kit's
  7 mV um) would give; the IBG mirror leg's and RD's shares were not split out. PCE
  moved by 0.4 points at most.

## 1.0 V at slow: the reference does not run (open)

Seen: the sign-off run of the merged tree with the extracted core (`make signoff`,
2026-12-25): `whole` at slow, 1.0 V amplitude, is no figure: "the reference is not up:
IBC's diode is at 0.066 V at the end" (row pg_low; PG itself peaked at 2.5 mV). tt and
fast give 2.3 and 2.4 mV with the reference up. VOUT settles at 0.70 to 0.74 V there.

Cause: two things meet at that amplitude. The window line V_GB* = vth_sw - k_eff VOUT
moves with VOUT: at 0.72 V out and slow it asks for V_GB near 0.40 V, not the 0.18 V of
the 1.2 V point. And the reference needs about 0.79 V to start at ss/-40 C (its PMOS
mirror's Vsg, 0.72 V, plus its NMOS's Vds). While the reference is off, IBG is zero,
MR is a diode through RD, and the gates' RF-on charge holds GB near 0.40 V: the window
is right for 1.0 V and VOUT reaches 0.73 V, just short of the reference's start.

Attempts (each `signoff sim signoff/mbar.toml whole --corner slow --at vdd=1.0` on a copy
of the tree that differs only as said; 2026-12-25):
1. The run lengthened to 150 us: the reference starts at about 60 us, and then, starved
   at VOUT 0.69 V, gives MR little current and the drop IBG RD little voltage: GB rises
   to 0.57 V, the window opens early, VOUT falls to 0.63 V and V_GB still creeps
   (1.07 mV over the last 10 us: no figure).
2. 5 Mohm of rhigh from GB to VSS: GB falls from 0.39 V with a time constant of some
   150 us; no start within 50 us (V_GB drift 2.3 mV: no figure).
3. 1 Mohm from GB to VSS (V_GB at the pce point 3 mV lower, PCE at slow 90.70 %): GB falls
   to 0.16 V within 50 us and VOUT with it, to 0.655 V: the low bias is wrong for this
   amplitude (VOUT drift 2.5 mV: no figure).
Not kept. What would close it: a reference that runs at VOUT = 0.65 V at ss/-40 C (a
PMOS mirror at lower Vsg, or one that needs no PMOS diode in series with the NMOS's Vds),
or a gate bias whose drop shrinks with VOUT as the window line does. The row stands in
signoff/pending; PG stays low at every corner in every run.
