# Mismatch: the gate bias, the switches' stress and PCE

The gate bias is a replica of the switch fed from VOUT through R1 (rppd), less the drop
of the same current through RD (rhigh), with a pull-down on GB (spice/mbar_gbias.spice).
Its spread over mismatch comes from the replica and these resistors alone, with no
reference in the path. Sections 1 and 2 are of this gate bias;
section 3 is the record of the reference-fed gate bias that it replaced.

## 1. V_GB over mismatch

Run: `make gbias-mismatch` (`signoff sim sweeps/gbias.toml gb_dc --corner tt,slow,fast -j
3 --out build/sweeps/gbias`), 2026-12-25, 30 fixed-seed samples at each corner, log in
build/sweeps/gbias.log. Bench gb_dc (benches/gb_dc.sp) is the gate bias alone on a VOUT
source, each gate loaded by 4 pF, no RF. The nominal column is `signoff sim
signoff/mbar.toml gb_dc --corner CORNER`, which runs no samples. signoff prints each
corner's sigma (row gb_sigma) and mean - 3 sigma and mean + 3 sigma (row gb_floor). The
means, least and greatest values were taken from the 30 samples' lines in
build/sweeps/gbias/spec/gb_dc/CORNER_sample_N/run.log. Sigma is the sample standard
deviation, as signoff's, which it equals to the digits shown.

V_GB at VOUT = 1.2 V:

| corner | nominal V | mean V | sigma mV | least V | greatest V | mean - 3 sigma V | mean + 3 sigma V |
|---|---|---|---|---|---|---|---|
| tt | 0.1306 | 0.1273 | 4.9 | 0.1179 | 0.1362 | 0.1127 | 0.1419 |
| slow | 0.1995 | 0.1957 | 5.5 | 0.1850 | 0.2054 | 0.1792 | 0.2122 |
| fast | 0.0704 | 0.0682 | 3.3 | 0.0620 | 0.0745 | 0.0583 | 0.0782 |

V_GB at VOUT = 0.74 V:

| corner | nominal V | mean V | sigma mV | least V | greatest V |
|---|---|---|---|---|---|
| tt | 0.2904 | 0.2897 | 1.9 | 0.2857 | 0.2938 |
| slow | 0.3740 | 0.3740 | 1.8 | 0.3702 | 0.3784 |
| fast | 0.1735 | 0.1725 | 1.9 | 0.1686 | 0.1761 |

The current that the gate bias draws from VOUT at 1.2 V is 2.559 / 1.954 / 3.351 uA
nominal at tt / slow / fast, and moves by less than 0.03 uA over the samples.

Both rows are met. Sigma at 1.2 V is 4.9 / 5.5 / 3.3 mV against the 10 mV of row gb_sigma.
At tt the reference-fed gate bias had 17.6 mV over ten samples (section 3 and the review
table, R22). The least mean - 3 sigma, 0.058 V at fast, is above the 0.05 V floor of row
gb_floor. At 0.74 V sigma is under 2 mV at every corner. The samples' mean lies 2 to 4 mV
under the nominal run at 1.2 V at every corner, which we have not looked into.

These are DC figures with no RF on the gates. In the RF benches V_GB is lower at the
same VOUT (section 2 and docs/notes/curves.md), and the passives' corner moves it more
than mismatch does: `signoff sim sweeps/crossings.toml gb_dc --corner ff_wcs,ss_bcs
--samples 0` gives 0.0128 V at ff_wcs and 0.3111 V at ss_bcs, against 0.0704 V at fast
and 0.1995 V at slow, whose transistors and temperature they share.

## 2. Stress over mismatch at fast and at ff_wcs

Run: `make stress-mismatch` (`signoff sim sweeps/stress_mismatch.toml stress --corner
fast,ff_wcs -j 3 --out build/sweeps/stress_mismatch`), 2026-12-25, 30 fixed-seed samples
at each corner and the nominal run, 2.4 V amplitude, 100 uA, log in
build/sweeps/stress_mismatch.log. ff_wcs is ff transistors at 105 C with wcs passives
(sweeps/crossings.toml). signoff reported row stress_gb_floor missed (below), so the make
target failed. The means, sigmas, worst samples and the fit below were taken from the
samples' lines in
build/sweeps/stress_mismatch/spec/stress/CORNER_vdd_2.4_sample_N/command.log.

| figure | fast | ff_wcs |
|---|---|---|
| max_pair_v, nominal | 3.1486 V | 3.2309 V |
| max_pair_v, mean | 3.1511 V | 3.2321 V |
| max_pair_v, sigma | 10.0 mV | 9.1 mV |
| max_pair_v, mean + 3 sigma (row stress_mismatch) | 3.1810 V | 3.2595 V |
| max_pair_v, worst sample | 3.1729 V (sample 17) | 3.2545 V (sample 17) |
| max_pair_v, least sample | 3.1326 V (sample 4) | 3.2159 V (sample 4) |
| V_GB at the peak, nominal | 0.0589 V | 0.0093 V |
| V_GB at the peak, mean | 0.0570 V | 0.0089 V |
| V_GB at the peak, sigma | 2.6 mV | 0.7 mV |
| V_GB at the peak, least to greatest | 0.0521 to 0.0627 V | 0.0079 to 0.0104 V |
| V_GB at the peak, mean - 3 sigma (row stress_gb_floor) | 0.0491 V | 0.0069 V |
| VOUT over the settled cycles, least to greatest sample | 1.2336 to 1.2497 V | 1.2311 to 1.2472 V |

Row stress_mismatch is met at both corners, with 0.12 V and 0.04 V to spare. The worst
pair is a switch's drain-gate (MN1 or MN2) in every run. The CPU of the run was 3,346 s
(user and system, GNU time), 3,284 s of it ngspice (each run's `ngspice_cpu_s`, 48 to
59 s over the 62 runs), in 19 min 1 s of wall time on 3 cores.

What spreads the stress is the clamp's set point, not the gate bias. A least-squares fit
over the 30 samples gives max_pair_v = 2.33 VOUT - 0.88 V_GB + constant at fast (2.36 and
-0.53 at ff_wcs), with under 1 mV rms left over at both. VOUT's 3.8 mV sigma thus accounts
for about 9 mV of the stress's 10 mV, and V_GB's 2.6 mV for about 2 mV. Sample 17, the
worst at both corners, is the one whose clamp holds VOUT highest.

### Failure: V_GB under the 0.05 V floor in the stress run

**Seen.** Row stress_gb_floor (V_GB in the RF cycle of the stress peak, mean - 3 sigma
at least 0.05 V) missed at both corners: 0.0491 V at fast and 0.0069 V at ff_wcs, where
every sample, and the nominal run, lies under 0.011 V.

**Cause.** At fast the DC floor holds (0.058 V, section 1), but the stress run's nominal
V_GB is 0.0589 V against 0.0704 V in DC at 1.2 V. In the stress run VOUT sits at the
clamp's 1.24 V, and V_GB falls with VOUT by about 0.22 V/V (gb_dc between 0.74 and 1.2 V
at fast), which accounts for 9 mV of the 11.5 mV. The rest comes with the RF on the
gates and was not analysed. At ff_wcs the passives' corner takes another 58 mV off in DC
(0.0128 V against 0.0704 V at fast, section 1). The two DC runs differ only in the
passives (R1 is rppd, RD and the pull-down rhigh); which resistor moves V_GB by how much
was not split out.

**Fix.** None yet. The row stays in sweeps/stress_mismatch.toml, missed, and the target
stands in signoff/pending as gbias_floor. The stress that the floor stands for holds: at ff_wcs, with V_GB near 0.01 V,
mean + 3 sigma of the stress is 3.260 V against 3.3 V.

## 3. PCE over mismatch at typical, reference-fed gate bias (record)

This section is the record of the earlier gate bias, whose drop was an IR drop of a
current from the reference (IBG through RD). That gate bias has been replaced, and the
run was not repeated with the present one.

Run: `make mismatch` (`signoff sim sweeps/mismatch.toml pce --corner tt`, ten fixed-seed
mismatch samples and the nominal run, the extracted core under the schematic blocks),
2026-12-25, output in build/sweeps/mismatch.log. The row `pce_mismatch` (mean - 3 sigma
of the ten samples, at least 70 %) lives in sweeps/mismatch.toml, outside CI: ten `pce`
runs cost about 700 s of CPU, a tenth of the sign-off's budget.

| sample | PCE % | VCE % | V_GB V | k at code 10 | turn-on phase error, deg |
|---|---|---|---|---|---|
| nominal | 90.019 | 90.330 | 0.1096 | 0.5052 | 1.57 |
| 1 | 89.829 | 89.969 | 0.0929 | 0.5044 | -2.56 |
| 2 | 90.064 | 90.428 | 0.1138 | 0.5053 | 2.53 |
| 3 | 89.766 | 89.863 | 0.0899 | 0.5044 | -3.74 |
| 4 | 89.975 | 90.949 | 0.1465 | 0.5065 | 8.21 |
| 5 | 89.993 | 90.228 | 0.1045 | 0.5052 | 0.44 |
| 6 | 89.641 | 89.683 | 0.0825 | 0.5035 | -6.75 |
| 7 | 89.939 | 90.143 | 0.1014 | 0.5044 | -0.34 |
| 8 | 90.006 | 90.300 | 0.1090 | 0.5049 | 1.33 |
| 9 | 89.996 | 90.274 | 0.1061 | 0.5056 | 0.89 |
| 10 | 90.065 | 90.456 | 0.1153 | 0.5059 | 2.81 |

PCE over the ten samples: mean 89.93 %, sigma 0.139 points (sample standard deviation),
least 89.64 %; mean - 3 sigma 89.51 %, so `pce_mismatch` is met (signoff printed 89.512,
"met on the schematic", the core being the extraction). No sample failed its run or its
settling checks.

What moves: V_GB spreads from 0.083 to 0.147 V (it is set by the replica MR, one 8 um
finger at L 0.6 um, and the drop on RD; which device contributes most was not split out),
and the turn-on phase with it (-6.8 to +8.2 degrees). PCE follows V_GB's side of the
optimum only weakly here: the window's optimum at tt is broad (docs/notes/r1-window.md,
attempt 2), and a sample whose V_GB sits 30 mV low loses 0.4 points. The coupling ratio
hardly moves (0.5035 to 0.5065). VCE spreads 89.68 to 90.95 %. The difference between the
two half-cycles (MN1 against MN2) was not measured separately.

Not run: mismatch at slow and fast (the specification asks for mismatch at typical);
more than ten samples.
