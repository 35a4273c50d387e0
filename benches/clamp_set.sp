* clamp_set: the clamp's set point at about 100 uA and 5 mA of shunt current, no RF
* VOUT is fed from a current source; what the quiescent current leaves flows in MS.
.include "spice/mbar.spice"
.include "benches/common.sp"

* feed: 105 uA from 0 V (uic), 5.005 mA from 100 us, 10 ns edge
IIN 0 VIN pwl(0 105u 100u 105u 100.01u 5.005m 200u 5.005m)
VIQ VIN VOUT 0

* coil's DC path: LA and LB at VOUT, so MX carries nothing
RLA VOUT LA 1
RLB VOUT LB 1

XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
XM LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
CPG PG 0 20f
CLOAD VOUT 0 {cload}

* trtol 1: the steps of 100 ns end at the overvoltage comparator's release, whose edge the
* default truncation check can miss
.option trtol=1
.tran 0.05u 200u 0 0.1u uic
.save v(vout)
.control
run
wrdata clamp_set.txt v(vout)
.endc
.end
