* amp_step: the switches' stress after an amplitude step and RF gaps, clamp idle before.
* Hand-written.
*
* The whole mbar at 100 uA (12 kohm || 400 pF), PMU and trim of benches/common.sp, the
* coil of benches/coil.sp with its amplitude set by node ENV (mbar_coil_am), driven here:
*   0 us        RF-on at 1.25 V per half-winding: VOUT settles below the set point, the
*               shunt idle and SG at its idle level; the gate bias settles within 10 us
*   20 us       the amplitude steps to {vdd} within 0.1 us; the tank rings up over about
*               0.5 us and VOUT rises at up to 10 V/us: the clamp acts from idle, first
*               through its Miller capacitor
*   32 us       a 1 us RF gap (ENV to 0 and back within 0.1 us each)
*   42 us       a 3 us RF gap: VOUT falls by about 0.75 V (100 uA from 400 pF), SG with it,
*               and the RF returns at full amplitude onto a low rail
*   52 us       end
*
* Figures:
*   vdg_peak_v     the largest drain-gate or drain-source voltage of MN1 and MN2 (drains
*                  LA, LB; gates xdut.g1, xdut.g2; sources at VSS) over the whole run:
*                  the row amp_step_stress, 3.3 V
*   vdg_step_v     the same over 20 to 32 us (the step)
*   vdg_gap_v      the same over 32 to 52 us (the gaps and the returns)
*   vout_idle_v    mean VOUT over 18 to 20 us (before the step)
*   sg_idle_v      mean SG over 18 to 20 us
*   v_gb_idle_v    mean gate bias (GB) over 18 to 20 us, just before the step (review R11)
*   v_gb_gap_v     mean gate bias over 40 to 42 us, just before the 3 us gap
*   step_peak_v    the highest VOUT over 20 to 32 us
*   gap_peak_v     the highest VOUT over 32 to 52 us
*   gap_min_v      the lowest VOUT over 42 to 47 us (the long gap's droop)
*   gb_gap_min_v   the lowest gate bias over the gaps and returns, 32 to 52 us
*   gb_return_over_mv  the gate bias's highest value after the 3 us gap's return over
*                  its mean at the end, 50 to 52 us
.include "spice/mbar.spice"
.include "benches/common.sp"
.include "benches/coil.sp"

VENV ENV 0 pwl(0 1.25 20u 1.25 20.1u {vdd} 32u {vdd} 32.1u 0 33u 0 33.1u {vdd}
+ 42u {vdd} 42.1u 0 45u 0 45.1u {vdd} 52u {vdd})
XCOIL LA LB VOUT ENV mbar_coil_am
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
RLOAD VOUT 0 12k
CLOAD VOUT 0 {cload}

* Step cap: 1/200 of the RF period.
.tran 0.18n 52u 0 0.37n
.save v(la) v(lb) v(vout) v(xdut.g1) v(xdut.g2) v(xdut.sg) v(xdut.xgb.gb)

.meas tran dg1 max par('v(la) - v(xdut.g1)')
.meas tran dg2 max par('v(lb) - v(xdut.g2)')
.meas tran ds1 max v(la)
.meas tran ds2 max v(lb)
.meas tran sdg1 max par('v(la) - v(xdut.g1)') from=20u to=32u
.meas tran sdg2 max par('v(lb) - v(xdut.g2)') from=20u to=32u
.meas tran sds1 max v(la) from=20u to=32u
.meas tran sds2 max v(lb) from=20u to=32u
.meas tran gdg1 max par('v(la) - v(xdut.g1)') from=32u to=52u
.meas tran gdg2 max par('v(lb) - v(xdut.g2)') from=32u to=52u
.meas tran gds1 max v(la) from=32u to=52u
.meas tran gds2 max v(lb) from=32u to=52u
.meas tran vout_idle_v avg v(vout) from=18u to=20u
.meas tran sg_idle_v avg v(xdut.sg) from=18u to=20u
.meas tran v_gb_idle_v avg v(xdut.xgb.gb) from=18u to=20u
.meas tran v_gb_gap_v avg v(xdut.xgb.gb) from=40u to=42u
.meas tran step_peak_v max v(vout) from=20u to=32u
.meas tran gap_peak_v max v(vout) from=32u to=52u
.meas tran gap_min_v min v(vout) from=42u to=47u
.meas tran gb_gap_min_v min v(xdut.xgb.gb) from=32u to=52u
.meas tran gb_ret_max_v max v(xdut.xgb.gb) from=45.1u to=52u
.meas tran gb_end_v avg v(xdut.xgb.gb) from=50u to=52u
.meas tran gb_return_over_mv param='(gb_ret_max_v - gb_end_v)*1000'
.meas tran vdg_peak_v param='max(max(dg1, dg2), max(ds1, ds2))'
.meas tran vdg_step_v param='max(max(sdg1, sdg2), max(sds1, sds2))'
.meas tran vdg_gap_v param='max(max(gdg1, gdg2), max(gds1, gds2))'
.end
