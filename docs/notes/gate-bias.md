# The gate bias: a replica fed from VOUT, less a drop set by VOUT

Runs: `signoff sim signoff/mbar.toml bias_dc --corner tt,slow,fast --out build/so/bias_dc`
(V_GB against VOUT, DC), `signoff sim signoff/mbar.toml pce --corner tt,slow,fast -j 3`
(the whole circuit at 1.2 V out, extracted core), and `python3 tools/vgb_sweep.py` on the
headers of `signoff sim signoff/mbar.toml iq --corner tt,slow,fast --out build/hdr` (the
optimum with an ideal gate bias), all on the tree of this change, 2026-12-25.

## How it works

The gates return through 50 kohm of rhigh to GB. GB is the drain of MR, a replica of the
switch (L 0.6 um, 200 um in ten fingers). R1 (rppd) feeds MR's gate A from VOUT, and the
same current leaves A through RD (rhigh) into GB, so

    V_GB = V_A - (RD/R1) (VOUT - V_A)

V_A carries the switch's process and threshold, and the drop grows with VOUT as the
window line does (`V_GB* = Vth_eff - k_eff VOUT`, "MBAR architecture", "The conduction
window"). Nothing here comes from the reference: GB is right from RF-on, through an RF
gap and while the reference restarts. A pull-down RPD from GB to VSS takes over below
about VOUT = 0.9 V, when the replica starves: GB then becomes a divider of VOUT, which
is what the window wants at 1.0 V amplitude when cold. The cell draws 2.0 / 2.6 / 3.4 uA
from VOUT at 1.2 V (slow / tt / fast, `bias_dc`, i_gb_ua), which counts in `iq`.

## The optimum it aims at

With an ideal V_GB through the same gate resistors (`tools/vgb_sweep.py --gap 0.60 0.55
0.50 0.45 0.40 0.35`, a search to 1.2 V out at each point, runs of 20 us from the
operating point; build/vgb/{tt,slow,fast}.csv), a parabola through the best three points
puts the optimum at 0.196 / 0.121 / 0.074 V at slow / tt / fast (PCE 90.9 / 90.2 / 83.4 %
there). At 1.0 V open-circuit amplitude (`--amplitude 1.0 --ic 0.75 --stop 40e-6 --vgb
0.18 0.24 0.30 0.36 0.42 0.48`; build/vgb/*_va1.csv) the V_GB that makes the most VOUT is
about 0.36 V at slow (VOUT 0.742 V), 0.30 V at tt (0.737 V) and 0.24 V at fast (0.725 V).

So between VOUT 0.74 and 1.2 V the optimum falls by 0.16 to 0.19 V, a slope of 0.36 to
0.41, a little under the effective coupling ratio k_eff (0.466 / 0.441 / 0.409 in `pce`):
at low amplitude the switch needs less overdrive to carry the smaller current. The
optimum sits 38 / 38 / 82 mV above the line `vth_sw - k_eff VOUT` at 1.2 V, so a bias
within 20 mV of the optimum cannot also lie within 40 mV of that line at fast.

## Results

V_GB against VOUT (`bias_dc`; the line is vth_sw - k_eff_ac VOUT, with k_eff_ac the
gate's small-signal amplitude over an antiphase drive of LA and LB at the bias point,
0.475 / 0.455 / 0.430, a little above the large-signal k_eff of `pce`):

| VOUT | slow V_GB | line | tt V_GB | line | fast V_GB | line |
|---|---|---|---|---|---|---|
| 0.7 V | 0.358 | 0.385 | 0.292 | 0.294 | 0.178 | 0.182 |
| 0.8 V | 0.385 | 0.337 | 0.282 | 0.248 | 0.164 | 0.139 |
| 0.9 V | 0.365 | 0.290 | 0.254 | 0.203 | 0.144 | 0.096 |
| 1.0 V | 0.319 | 0.242 | 0.217 | 0.157 | 0.121 | 0.053 |
| 1.1 V | 0.262 | 0.195 | 0.175 | 0.112 | 0.096 | 0.010 |
| 1.2 V | 0.199 | 0.147 | 0.131 | 0.066 | 0.070 | -0.033 |
| 1.3 V | 0.134 | 0.100 | 0.085 | 0.021 | 0.048 | -0.076 |

The whole circuit at 1.2 V out (`pce`):

| | slow | tt | fast |
|---|---|---|---|
| V_GB | 0.199 V | 0.131 V | 0.071 V |
| against the optimum | +3 mV | +10 mV | -3 mV |
| PCE | 90.91 % | 90.02 % | 83.12 % |
| VCE | 91.31 % | 90.74 % | 90.19 % |
| turn-on phase error | +3.2 deg | +5.8 deg | +12.8 deg |
| GB within 1 mV of its final value from RF-on | 14.7 us | 11.1 us | 7.3 us |

At 1.0 V amplitude at slow the whole circuit (`signoff sim signoff/mbar.toml whole --corner
slow`) settles at VOUT 0.742 V with V_GB 0.375 V, the optimum's VOUT: the row `pg_low`
gets its figure there (2.5 mV). With the reference of that time it started only 42 us
after RF-on; with docs/notes/reference.md's, which runs from 0.70 V, 8.8 us after. The
same holds at every corner and at the crossings (docs/notes/crossings.md).

Against the plan's targets: within 20 mV of the optimum at 1.2 V, met at every corner;
never below 0.05 V at fast, met up to the clamp's 1.24 V (0.061 V; 0.048 V only at
VOUT = 1.3 V, above the clamp); within 40 mV of the line from 0.7 to 1.2 V, not met:
V_GB lies up to 77 / 64 / 104 mV above it, by the line's own offset from the optimum and
by the slope. GB's settling and its spread over mismatch are below.

## Attempts, with cause and fix

1. **One material for the ratio.** Seen: with R1 and RD both rhigh (the ratio matched), MR
   of 2 to 200 um, V_GB at 1.2 V spread 0.27 to 0.31 V from slow to fast against the
   optimum's 0.12 V (for example 0.413 / 0.265 / 0.100 V with 40 um). Cause: with one
   replica, V_GB = (1 + s) V_A - s VOUT, and a slope s near k_eff at the optimum's level
   needs V_A near 0.45 V, so MR runs in deep weak inversion, where V_A follows Vth in full
   and its PTAT gap moves the wrong way; the 1 + s multiplies it. Any network of
   resistors around one diode-connected device gives a Vth coefficient of at least 1 + s.
2. **rppd against rhigh.** Fix of 1: R1 in rppd, RD in rhigh. Their ratio is 1.33 times its
   tt value at slow (wcs, -40 C) and 0.68 times at fast (bcs, 105 C), which is what the
   corner spread of the optimum asks of s: V_GB at 1.2 V landed within 15 mV of it at
   every corner. Seen: at slow the slope was then 0.6 to 0.65, and at 1.0 V amplitude
   V_GB sat near 0.49 V against the 0.36 V that the window wants there (VOUT about 0.70 V
   instead of 0.742 V, too low for the reference). Cause: the ratio that sets the corner
   offsets also scales the slope. A resistor from VOUT to GB, a PMOS feed and an NMOS
   diode in R1's path were tried in DC runs (an optimizer over the sizes, outside the
   project) and did not move the low end.
3. **A pull-down on GB.** Fix of 2: RPD, rhigh, from GB to VSS. Above about 0.9 V it only
   takes some of MR's current; below, MR starves and GB follows VOUT down as a divider.
   V_GB at 0.74 V is then within 15 mV of the optimum at slow and 20 mV at tt, and the
   1.2 V point is unchanged. Kept.
4. **Settling.** Seen: with 1 uA in MR the `pce` search failed at tt and slow: V_GB moved
   1.3 to 1.7 mV over the last 10 us of its 25 us runs, and the search, reading an
   unsettled run below 1.2 V as one that cannot make it, went to 3.0 V. Cause: GB follows
   VOUT, which settles 12 to 16 us after RF-on at slow (it waits at 0.85 V for the clamp's
   Miller path to release and the reference to start), and the gates' DC level relaxes
   through their 50 kohm with about 50 pF each under RF (the gate mean stood 60 mV above
   GB 5 us after RF-on at slow). Fix: 2.5 times the current (2.6 uA at tt, resistors and
   replica scaled together, the voltages unchanged) and `pce` runs of 30 us.

## Over mismatch and through RF gaps

`make gbias-mismatch` (bench gb_dc, 30 fixed-seed samples a corner): sigma(V_GB) at 1.2 V
is 4.9 / 5.5 / 3.3 mV at tt / slow / fast, within the plan's 10 mV, and mean - 3 sigma is
0.058 V at fast. `make stress-mismatch`: at the stress peak (VOUT about 1.28 V) V_GB's
mean - 3 sigma is 0.049 V at fast and 0.007 V at ff_wcs, under the plan's 0.05 V floor,
while the stress itself is met with mean + 3 sigma 3.181 and 3.260 V
(docs/notes/mismatch.md). In `amp_step` (the clean-clone run of README.md) GB falls to 14
/ -7 / -9 mV in the RF gaps at 2.4 V (slow / tt / fast), no longer with the reference
(it fell to -39 mV before), and after the 3 us gap's return it stands 40 to 99 mV above
its final value while VOUT recovers from 0.57 V: it follows its law at the drooped VOUT.
The plan asked for no dip below VSS and at most 20 mV of overshoot; both stay open.

## Open

- The settling target, GB within 1 mV 5 us after RF-on (10 us at most), is missed at
  every corner (table above): GB follows VOUT, which itself settles late. Faster gates
  would need smaller gate resistors, at 0.5 points of PCE per halving.
- The slope from 0.74 to 1.2 V is 0.35 / 0.35 / 0.24 against the optimum's 0.36 / 0.41 /
  0.35: between 0.8 and 1.1 V the bias sits 30 to 75 mV above the optimum's straight
  line at slow and up to 50 mV at fast, which costs PCE at the middle amplitudes (curves
  note).
- The ratio's corner tracking rests on the sign-off corners pairing cold with wcs and hot
  with bcs; at the crossings (ss with bcs, ff with wcs) it works against the bias
  (crossings note).

The design before this one (a replica fed by IBG from the reference, less IBG times RD)
and its attempts are in this note's history (commit 01b0279).
