# The clamp (mbar_clamp): design failures, their causes and fixes

Runs named here are `signoff sim signoff/mbar.toml BENCH --corner C` unless called
private: private runs are plain ngspice decks outside the project (the kit's corner
libraries, the project's blocks, a bench-local ideal divider or an ideal IBC where said),
kept out of the repository. Corners: slow = ss/-40 C, fast = ff/105 C.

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
