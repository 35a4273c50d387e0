# Power-good (mbar_pgood): design, figures and failures

Runs: `signoff sim signoff/mbar.toml BENCH --corner C -j 1` for the benches `pg_fall`,
`pg` (`--samples 30`), `pg_amp`, `whole` (at 1.8 V and, for pg_low, 1.0 V), `rf_gap`,
`iq` and `bias_dc`, on the block as committed with this note. The figures of the block
before this revision come from the same benches on commit 941621e. Runs called private
are plain ngspice decks kept out of the project, at the kit's corner models: a copy of
the `pg_fall` deck with a candidate block; mbar_pgood and mbar_div alone on the VOUT that
`pg_fall` recorded at the same corner, with IBP from an ideal source (251 / 177 / 351 nA
at tt / slow / fast) and VREFP at 0.875 V through 1 kohm; or the named devices alone in a
DC sweep of VOUT.

## Design

Power-good is a continuous-time comparator of FBP, the filtered tap of mbar_div, against
VREFP. PG is high while FBP > VREFP. The hysteresis lives in the divider's ratio: with
HYS low FBP is 5/6 of VOUT, so PG rises at VOUT = 0.875 / 0.8333 = 1.050 V, and with HYS
high it is 7/8, so PG falls at 1.000 V. The comparator has no hysteresis of its own, so
its offset is the same for both edges.

The comparator is an NMOS pair MN1 (FBP) / MN2 (VREFP) on the tail MT, which mirrors
IBP 1:1 (250 nA at tt), with the PMOS mirror MP1 / MP2 as its load. An NMOS pair is used
because VREFP sits near the top of a 1.0 V rail. The second stage is MP3, twice MP1,
against the sink MN4, so at the trip MP3 carries twice MP1's current at the same Vsg and
the pair sees equal drains. Two inverters on O2 give PG and HYS, so that the 20 fF on PG
does not load the hysteresis path. MN4's bias comes through RBD and CBD (about 0.8 us),
so when the reference starts abruptly the first stage settles before MN4 can pull O2
low (section 2 of docs/notes/bias.md). While there is no bias, MPU holds O2 high and PG
low.

The comparator cannot follow a collapsing rail. When RF stops at 1.8 V with 1 kohm ||
400 pF, VOUT falls from 1.0 V to 0.85 V in about 70 ns. At 250 nA the comparator's first
stage cannot pull O1 away from VOUT that fast, and below about 0.9 V at slow its loads
and its pair have no headroom left. So a rail detector that needs no bias current takes
PG low on its own:

- MA, a PMOS with its gate at VSS, sources a current that grows steeply with VOUT; MS1
  and MS2, NMOS in series with their gates on VREFP, sink a fixed one. While VOUT is
  above the trip, MA wins and X sits near VOUT. Below it, MS wins and X falls. Both
  currents come from thresholds of the same process, so the trip moves little over the
  corners: 0.962 / 0.977 / 0.951 V (tt / slow / fast, `bias_dc`, pg_det_v). It is highest
  at slow, where the rest of the path is slowest.
- MS1 and MS2 are two-finger devices with 0.3 um fingers. The narrow fingers keep the
  trip flat over temperature (wider devices tilt it up by 30 to 50 mV at fast), and the
  series pair gives the sink four times the area for matching.
- MYP inverts X into Y, which turns on MPD, an NMOS from PG to VSS. MYN is a weak
  pull-down on Y with its gate on VOUT, so Y is never left floating.
- Y also pulls Z low through MZN. Z holds MPZ on, which pulls O2 high, so HYS goes low and
  the comparator is put back to its rising ratio. MZP, a long PMOS, and CZ let Z recover
  only about a microsecond after Y falls (0.96 / 1.22 / 0.78 us at tt / slow / fast in a
  private run, VOUT dipping from 1.2 V to 0.9 V for 50 ns). A firing on one ripple
  trough therefore lasts long enough for FBP to settle at the rising ratio, and PG cannot
  return high until VOUT passes the rising threshold again.

Nothing in this path uses IBP, so it works with the reference off. VREFP only biases the
gates of MS1 and MS2 and draws no current.

PG is driven from VOUT by MGP and pulled down by MGN and MPD, so it cannot be held above
VOUT. It follows VOUT with a lag of a few nanoseconds, and it stands above VOUT only by
the part of the 27 MHz ripple that this lag smooths, which the bench prints as
pg_over_vout_v. The earlier 10 Mohm pull-down RPG is removed. MPD takes PG low while VOUT
is still near 0.9 V, and from then on MGN and MPD hold it there.

FBP's filter (CFP) is unchanged. The falling edge no longer passes through it: in private
runs at every corner, with CFP halved and with CFP removed, PG fell at the same VOUT to
within 0.1 mV. A faster filter would only cut the 27 MHz margin that review R8 asks for
(FBP/VOUT at 27.12 MHz is -25.0 / -28.9 / -20.2 dB at tt / slow / fast, `bias_dc`,
fbp_27m_db).

| port | direction | level | use |
|---|---|---|---|
| FBP | in | 5/6 or 7/8 of VOUT | filtered power-good tap of mbar_div |
| VREFP | in | 0.875 V | power-good reference, from the PMU through 1 kohm |
| IBP | current in | 250 nA (tt) | comparator bias from mbar_iref, into MB |
| PG | out | VOUT or VSS | power-good, 20 fF load |
| HYS | out | VOUT or VSS | copy of PG for mbar_div's hysteresis switch |
| VOUT | supply | | the rail |
| VSS | ground | | |

## Results

Bench `pg_fall` (the whole circuit, RF stopped at 14 us from 1.8 V at 1 kohm || 400 pF):

| figure | slow | tt | fast |
|---|---:|---:|---:|
| VOUT before the stop | 1.2384 V | 1.2372 V | 1.2327 V |
| PG's lowest over the 2 us before the stop (row pg_fall_ready, at least 1.0 V) | 1.196 V | 1.194 V | 1.186 V |
| VOUT where PG falls through 0.3 V | 0.8836 V | 0.8922 V | 0.8960 V |
| PG when VOUT falls through 0.85 V (row pg_fall_low, at most 0.3 V) | 6.7 mV | 1.6 mV | -0.05 mV |
| PG's largest excess over VOUT after the stop (row pg_fall_over, at most 0.05 V) | 11.8 mV | 8.8 mV | 7.4 mV |
| the same on the block before this revision | 0.889 / 0.374 V | 0.877 / 0.271 V | 0.869 / 0.152 V |

The last line gives PG at VOUT = 0.85 V and PG's excess over VOUT. The earlier block held
PG above VOUT until RPG bled it, and PG fell through 0.3 V only with VOUT at 4.6 / 38 /
160 mV. The 0.05 V limit of pg_fall_over is half of the ripple at 1 kohm (96 to 106 mV
peak-to-peak, `whole`, ripple_v). PG's lag may leave it above a trough by part of that,
but a held PG is caught. One corner takes 32 to 52 s of ngspice time.

Other rows and figures with this block:

| row or figure | slow | tt | fast |
|---|---:|---:|---:|
| pg_rise, mean +- 3 sigma of 30 samples (1.0 to 1.1 V) | 1.0418 to 1.0588 V | 1.0417 to 1.0587 V | 1.0414 to 1.0584 V |
| pg: fall_v over the samples | 0.9927 to 1.0039 V | 0.9929 to 1.0040 V | 0.9932 to 1.0042 V |
| pg: pg_early_v, highest | 17.8 mV | 12.6 mV | 6.0 mV |
| pg_one_edge (pg_amp, extra edges) | 0 | 0 | 0 |
| pg_drop_low (pg_amp, PG at the end) | -0.2 mV | 0 | 0 |
| pg_amp: VOUT at PG's fall after the drop | 0.919 V | 0.922 V | 0.903 V |
| function (whole, 1.8 V): PG asserts | 4.45 us | 2.79 us | 2.16 us |
| pg_low (whole, 1.0 V, PG's highest) | 21.7 mV | 18.0 mV | 13.4 mV |
| gap_return (rf_gap, at most 1.25) | 0.845 | 0.829 | 0.871 |
| bias_dc: comparator trip at 1.0 V, FBP less VREFP | -0.04 mV | -0.03 mV | +0.03 mV |
| bias_dc: tail node, pair Vds at the trip, 1.0 V | 0.193, 0.128 V | 0.272, 0.186 V | 0.367, 0.256 V |
| bias_dc: the detector's current at 1.2 V (pg_det_na) | 226 nA | 364 nA | 533 nA |
| bias_dc: MPU's current with bias at 1.2 V (pg_mpu_na) | 0.05 pA | 0.04 nA | 0.31 nA |

`iq` gives 7.148 uA at tt and 15.494 uA at fast, against 6.893 and 15.134 uA before: the
detector's current less RPG's 0.12 uA. PG's higher pg_early_v and pg_low figures (2 to 20
mV against under 3 mV before) come from RPG's removal. While VOUT is below every
threshold, nothing holds PG, and it picks up a few millivolts from VOUT's rise.

The comparator's offset, by hand: MN1 and MN2 at 20 um² each give 7 mV um / sqrt(20) =
1.6 mV; MP1 and MP2 at 20 um² give 1.0 mV, times gm_p/gm_n (about 1 in weak inversion).
Together that is 1.9 mV sigma at FBP and 2.2 mV at VOUT, against the budget's 8.3 mV. The
30 samples of `pg` give 2.8 mV sigma for divider and comparator together.

The detector's trip over mismatch (private: MA, MS1 and MS2 alone with an inverter on
X, DC sweep of VOUT, 20 samples of the kit's mismatch models at each corner) has a mean
of 0.962 / 0.977 / 0.951 V and a sigma of 5.0 mV at every corner. Its highest sample
is 0.987 V at slow. A pair that trips on a ripple trough is harmless as long as PG can
rise first: at PG's rise in `pg_amp` VOUT's troughs are at 1.018 / 1.021 / 1.021 V
(slow / tt / fast), 30 mV above that sample.

Private runs with VOUT's ripple imitated as a 95 mV, 27.12 MHz sawtooth on a mean that
ramps 5 mV/us from 0.95 to 1.15 V, or from 1.10 to 0.90 V, gave exactly one PG edge at
every corner. The detector fired on troughs only below a mean of 0.973 V (slow), 85 mV
under the mean at PG's rise. On the way down the comparator fell first, at a mean of 0.985
V (slow).

A private copy of `amp_step` at slow and 2.4 V (12 kohm || 400 pF), with PG saved, took
PG below 0.3 V with VOUT at 0.959 V in both RF gaps: in the 1 us gap, where VOUT falls to
0.869 V and the earlier block left PG high throughout, and in the 3 us gap, where VOUT
falls to 0.574 V and the earlier block held PG high down to 0.80 V (review R21). PG stood
at most 19 mV above VOUT. No row reads this yet.

In a private run with IBP switched off 50 ns before the collapse, the `pg_fall` figures
were unchanged within 0.1 mV at every corner.

## 1. The comparator alone cannot follow the collapse

Seen: private run (the `pg_fall` copy) at slow with CFP removed, and MP3 and MN4 cut to
a quarter so that O1 and O2 carry less capacitance: FBP crossed VREFP with VOUT at
0.92 V, but O2 never rose. PG was at 0.887 V when VOUT passed 0.85 V.

Cause: O1 is tied to VOUT by MP2's and MP3's capacitance, and the first stage has at
most 125 nA to pull it away. VOUT falls at about 2.3 V/us, faster than O1 can move
against it, and by 0.85 V the pair and its loads have no headroom.

Fix: the falling path does not go through the comparator (the rail detector above).

## 2. A long NMOS on VOUT coupled the detector's node below ground

Seen: private run (the `pg_fall` copy) at slow with a first detector, an NMOS of
1 x 230 um with its gate on VOUT against 20 Mohm of rhigh to VOUT. Its DC trip was 0.91
to 0.95 V over the corners, but X went to -0.1 V as VOUT fell and PG did not move.

Cause: the NMOS sat in triode with about 1 pF of gate, half of it to X, so X fell with
VOUT. The 60 nA of the resistor could not pull X up against that.

Fix: the gate-fixed pair of the design. MA's gate is at VSS and the sink's gates are on
VREFP, so no gate follows VOUT.

## 3. The first PMOS detector was too slow

Seen: private run (the `pg_fall` copy) at slow with MA 1 x 10 um and a sink 1 x 34 um
(100 nA at tt): X fell through half of VOUT only at VOUT = 0.74 V, Y never rose, and PG
reached 0.3 V only when RPG had bled it, with VOUT at 4.5 mV.

Cause: X carries the caps of MA's channel and the next gates, and it must fall by about
0.8 V at slow before Y's PMOS turns on. At 50 nA that takes tens of nanoseconds, while
VOUT falls 2.3 V/us.

Fix: smaller devices on X (MA 0.45 x 2.2 um, Y's inverter reduced to one PMOS of 0.5 x
0.5 um with a weak pull-down), about 0.23 uA at slow, and the trip raised from 0.93 to
0.977 V at slow.

## 4. Degenerating the sink to flatten the trip slowed it

Seen: private run with a wider sink (2 x 4 um) over 440 kohm of rppd, which gave a flat
trip (0.967 / 0.975 / 0.975 V) and 6 mV sigma: in `pg_fall` at slow PG stayed at 0.86 V
when VOUT passed 0.85 V.

Cause: X cannot fall below the drop on the resistor, about 0.1 V, so Y's PMOS never has
its full Vsg at slow. The sink's current also falls as X approaches that drop.

Fix: no resistor. Narrow fingers keep the trip flat, and the series pair of two-finger
devices gives the matching: sigma fell from 8.0 mV with a single 0.3 x 4.2 um sink to
5.0 mV (private mismatch runs as above).

## 5. A long PMOS on Y dragged Y below ground

Seen: private run at slow with Z's pull-up as a 0.3 x 40 um PMOS gated by Y: Y started
at -0.07 V and rose too slowly, and PG stayed at 0.86 V when VOUT passed 0.85 V.

Cause: the 12 um² gate sat on Y with its channel at VOUT, so Y followed VOUT down and had
to charge that gate.

Fix: MZP's gate is at VSS, which makes it a weak source that is on all the time. It draws
current only while Y holds Z low.
