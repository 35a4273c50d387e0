# Crossings: the blocks where the specification's ranges cross

Run: `make crossings` on 2026-12-25 (sweeps/crossings.toml, which includes
signoff/mbar.toml and adds four corners; the extracted core under the schematic blocks,
nominal devices, `--samples 0`); logs in build/sweeps/crossings_BENCH.log. The RF
benches ran at all four corners; the DC benches (reference start, power-good thresholds,
clamp set point) sweep VOUT themselves and use no amplitude, so they ran at the two
corners that cross process with the passives (for them slow_low and fast_low are the
sign-off's slow and fast, which `signoff run` covers). On the first try the DC benches
were given all four corners and signoff refused them (their decks use no {vdd}, which
slow_low and fast_low set); the Makefile now gives them two.

| corner | transistors | temp | passives | amplitude |
|---|---|---|---|---|
| slow_low | ss | -40 C | wcs | 1.0 V (the lowest) |
| fast_low | ff | 105 C | bcs | 1.0 V (the lowest) |
| ss_bcs | ss | -40 C | bcs | 1.8 V |
| ff_wcs | ff | 105 C | wcs | 1.8 V |

A bench's own rows keep their amplitudes (`at`): `pce` searches the amplitude for 1.2 V
out, `stress` runs at 2.4 V and `whole` at 1.8 and 1.0 V at every corner, so at
slow_low and fast_low those benches repeat the sign-off's slow and fast; the lowest
supply is exercised by `whole` at 1.0 V.

## With the gate bias fed from VOUT and the reference that starts at 0.70 V

Run: `make crossings` on the tree with spice/mbar_gbias.spice fed from VOUT and the new
spice/mbar_iref.spice (2026-12-25, logs in build/sweeps/crossings_BENCH.log). Every bench
ran and every row is met at every crossing, `pg_low` included.

| bench, figure | slow_low | fast_low | ss_bcs | ff_wcs | row |
|---|---|---|---|---|---|
| pce: PCE at 1.2 V out | 90.92 % | 83.13 % | 88.42 % | 82.77 % | >= 70 %: met |
| pce: VCE | 91.31 % | 90.19 % | 91.54 % | 90.13 % | >= 80 %: met |
| pce: coupling ratio at code 10 | 0.525 | 0.482 | 0.501 | 0.507 | 0.45 to 0.6: met |
| pce: V_GB | 0.199 V | 0.071 V | 0.311 V | 0.013 V | |
| pce: turn-on phase error | 3.2 deg | 12.8 deg | 15.7 deg | 8.2 deg | |
| pce: GB within 1 mV of final from | 14.7 us | 7.2 us | 12.5 us | 7.5 us | |
| stress: worst sg13_hv pair, 2.4 V | 3.092 V | 3.147 V | 2.943 V | 3.230 V | <= 3.3 V: met |
| stress: clamp level | 1.241 V | 1.239 V | 1.243 V | 1.237 V | <= 1.3 V: met |
| whole at 1.8 V: works | yes | yes | yes | yes | met |
| whole at 1.8 V: PG rises at | 4.5 us | 1.7 us | 2.7 us | 2.4 us | |
| whole at 1.0 V: PG (pg_low) | 2.5 mV | 2.4 mV | 2.2 mV | 2.5 mV | <= 0.3 V: met |
| whole at 1.0 V: VOUT, V_GB | 0.742 V, 0.375 V | 0.715 V, 0.177 V | 0.733 V, 0.344 V | 0.712 V, 0.132 V | |
| ref_start: start ratio, start_v | | | 1.00, 0.710 V | 1.00, 0.495 V | >= 0.9: met |
| pg: falling threshold, hysteresis | | | 0.999 V, 51 mV | 0.999 V, 51 mV | |
| clamp_set: VOUT at 5 mA | | | 1.248 V | 1.241 V | <= 1.3 V |

The gate bias's ratio of rppd to rhigh follows the sign-off corners' pairing of cold with
wcs and hot with bcs, and the crossings pair them the other way: V_GB is 0.311 V at ss_bcs
(0.12 V above slow's optimum, PCE 88.4 %, 2.5 points under slow) and 0.013 V at ff_wcs
(0.06 V under fast's optimum, PCE 82.8 %). Stress is worst at ff_wcs, 3.230 V, 70 mV
under the limit, as with the reference-fed bias (3.227 V). The reference starts at 0.710 V
at ss_bcs, so at 1.0 V amplitude it runs at both cold corners (up 8.3 and 8.9 us after
RF-on), which closes the failure below.

## The reference-fed gate bias (the run before)

### Figures

| bench, figure | slow_low | fast_low | ss_bcs | ff_wcs | row |
|---|---|---|---|---|---|
| pce: PCE at 1.2 V out | 90.85 % | 83.12 % | 87.79 % | 82.79 % | >= 70 %: met |
| pce: VCE | 90.88 % | 90.34 % | 91.46 % | 90.17 % | >= 80 %: met |
| pce: coupling ratio at code 10 | 0.524 | 0.483 | 0.501 | 0.507 | 0.45 to 0.6: met |
| pce: V_GB | 0.177 V | 0.084 V | 0.321 V | 0.015 V | |
| pce: turn-on phase error | -1.9 deg | 14.8 deg | 16.8 deg | 8.5 deg | |
| stress: worst sg13_hv pair, 2.4 V | 3.091 V | 3.129 V | 2.932 V | 3.227 V | <= 3.3 V: met |
| stress: clamp level | 1.242 V | 1.239 V | 1.244 V | 1.237 V | <= 1.3 V: met |
| whole at 1.8 V: works | yes | yes | yes | yes | met |
| whole at 1.8 V: PG rises at | 6.5 us | 3.8 us | 4.4 us | 5.0 us | |
| whole at 1.0 V: PG (pg_low) | no figure | 2.4 mV | no figure | 2.5 mV | <= 0.3 V |
| ref_start: start ratio | | | 1.00 | 1.00 | >= 0.9: met |
| pg: rising, falling threshold | | | 1.050 / 0.999 V | 1.051 / 0.999 V | (pg_rise: 1.05 V +- 50 mV) |
| clamp_set: VOUT at 100 uA, 5 mA | | | 1.243 / 1.248 V | 1.233 / 1.241 V | <= 1.3 V |

Where k and stress were expected to be worst, ff_wcs: k 0.507 (Cc and the fixed gate MIM
are the same MIM and follow its corner together; the ratio moved by 0.024 from fast's
0.483 to ff_wcs) and stress 3.227 V, the largest of all seven corners run, 73 mV under
3.3 V. The gate bias runs lowest there (V_GB 15 mV: ff transistors, and the wcs rhigh
makes the drop about 13 % larger than at tt's sheet) and PCE is 82.8 %, 0.3 points under
fast. At ss_bcs V_GB is 0.32 V, some 0.13 V above slow's optimum of 0.187 V
(docs/notes/r1-window.md, attempt 2), because the bcs rhigh makes the drop smaller
(docs/notes/gate-bias.md, item 2, the first sizing: a drop that does not follow
rhigh's corner was not tried); the switches turn on early (phase error +16.8 deg, reverse current) and PCE is
87.8 %, 3 points under slow and well over the row.

### Failures

1. **pg_low at slow_low and ss_bcs: no figure.** At 1.0 V amplitude and -40 C with ss
   transistors VOUT sits at 0.74 V over the last 10 us of the 50 us run; at slow_low the
   reference has not started by the end (IBC's diode at 0.066 V), at ss_bcs it starts
   between 40 and 50 us, so VOUT moves 4.4 mV over the last 20 cycles and `whole` gives
   no figure. PG stayed under 2.5 mV for the whole run in both (read from whole.txt; the
   row's limit is 0.3 V), but a run that is not settled is not a figure. This is the
   sign-off's open row `mbar:spec:pg_low` at slow (signoff/pending; attempts in
   docs/notes/gate-bias.md, section "1.0 V at slow"); ss_bcs shows that fast passives do
   not help. Listed, not mended: the same cause, a reference that does not start at
   VOUT = 0.74 V when cold, stands behind both.

No other bench stopped working or missed a row at these corners.

Not run here: the model (built after these runs; docs/notes/model.md); mismatch at these corners; the trim codes other than
10; `load_step`, `amp_step`, `pg_amp` and `clamp_ac` (their shortest bench in each block
is one of the above).
