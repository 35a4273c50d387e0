* rise_ramp: the rail after the amplitude ramps from 0 to {vdd} over 60 us, 1 kohm
.include "spice/mbar.spice"
.include "benches/common.sp"
.include "benches/coil.sp"

* coil: a ramp from RF-on, then {vdd} held for 10 us
VENV ENV 0 pwl(0 0 60u {vdd} 70u {vdd})
XCOIL LA LB VOUT ENV mbar_coil_am

* circuit, PMU and load
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
RLOAD VOUT 0 {rload}
CLOAD VOUT 0 {cload}

* step cap 1/200 of the RF period; only the measured nodes saved
.tran 0.18n 70u 0 0.37n
.save v(vout) v(xdut.sx) v(pg)
.control
run
wrdata rise.txt v(vout) v(xdut.sx) v(pg)
.endc
.end
