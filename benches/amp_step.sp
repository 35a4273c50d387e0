* amp_step: the switches' stress after an amplitude step and two RF gaps, clamp idle before
* Whole mbar at 100 uA; 1.25 V until 20 us, {vdd} from 20 us, gaps of 2 us at 35 us and 5 us at 45 us.
.include "spice/mbar.spice"
.include "benches/common.sp"
.include "benches/coil.sp"

* coil and amplitude
VENV ENV 0 pwl(0 1.25 20u 1.25 20.1u {vdd} 35u {vdd} 35.1u 0 37u 0 37.1u {vdd}
+ 45u {vdd} 45.1u 0 50u 0 50.1u {vdd} 62u {vdd})
XCOIL LA LB VOUT ENV mbar_coil_am

* circuit, PMU and load
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
RLOAD VOUT 0 12k
CLOAD VOUT 0 {cload}

* step cap 1/200 of the RF period; only the measured nodes saved
.tran 0.18n 62u 0 0.37n
.save v(la) v(lb) v(vout) v(xdut.g1) v(xdut.g2) v(xdut.sg) v(xdut.sx) v(xdut.xgb.gb) v(pg)

* stress: drain-gate and drain-source of MN1, MN2 over the run, the step, the gaps
.meas tran dg1 max par('v(la) - v(xdut.g1)')
.meas tran dg2 max par('v(lb) - v(xdut.g2)')
.meas tran ds1 max v(la)
.meas tran ds2 max v(lb)
.meas tran sdg1 max par('v(la) - v(xdut.g1)') from=20u to=35u
.meas tran sdg2 max par('v(lb) - v(xdut.g2)') from=20u to=35u
.meas tran sds1 max v(la) from=20u to=35u
.meas tran sds2 max v(lb) from=20u to=35u
.meas tran gdg1 max par('v(la) - v(xdut.g1)') from=35u to=62u
.meas tran gdg2 max par('v(lb) - v(xdut.g2)') from=35u to=62u
.meas tran gds1 max v(la) from=35u to=62u
.meas tran gds2 max v(lb) from=35u to=62u
.meas tran vdg_peak_v param='max(max(dg1, dg2), max(ds1, ds2))'
.meas tran vdg_step_v param='max(max(sdg1, sdg2), max(sds1, sds2))'
.meas tran vdg_gap_v param='max(max(gdg1, gdg2), max(gds1, gds2))'

* levels before the step
.meas tran vout_idle_v avg v(vout) from=18u to=20u
.meas tran sg_idle_v avg v(xdut.sg) from=18u to=20u
.meas tran v_gb_idle_v avg v(xdut.xgb.gb) from=18u to=20u

* VOUT's peaks and the long gap's droop
.meas tran step_peak_v max v(vout) from=20u to=35u
.meas tran gap_peak_v max v(vout) from=35u to=62u
.meas tran gap_min_v min v(vout) from=45u to=50.1u

* gate bias through the gaps
.meas tran v_gb_gap2us_v avg v(xdut.xgb.gb) from=35.1u to=37u
.meas tran v_gb_gap5us_v avg v(xdut.xgb.gb) from=45.1u to=50u
.meas tran gb_gap_min_v min v(xdut.xgb.gb) from=35u to=62u
.meas tran gb_ret_max_v max v(xdut.xgb.gb) from=50.1u to=62u
.meas tran gb_end_v avg v(xdut.xgb.gb) from=60u to=62u
.meas tran gb_return_over_mv param='(gb_ret_max_v - gb_end_v)*1000'

* power-good as VOUT falls through 0.85 V in the 5 us gap
.meas tran pg_fall_v find v(pg) when v(vout)=0.85 fall=1 td=45u
.end
