* whole: RF-on at {vdd} V per half-winding into 1 kohm || 400 pF, 50 us.
* Hand-written. The reference starts, VOUT settles and power-good asserts and stays high;
* at 1.0 V power-good stays low. benches/whole_post.py judges the waveform.
.include "spice/mbar.spice"
.include "benches/common.sp"
.include "benches/coil.sp"
XCOIL CA CB VOUT mbar_coil va={vdd}
VLA CA LA 0
VLB CB LB 0
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
RLOAD VOUT 0 {rload}
CLOAD VOUT 0 {cload}
* Step cap: 1/200 of the RF period.
.tran 0.18n 50u 0 0.37n
.save v(vout) v(pg) v(xdut.xgb.gb) v(xdut.ibc) v(xdut.sg)
.control
run
wrdata whole.txt v(vout) v(pg) v(xdut.xgb.gb) v(xdut.ibc) v(xdut.sg)
.endc
