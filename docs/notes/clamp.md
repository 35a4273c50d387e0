# The clamp (mbar_clamp): design failures, their causes and fixes

Runs named here are `signoff sim signoff/mbar.toml BENCH --corner C` unless called
private: private runs are plain ngspice decks outside the project (the kit's corner
libraries, the project's blocks, a bench-local ideal divider or an ideal IBC where said),
kept out of the repository. Corners: slow = ss/-40 C, fast = ff/105 C. Sections 1 to 8
concern the OTA with an NMOS pair; section 9 replaced it with a PMOS pair, and the
sections after it are that OTA's.

## 1. A weak-inversion input pair leaves the shunt on at the pce point

Cause: with SG driven low, the OTA's output sits at its tail node, VREFC - Vgs(MN2). A
wide pair in weak inversion has a small Vgs, about 0.4 V at ff/105 C, so SG idles near
0.55 V, and the 600 um shunt sinks about 0.2 mA there at VOUT = 1.2 V (private DC
sweep of the shunt alone: 1 uA at Vgs 0.25 V, 10 uA at 0.36 V, 0.18 mA at 0.50 V,
ff/105 C). The shunt's and the pair's thresholds move together over process and
temperature, but VREFC does not, so the margin moves by twice the threshold's spread.

Fix: a narrow, long pair (W/L = 4/2, moderate inversion at 1 uA): its larger Vgs puts SG
at 0.31 V at ff/105 C (shunt 3.6 uA at VOUT = 1.2 V, `clamp_dc --corner fast`), while the
tail keeps 0.16 V at ss/-40 C (`clamp_dc --corner slow`), twice the 4 UT it needs.

## 2. A 2 Mohm pull-down shifts the set point and cuts the gain

Cause: the pull-down's current (0.3 to 0.45 uA at SG = 0.6 to 0.9 V) is a third of one
side of the OTA: the set point moved to 1.282 to 1.288 V at 100 uA and 1.29 to 1.32 V at
5 mA, and the DC gain from FBC to SG fell to about 11 (ff/105 C: VOUT moved 31 mV from
100 uA to 5 mA of shunt current). Private DC sweep, ideal 0.754 divider, IBC = 250 nA.

Fix: 10 Mohm of rhigh (3.7 mm of 0.5 um line, folded): set point 1.261 to 1.272 V at every
corner from 100 uA to 5 mA (same sweep), and the loop's DC gain at the light point is
21.6 dB at tt (`clamp_ac --corner tt`). The pull-down's role (SG low while VOUT rises
slowly with no bias) needs no more than this.

## 3. clamp_ac: a fixed-slope search for the shunt current did not converge

Cause: the operating-point search stepped V_TH by R_O times the current error; at the
light point at ss/-40 C the loop's finite gain makes the real slope differ, and five
steps ended at 107 uA against 100 uA +- 5 %. Fix: a secant on V_TH (at most 8 operating
points); slow converged in three.

## 4. clamp_dc: a netlist .meas cannot take another measure's result as its level

Cause: `.meas tran tdrop when i(viq)='0.9*iclamp'` is evaluated when the netlist is read,
before `iclamp` exists: ngspice stopped with "Undefined parameter". Fix: the measures run
in the deck's .control section, where `$&thr` substitutes the computed level.

## 5. A ratioed (1 : 8) OTA regulates the ripple's peaks, not the mean (tried, reverted)

Tried to speed the clamp's upward response: pair and mirror ratioed 1 : 8 at equal
current density (no systematic offset), so SG is pulled up with up to 16 uA. It lowered
the fast/2.4 V load-step peak from 3.345 V to 3.291 V (private run of the load_step deck)
but mostly because the RF ripple, which reaches FBC almost whole through the divider's
speed-up capacitor (about 0.96 of VOUT's ripple), is rectified by the unbalanced output
stage and pumps SG up: VOUT's mean fell to 1.18 to 1.24 V under large ripple. At
ss/-40 C, 2.0 V, 1 kohm (private run, 30 us) that put 0.40 mA in the shunt at a mean
VOUT of 1.194 V, which would wreck the pce row there; the 1 : 1 OTA in the same run
leaves the shunt at 0.9 nA and VOUT at 1.217 V. Filtering the pair's input (200 kohm,
0.5 pF) removed the harm and the gain together (load-step peak 3.339 V), so the 1 : 1
OTA stays.

## 6. The clamp cannot catch an amplitude step from idle at 2.4 V (not closed)

`amp_step` (sign-off runs, vdg_peak_v): tt 3.189 V at 1.8 V, 3.645 V at 2.4 V (VOUT peak
1.78 V); fast 3.333 V at 1.8 V, 3.705 V at 2.4 V; slow 2.959 V at 1.8 V, 3.480 V at
2.4 V (there a drain-source peak, VOUT 1.74 V). The returns from the RF gaps alone reach
3.400 V (tt), 3.565 V (fast) and 3.317 V (slow) at 2.4 V. The row is 3.3 V.

Cause: before the step the clamp is idle, SG at 0.16 V (tt). The Miller path moves SG by
0.9 of VOUT's rise, and the shunt needs SG near 0.85 V (tt) to take the 4 mA of surplus,
so VOUT must rise about 0.7 V before the fast path alone would hold it; the OTA slews SG
at 2 uA / 11 pF = 0.18 V/us, against a tank that rings up in about 0.5 us. VOUT's
ripple then rides on a high mean.

Tried (private runs of the amp_step deck at tt, step at 25 us, vdg peak): the design as
it stands 3.595 V; a 1 : 8 ratioed OTA 3.516 V; the same with a 4 uA tail 3.493 V, with
CC = 5 pF 3.484 V, with CC = 3 pF 3.465 V; ratioed with its input filtered 3.607 V. None
comes near 3.3 V. What would: a path from VOUT to the shunt with gain at MHz rates and
no idle current (none fits the five-transistor OTA and its 2.5 uA), or the
architecture's fallbacks: a shunt across LA-LB or a gate bias that rises while the shunt
conducts (mbar_core, mbar_gbias), or decoupling on VOUT. Left to the architecture.

## 7. Stress at ff/105 C, 2.4 V, after a load release sits at the limit

`load_step --corner fast`, 2.4 V: the switches' drain-gate peak is 3.345 V (row 3.3 V),
of which the release adds only about 40 mV (release_over_v 0.038 V); the rest is the
settled ripple peak (VOUT 1.41 V at 100 uA, mean 1.269 V). tt gives 3.218 V (1.8 V) and
3.201 V (2.4 V), slow 2.909 V and 3.193 V, fast at 1.8 V 3.230 V. It rose
from 3.32 V when mbar_core's coupling capacitors grew (k = 0.46 at code 10, ff/105 C).
The clamp cannot cut the 27 MHz ripple: the shunt's local loop through CC has a gain
below 1 against the rectifier's fast output resistance (8 to 20 ohm, `clamp_ac`), so the
ripple is the rectifier's charge pulses into 400 pF. A private run with 400 pF more on
VOUT took the steady-state drain-gate peak at ff/105 C, 2.4 V from 3.274 V to 3.198 V;
doubling the shunt and CC took it only to 3.267 V.

Fix: the clamp's set point moved down, VREFC from 0.95 V to 0.93 V (1.234 V on VOUT,
benches/common.sp, which records the trade): VOUT and Va fall together, about 20 mV off
the peak per 10 mV of set point. The clean-clone sign-off run of 2026-12-25 gives
load_step_stress 3.288 V at fast, 2.4 V (2.909 to 3.288 V over the corners), and the
stress row 3.251 V; the margin stays thin.

## 8. RF-on: the shunt holds VOUT until the reference starts

Not a failure, a behaviour to know: at RF-on SG follows VOUT through CC, the shunt
conducts from about VOUT = 0.9 V (tt) and holds VOUT there, climbing at about 10 mV/us,
until IBC arrives and the OTA pulls SG down (private runs, 1.8 V, 1 kohm: the reference
started after 8.6 us at tt and about 3 us at ss/-40 C with the present mbar_iref; with
an earlier version of it, at ss/-40 C it had not started after 30 us with VOUT held at
0.93 to 1.02 V with 0.2 V of ripple). mbar_iref must start at VOUT of about 0.9 V with
that ripple.

## 9. The NMOS pair idles SG at its tail: the OTA turned over

Seen: in the clean-clone sign-off PCE at fast was 83.1 %, against 90.0 and 90.9 % at tt
and slow. SG idled at 0.33 V at the pce point at ff/105 C, and MS and MX leaked about
4.9 points there (docs/notes/coil-shunt.md); `iq --corner fast` read 15.1 uA, mostly
MS's leak.

Cause: an NMOS pair's output reaches down only to its tail node, VREFC - Vgs. The old
netlist's head recorded it (VREFC 0.93 V, tap 0.754, pair 4 / 2 um, tail 2 uA, CC 10 pF,
RPD 10 Mohm): SG spanned 0.172 to 1.194 V at slow and 0.331 to 1.178 V at fast
(`clamp_dc`), the OTA drew 1.95 / 1.34 / 2.79 uA (tt / slow / fast) at VOUT 1.2 V, its
current held within 10 % down to VOUT 0.869 V at slow and 0.674 V at fast, and a private
DC sweep (ideal 0.754 divider, VREFC 0.95 V) put the set point at 1.261 to 1.272 V from
100 uA to 5 mA with SG at 0.96 / 0.88 / 0.80 V for 5 mA (26 mV lower at 0.93 V).

Fix: a PMOS pair with an NMOS mirror load, whose output reaches VSS. VREFC moves into the
pair's input range, 0.35 V, and FBC's tap to 0.35 / 1.234 = 0.2836 (docs/notes/bias.md,
section 8), so the set point stays 1.234 V. The tail is mirrored from IBC through a PMOS
diode (MN7, MP6, MP5: 250 nA, then 2 uA). The sections below give each change that the
first cut needed. The OTA as it stands, each figure from `pce`, `iq`, `clamp_dc` and
`clamp_set` (30 samples) at its corner:

| figure | tt | slow | fast |
|---|---|---|---|
| PCE at 1.2 V out | 90.03 % | 90.90 % | 88.30 % |
| SG at the pce point, RF on (`pce`, sg_v) | 62.0 mV | 184.7 mV, falling | 80.5 mV |
| SG at VOUT 1.2 V, no RF (`clamp_dc`, sg_low_v) | 54.4 mV | 38.3 mV | 74.3 mV |
| quiescent current of the whole IP (`iq`) | 7.16 uA | 5.10 uA | 10.19 uA |
| OTA's current at 1.2 V, tail and legs (`clamp_dc`, iclamp_ua) | 2.22 uA | 1.49 uA | 3.18 uA |
| tail's Vsd at 1.2 V (vsd_tail_v) | 0.179 V | 0.091 V | 0.282 V |
| pair's Vsd (vsd_mp1_v) | 0.462 V | 0.456 V | 0.473 V |
| SG's top, FBC 50 mV over VREFC (sg_high_v) | 1.040 V | 1.131 V | 0.928 V |
| VOUT where the OTA's current falls 10 % (vout_min_v) | 1.053 V | 1.148 V | 0.944 V |
| set point, 100 uA, mean + 3 sigma | 1.252 V | 1.253 V | 1.251 V |
| set point, 5 mA, mean + 3 sigma | 1.258 V | 1.257 V | 1.261 V |

At slow the OTA has 52 mV of headroom at 1.2 V (1.2 V - vout_min_v) and 0.14 V at the set
point: the tail sits a Vsg above VREFC, and hv PMOS is at its highest threshold there.
The OTA needs no headroom at the pce point, where a starved pair still pulls SG down.

## 10. SG's idle level at the pce point misses 50 mV at tt and fast (three attempts)

Seen: the first cut (pair 40 / 2 um, bulk on the tail; load 20 / 2 um; RPD 10 Mohm; a
private DC sweep of the clamp and the real shunts with an ideal 250 nA into IBC) put SG
at 62 / 50 / 75 mV at VOUT 1.2 V. The plan wants SG within 50 mV of VSS there.

Cause: at the pce point VOUT is 34 mV below the set point, which the tap makes 9.6 mV at
the pair. The hv PMOS pair's gm/Id at ff/105 C is only 15 per volt (a private `.op`:
16.6 uS at 1.08 uA; n near 2 with the thick oxide), so its currents part by 14 % only,
and MN4 in its triode region takes SG to UT ln(I/(I - I_M2)), about 2 UT, 65 mV when hot.
Below the set point SG is a few UT above VSS at best, and the pair's Vsd and DIBL add some.

Attempt 1, the pair 160 / 2 um (deeper in weak inversion) and the load 40 / 4 um (longer,
less DIBL): 52 / 40 / 67 mV in the same sweep. Kept.

Attempt 2, VREFC raised with the tap (private sweep, ideal divider): at fast SG at
1.2 V is 68 / 64 / 61 / 57 mV for VREFC 0.35 / 0.40 / 0.45 / 0.50 V, while at slow the
OTA's current at the set point falls to 1.1 uA at 0.50 V (the tail meets VOUT). No VREFC
that slow allows reaches 50 mV at fast, so VREFC stays 0.35 V.

Attempt 3, less of VOUT's ripple on SG: with RF on, `pce` reads SG 8 mV or so above its
DC level, since CC couples VOUT's 95 mV of ripple into SG, and MN4 and MN8 conduct more
below VSS than above it, which pumps SG's mean up. CC at 5 pF instead of 10 pF (section
13) cuts SG's share of the ripple from 0.76 to 0.61: `pce --corner fast` read 82.5 mV
with 10 pF and 80.5 mV with 5 pF. A resistor in series with CC would take the rest back,
but only to the DC level, and it would delay the fast path by R C_SG; not done.

At slow the pce run ends with SG still falling: 184.7 mV at 30 us, and -183 mV over the
last 10 us (`pce`, sg_drift_mv). RF-on lifted SG through CC, and near the set point the
OTA pulls down with the pair's imbalance alone, about 0.25 uA into 8 pF. The shunts'
threshold is 0.72 V there, so PCE does not see it.

So SG idles at 54 / 38 / 74 mV (DC) and 62 / 80 mV at tt and fast (RF); 50 mV is not met
at tt and fast. What it was for is met: the shunts' leak at the pce point is small
(section 17). Closing it needs more gain below the set point than one stage of hv PMOS
gives from 34 mV at VOUT: a second stage, or a set point further from the pce point.

## 11. The pull-down's current moves the set point 3.5 times more

Seen: private DC sweep (as in section 10), pair 160 / 2 um: with RPD at 10 Mohm the set
point at 100 uA was 1.242 / 1.239 / 1.246 V, and 1.234 V at every corner without it.

Cause: RPD takes SG/R (40 to 60 nA) from the OTA's output, an offset of a few mV at the
pair, which the tap of 0.28 makes 3.5 times larger at VOUT (1.33 times with the NMOS
pair's 0.754). A matched 10 Mohm from D1 to VSS cancelled it but raised SG's idle level
at fast by 10 mV (it takes its current from the mirror's input).

Fix: 20 Mohm (rhigh 0.5 by 7352 um): 1.238 / 1.236 / 1.240 V, SG at 1.2 V up by under
1 mV.

## 12. SG's top at fast: clamp_set_full missed

Seen: `clamp_set --corner fast --samples 30`, pair with its bulk on the tail:
vout_full_v 1.374 to 1.421 V (mean + 3 sigma 1.421 V against 1.3 V); light 1.249 V.

Cause: the bench holds MX off (LA and LB at VOUT), so MS alone sinks 5 mA, which at
ff/105 C needs SG at 0.80 V (0.89 / 0.97 V at tt / slow; private DC sweep of mbar_core).
The OTA's output cannot pass its tail, FBC plus a Vsg, 0.78 V there: VOUT rose until FBC
lifted the tail far enough.

Fix: the pair's bulk on VOUT. Its body effect adds most where the tail has most room
(VOUT - tail 0.3 V at fast, 0.1 V at slow): the tail at the set point rose 129 mV at fast
and 31 mV at slow (private sweep, pair 40 / 2 um), and SG's top at fast is now 0.93 V.
`clamp_set --corner fast --samples 30`: full 1.2605 V, light 1.2510 V.

## 13. RF-on when cold: CC lifts SG, and the starved pair brings it down slowly

Seen: `whole --corner slow` at 1.8 V gave no figure (V_GB moved 1.1 mV over the last
10 us: VOUT still creeping towards the set point at 50 us), and `pce --corner slow`
found its first run at 1.5 V not settled and failed at 3.0 V (V_GB moved 4.7 mV). VOUT
sat near 0.9 V for 8 us after RF-on, with SG at 0.79 V.

Cause: at RF-on CC lifts SG by CC / (CC + C_SG) of VOUT's rise, and the shunts hold VOUT
near 0.9 V. At slow the pair then has no headroom (FBC plus a Vsg of 0.8 V exceeds VOUT):
only RPD and the pair's leak discharge SG's 13 pF. The NMOS pair had worked from 0.87 V.

Fix, two parts. A sink of IBC on SG (MN8) pulls SG down from the moment the reference runs;
MN4 is three quarters of MN3, so at balance the sink makes up the quarter and the set
point does not move (1.238 / 1.238 / 1.239 V at 100 uA, private sweep). Private copies of
the `whole --corner slow --at vdd=1.8` run: RPD at 10 Mohm alone gave PG at 16.8 us with
V_GB's drift at -0.91 mV; the sink gave 6.2 us and -0.16 mV. And CC is 5 pF, not 10 pF:
less charge to remove. Private runs of `pce`'s first run at slow (1.5 V, 30 us), V_GB's
drift over the last 10 us: CC 10 pF -1.34 mV, CC 5 pF -0.18 mV, the sink doubled -0.34 mV,
VREFC 0.30 V -0.89 mV. With both, `whole --corner slow`: PG at 4.49 us, V_GB's drift
-0.02 mV; `pce --corner slow` converges (90.90 %).

The smaller CC weakens the fast path. `load_step` with CC 5 pF against 10 pF at fast,
2.4 V: 3.262 against 3.255 V; `stress --corner fast`: 3.155 against 3.150 V.

## 14. clamp_dc read a slewing SG at slow

Seen: `clamp_dc --corner slow` gave sg_low_v 146 mV, where a DC sweep gives 40 mV.
Cause: the pce point's phase followed the balanced one, and SG came down from 0.75 V
through CC at the OTA's small imbalance current in 40 us. Fix: the pce point comes first,
from FBC at 0 V, so SG rises the few mV to its level.

## 15. clamp_ac with MX in the loop (review R24)

The full point is now the state that runs: a closed-loop RF run at 2.4 V into 100 uA
(25 us) gives VOUT, SG and MS's current; MS carries 1.37 / 1.33 / 1.42 mA and MX dissipates
4.37 / 4.46 / 4.23 mW, together 4.90 / 4.93 / 4.83 mA at VOUT (ishunt_full_a). An RF run
with SG held at that level and VOUT held by a bench source through 20 ohm then steps
VOUT by -30 mV and SG by +4 mV; the rectifier's current in the coil's centre tap and VOUT
give its admittance and MX's path, fitted as two first-order terms each on half-period
means. The light point does the same with SG where MS carries 100 uA. tests/test_clamp_ac.py
checks the fit on made-up runs with known answers.

Seen, first try: the old model, Z(s) = R_F + (R_O - R_F)/(1 + s tau) behind V_TH, fitted
at the full point, gave R_F = -11 ohm and no figure.

Cause: with MX across the tank the rectifier's current first jumps with VOUT's step, then
falls below its old level within 0.3 us, and recovers over 1.4 to 2 us as the gate bias
follows VOUT. Its conductance is 33 mS at once, -3 mS from 40 ns to 1.4 us (MX conducts
more as the conducting switch pulls its source lower), and 2 mS at DC (`clamp_ac`, full,
tt). No stable impedance has that, while an admittance does.

Fix: a Norton model, the rectifier's current less G_F + G_1/(1 + s tau_1) + G_2/(1 + s
tau_2) per volt of VOUT, and MX's path, g_1/(1 + s tau_x1) + g_2/(1 + s tau_x2) per volt
of SG, 10 to 12 mS through 50 ns at the full point and 5 to 7 mS at light. The break at
SG is dropped: with SG held, VOUT's net conductance is negative from 40 ns to 1.4 us, so
the loop broken there has a pole in the right half-plane and its phase at unity gain is
no margin. The break at FBC keeps the fast path closed inside it.

`clamp_ac` (CC 5 pF): pm_light 95.9 / 101.8 / 88.3 deg at 77 / 64 / 90 kHz, pm_full
100.5 / 105.7 / 93.3 deg at 106 / 84 / 137 kHz (tt / slow / fast); 104 to 120 s of
ngspice a corner.

## 16. clamp_step: VREFC's step of 3 % did not settle in 10 us

Seen: `clamp_step --corner tt` with VREFC stepped by 3 % at 15 us: the light point was
not settled before the step (VOUT crept 1.2 mV over 20 cycles at 15 us), and after it VOUT
still rose 0.75 mV a microsecond, 10 us on. Cause: the loop's crossover near 50 to 100 kHz
and the gate bias following VOUT make a slow, monotonic approach. Fix: VREFC's step is
2 % (25 mV at VOUT) at 18 us, the load release at 30 us, the run 42 us: 149 / 163 / 148 s
of ngspice at tt / slow / fast.

`clamp_step`, overshoot of VOUT's cycle means over their final level (mV):

| step | tt | slow | fast |
|---|---|---|---|
| light, VREFC +2 % (VOUT +24 to 26 mV) | 0.08 | 0.18 | 0.02 |
| full, VREFC +2 % | 0.03 | 0.10 | 0.00 |
| light, 100 uA of load released | 10.6 | 10.1 | 10.4 |
| full, 100 uA of load released | 4.5 | 4.0 | 4.6 |

No ringing after a reference step, as margins of 88 deg and more predict; the load
release's peak is the fast path's error before the loop takes over.

## 17. What MS and MX cost at the pce point

Two `pce` runs at each corner, the second on a private copy whose mbar.spice ties
mbar_core's SG to VSS (the clamp's output left on its own node): at fast 88.297 % with
the gate on SG against 88.321 % with it at VSS, so MS and MX cost 0.02 points (P_in
1.6317 against 1.6313 mW); at tt 90.030 % against 90.029 %, nothing that the search
resolves. The NMOS pair's OTA cost 4.9 points at fast (section 9); the plan's budget is
0.3 points.

## 18. The amplitude step from idle is worse with SG at VSS

Seen: `amp_step --at vdd=2.4` gives vdg_peak_v 4.137 / 4.209 / 3.991 V (tt / slow / fast),
against 3.87 / 4.05 / 3.61 V with the NMOS pair (the clean-clone sign-off); the row is
3.3 V and was already open. sg_idle_v is 33 / 32 / 45 mV before the step.
Cause: review R17's case: from VSS, SG must rise further before MS and MX take the surplus,
and CC is half what it was. Fix: none here; the fast path of step 1 (mbar_ovp with its
shunt MF) is what the row waits for (signoff/pending).
