# Bias blocks: design failures met, causes and fixes

Blocks: `spice/mbar_iref.spice`, `spice/mbar_div.spice`, `spice/mbar_pgood.spice`.
Benches: `pg`, `ref_start`, `iq` (rows pg_rise, ref_startup, iq) and `bias_dc` (no row;
the headroom figures recorded in the blocks' headers, the reference's in
docs/notes/reference.md and power-good's in docs/notes/power-good.md). Runs below are
`signoff sim signoff/mbar.toml BENCH --corner C` unless a private run is named. Section
1 concerns the reference's earlier start-up, an inverter on VN; docs/notes/reference.md
gives the present one and why it replaced it.

## 1. Reference stuck below full current at ss/-40 C (start-up device returned to VN)

Seen: first `pg` run at slow. PG rose and fell at VOUT = 0.958 V (rise_v = fall_v), and
with the ramp held at 0.95 V the reference sat at VN = 0.39 V, IBP node 0.26 V, a few nA
(private transient of the signoff deck, probing the core).

Cause: the start-up device MSU ran from VP (the PMOS gates) to VN. It can only pull VP
down to VN, so while it conducts, VOUT must cover the PMOS diode's Vsg plus the NMOS
diode's Vgs at the same current. At ss/-40 C that sum is 0.95 V at a few nA, and the
inverter that turns MSU off needs VN near 0.5 V to flip: a stuck state, left only when
VOUT reached 0.96 V.

Fix: MSU returns to VSS. It then pulls VP towards ground, the PMOS mirror turns fully on,
VN rises at once and the inverter turns MSU off. After the fix `ref_start` gives
iref_ratio = 1 at tt, slow and fast, including ramps to 1.0 V and the dip to 0.3 V.

## 2. PG glitch when the reference starts abruptly (ss/-40 C)

Seen: `pg` at slow, pg_early_v = 0.364 V (PG's highest value before the rising ramp,
which must stay below 0.3 V), at VOUT = 0.888 V, 93.4 us into the run.

Cause: the reference starts in about 0.2 us (the start-up kick even overshoots: IBP node
0.70 V against 0.645 V settled). The comparator's second-stage sink MN4 got its current
at the same moment as the first stage's tail, and O2 (a small node) fell before O1 (the
large gate of MP3) could fall to turn MP3 on: O2 low means PG high.

Fix: MN4's gate (and the default pull-up MPU's) takes the bias through RBD (1.4 Mohm) and
CBD (0.5 pF), tau about 0.8 us, so the first stage settles first. After the fix
pg_early_v is 0.2 to 0.4 mV at every corner; a private 1 us ramp of VOUT to 0.98 V and a
dip to 0.3 V and back kept PG under 22 mV at tt, ss/-40 C and ff/105 C.

## 3. PG held at VOUT after a fast collapse of the rail

Seen: private run of the `pg` deck with VOUT falling from 1.2 V to 0.3 V in 1 us: PG
stayed at VOUT (0.38 V, then 0.3 V) until VOUT came back at 400 us, at tt and ss/-40 C.

Cause: the comparator cannot act once VOUT is below its headroom; O2 stays low on the
charge of MN4's gate, and the output inverter's PMOS keeps PG at VOUT.

Fix: RPG, 10 Mohm of rhigh from PG to VSS (0.12 uA while PG is high at 1.2 V). With under
0.3 V of Vsg the inverter's PMOS passes far less than RPG does, so PG falls below 0.15 V
within 3.5 us (tt) to 5.3 us (ss/-40 C) of the collapse. Only a passive pull-down acts at
0.3 V: every transistor here needs 0.5 V or more.

RPG was removed when the bias-free rail detector took PG low while VOUT still has its
headroom (docs/notes/power-good.md).

## 4. FBP filter corner off the hand estimate

Hand estimate: 0.6 pF against about 210 kohm gives 1.2 MHz. The first private `.ac` runs
disagreed twice: rhigh's model carries its own distributed capacitance (about 0.1 pF on
the tap), which lowers the corner; and the first measure took the frequency where FBP is
3 dB below VOUT, not 3 dB below its own DC ratio (0.875), so it read low. Fix: the corner
is measured in `bias_dc` against the DC ratio; CFP = 0.36 pF gives 1.58 MHz at tt,
1.01 MHz at slow, 2.76 MHz at fast. rhigh's -2300 ppm/K spreads it by 2.7 to 1 over
the corners, so 1 to 2 MHz cannot hold at all three; ff/105 C is the faster side.

## 5. A DC sweep of the comparator returned garbage

Seen: a private `dc` sweep of FBP at tt, VOUT = 0.9 V: NBD at 6e13 V and O2 stuck high;
`op` alone gave the right point. NBD is a gate-only node behind 1.4 Mohm of rhigh, and the
sweep's first point did not converge (the kit notes warn that a failed operating point
silently becomes something else). Fix: `.nodeset v(xpg.nbd)=0.5` in `bias_dc`. The
transient benches are unaffected.

## 6. The planted fault is caught at tt and slow

`tests/faults/startup_open.patch` leaves MSU's drain on a net of its own. On a copy of
the project, `ref_start` gives iref_ratio = 1.4e-5 at tt, 3.3e-9 at slow and 1 at fast:
at ff/105 C the wide mirror's leakage lifts the core out of its zero-current state within
the ramps, at tt and ss/-40 C it does not. start_v and hold_v are none at tt and slow,
since the crossings that they read never happen. The row ref_startup holds at every
corner, so the fault fails it. (With the earlier start-up the fault was caught at slow
only.)

## Mismatch and threshold (run pg, 30 samples each corner)

| corner | rise_v mean | rise_v sigma | mean +- 3 sigma | fall_v min..max | hys_mv min..max |
|---|---|---|---|---|---|
| tt | 1.0509 V | 3.45 mV | 1.0405 .. 1.0612 V | 0.9922 .. 1.0069 V | 50.4 .. 52.0 |
| slow (ss, -40 C) | 1.0511 V | 3.47 mV | 1.0407 .. 1.0615 V | 0.9921 .. 1.0067 V | 50.7 .. 52.4 |
| fast (ff, 105 C) | 1.0506 V | 3.42 mV | 1.0403 .. 1.0609 V | 0.9924 .. 1.0071 V | 50.0 .. 51.6 |

Row pg_rise (1.0 .. 1.1 V): met at all three corners on the schematic, with about 39 mV
to spare at each end. The comparator alone was estimated at 2.2 mV sigma at VOUT, so the
divider's rhigh mismatch is about as large (the two add to the 3.45 mV measured).


## The figures of bench bias_dc

`signoff sim signoff/mbar.toml bias_dc --corner C` runs the bias blocks without RF:
mbar_iref into an NMOS diode like the clamp's bias input (IBC, ammeter VMC) and into
mbar_pgood (IBP, ammeter VMP), whose FBP is swept by VF; mbar_div with its own HYS
source; mbar_gbias alone on its own VOUT source VG; the switch for its threshold; and
mbar_core at the bias point for the gate's small-signal swing. No row reads them.

| figure | what it is |
|---|---|
| ref_i12_na, ref_i10_na | IBP at VOUT = 1.2 V and 1.0 V, nA |
| ref_i09_pct | IBP at 0.9 V over IBP at 1.2 V, per cent |
| ref_i072_pct, ref_ibc072_pct | IBP and IBC at 0.72 V over their 1.2 V values, per cent |
| ref_mn2_vds072_v, ref_mp4_vsd072_v, ref_ibp_vsd072_v, ref_ibc_vsd072_v | MN2's Vds, MP4's Vsd and the two legs' Vsd at 0.72 V |
| ref_startup_na | the start-up's current at 1.2 V (RS through MNS) |
| ref_vn_v, ref_vp_v | the mirror gates at 1.0 V |
| ref_mn2_vds_v | VP - V(R), MN2's drain-source voltage at 1.0 V |
| ref_mp4_vsd_v | VOUT - VN, MP4's source-drain voltage at 1.0 V |
| ref_ibc_vsd_v | VOUT - V(IBC), the IBC leg's source-drain voltage at 1.0 V |
| pg_trip_mv | FBP at the trip less VREFP's 0.875 V, mV, at 1.0 V |
| pg_det_v | VOUT at which power-good's rail detector fires (X through half of VOUT), DC sweep down |
| pg_det_na, pg_mpu_na | the detector's and MPU's currents at 1.2 V, nA |
| pg_tail_v, pg_pair_vds_v | the tail node and D1 - T at the trip, 1.0 V |
| div_lo, div_hi, div_c | FBP/VOUT with HYS low and high, FBC/VOUT, at 1.0 V |
| fbp_corner_mhz | FBP's -3 dB frequency from VOUT (HYS high, 1.2 V) |
| fbp_27m_db | FBP/VOUT at 27.12 MHz, dB (the ripple's frequency) |
| fbc_ph04_lo_deg, fbc_ph04_hi_deg | FBC's phase from VOUT at 0.4 MHz, with 0.24 and 0.44 pF at the tap (the clamp's 0.34 pF less and more 0.1 pF) |
| vth_sw | the switch's Vgs at 0.1 uA per um, Vds 0.1 V |
| k_eff_ac | G1's small-signal amplitude with LB driven by +1 and LA by -1 at 13.56 MHz, drains at 1.2 V, code 10 |
| v_gb_0p7 ... v_gb_1p3 | GB at VOUT = 0.7 to 1.3 V |
| line_0p7 ... line_1p3 | the window line vth_sw - k_eff_ac VOUT at the same VOUT |
| i_gb_ua | the gate bias's current from VOUT at 1.2 V, uA |

## 7. The dividers and the references, as their netlists had them

These figures stood in the heads of spice/mbar_div.spice and benches/common.sp until the
clamp's PMOS pair came; they are kept here with their runs. The FBP string and VREFP
are unchanged; the FBC string changed with the clamp (section 8).

VREFP is 0.875 V, so the rising threshold of 1.05 V sits at a tap of 0.8333, inside the
NMOS pair's 0.85 to 0.9 V window. `bias_dc` at slow and fast found the comparator
tripping within 0.54 mV of 0.875 V for VOUT from 0.9 to 1.3 V.

The FBP string is eight units of rhigh, 1 um by 169 um, 250 kohm each at tt (364 kohm
at slow, 156 kohm at fast), 0.60 uA at 1.2 V with HYS high. With HYS low MSW shorts
the bottom two units and FBP/VOUT is 5/6; with HYS high it is 7/8, which puts the
falling threshold at 1.000 V. MSW has about 3 kohm at VOUT = 1.0 V, which lowers the
rising threshold by 0.3 to 0.6 mV (ratios 0.83355 at slow and 0.8338 at fast in
`bias_dc`). Both strings use units of one width, drawn as one interleaved array with
dummies, so that gradients cancel; a width of 1 um rather than 0.5 um halves the
mismatch (about 0.2 % sigma on the FBP ratio, 2 mV at VOUT).

FBP's filter is CFP, 0.36 pF, against the tap's 208 to 219 kohm and the strings' own
capacitance of about 0.1 pF. `bias_dc` gives its corner at 1.58 / 1.01 / 2.76 MHz
(tt / slow / fast) and FBP/VOUT at 27.12 MHz of -25.0 / -28.9 / -20.2 dB. The 70 mV of
ripple near the threshold then leaves at most 7.9 mV at VOUT's scale against 50 mV of
hysteresis, and the filter's 0.06 to 0.16 us lets FBP follow a collapsing rail within a
fraction of a microsecond (review R8, case S3).

The FBC string had two segments of 165.5 um above the tap and six of 169 um below: a tap
of 0.7540 for VREFC 0.93 V, and CFC of 1.0 pF across the upper part, which kept FBC's
phase at 0.4 MHz within +3.1 and -2.1 deg for 0.1 to 0.3 pF at the tap (`bias_dc`);
without it the tap would have lagged 6 to 16 deg there (hand estimate).

## 8. The FBC string for the PMOS pair

The clamp compares FBC with VREFC = 0.35 V, so the tap is 0.35 / 1.234 = 0.2836. The
string keeps its total of about 2 Mohm (1345 um of 1 um rhigh) in seven segments of
nearly one length, five of 192.69 um above the tap and two of 190.72 um below, so that
the contacts' share cancels in the ratio: a private `.op` of the divider gives 0.28362
at tt, slow and fast (0.28363 wanted).

The capacitive divider is matched to the resistive one: CFC (0.50 pF) across the upper
segments, CFL (0.90 pF) with the clamp's input (0.34 pF, from the pair's 160 um by 2 um
gates, a private `.ac` of mbar_clamp) and the wire below. A tap that is flat in
frequency needs CFC R_upper = C_lower R_lower. `bias_dc` prints FBC's phase from VOUT
at 0.4 MHz with the tap loaded by 0.24 and 0.44 pF in place of the clamp
(fbc_ph04_lo_deg, fbc_ph04_hi_deg): -0.3 / +0.3 / -1.1 and -2.9 / -1.5 / -4.5 deg (tt /
slow / fast), and div_c is 0.28362 at all three. Above a few MHz the tap follows VOUT
at CFC / (CFC + C_lower), close to 0.28, so the 27 MHz ripple reaches the pair at the DC
ratio.
