* rise_step: the rail after the amplitude steps from 1.25 V to {vdd} and stays, 100 uA
.include "spice/mbar.spice"
.include "benches/common.sp"
.include "benches/coil.sp"

* coil: 1.25 V until 20 us, then {vdd} held for 32 us
VENV ENV 0 pwl(0 1.25 20u 1.25 20.1u {vdd} 52u {vdd})
XCOIL LA LB VOUT ENV mbar_coil_am

* circuit, PMU and load
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
RLOAD VOUT 0 12k
CLOAD VOUT 0 {cload}

* step cap 1/200 of the RF period; only the measured nodes saved
.tran 0.18n 52u 0 0.37n
.save v(vout) v(xdut.sx) v(pg)
.control
run
wrdata rise.txt v(vout) v(xdut.sx) v(pg)
.endc
.end
