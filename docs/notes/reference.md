# Current reference (mbar_iref): design, headroom and start-up

Runs: `signoff sim signoff/mbar.toml BENCH --corner C` for the benches `ref_start`,
`bias_dc`, `rf_gap`, `iq`, `pg` (with `--samples 3`) and `whole`, on the block as
committed with this note. Where a figure comes from an earlier sizing, the run was a
private deck outside the project: the block alone with its legs into the loads of
`ref_start`, swept in DC from 1.3 V down and ramped up at 1.3 V/ms, or an AC run from VOUT
to the legs at 27.12 MHz, or the whole circuit with an RF gap as in `rf_gap` and a 50 us
run.

## Design

mbar_iref is a beta multiplier. MN1 and MN2 (eight times MN1) carry equal currents, forced
by the PMOS mirror MP3/MP4, and MN2's source sits on R, so in weak inversion
I = n UT ln 8 / R. R is rppd, whose small temperature coefficient leaves the current PTAT.
Each core branch carries half of an output's current (about 125 nA at tt), so R is about
470 kohm and the two output legs MPC and MPP, which source IBC and IBP into the clamp's
and power-good's bias diodes, are twice MP3.

The lowest VOUT at which the core runs is set by MP3's Vsg in series with MN2's Vds and
the drop on R. We made the mirror wide and short (240/1 um a core device, 480/1 um a
leg), so that it runs deep in weak inversion: at ss and −40 C its Vsg is about 0.60 V,
against 0.72 V with the earlier 40/2 um mirror. The NMOS pair is long (L = 4 um) because
MN2's drain, at VP, follows VOUT: with L = 2 um its channel-length modulation moved the
current by about 3 % between 1.2 V and 0.72 V (section 4 below).

The start-up compares the core's current with a resistor. RS (20 Mohm of rhigh) pulls S
up to VOUT and MNS, a copy of MN1 twice its width, pulls it down. While the core is off,
VN is at most a few hundred mV and MNS sinks pA, so S sits at VOUT and MSU pulls VP down:
the mirror turns on hard and VN rises. Once the core carries about a fifth of its current
(a hand estimate at slow), MNS sinks all of RS's current, S falls near VSS and MSU turns
off. S depends only on VOUT and on MNS's current, not on charge left from an earlier
start, so the start-up acts again whenever the core's current falls, at any VOUT and on
any ramp. RS lies over an n-well at VOUT (its body terminal), so its own capacitance
carries S with VOUT: S falls with VOUT in an RF gap and jumps with it when RF returns,
which makes the kick as fast as at a cold start. The layout must draw that well under RS.

The legs' wide drains couple VOUT's 27 MHz ripple into the loads' diodes through their
junctions to the n-well. A 1.5 pF MIM from each output to VSS divides it back to the
level of the earlier, small mirror.

| port | direction | level (tt) | use |
|---|---|---|---|
| VOUT | supply | 0.72 to 1.3 V | the rail; the block's own supply |
| IBC | current out | 250 nA | the clamp's OTA, into its 16/2 um bias diode (four fingers of 4/2) |
| IBP | current out | 250 nA | the power-good comparator, into its 10/2 um bias diode (about 0.55 V) |
| VSS | ground | | |

## Results

Bench `ref_start` (the loads of mbar: IBC into a 4/2 um diode, IBP into a 10/2 um diode):

| corner | IBP at 1.2 V | start_v | hold_v | hold_ibc_v | iref_ratio |
|---|---:|---:|---:|---:|---:|
| tt | 251.1 nA | 0.611 V | 0.613 V | 0.650 V | 1 |
| slow (ss, −40 C, wcs) | 177.4 nA | 0.704 V | 0.705 V | 0.729 V | 1 |
| fast (ff, 105 C, bcs) | 351.5 nA | 0.506 V | 0.508 V | 0.556 V | 1 |

start_v is where IBP first reaches 90 % of its 1.2 V value on a 1 ms ramp, hold_v where
it falls below 90 % on a 1 ms ramp down, hold_ibc_v the same for IBC. The earlier block in
the same bench gave start_v 0.684 / 0.752 / 0.558 V, hold_v 0.684 / 0.794 / 0.558 V and
hold_ibc_v 0.688 / 0.794 / 0.574 V (tt / slow / fast).

Bench `bias_dc` (DC, IBC into the clamp's 4/2 um diode, IBP into mbar_pgood):

| figure | slow | tt | fast |
|---|---:|---:|---:|
| IBP at 0.72 V over IBP at 1.2 V | 93.3 % | 96.9 % | 97.8 % |
| IBC at 0.72 V over IBC at 1.2 V | 87.3 % | 96.5 % | 97.6 % |
| IBP at 0.9 V over IBP at 1.2 V | 97.9 % | 98.4 % | 98.7 % |
| MN2's Vds at 0.72 V | 0.073 V | 0.221 V | 0.400 V |
| MP4's Vsd at 0.72 V | 0.112 V | 0.220 V | 0.352 V |
| IBP leg's Vsd at 0.72 V | 0.077 V | 0.175 V | 0.296 V |
| IBC leg's Vsd at 0.72 V | 0.048 V | 0.135 V | 0.244 V |
| VN, VP at 1.0 V | 0.609, 0.395 V | 0.501, 0.557 V | 0.369, 0.751 V |
| MN2's Vds, MP4's Vsd at 1.0 V | 0.351, 0.391 V | 0.500, 0.499 V | 0.680, 0.631 V |
| IBC leg's Vsd at 1.0 V | 0.323 V | 0.414 V | 0.523 V |
| start-up current at 1.2 V | 34.5 nA | 50.2 nA | 80.1 nA |

Bench `rf_gap` (the whole circuit, 1.8 V, 1 kohm || 400 pF, RF off from 14 to 19 us, VOUT
at 0.0 V when RF returns):

| corner | PG cold start | PG return | return / cold | reference cold | reference return |
|---|---:|---:|---:|---:|---:|
| tt | 2.59 us | 2.46 us | 0.951 | 0.87 us | 1.00 us |
| slow | 4.52 us | 3.61 us | 0.799 | 1.07 us | 1.10 us |
| fast | 1.77 us | 1.46 us | 0.822 | 0.68 us | 0.75 us |

The row `gap_return` holds the ratio at or below 1.25. One corner takes about 50 s of CPU
(the slow run alone, ngspice and its post script).

The rest of the circuit with this block: `iq` at tt gives 5.355 uA (5.56 uA with the
earlier block, whose core branches carried a full output current); `pg` at slow over
three mismatch samples gives rise_v 1.0469 to 1.0572 V and pg_early_v at most 1.41 mV;
`whole` at slow and 1.8 V gives ok = 1, the reference up at 1.03 us and PG at 4.52 us
(1.69 and 5.86 us with the earlier block). At 1.0 V and slow the reference now runs with
VOUT at 0.71 to 0.72 V (IBC's diode at 0.665 V at the end), and the run still gives no
figure because the gate bias moves by 2.7 mV over the last 10 us. With the gate bias fed
from VOUT (docs/notes/gate-bias.md) the same case gives its figure, 2.5 mV, with VOUT at
0.742 V and the reference up 8.9 us after RF-on (`make test`, README.md).

The block's device area is 9,120 um² by the count of tools/area.py (its `block_devices`,
run on this file; 1,634 um² before): RS, the two MIMs and the mirror take most of it.

## 1. The reference needed 0.79 V at slow

Seen: `ref_start` on the earlier block: hold_v 0.794 V and start_v 0.752 V at slow.

Cause: MP3 (40/2 um at 177 nA) had a Vsg of 0.717 V at ss and −40 C, and MN2 needs its
Vds and the 45 mV on R below it.

Fix: the attempts of sections 2 to 4, ending with the mirror, pair and start-up above.

## 2. A twenty times wider mirror would not start on a slow ramp

Seen: private DC and ramp runs at slow with the mirror at 800/1 um (and the earlier
start-up, an inverter MSUP/MSUN on VN driving MSU): the current held within 10 % down to
0.710 V, but on the 1.3 V/ms ramp it reached 90 % only at 1.17 V.

Cause: in the zero-current state the wide mirror's leakage lifts VN to about half of VOUT
(0.42 V at VOUT = 0.8 V). The inverter compares VN with VOUT less a PMOS threshold, so
MSUN held X low and MSU never turned on.

Fix: a start-up that compares the core's current with RS's (section "Design"). A VN held
up by leakage carries pA, far below the 30 to 80 nA that MNS must sink to hold S low.

## 3. The resistor start-up was slow in the whole circuit

Seen: a private whole-circuit run at slow with RS's body at VSS: the reference was not up
16 us after RF-on (IBP's diode at 0.35 V), and S rose over about 10 us.

Cause: RS's own capacitance, about 0.7 pF spread along 7.35 mm, was to the substrate, so S
rose through 20 Mohm with a time constant near 10 us.

Fix: RS's body at VOUT. Its capacitance now carries S with VOUT, and the reference is up
1.07 us after RF-on at slow (`rf_gap`).

## 4. IBP held only 91 % at 0.72 V

Seen: private DC runs at slow with the mirror at 800/1 um and the pair at 10/2 um: IBP at
0.72 V was 91.4 % of its 1.2 V value; with the core branches at half current, 92.5 %, of
which the core's own current was 96.1 %.

Cause: two parts. The core's current fell almost linearly with VOUT, by about 3 % from 1.2
to 0.72 V, and more headroom on VP did not change that. MN2's Vds follows VOUT, and at L =
2 um that moves MN2's current. The rest is the leg's own Vsd, 77 mV at 0.72 V, where an L
of 1 um gives about 96 % of the current at 0.555 V.

Fix: the pair at L = 4 um (MN1 20/4 um), which brought the core to 97.9 % and IBP to
95.4 % with a 1200/1.5 um leg. The final legs are 480/1 um (section 5), at 93.3 %.

## 5. The wide legs put VOUT's ripple on the bias diodes

Seen: a private whole-circuit run at slow with 1200/1.5 um legs: 68 mV peak to peak on
IBP's diode and 61 mV on IBC's, against 7.7 mV and 6.7 mV with the earlier block, for
92 mV on VOUT. A private AC run with 1000/1.25 um legs gave a transfer from VOUT to IBP of
0.73 at 27.12 MHz (0.093 for the earlier block).

Cause: each leg's drain junction to its n-well at VOUT (about 0.26 pF for a 1000/1.25 um
leg, from AC runs with added capacitance), against the small gate capacitance of the
loads' diodes. The clamp's tail and the comparator's tail take their gates from these
nodes, so their currents swing by a factor of three at 27 MHz.

Fix: legs of 480/1 um and 1.5 pF MIM from each output to VSS: transfer 0.078 (IBP) and
0.074 (IBC) at slow, private AC run.

## 6. IBC falls 13 % at 0.72 V at slow (closed)

Seen: `bias_dc` at slow: IBC at 0.72 V is 87.3 % of its 1.2 V value, and `ref_start`'s
hold_ibc_v is 0.729 V. IBP, into power-good's 10/2 um diode, holds to 0.705 V.

Cause: the load, not the reference. The clamp's bias diode (MN6, 4/2 um, in mbar_clamp)
sits at 0.677 V at slow, which leaves the IBC leg 48 mV of Vsd at 0.72 V, about 2.4 UT. A
source in weak inversion gives at most 1 − exp(−Vsd/UT) of its saturated current there,
about 0.9, whatever its size.

Fix: none in this block. MN6 in mbar_clamp was then made four times wider (16/2 um in
four fingers, its tail MN5 with it, the ratio kept), which lowers its Vgs by about
nUT ln 4: `ref_start` (IBC into a 16/2 um diode) gives hold_ibc_v 0.598 / 0.698 / 0.487 V
at tt / slow / fast (`make test`, the clean-clone run of README.md), so both outputs now
hold within 10 % below 0.72 V at every corner. The clamp's rows are unchanged in that run
(phase margins 88.9 to 96.3 degrees, set point mean + 3 sigma 1.258 V at worst). The
tables above are of the 4/2 um load.

## 7. After an RF gap the earlier reference returned late (review R25)

Seen: `rf_gap` on the earlier block: at slow no figure (PG came back only at the end of
the run, so it was not high over the last 2 us), at tt a ratio of 1.18 (PG 4.51 us against
3.83 us, the reference 2.82 us against 1.30 us). A private 50 us run at slow gave the
reference 12.0 us and PG 14.9 us after RF's return, against 1.7 and 5.9 us from a cold
start.

Cause: through the gap VN kept 0.27 V on its gate charge (MN1 discharges it at pA), and
when RF returned VOUT − VN stayed under a PMOS threshold at slow, so the inverter on VN
drove MSU only weakly. The core had to climb out of a state of a few nA on its own loop
gain.

Fix: the start-up of section 2 with RS's body at VOUT (section 3). It does not read VN's
level, only whether MNS can sink RS's current, which a VN below about 0.56 V at slow
cannot (a hand estimate). The return now takes 0.80 to 0.95 of the cold start.
