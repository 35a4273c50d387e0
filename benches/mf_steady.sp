* mf_steady: whether MF fires on the clamped ripple, whole mbar in steady state
* RF-on at {vdd}: 1 kohm at 1.8 V, 100 uA at 2.4 V; settled by 28 us, watched from 28 to 36 us.
.include "spice/mbar.spice"
.include "benches/common.sp"
.include "benches/coil.sp"

* coil, circuit, PMU and load
XCOIL LA LB VOUT mbar_coil va={vdd}
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
RLOAD VOUT 0 {vdd < 2 ? 1k : 12k}
CLOAD VOUT 0 {cload}

* step cap 1/200 of the RF period; only the measured nodes saved
.tran 0.18n 36u 0 0.37n
.save v(vout) v(xdut.sx) v(xdut.xovp.sxb)

* mf_fired: 1 if the comparator's decision (SXB low) came at any time in the window, else 0
.meas tran sxb_min_v min v(xdut.xovp.sxb) from=28u to=36u
.meas tran vout_mean_v avg v(vout) from=28u to=36u
.meas tran mf_fired param='sxb_min_v < 0.5*vout_mean_v ? 1 : 0'
.meas tran sx_max_v max v(xdut.sx) from=28u to=36u
.meas tran vout_peak_v max v(vout) from=28u to=36u
.meas tran vout_min_v min v(vout) from=28u to=36u
.end
