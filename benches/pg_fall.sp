* pg_fall: power-good on a collapsing rail, RF stopped at {vdd} with 1 kohm || 400 pF
.include "spice/mbar.spice"
.include "benches/common.sp"
.include "benches/coil.sp"

* coil: RF-on at 0, stopped at 14 us within 0.1 us
VENV ENV 0 pwl(0 {vdd} 14u {vdd} 14.1u 0 18u 0)
XCOIL LA LB VOUT ENV mbar_coil_am

* receiver and load
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
RLOAD VOUT 0 {rload}
CLOAD VOUT 0 {cload}

* PG less VOUT
BOVER OVER 0 V=v(pg)-v(vout)

* Step cap: 1/200 of the RF period, and only the measured nodes saved.
.tran 0.18n 18u 0 0.37n
.save v(vout) v(pg) v(over)

* measurement
* A crossing that does not happen prints none; row pg_fall_ready holds PG high before the stop.
.meas tran vout_set_v avg v(vout) from=12u to=14u
.meas tran pg_set_min_v min v(pg) from=12u to=14u
.meas tran vout_pg_fall_v find v(vout) when v(pg)=0.3 fall=1 td=14u
.meas tran pg_at_085_v find v(pg) when v(vout)=0.85 fall=1 td=14u
.meas tran pg_over_vout_v max v(over) from=14u to=18u
.end
