* rf_gap: power-good's return after an RF gap that collapses VOUT, beside its cold start
* Hand-written. benches/rf_gap_post.py reads the times from ENV and judges the waveform.
.include "spice/mbar.spice"
.include "benches/common.sp"
.include "benches/coil.sp"

* coil: RF-on at 0, off at 14 us, back at 19 us
VENV ENV 0 pwl(0 {vdd} 14u {vdd} 14.1u 0 19u 0 19.1u {vdd} 34u {vdd})
XCOIL LA LB VOUT ENV mbar_coil_am

* receiver and load
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
RLOAD VOUT 0 {rload}
CLOAD VOUT 0 {cload}

* Step cap: 1/200 of the RF period, and only the measured nodes saved.
.tran 0.18n 34u 0 0.37n
.save v(vout) v(pg) v(xdut.ibp) v(env)
.control
run
wrdata rf_gap.txt v(vout) v(pg) v(xdut.ibp) v(env)
.endc
.end
