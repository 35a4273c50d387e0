# The switches' match: PCE over mismatch at typical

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
finger at L 0.6 um, and the drop on RD; which device contributes most was not split
out), and the turn-on phase with it (-6.8 to +8.2 degrees). PCE follows V_GB's side of the optimum
only weakly here: the window's optimum at tt is broad (docs/notes/r1-window.md, attempt
2), and a sample whose V_GB sits 30 mV low loses 0.4 points. The coupling ratio hardly
moves (0.5035 to 0.5065). VCE spreads 89.68 to 90.95 %. The difference between the two
half-cycles (MN1 against MN2) was not measured separately.

Not run: mismatch at slow and fast (the specification asks for mismatch at typical);
more than ten samples.
