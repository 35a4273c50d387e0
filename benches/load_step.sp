* load_step: the switches' stress after a load release and its return (review R4, R6).
* Hand-written.
*
* The whole mbar from RF-on at {vdd} V per half-winding (benches/coil.sp), PMU and trim
* of benches/common.sp. Load: 12 kohm (100 uA at 1.2 V) always, with 400 pF, and a
* conductance of 1/1090.9 ohm beside it, together 1 kohm, switched by the bench: on
* until 20 us (the gate bias settles within 10 us of RF-on), off (the release: 1 kohm to
* 100 uA) from 20 us with a 10 ns edge, on again at 30 us with a 10 ns edge, run to
* 40 us. The release finds VOUT clamped (2.4 V)
* or near the set point (1.8 V), and the shunt must take the released 1.1 mA at once:
* the fast path through the clamp's Miller capacitor, then the OTA.
*
* Figures:
*   vdg_peak_v       the largest drain-gate or drain-source voltage of MN1 and MN2
*                    (drains LA, LB; gates xdut.g1, xdut.g2; sources at VSS) over the
*                    whole run, RF-on included: the row load_step_stress, 3.3 V
*   vdg_release_v    the same over the release, 20 to 30 us
*   vout_peak_v      the highest VOUT over the run
*   vout_pre_v       mean VOUT over 18 to 20 us (1 kohm, before the release)
*   v_gb_pre_v       mean gate bias (GB) over 18 to 20 us, just before the release
*                    (review R11); v_gb_light_v the same over 28 to 30 us, before the return
*   vout_light_v     mean VOUT over 28 to 30 us (100 uA, after the release)
*   release_peak_v   the highest VOUT over 20 to 25 us
*   release_over_v   release_peak_v less the highest VOUT over 25 to 30 us: the release's
*                    overshoot over the settled ripple peak (review R6's cross-check)
*   reapply_min_v    the lowest VOUT over 30 to 35 us (the load's return)
.include "spice/mbar.spice"
.include "benches/common.sp"
.include "benches/coil.sp"

XCOIL LA LB VOUT mbar_coil va={vdd}
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f

RLOAD VOUT 0 12k
CLOAD VOUT 0 {cload}
* The switched part of the load: a bench conductance with 10 ns edges.
VSW SW 0 pwl(0 1 20u 1 20.01u 0 30u 0 30.01u 1)
BSW VOUT 0 I = v(sw) * v(vout) / 1090.9

* Step cap: 1/200 of the RF period.
.tran 0.18n 40u 0 0.37n
.save v(la) v(lb) v(vout) v(xdut.g1) v(xdut.g2) v(xdut.xgb.gb)

.meas tran dg1 max par('v(la) - v(xdut.g1)')
.meas tran dg2 max par('v(lb) - v(xdut.g2)')
.meas tran ds1 max v(la)
.meas tran ds2 max v(lb)
.meas tran rdg1 max par('v(la) - v(xdut.g1)') from=20u to=30u
.meas tran rdg2 max par('v(lb) - v(xdut.g2)') from=20u to=30u
.meas tran rds1 max v(la) from=20u to=30u
.meas tran rds2 max v(lb) from=20u to=30u
.meas tran vout_peak_v max v(vout)
.meas tran vout_pre_v avg v(vout) from=18u to=20u
.meas tran v_gb_pre_v avg v(xdut.xgb.gb) from=18u to=20u
.meas tran v_gb_light_v avg v(xdut.xgb.gb) from=28u to=30u
.meas tran vout_light_v avg v(vout) from=28u to=30u
.meas tran release_peak_v max v(vout) from=20u to=25u
.meas tran settled_peak max v(vout) from=25u to=30u
.meas tran reapply_min_v min v(vout) from=30u to=35u
.meas tran vdg_peak_v param='max(max(dg1, dg2), max(ds1, ds2))'
.meas tran vdg_release_v param='max(max(rdg1, rdg2), max(rds1, rds2))'
.meas tran release_over_v param='release_peak_v - settled_peak'
.end
