# Measurement code: failures met and fixed

Notes on `mbar/measure.py`, `mbar/netlist.py`, `benches/stress.py` and their tests.

## A garbled wrdata line read as a good one
Cause: numpy's `loadtxt` (the fast reader of `load_wrdata`) treats `#` as the start of
a comment by default, so a value garbled to `2.2000#000e+00` was read as `2.2000` and
the file passed. Found by the case `tests/cases/wrdata_garbled.txt`.
Fix: `comments=None`; ngspice's `wrdata` writes no comments, so any stray character is
now an error that names its line.

## Four columns: two pairs or three vectors?
Cause: `wrdata` writes time/value pairs, or, under `set wr_singlescale`, one time column
and the values. Without a header, 4 columns fit both 2 vectors (pairs) and 3 vectors
(one time column): a caller that asked for the wrong number would have been given the
second time column as a vector.
Fix: the single-time-column form is read only with the `wr_vecnames` header, and a
header must name the vectors asked for, in order. `benches/stress.py` sets both.

## The known-answer test would not catch a plain mean
Cause: at first the PCE test allowed 0.2 %; a plain mean over ngspice's uneven steps
(no resampling onto whole cycles) errs by about 0.5 % on that waveform, close enough to
pass a looser bound.
Fix: 0.1 %; the resampled measurement errs by about 5e-5 on it (seeds 1 to 5).

## Symmetric stress test case
Cause: the first "worse device" waveform was a full sine, whose |v(d) - v(g)| peaks
equally at a quarter and at three quarters of the cycle; `stress` reports the first,
the test expected the second.
Fix: half-wave waveforms, one peak per device, so the time of the peak is unambiguous.

## Relative include paths in the stress deck
Cause: run by hand with relative SIGNOFF_HEADER/SIGNOFF_NETLIST, the deck written into
SIGNOFF_DIR included paths relative to the project root, which ngspice (started in
SIGNOFF_DIR) could not find.
Fix: the script makes every path absolute before writing the deck.

## The coil's source has no AC magnitude
Cause: `benches/coil.sp` first drove the primary with a `sin(...)` source only, so
`.ac` saw 0 V and the open-circuit test had nothing to measure.
Fix: the source carries an AC magnitude equal to its sine's amplitude (va times the
gain that coil.sp derives), so the gain under test is coil.sp's, not one recomputed in
the test; `tests/test_coil.py` also reads the sine's amplitude back
(`@v.xcoil.vs[sin][1]`) and fails if it is zero, so a source with no drive cannot pass.

## The stress bench stopped while the stress still rose
Cause: the first cut ran 60 us. VOUT had settled (under 1 mV over 20 cycles), but the
gate bias GB was still falling (time constant about 17 us at ff/105 C), and each volt
off GB adds a volt to the switches' drain-gate voltage: at ff/105 C the worst pair rose
3.2 mV in the last 10 us, so the figure (3.2774 V, xdut.xcore.xmn2 d-g at 59.9 us) sat
a few mV under the run's final value. VOUT's settling says nothing about GB's.
Fix: 100 us, and the bench fails unless the worst pair's peak over the last 5 us exceeds
that of 10 us earlier by 2 mV at most (printed as stress_creep_mv). At 100 us:
ff/105 C 3.2815 V, creep 0.43 mV (run `signoff sim signoff/mbar.toml stress --corner
fast` on a copy of the project with a local `stress` entry).


## How bench pce searches and what it prints

The load is rload || cload of benches/common.sp: the deck includes that file, and P_out
is taken at the rload that benches/rf.py (load) reads from the same line.

A search on the coil's open-circuit amplitude (at most 6 runs, 3 as a rule) finds the one
at which settled VOUT is 1.200 V +- 5 mV; a search that does not converge is a failed run,
never a figure. It starts below the clamp at every corner (review R12): a first run at
START, a second one a nominal slope away, then the secant through the last two runs whose
VOUT lay below the clamp, kept inside the bracket that the runs so far give (bisection
when it leaves it). Each run starts at RF-on, so the reference and the gate bias start in
it, and lasts STOP.

A circuit that cannot make 1.2 V out is told from a search that failed: when a run at
the highest amplitude searched, TOP = 3.0 V (25 % above the specification's 2.4 V), leaves
VOUT below 1.2 V and not rising (mbar.measure.out_of_reach), no power is delivered at
1.2 V out, and the bench prints pce_pct = 0 and vce_pct = 0 with reach_vout_v, the VOUT
reached, and says why on stderr (the planted fault c1_from_la does this). A run below
1.2 V that does not settle gives no figure; if its VOUT is not rising, the next run is at
TOP. Anything else that leaves the search short of 1.2 V is a failed run.

A run gives a figure only if it settled (review R11): VOUT moved less than 1 mV over its
last 20 cycles (mbar.measure.settled) and the gate bias, the node GB that the gate
resistors return to, less than 1 mV over its last 10 us (mbar.measure.drift).
PCE and VCE come from mbar.measure over the settled cycles (architecture, definitions).

The trim code is the default, 10, unless the corner gives parameters trim1 and trim0
(benches/rf.py, trim_code; sweeps/trim.toml); it is printed as trim_code, and both the
transient runs and the k run use it.

Also printed (review R1, R2, R11): k_ratio, the coupling ratio k at that code from
an .ac run of the core at the measured V_GB (the specification puts it in 0.45 to 0.6);
k_eff, the gate's amplitude over Va; v_gb, the mean of GB; v_gb_drift_mv, GB's drift over
the last 10 us; gb_settle_us, the time from RF-on after which GB stays within 1 mV of its
final value (mbar.measure.settle_time); vth_sw, the switch's threshold (Vgs at 0.1 uA per um of width, Vds 0.1 V,
from a DC run at the same corner); phase_err_deg, the phase by which MN1's gate rises
through vth_sw before LA falls through 0 V (positive: the switch turns on early, while its
drain is still above ground, and carries reverse current); search_runs, and each run's
ngspice analysis time (run_N_cpu_s) and their sum (cpu_s).
