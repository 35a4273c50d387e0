* pg: power-good thresholds on slow VOUT ramps, no RF
*
* The bias blocks as they sit in mbar: mbar_iref feeds mbar_pgood (IBP) and an NMOS
* diode standing for the clamp's bias input (IBC); mbar_gbias runs from VOUT;
* mbar_div gives FBP and takes HYS. VREFP comes from the PMU model of benches/common.sp
* (0.875 V through 1 kohm). VOUT is a source through 10 ohm.
*
* Waveform: 0 to 0.95 V in 100 us (the reference starts), held to 400 us, then up to
* 1.15 V at 0.1 V/ms, held 200 us, then down to 0.90 V at 0.1 V/ms.
* What the ramp rate leaves: the FBP filter lags by its time constant, about 0.1 us
* (10 uV at 0.1 V/ms), and the comparator needs some microseconds of growing overdrive
* to swing its first stage. A private run of this deck at tt with 0.02 V/ms ramps gave
* rise_v 0.6 mV lower and fall_v 0.65 mV higher than at 0.1 V/ms; extrapolated (the
* delay's error grows between linearly and as the root of the rate), the 0.1 V/ms ramp
* leaves about +1 mV on rise_v and -1 mV on fall_v against the DC thresholds.
* Figures: rise_v, fall_v (VOUT where PG crosses 0.5 V), pg_early_v (PG's highest
* value before the rising ramp), hys_mv (rise_v - fall_v).
* No seed is set here: signoff draws the mismatch of each sample.
.include "benches/common.sp"

VS S 0 PWL(0 0 100u 0.95 400u 0.95 2.4m 1.15 2.6m 1.15 5.1m 0.90)
RS S VOUT 10
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
XREF VOUT IBC IBP 0 mbar_iref
XGB VOUT G1 G2 0 mbar_gbias
XDC IBC IBC 0 0 sg13_hv_nmos w=10u l=2u ng=1
XDIV VOUT FBC FBO FBP HYS 0 mbar_div
XPG FBP VREFP IBP PG HYS VOUT 0 mbar_pgood
CPG PG 0 20f
CG1 G1 0 4p
CG2 G2 0 4p

.tran 1u 5.1m 0 2u
.save v(vout) v(pg) v(fbp) v(hys)
.meas tran rise_v find v(vout) when v(pg)=0.5 rise=1
.meas tran fall_v find v(vout) when v(pg)=0.5 fall=1
.meas tran pg_early_v max v(pg) from=0 to=400u
.meas tran hys_mv param='(rise_v-fall_v)*1000'
.end
