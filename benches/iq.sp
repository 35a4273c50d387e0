* iq: quiescent current of the whole mbar from VOUT at 1.2 V, no RF
*
* The whole IP (spice/mbar.spice) with the PMU references and trim ties of
* benches/common.sp. VOUT comes from a source that ramps to 1.2 V in 100 us (so the
* reference starts as it would) and holds it to 1 ms; the ammeter VIQ carries every
* current into the VOUT pin: reference, gate bias, clamp (OTA and shunt), power-good
* and dividers. LA and LB are tied to the same source through 1 ohm each (the coil's DC
* path), with their own ammeters: the switches' and trim switches' leakage flows there,
* not through VOUT, and is printed beside iq as leak_ua. The PMU's trim ties hang on the
* source side, so their pA are in neither figure. No load resistor.
* Figures (averages over 0.9 to 1 ms): iq_ua, leak_ua; vout_v (the pin's voltage).
.include "spice/mbar.spice"
.include "benches/common.sp"

VS S 0 PWL(0 0 100u 1.2 1m 1.2)
VIQ S VO 0
RSO VO VOUT 1
VLA S LAS 0
RLA LAS LA 1
VLB S LBS 0
RLB LBS LB 1
XPMU S VREFC VREFP TRIM1 TRIM0 mbar_pmu
XM LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
CPG PG 0 20f

.tran 1u 1m 0 2u
.save i(viq) i(vla) i(vlb) v(vout)
.meas tran iq avg i(viq) from=0.9m to=1m
.meas tran ilk avg par('i(vla)+i(vlb)') from=0.9m to=1m
.meas tran vout_v avg v(vout) from=0.9m to=1m
.meas tran iq_ua param='iq*1e6'
.meas tran leak_ua param='ilk*1e6'
.end
