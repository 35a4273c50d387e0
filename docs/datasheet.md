# MBAR datasheet

MBAR is a wireless-power receiver front end on IHP SG13G2: it rectifies 13.56 MHz AC from
a centre-tapped coil into VOUT, a 1.2 V rail clamped at 1.3 V, with its own reference,
gate bias, clamp and power-good. The rectifier is two sg13_hv NMOS switches gated from
the opposite coil ends through MIM capacitors, their gates biased from a replica of the
switch fed from VOUT, whose drop grows with VOUT (README.md, "MBAR"). Ports: LA LB VOUT VSS VREFC VREFP TRIM1 TRIM0 PG.

**Where each figure comes from.** Every figure names its run and its view:
- *extracted*: mbar_core simulated from its drawn layout's extraction (capacitance only,
  `make extracted`), the other blocks as schematics;
- *schematic*: no mbar_core in the bench, the blocks as schematics;
- *model*: the real-number model, model/mbar.sv, with its parameters measured on the
  blocks at the corner (bench `model`);
- *layout*: the drawn core's GDS.

Runs (2026-12-26 unless named, on the project's root with the kit under `$PDK_ROOT`):
- **[S]** the sign-off, `make test` (`signoff run signoff/mbar.toml`), in the `.ci/run` of
  2026-12-27 whose times README.md gives;
- **[M]** bench `model` at tt, slow, fast as it runs in [S] (build/signoff/mbar/spec/model);
- **[C]** `make curves` on the current design, 2026-12-27 (docs/notes/curves.md); **[MP]**
  `make model-params`, 2026-12-27, which wrote model/params (identical to the parameters that
  bench model measured in the clean-clone sign-off runs of b241cc7 and 70da3e9); **[M2]** `signoff sim signoff/mbar.toml model --corner tt,slow,fast -j 3`
  on the committed model/params, 2026-12-27; **[P]** `make datasheet-plots` (the model's
  curves from model/params);
- **[H]** `signoff sim signoff/mbar.toml amp_step --corner tt,slow --at vdd=2.4 --at temp=105`
  on the design of [S], 2026-12-27, the runs of the project row `amp_step_stress_hot`;
- **[T]** `make trim` (docs/notes/trim.md); **[ST]** `signoff sim signoff/mbar.toml stress
  --corner tt,slow,fast`, the stress bench of [S] (docs/notes/stress-margins.md); **[A]** `make area`
  (docs/notes/area.md, 2026-12-27).

Corners: tt 27 C; slow = ss, -40 C, wcs passives; fast = ff, 105 C, bcs passives.
Amplitudes are the coil's open-circuit amplitude per half-winding, the coil being
benches/coil.sp (Q 20 with its 50 ohm source, tuned at 13.56 MHz). Load 1 kohm || 400 pF
unless said. Trim code 10 unless said. VREFC and VREFP through 1 kohm.

## 1. Main figures

| figure | condition | view, run | tt | slow | fast | limit |
|---|---|---|---|---|---|---|
| PCE | 1.2 V out, 1 kohm | extracted, [S] | 89.9 % | 90.8 % | 88.0 % | >= 70 % |
| VCE | same | extracted, [S] | 90.7 % | 91.3 % | 90.2 % | >= 80 % |
| PCE, model | same, the model's own 1.2 V point | model, [S] | 90.4 % | 91.4 % | 88.5 % | |
| model against transistors | PCE at 1.2 V out | model and extracted, [S] | 0.53 | 0.64 | 0.44 points | <= 3 points |
| the same, committed model/params | PCE at 1.2 V out | model and extracted, [M2] | 0.53 | 0.64 | 0.44 points | <= 3 points (project) |
| model's self-checking bench | its checks | model, [S] | 0 failures | | | 0 |
| worst sg13_hv terminal pair | 2.4 V, 100 uA, from RF-on | extracted, [S] | 3.13 V | 3.09 V | 3.15 V | <= 3.3 V |
| switches' stress through an amplitude step (at 2.4 V the worst of seven landings in the RF cycle) and RF gaps | 1.25 V to 1.8 and 2.4 V, 100 uA | extracted, [S] | 3.29 V | 3.26 V | 3.28 V | <= 3.3 V (project) |
| the same at 105 C with typical and slow transistors | 1.25 V to 2.4 V, 100 uA | extracted, [H] | **3.32 V** | **3.39 V** | | <= 3.3 V (project, open) |
| VOUT after an amplitude rise: change of its 60-cycle mean, the last mean | step 1.25 to 2.4 V at 100 uA; ramp 0 to 2.4 V over 60 us at 1 kohm | extracted, [S] | 0.0005 / 1.05 mV; 1.239 / 1.238 V | 0.24 / 1.11 mV; 1.238 / 1.236 V | 0.0006 / 0.76 mV; 1.240 / 1.239 V | <= 5 mV; <= 1.3 V (project) |
| clamp level, mean VOUT | 2.4 V, 100 uA | extracted, [S] | 1.239 V | 1.238 V | 1.240 V | <= 1.3 V |
| quiescent current | VOUT 1.2 V, no RF | extracted, [S] | 9.40 uA | | | <= 20 uA |
| power-good rising threshold | mean +- 3 sigma, 30 samples | schematic, [S] | 1.040 to 1.061 V | 1.040 to 1.061 V | 1.040 to 1.060 V | 1.05 V +- 50 mV |
| power-good at 1.0 V amplitude | from RF-on | extracted, [S] | 18.1 mV | 21.8 mV | 13.3 mV | <= 0.3 V |
| power-good when VOUT falls through 0.85 V | RF stopped at 1.8 V, 1 kohm | extracted, [S] | 1.6 mV | 6.6 mV | 0 mV | <= 0.3 V (project) |
| overvoltage trip, mean - / + 3 sigma | 30 samples, VOUT ramp | extracted, [S] | 1.326 / 1.359 V | 1.331 / 1.363 V | 1.323 / 1.355 V | >= 1.320, <= 1.37 V (project) |
| overvoltage hysteresis | 30 samples | extracted, [S] | 31 to 39 mV | 31 to 39 mV | 32 to 40 mV | 20 to 80 mV (project) |
| overvoltage delay, 2.5 mV/ns to 4 mA in MF | 30 samples | extracted, [S] | 44 to 48 ns | 44 to 48 ns | 38 to 43 ns | <= 20 ns (project, open) |
| clamp phase margin | light / full shunt current | extracted, [S] | 95.9 / 100.4 deg | 101.8 / 105.7 deg | 88.3 / 93.3 deg | >= 50 deg |
| core area | | layout, [A] | 60,686 um² | | | |

At 1.0 V amplitude the reference runs at every corner (it starts at VOUT 0.70 V when
cold, docs/notes/reference.md) and the gate bias gives the window that amplitude needs
(docs/notes/gate-bias.md). Through an amplitude step from 1.25 V while the clamp is idle,
and the returns from RF gaps of 2 and 5 us at 100 uA, the overvoltage comparator and its
shunt MF hold the switches' stress at 3.22 to 3.29 V, at 2.4 V the worst of the step
landing at seven phases of the RF cycle (project row `amp_step_stress`, [S]): the phase sets
how far VOUT climbs before MF turns on (docs/notes/ovp.md, section 9). At 105 C with typical
and slow transistors the switches pass 3.3 V on the step (the table, [H]): VOUT climbs
furthest with slow transistors and the gate bias stands lowest when hot (docs/notes/ovp.md,
section 10; signoff/pending).
After the amplitude rises into the clamp, by a step or by a ramp from zero, the comparator
lets MF go, a preset of the clamp's gate hands the surplus to the clamp, and VOUT settles
under it at every corner ([S]). At 1 kohm MF's first firing still drains the rail to 0.66
to 0.8 V: power-good falls and rises once more on the ramp (tt, slow) and on a step from
1.65 to 1.8 V (every corner); these rows stand open in signoff/pending. The preset assumes
that a firing stops VOUT's rise; with VOUT fed from a DC source, as a bench with no RF
does, it holds the clamp back for microseconds (docs/notes/ovp.md, section 7).

## 2. Efficiency loss budget at 1.2 V out

Where the input power goes at the pce point (1.2 V out, 1 kohm || 400 pF), on the
transistors (extracted) and in the model, from [M]: the bench runs the whole circuit
with a zero-volt ammeter in each block's VOUT pin, bias legs and gate returns
(benches/mbar_probed.sp), and takes the switches' and the coil shunt's channel losses
from their channel currents. A loss in points is its share of P_in; the points and the
PCE add up to 100. *Other* is P_in - P_out less every loss named (junctions, the MIM
capacitors, the resampling of the windows). Table printed by `python3 tools/loss_budget.py
build/signoff/mbar/spec/model` from [S]:

| loss | tt: transistors, uW (points) | tt: model, uW | slow: transistors, uW (points) | slow: model, uW | fast: transistors, uW (points) | fast: model, uW |
|---|---:|---:|---:|---:|---:|---:|
| switch conduction (drain below VSS) | 127.7 (7.98) | 123.3 | 117.7 (7.44) | 112.1 | 140.9 (8.63) | 137.3 |
| reverse conduction (drain above VSS) | 10.5 (0.65) | 9.3 | 8.0 (0.50) | 6.4 | 22.7 (1.39) | 22.6 |
| gate drive (gate resistors, closed trim switches) | 9.3 (0.58) | 9.2 | 8.8 (0.56) | 8.7 | 10.8 (0.66) | 10.7 |
| quiescent: reference | 0.4 (0.02) |  | 0.3 (0.02) |  | 0.5 (0.03) |  |
| quiescent: gate bias | 3.1 (0.19) |  | 2.3 (0.15) |  | 4.0 (0.25) |  |
| quiescent: clamp OTA (with its IBC leg) | 2.9 (0.18) |  | 2.1 (0.13) |  | 4.2 (0.26) |  |
| quiescent: power-good (with its IBP leg) | 1.0 (0.07) |  | 0.7 (0.04) |  | 1.5 (0.09) |  |
| quiescent: dividers | 2.2 (0.14) |  | 1.5 (0.10) |  | 3.5 (0.22) |  |
| quiescent: overvoltage comparator | 1.6 (0.10) |  | 0.9 (0.06) |  | 3.1 (0.19) |  |
| *quiescent, all of the above* | 11.3 (0.70) | 11.3 | 7.8 (0.49) | 7.7 | 16.9 (1.03) | 16.9 |
| shunt: coil shunt MX (leakage across LA-LB) | 0.0 (0.00) | 0.0 | 0.0 (0.00) | 0.0 | 0.5 (0.03) | 0.5 |
| shunt: fast coil shunt MF | 0.0 (0.00) |  | 0.0 (0.00) |  | 0.0 (0.00) |  |
| shunt: VOUT shunt MS | -0.0 (-0.00) | 0.0 | 0.0 (0.00) | 0.0 | 0.0 (0.00) | 0.0 |
| other (junctions, capacitors, resampling) | 3.6 (0.23) |  | 3.4 (0.21) |  | 4.0 (0.25) |  |
| P_in | 1599.8 |  | 1582.7 |  | 1633.6 |  |
| P_out | 1437.5 |  | 1437.0 |  | 1437.6 |  |
| **PCE** | **89.86 %** | 90.39 % | **90.79 %** | 91.43 % | **88.01 %** | 88.45 % |

Read with it:
- The model's quiescent figure is the current into the VOUT pin with no RF, which holds
  the VOUT shunt MS's leakage; its MS row is the clamp's take above its
  set point, zero here.
- The transistors' run at fast settled inside the search's 1.200 V +- 5 mV; the coil
  shunt's leakage there follows VOUT within that window, since SG, which gates it,
  follows VOUT (docs/notes/model.md). The pce bench's own search at fast gave 88.0 % [S].
- At fast MS and MX together cost 0.03 points (0.5 uW of MX's leakage): the clamp's OTA
  now idles SG near VSS, 80 mV at the pce point at fast, against 0.33 V before, when MX
  alone cost 5.2 points; the plan's bound is 0.3 points (docs/notes/clamp.md). MF, off at
  idle, costs nothing, and the overvoltage comparator 1.6 uW at tt.
- Conduction is the main loss at every corner, 7.4 to 8.6 points; the gates' 50 kohm
  return resistors and the closed trim switches take about 0.6 points, the bias and
  detector blocks 0.5 to 1.0, of which the gate bias, fed from VOUT, takes 0.15 to 0.23.

## 3. PCE and VCE against amplitude and load

![PCE and VCE against amplitude](datasheet/pce_amplitude.png)

Points: the transistors (extracted), [C], on the current design, 30 us RF-on runs at
each amplitude, settled. Lines: the model, [P], the settled point at each amplitude
(0.05 V steps), with the committed model/params (`make model-params`, [MP]). The same
figures in numbers, transistors / model:

| Va open V | tt: PCE % | tt: VCE % | slow: PCE % | slow: VCE % | fast: PCE % | fast: VCE % |
|---|---|---|---|---|---|---|
| 1.0 | 87.0 / 87.8 | 89.2 / 87.9 | no figure / 89.1 | no figure / 88.6 | 84.6 / 85.3 | 85.9 / 86.0 |
| 1.2 | 88.2 / 88.9 | 89.6 / 89.6 | 88.4 / 89.3 | 91.5 / 90.7 | 86.3 / 86.9 | 88.0 / 88.1 |
| 1.4 | 89.0 / 89.7 | 90.3 / 90.2 | 89.9 / 90.7 | 91.3 / 91.1 | 87.1 / 87.9 | 89.3 / 89.3 |
| 1.6 | 89.8 / 90.4 | 90.7 / 90.7 | 90.8 / 91.5 | 91.3 / 91.3 | 88.0 / 88.5 | 90.1 / 90.1 |
| 1.8 | 58.9 / 55.9 | 90.5 / 90.9 | no figure / 55.3 | no figure / 91.5 | 59.8 / 56.6 | 90.1 / 90.3 |
| 2.0 | 40.0 / 38.2 | 89.9 / 90.9 | no figure / 38.0 | no figure / 91.5 | 40.4 / 38.5 | 89.4 / 90.4 |
| 2.2 | 30.2 / 29.0 | 89.2 / 90.9 | no figure / 28.9 | no figure / 91.5 | 30.4 / 29.2 | 88.6 / 90.4 |
| 2.4 | 24.1 / 23.4 | 88.6 / 90.9 | no figure / 23.4 | no figure / 91.5 | 24.3 / 23.5 | 88.0 / 90.4 |

- Up to 1.6 V the rectifier sets VOUT and PCE rises with it, from 87.0 % at 1.0 V to
  89.8 % at 1.6 V at tt and from 84.6 to 88.0 % at fast. The gate bias follows VOUT (at
  tt V_GB is 0.29 V at VOUT 0.74 V and 0.13 V at 1.19 V), which keeps PCE high at the
  low amplitudes. From 1.8 V the clamp holds VOUT at 1.24 V and its coil shunt takes the
  surplus, so PCE falls, about as 1/(Va open - Va), while VCE stays near 90 %.
- The model reads PCE 0.5 to 0.9 points above the transistors and VCE within 1.3 points
  from 1.0 to 1.6 V at every point with a figure, and PCE up to 3.1 points low and VCE up
  to 2.4 points high in the clamp (1.8 to 2.4 V), where its clamp takes the surplus as an
  in-phase current across the tank (docs/notes/model.md).
- Slow at 1.0 V and from 1.8 V: the transistors' runs did not settle. GB was still
  falling at the end of the 30 us run, by 1.2 to 2.4 mV over its last 10 us against the
  bench's 1 mV (docs/notes/curves.md, the failure).

![PCE and VCE at 1.2 V out against load](datasheet/pce_load.png)

Against load, model only ([P], the same parameters): at each load resistance (|| 400 pF)
the amplitude is searched for 1.2 V out, as bench pce does on the transistors.

| load ohm | tt: Va open V, PCE %, VCE % | slow: Va open V, PCE %, VCE % | fast: Va open V, PCE %, VCE % |
|---|---|---|---|
| 500 | 1.885, 89.0, 87.1 | 1.874, 89.9, 87.8 | 1.897, 87.8, 86.6 |
| 1000 | 1.589, 90.4, 90.6 | 1.580, 91.4, 91.2 | 1.600, 88.5, 90.1 |
| 2000 | 1.431, 90.1, 93.0 | 1.423, 91.6, 93.5 | 1.442, 86.8, 92.5 |
| 5000 | 1.328, 86.0, 95.1 | 1.321, 88.6, 95.5 | 1.340, 79.3, 94.4 |
| 12000 | 1.284, 75.9, 96.2 | 1.278, 80.5, 96.6 | 1.298, 64.7, 95.4 |

At light load the fixed losses weigh more: at fast, 12 kohm, reverse conduction takes
26 uW, the quiescent current 17 uW, conduction 13 uW and the gates 10 uW against 120 uW
delivered, which leaves 65 %. The model is checked against the transistors only at
1 kohm (bench model, [C]); its figures at other loads are the model's.

## 4. Device stress margins

Every sg13_hv device's worst terminal pair over 40 us from RF-on at 2.4 V amplitude,
100 uA of load (12 kohm || 400 pF), code 10, and its margin to 3.3 V; mbar_core's devices
extracted, the other blocks' schematic; run [S] (the table of every device is in
docs/notes/stress-margins.md).

| device | worst pair | tt: peak, margin | slow: peak, margin | fast: peak, margin |
|---|---|---|---|---|
| MN1 (switch, LA) | d-g | 3.130 V, 0.170 V | 3.088 V, 0.212 V | 3.155 V, 0.145 V |
| MN2 (switch, LB) | d-g | 3.130 V, 0.170 V | 3.088 V, 0.212 V | 3.155 V, 0.145 V |
| MX (coil shunt) | d-s | 2.760 V, 0.540 V | 2.740 V, 0.560 V | 2.780 V, 0.520 V |
| MF (fast coil shunt) | d-s | 2.760 V, 0.540 V | 2.740 V, 0.560 V | 2.780 V, 0.520 V |
| MS (VOUT shunt, L 0.5 um) | d-s | 1.304 V, 1.996 V | 1.345 V, 1.955 V | 1.310 V, 1.990 V |
| trim switches, the worst of four | mbar_core ST1A d-g, mbar_core ST1B d-g | 1.306 V, 1.994 V | 1.345 V, 1.955 V | 1.313 V, 1.987 V |
| the other blocks' devices, the worst | mbar_ovp MNH d-s, mbar_pgood MA g-s | 1.304 V, 1.996 V | 1.405 V, 1.895 V | 1.310 V, 1.990 V |

The switches' drain-gate peak, VOUT's ripple peak plus Va (1 + k_eff) less V_GB, is the
only pair within 0.6 V of the limit; it is settled at the end of the run (it rose under
0.06 mV over the last 10 us). Other conditions: a load release at 1.8 and 2.4 V, 3.18 to
3.26 V (`load_step`, [S]); an amplitude step from 1.25 V with the clamp idle and RF gaps,
3.22 to 3.29 V, at 2.4 V over seven landings of the step in the RF cycle (`amp_step`,
[S]), and 3.32 and 3.39 V at 105 C with typical and slow transistors, over the limit
([H]); on an earlier design (before the PMOS-pair clamp and mbar_ovp), the crossing ff with
wcs passives, 3.23 V (`make crossings`), and over 30 mismatch samples mean + 3 sigma 3.18
V at fast and 3.26 V at ff with wcs passives (`make stress-mismatch`,
docs/notes/mismatch.md). MS's length is 0.5 um, shorter than the 0.6 um at which the kit's
process specification rates sg13_hv NMOS for 3.3 V; its peak is VOUT's, 1.35 V at most.

## 5. Trim settings

TRIM1 TRIM0 tie each trim capacitor's switch to VOUT (1) or VSS (0); code 10 is the
default. k is the coupling ratio at the bias point (.ac on the extracted core), PCE and
VCE at 1.2 V out, 1 kohm; extracted, run [T].

| code | tt: k, PCE %, VCE % | slow: k, PCE %, VCE % | fast: k, PCE %, VCE % |
|---|---|---|---|
| 00 | 0.589, 88.98, 91.36 | 0.615, 89.54, 91.79 | 0.559, 80.81, 90.50 |
| 01 | 0.544, 90.06, 91.00 | 0.566, 90.96, 91.59 | 0.519, 82.56, 90.56 |
| 10 (default) | 0.505, 90.02, 90.33 | 0.524, 90.85, 90.88 | 0.483, 83.12, 90.34 |
| 11 | 0.472, 89.54, 89.47 | 0.488, 90.13, 89.83 | 0.453, 82.75, 89.90 |

Every code meets the PCE and VCE rows at every corner. The specification's range for k,
0.45 to 0.6, holds at the default code; code 00 reaches 0.615 at slow. While VOUT is below
the trim switches' threshold (RF-on) every code acts as 00, the highest k, which the
stress run of section 4 includes.

## 6. Area

| block | area | view, run |
|---|---:|---|
| mbar_core (switches, coupling and trim capacitors, shunts MS, MX, MF; drawn, with its tie ring) | 60,686 um² (380.0 x 159.7 um) | layout, [A] |
| mbar_gbias | 9,700 um² | estimate, [A] |
| mbar_iref | 27,400 um² | estimate, [A] |
| mbar_div (with FBO's capacitive divider) | 20,800 um² | estimate, [A] |
| mbar_clamp | 25,100 um² | estimate, [A] |
| mbar_pgood | 2,700 um² | estimate, [A] |
| mbar_ovp (with its 7.35 pF tail capacitor, 1.35 pF on SX and the SG preset's 2 pF) | 26,800 um² | estimate, [A] |
| total | about 173,100 um² | drawn core and estimates |

The estimates are each block's device area (MOS channels and their diffusion, resistors
with their heads, MIM squares; tools/area.py) times 3.0 for spacing, wells, rings and
wiring, the factor rounded up from the drawn core's 2.66; read them as good to about
+-50 %. The total leaves out the wiring between blocks and any pads. No on-chip
decoupling is drawn: VOUT's 400 pF is the load's. The plan's remedy for the overvoltage
path, more decoupling on VOUT, was not taken: 400 pF more left the amplitude step's stress
where it was (docs/notes/ovp.md).

## 7. The real-number model

model/mbar.sv gives VOUT, VCE, PCE, its losses and power-good against the open-circuit
amplitude and the load (R || C >= 100 pF), from a parameter file that bench model
measures on the blocks at each corner (model/params/CORNER.txt, `make model-params`). Its
equations, with their sources, are in the file: the coil as a Thevenin source (Q, L and
f0 of benches/coil.sp; the rectifier's input susceptance detuning it), each switch as an
EKV channel over one RF cycle with its gate a sine about the gate bias, VOUT's ripple in
the cycle, the gate resistors' and trim switches' loss, the coil shunt's leakage at SG,
the quiescent current, the clamp taking the surplus across the tank, power-good's two
thresholds. It agrees with the transistors within 0.7 points of PCE at 1.2 V out with
the parameters that each run measures ([M], row model_pce) and with the committed files
that an integrator takes ([M2], row model_shipped_pce), and within 0.9 points from 1.0 to
1.6 V (section 3); its self-checking
bench model/mbar_tb.sv runs 258 checks with no failure (row model_bench, [S]). What it
does not hold (start-up, the tank's harmonics, the gate's shape away from the pce point)
is listed in docs/notes/model.md.
