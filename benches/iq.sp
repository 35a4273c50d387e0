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
* benches/iq_post.py judges the waveform (review R15): iq_ua, the mean current into the
* VOUT pin over 0.9 to 1 ms, is a figure only when VOUT is 1.2 V +- 10 mV there and the
* reference is up (the clamp's and the comparator's bias diodes, IBC and IBP, at or above
* 0.25 V; a dead reference leaves them near 0 V and iq near the dividers' 1.2 uA).
* Also printed: leak_ua, vout_v, ibc_v, ibp_v.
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
.save i(viq) i(vla) i(vlb) v(vout) v(xm.ibc) v(xm.ibp)
.control
run
wrdata iq.txt i(viq) i(vla) i(vlb) v(vout) v(xm.ibc) v(xm.ibp)
.endc
.end
