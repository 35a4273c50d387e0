# The overvoltage comparator and its coil shunt

`mbar_ovp` compares FBO (0.2616 of VOUT, `mbar_div`) with VREFC and drives SX, the gate of MF
(400/0.6 um across LA–LB in `mbar_core`). It is biased from VOUT by its own resistor, so it
needs no reference current, and it closes the amplitude-step and RF-gap stress that the
clamp's OTA cannot reach in time ("MBAR architecture", "Revision after the model landed",
step 1; `doc/design_review.rst`, S1, R16, R17). A firing also presets the clamp's shunt gate
SG, and a rail detector lets MF go wherever VOUT is too low for the comparator (section 7).

Runs: scratch copies of the `amp_step` and `ovp_trip` decks made by `signoff sim` (2.4 V, extracted
core, the landed clamp with VREFC 0.93 V and the comparator fed 0.35 V from a source of its
own), 2026-12-25, for sections 1 to 4; the benches themselves as each later section names.

## How it works

| part | what it does |
|---|---|
| FBO string and its capacitive divider | 0.2616 of VOUT at DC and, through 0.66 and 1.9 pF of MIM, at VOUT's edges too |
| bias | RB (rhigh) into a PMOS diode; tail six times that, about 1 uA at tt |
| CT, 7.35 pF from VOUT to the tail | a fast rise of VOUT lends the pair its current: 18 uA at 2.5 mV/ns |
| pair and mirror (PMOS 40/2, NMOS 16/4) | O falls when FBO passes VREFC; O idles high |
| hysteresis | while SX is high a tenth of the tail current more leaves O |
| inverters, SX driver | SX up at once through 40 um of PMOS; down by a bias-sized current over microseconds, then held at VSS |
| SG preset (MPP, MRS, MRR) | for about a microsecond after a firing starts, SG is pumped to the level of a replica of MS and MX, where they begin to conduct |
| rail detector (MA, MS1, MS2 on VREFP) | below about 1.1 V it holds O high and pulls SX down, with no bias current |

## 1. Turn-off as fast as turn-on lets the tank dump into VOUT

Seen: a behavioural comparator (trip 1.34 V, 20 ns, 30 to 80 mV of hysteresis) and a push-pull
driver gave `amp_step` 3.35 to 3.52 V at slow; VOUT went round a relaxation cycle, up to 1.45 V.
Cause: while MF is on it carries the whole surplus, 4 to 6 mA. When it lets go, that current
lands on the 400 pF load within a cycle or two (10 mV/ns), faster than any comparator here
can answer. A slower release of 150 ns still gave 3.40 V.
Fix: SX is released by a constant current of the comparator's bias, so MF hands the surplus
back over microseconds; VOUT then comes back to the trip slowly and the comparator catches it
within a few mV. The behavioural model with a 1 us release gave 3.24 / 3.26 V (slow / fast).

## 2. A symmetric comparator was fast but far off its trip

Seen: diode loads and output mirrors of 2/2 um gave 15 to 16 ns at 10 mV/ns but a trip spread
of 21 to 24 mV (sigma, 30 samples) at VOUT.
Cause: every small NMOS and PMOS mirror adds its mismatch at the input, and FBO's ratio of
0.263 multiplies it by 3.8 at VOUT.
Fix: a five-transistor stage with a 40/2 um pair and a 16/4 um mirror: 6.1 mV of sigma.

## 3. A coupled tail made the comparator fire on VOUT's slope

Seen: with CT and the five-transistor stage's output idling low, MF fired during the 1 us rise
to 1.2 V of the `ovp_trip` bench, and the delay came out negative on some samples.
Cause: FBO, behind 0.4 Mohm, was pulled up by the pair's gate capacitance to the tail, which
CT moves with VOUT: FBO's ratio rose from 0.263 to 0.29 at 1.2 V/us, so the comparator read
VOUT's slope as level; and while VOUT was too low for the mirror, O floated up with the
junctions on it.
Fix: a capacitive divider across the FBO string, so FBO keeps its ratio at every speed, and
the stage turned round so that O idles high, where the junctions push it further from the
trip.

## 4. The delay at 2.5 mV/ns

Seen: `ovp_trip` gives 50 to 53 ns from the crossing to 4 mA at 2.5 mV/ns, against the plan's
20 ns; the row `ovp_delay` stays open.
Cause: at 2.5 mV/ns FBO gains 0.66 mV/ns, and the pair's 0.34 uA plus CT's 9 uA must swing O
by some 0.3 V through 0.15 pF of pair and mirror; the pair cannot shrink without losing its
matching (section 2).
What it costs: in the step itself VOUT climbs some 60 mV each RF half-cycle near the trip, and
the delay decides which half-cycle MF catches (section 9). A CT of 2.2 pF instead of 3.75 pF
left the step at 3.33 V at tt.

## 5. The sizes against the step, before section 7

Runs: `signoff run signoff/mbar.toml` on a clone of the tree (2026-12-26), then the clean-clone
CI run of that tree. `amp_step`, its step landing after 20 us only, 3.23 to 3.26 V at every
corner and both amplitudes (other phases go higher, section 9); MF never fires in
`mf_steady` (ripple peak 1.301 to 1.310 V at 2.4 V and 100 uA); the trip's 30-sample
spread is 1.322 to 1.367 V (mean less and plus 3 sigma, fast and slow), sigma 5.6 to 5.7 mV;
hysteresis 35 to 48 mV; 0.50 uA at tt.
The upper trip row's 1.37 V: with FBO's upper segments lengthened so that the trip sat near
1.37 V at slow, `amp_step` gave 3.297 V (slow, 2.4 V), 3.283 V (slow, 1.8 V) and 3.282 V (tt,
2.4 V) with MF at 400 um (scratch copies of the bench, 2026-12-26).

## 5b. The step's settle and the CPU budget

Seen: with `amp_step` settling 15 us at 1.25 V instead of 20 us, a clean-clone run read
3.309 V at tt and 2.4 V (3.23 to 3.28 V elsewhere). It was put down to V_GB and SG still
settling, and the deck went back to 20 us. That cause was wrong: at tt the state after 15
and after 20 us is the same to the millivolt, and the step had landed at another phase of
the RF cycle (section 9).

## 6. MF at 1 kohm: the rail drained, and the comparator held below 1 V (open)

Seen: `pg_amp` at tt and slow: the step from 1.65 to 1.8 V at 1 kohm fires MF; VOUT falls to
0.64 V within a microsecond, power-good's rail detector takes PG low, and VOUT creeps for some
8 us before it recovers. `rf_gap` at tt: on RF's return after the gap MF fires with VOUT near
0.85 V and holds it there for about 5 us.
Cause: a firing at 1 kohm ends with the load draining VOUT at 3 V/us while MF, released by its
bias-sized current, still holds the tank; and below about 1 V the pair on a 0.35 V reference has
no headroom, while the mirror's diode keeps the charge of the last run (0.36 V after a 5 us gap),
so O stays low and MF stays on.
Attempts, none kept:
1. A fast release through a PMOS gated by the clamp's SG, enabled once the comparator lets go:
   `amp_step` kept 3.24 / 3.26 V (slow, 2.4 V / tt, 1.8 V), but the release stops a threshold
   above SG, where 400 um of MF still sinks milliamperes: `pg_amp` and `rf_gap` failed as before.
2. A timer that lets MF go at once after a firing shorter than about 0.3 us: `amp_step` rose to
   3.41 / 3.42 V (slow / tt, 2.4 V), since the step's first firings are short too.
3. SX's driver fed a PMOS diode below VOUT, so that MF cannot hold a rail below the comparator's
   headroom: `rf_gap` at tt passed (0.80), but MF too weak then, `amp_step` reached 3.87 V at tt and
   `ovp_trip` found no 4 mA at slow.
What would close it: a comparator that keeps O high with no bias (its reference on the NMOS side,
or a rail-OK input from a bias-free detector like power-good's), and a release that follows the
load rather than the bias. The rows stand in signoff/pending.

## 7. After an amplitude rise into the clamp, the rail cycled

Runs: scratch decks with the profiles of `rise_step` and `rise_ramp` (the step after 14 us
instead of 20 us), whole `mbar` with the extracted core, on the decks that `signoff sim`
writes, 2026-12-26; then the benches `rise_step` and `rise_ramp` themselves, at every corner.

Seen: with the amplitude stepped from 1.25 to 2.4 V at 100 uA and held, MF fired at the step
and VOUT then cycled between about 1.05 and 1.35 V with a period of 3 to 4 us, SX never back
at VSS. On a ramp from 0 to 2.4 V over 60 us at 1 kohm, the first firing took VOUT to 0.65 V
and held it there for 7 us; power-good fell and the rail cycled on.

Cause: a firing takes VOUT below the clamp's set point, down to where MF with its gate at
VOUT sinks the surplus (1.06 V at tt and 100 uA, 1.13 V at slow, 0.65 V at 1 kohm). There,
three things held O low, and so MF on. CT, which lends the pair its current on VOUT's rise,
took it back on the fall and left the tail some 0.15 V low, to be recharged by 0.34 uA
through 3.75 pF (about 1.5 us). The mirror's diode kept the charge of the firing and its
copy pulled O down. And near 1.1 V (slow) the pair has no headroom at all. Once O rose, SX
was let down slowly while SG was still at its idle level, so VOUT climbed through the
100 mV between the set point and the trip faster than the OTA could lift SG, and MF fired
again.

Fix, in three parts:
1. The tail carries six times the bias instead of twice (1.0 uA at tt), and the
   hysteresis sink grows with it. The tail recharges CT three times faster, and the
   comparator lets go of O within about 0.5 us of VOUT falling below the release at tt.
2. When the comparator fires, MPP pumps SG to the level of MRR, a replica of MS and MX at a
   thirteenth of their W/L. The shunts then begin to conduct while MF holds the rail, and
   the OTA takes the surplus over from MF instead of climbing from SG's idle level near VSS.
   At slow this is what lets the handover finish: the OTA alone needed some 25 us. Pump and
   replica are switched through high-pass networks (1 pF with 1.5 Mohm) on the firing's
   edge, so both fade out over about a microsecond and the replica never holds SG against
   the OTA in a long firing.
3. A rail detector like power-good's (MA against a sink on VREFP, trip 1.13 / 1.09 / 1.18 V
   at tt / slow / fast in a DC sweep of the detector alone) holds O high and pulls SX down
   below that level, so MF cannot hold the rail where the pair cannot work. CH, 30 fF from
   VOUT to H, lets the detector follow VOUT's edges, so it never delays a firing.

Attempts that were not kept (scratch runs as above, at tt unless named):
1. An NMOS follower from VOUT with its gate on SX, lifting SG at a firing: the step settled
   at tt and fast, but at slow SG reached only SX less a threshold (0.3 to 0.4 V) and the
   rail cycled; it added nothing once the pump was in, and went.
2. A faster release of SX (ten times MNR's current, a diode-connected replica of MF switched
   in on release, or 1 Mohm to VSS): the rail cycled with a period of 2 us, each firing
   followed by 1.5 us of O stuck low.
3. A mirror of a 1 pF capacitor's current that fed the tail and O while VOUT fell, to pay
   back what CT takes: the tail still sagged and O stayed low as long.
4. The preset pump gated by SX high rather than by the firing: SG was held at 0.75 to 0.79 V
   at slow for the whole release, MS and MX with MF took VOUT to 0.87 V, and power-good fell.
5. A pump into SG driven by O's analog level, to lift SG before the trip on a slow ramp: the
   ramp at 1 kohm still fired MF, and the step's stress rose from 3.22 to 3.26 V at slow.
6. A first rail detector, a PMOS on VREFC against a sink from the comparator's bias: it
   read the 1.156 V before the step as low, held O high and rose too slowly with VOUT, so
   the firing came late and VOUT reached 1.71 V (stress 3.79 V).
7. The rail detector without the SG pump: at tt and 100 uA it let MF go at 1.07 V, the tank
   refilled VOUT and MF fired again, about every 0.8 us.
8. The preset for the whole firing, with no window: in `clamp_set` (VOUT fed 5 mA with no
   RF, so MF carries nothing and the comparator fires on) the replica held SG at its level
   and VOUT settled at 1.62 to 1.89 V against the row's 1.3 V (`make test` on the tree).
   A window of about 0.2 us let the step cycle again between 1.07 and 1.43 V.
9. Keepers that tied the replica's source node to VSS: they made MRR a standing load on SG,
   and `clamp_set` at 5 mA went to 4.6 to 5.0 V.
10. A window of about a microsecond cut by logic (an RC on X1 into a NOR gate): the rows held,
   but 2 to 10 of the 90 `clamp_set` runs stopped with "timestep too small" at the window's
   edge or at the comparator's release. The high-pass networks and off NMOS devices whose
   leakage keeps the replica's source and the hold-down node HX from floating (HX floats
   through a long firing) took their place; 20 fF put on O as wire hid the rest, which
   section 8 found again.

What is left open: on the ramp at 1 kohm, tt and slow, the first firing still collapses the
tank within 100 ns, faster than the comparator or the detector can let MF go, and VOUT falls
to 0.66 to 0.8 V before the rail recovers and settles; power-good falls and rises once more
(`rise_ramp_pg_edges`, in signoff/pending). A lighter first firing would cost the step's
stress, which needs MF at full strength within tens of nanoseconds.

The preset assumes that a firing stops VOUT's rise, as it does when MF shorts the coil. With
VOUT fed from a DC source, as in `clamp_set` (5 mA from a 10 ns edge, MF with nothing to
shunt), the edge fires the comparator and the replica holds SG at its level for as long as
GR stays high, and GR, high-passed from Q2 at VOUT, rises with VOUT: VOUT went to 4.98 V
and came back to the set point 33 us later, where the comparator before section 7 let it
peak at 1.59 V (scratch copy of `clamp_set`'s tt sample 17, both). The rows read the set
point after it and are met; the item stands in signoff/pending (`ovp_preset_dc_feed`).

## 8. O's wire estimate and the step

Runs: the clean-clone CI of the tree with section 7 (2026-12-26); scratch copies of
`amp_step` (its first 35 us), `ovp_trip` at nominal, and `clamp_set`'s 90 mismatch decks as
`signoff sim` writes them, with each variant of mbar_ovp put in.

Seen: `amp_step_stress` 3.352 V at tt and 3.311 V at slow (2.4 V), against 3.23 to 3.26 V
before section 7.

Cause: 20 fF of estimated wire on O. O must fall about 0.5 V from its idle near the tail to
the first inverter's trip, through the mirror's current; with 20 fF more on it MF turned on
11 ns later at tt, after the next half-cycle's charge had lifted VOUT from 1.32 to 1.48 V.
On `ovp_trip` at nominal the delay is 51.6 ns with 20 fF, 46.9 ns with 5 fF, 43.8 ns with no
estimated wire on O, X1 and SXB; the tail's CT at 5 pF instead of 3.75 pF gained 1 ns, and a
first inverter that trips higher 1 to 2 ns.

Fix: O is a local net between the pair, the mirror and the first inverter, and its estimate
is now 5 fF, as wire of some 50 um; the step after 20 us gave 3.24 to 3.27 V at every corner
and both amplitudes with 5 fF and 3.31 V at tt and slow with 10 fF (scratch copies). With 5 or
10 fF, 1 or 2 of `clamp_set`'s 90 runs stopped with "timestep too small" where a step of
100 ns ends at the comparator's release (tt only). A few femtofarads more on O, X1, SXB or
D2 cleared a failing sample, but at 10 fF on O another sample failed instead, and with ideal
resistors in the high-pass networks two others; `rshunt`, `gmin`, `maxord` and `itl4` left
the samples they were tried on failing. `clamp_set` now sets trtol to 1: 270 runs over
three variants (O at 5 and 10 fF, the high-pass resistors ideal) all ran through, for about
7 % more CPU.

Results, the clean-clone CI run of that tree (2026-12-26): `amp_step`, its step after
20 us, 3.24 to 3.27 V at every corner and both amplitudes; all 90 `clamp_set`
runs ran, set point at most 1.251 V (100 uA) and 1.259 V (5 mA), mean + 3 sigma; the
trip 1.323 to 1.363 V (mean less and plus 3 sigma), hysteresis 31 to 40 mV, delay 38 to
50 ns (open), 1.36 uA at tt; `mf_steady` never fires; `rise_step` settled within 0.1 mV at
1.238 to 1.241 V, SX at most 5.4 mV, one power-good edge; `rise_ramp` settled within
1.1 mV, SX at most 6.7 mV, power-good high at the end but with two extra edges at tt and
slow (open); `pg_drop_low` and `gap_return` (0.81 / 0.88 / 0.90) met, `pg_one_edge` two
extra edges at every corner (open).

## 9. The step's stress depended on where in the RF cycle it landed

Runs: scratch decks of the step alone, as `signoff sim` writes `amp_step`'s (whole `mbar`,
extracted core, 100 uA), the step from 1.25 to 2.4 V landing after 15 us and run 1.5 us past
it, at phases T/24 apart over half an RF period (T = 73.7 ns); then `amp_step` itself, with
the phase runs below, in the sign-off run named at the end.

Seen: with the step after 15 us instead of 20 us, 3.309 V at tt (section 5b). Over twelve
phases the worst was 3.316 V at tt; over six, 3.298 V at fast and 3.287 V at slow. The
pattern repeats every half period, one switch taking the other's place.

Cause: near the trip VOUT climbs some 60 mV each half-cycle, in a jump of a few nanoseconds
at a coil end's peak, and sags below the trip between jumps, so FBO stands above VREFC for
about 10 ns at each peak. Each jump also lifts the tail through CT; while the mirror's diode
is still charging, the pair's share into O pushes O back up by as much as 0.5 V and undoes
its fall. MF came 35 to 70 ns after VOUT first crossed the trip, and the phase decided which
half-cycle it caught: at the worst VOUT reached 1.47 V, a coil end 2.94 V and the opposite
gate -0.36 V. The reference was not the cause at 1 kohm: through 1 ohm the worst phase gave
3.316 V, the same, through 10 kohm 3.320 V.

Fix: CT of 7.35 pF (70 x 70 um of MIM) instead of 3.75 pF. On each rising jump the pair gets
twice the current, and at the phases where MF fell just late O reaches the trip one half-
cycle sooner. Twelve phases at 2.4 V: the worst 3.297 V at tt, 3.290 V at fast, 3.264 V at
slow; six phases at 1.8 V and tt, 3.253 V. The worst phases that remain peak on the half-
cycle before any firing of a comparator this slow could act: CT of 10 pF gave the same
worst. `ovp_trip` at nominal: trip and hysteresis unchanged, delay 45.7 / 46.2 / 41.6 ns (tt
/ slow / fast) against 46.9 / 48.5 / 41.3 ns.

Attempts that were not kept (scratch, tt, at the worst phase or over six):
1. The first inverter's PMOS at 6 um instead of 2 um, to trip higher: 3.308 V against
   3.316 V; with the second inverter's NMOS at 6 um too, 3.309 V; the PMOS at 12 um,
   3.318 V.
2. 96 fF of MIM from the tail to the mirror's diode, so that the mirror answers the jump:
   3.320 V.
3. A diode-connected NMOS on O (0.3/10, 0.5/4 and 1/4 um), to hold O's idle near the
   trip: the trip fell by 12 to 123 mV and the delay grew to 54 to 64 ns at tt.
4. CT of 5.4 pF: 3.303 V over six phases.

The bench: `amp_step` runs its profile, then, at 2.4 V, the step alone six times, each after
15 us at 1.25 V and T/12 later than the last; amp_step_stress reads the worst of the seven.
At 1.8 V it keeps the profile's one landing. The six more at 1.8 V were run once, in the
sign-off below: 3.227 to 3.253 / 3.200 to 3.224 / 3.245 to 3.268 V (tt / slow / fast)
against the one landing's 3.241 / 3.219 / 3.267 V; they took some 650 s a corner, and CI
is already over its CPU budget (signoff/pending, `ci_cpu`).

Results, `.ci/run` on a clone of the tree with CT at 7.35 pF and the phase runs at both
amplitudes (2026-12-27): at 2.4 V the seven landings gave 3.210 to 3.290 V at tt, 3.185 to
3.264 V at slow and 3.202 to 3.279 V at fast, the landing after 20 us 3.237 / 3.197 /
3.246 V; `ovp_delay` 38 to 48 ns (open); the trip, hysteresis and current, `mf_steady`,
`clamp_set`, `load_step`, `rf_gap`, `pg_amp`'s drop and both rise benches met as before,
`rise_step` settled within 0.25 mV; the extra power-good edges of `pg_one_edge` and
`rise_ramp_pg_edges` unchanged (open). The doubled CT takes the tail twice as long to
recharge after VOUT falls (section 7); the rise benches above are where that would show.

## 10. At 105 C with typical and slow transistors the step passes 3.3 V (open)

Runs: `signoff sim signoff/mbar.toml amp_step --corner tt,slow --at vdd=2.4 --at temp=105`
on the design of section 9 (2026-12-27), the bench that the row `amp_step_stress_hot` now
runs in `make test`; scratch decks of the step alone as in section 9, landing k after 15 us
+ k T/24, with each variant below put into the cells that `signoff sim` writes; `ovp_trip`
at tt without mismatch and, for attempt 3, over its 30 samples at every corner; `mf_steady`
at tt.

Seen: at 2.4 V and 105 C, `amp_step` gives 3.322 V with typical transistors (the landing
after 20 us 3.272 V, the six others 3.245 to 3.322 V) and 3.389 V with slow transistors and
wcs passives (the landing after 20 us; the six others 3.322 to 3.383 V), against 3.3 V. VOUT
peaks at 1.419 / 1.475 V. The three corners of the limits file stay at 3.29 V at worst.

Cause: two effects add up, and the limits file's corners each carry only one. VOUT's peak
before MF turns on is highest where the comparator is slow, with slow transistors, hot or
cold. The gate's trough is deepest when hot, where GB follows the switch's threshold down:
0.092 V at tt 105 C and 0.112 V at ss 105 C before the step (`amp_step`), against 0.151 V at
tt 27 C and 0.227 V at ss -40 C (scratch decks, mean over 14.5 to 15 us). Near the trip VOUT
jumps some 80 mV at each coil end's peak and falls back within 10 ns, so its peak stands
about 95 mV above its mean over the half-cycle. At ss 105 C, landing 2 of the twelve, FBO's
mean over a half-cycle first stands above VREFC (by 6.7 mV, after -5.7 mV in the half-cycle
before) in the half-cycle whose peak is 1.448 V, and that half-cycle gives 3.330 V. So with
the trip where `ovp_trip_low` holds it, a comparator that acts on VOUT's mean cannot stop
it; MF would have to fire in the half-cycle before, when FBO stands above VREFC only during
the jump, by 18 mV at most.

Attempts, none kept (scratch decks; ss 105 C unless named, each figure the worst of the
landings run):
1. A rate term on the tap: a MIM capacitor and rhigh in series from VOUT to FBO, so that a
   rise faster than the string's 1 us reaches FBO with a larger share, the series resistor
   keeping the ripple's jumps out. 0.5 pF and 30 kohm: 3.325 V over twelve landings at ss
   105 C (four above 3.3 V), 3.256 V over twelve at tt 105 C; the steady ripple's FBO peak
   at 2.4 V unchanged (0.3429 V against 0.3431 V); on `ovp_trip` the trip fell 2.7 mV, where
   the fast corner's mean - 3 sigma has 3 mV to spare, the hysteresis 5 mV and the delay 10
   ns, and MF fired on the bench's rise of VOUT from 0 to 1.2 V in 1 us and still sank 8.6
   mA at 4 to 5 us, where the design does not fire. 1 pF with 15 or 30 kohm gave 3.287 and
   3.288 V at landing 6, where 0.5 pF gave 3.288 V. 2 pF and 15 kohm: 3.224 and 3.264 V at
   the two landings run, but the trip fell to 1.308 V with the release above it.
2. The same rate term returned to VREFC: 0.5 or 1 pF from VOUT to a node held at VREFC by
   150 or 300 kohm, and 0.5 or 1 Mohm from it to FBO, so that the term fades within 150 ns
   and a slow ramp sees none of it. 3.288 V at landing 6 with each, and with 0.5 pF and 300
   kohm 3.339 V (1 Mohm) and 3.327 V (0.5 Mohm) over landings 1 to 4; the trip 1.7 to 2.6 mV
   lower and MF again on at the bench's start (7.6 to 8.2 mA). The resistor to VREFC also
   cuts FBO's gain from VOUT to 0.6 to 0.75 of the string's, which would spread the
   comparator's offset that much wider in VOUT (worked out from the network, not run over
   mismatch).
3. A faster mirror: the pole at its diode, by estimate some 0.3 pF against 1/gm of about 90
   kohm, is the slowest node of the pair. NMOS 16/2 um instead of 16/4 um: 3.330 V at
   landing 2 and 3.349 V at landing 6 (3.330 and 3.383 V before), the delay at tt 38.1 ns
   against 45.7 ns; 8/2 um: 3.330 and 3.302 V, the delay 28.7 to 39.3 ns over 30 samples at
   every corner, but the trip's mean - 3 sigma 1.316 V at fast against 1.320 V
   (`ovp_trip_low`). Landing 2 did not move: there the comparator's speed is not what sets
   the peak.

Left: V_GB higher when hot would lift the trough, but it stands within 3 mV of the PCE
optimum at fast and 104 mV above the window line there (`gbias_line`, open); a lower trip is
held by `ovp_trip_low`. The clamp does not reach it either: at ss 105 C, landing 2, SG stood
at 0.28 V at most before the firing, lifted mostly by VOUT through the OTA's 5 pF Miller
capacitor, below where MX conducts; the OTA's 2 uA tail slews it at about 0.3 mV/ns
(estimate). The row stands in signoff/pending with the figures above.
