* clamp_dc: the clamp OTA's levels and headroom at VOUT = 1.2 V, no RF
* A transient so that the reference starts as it would; SG slews slowly, since CC's far end is held.
.include "spice/mbar.spice"
.include "benches/common.sp"

* rail and references: the OTA's own VOUT pin has its own source, to be lowered alone
VS S 0 pwl(0 0 20u 1.2)
VCL CLS 0 pwl(0 0 20u 1.2 130u 1.2 230u 0.5)
VIQ CLS CLV 0
XPMU S VREFC VREFP TRIM1 TRIM0 mbar_pmu
XREF S IBC IBP 0 mbar_iref
RIBP IBP 0 2.4Meg

* FBC through 10 kohm: the pce point (VOUT 1.2 V), balanced, 50 mV over VREFC, balanced
* FBC starts at 0, so SG reaches the pce point's level from below and settles at once.
.param fbpce={vrefc*1.2/1.234}
VFB FS 0 pwl(0 0 20u 0 20.1u {fbpce} 50u {fbpce} 50.1u {vrefc} 90u {vrefc} 90.1u {vrefc+0.05} 130u {vrefc+0.05} 130.1u {vrefc})
RFB FS FBC 10k

* the clamp and the real shunts (switches idle)
XCL FBC VREFC IBC SG CLV 0 mbar_clamp
VISH S SD 0
XCORE 0 0 0 0 SD SG 0 TRIM1 TRIM0 0 mbar_core

.tran 0.1u 230u 0 0.2u
.save v(sg) v(clv) v(xcl.tail) v(xcl.d1) i(viq) i(vish) v(ibc)
.control
run
meas tran sg_low_v avg v(sg) from=45u to=50u
meas tran ishunt avg i(vish) from=45u to=50u
meas tran tail_v avg v(xcl.tail) from=85u to=90u
meas tran d1_v avg v(xcl.d1) from=85u to=90u
meas tran iclamp avg i(viq) from=85u to=90u
meas tran sg_high_v avg v(sg) from=125u to=130u
meas tran tail_high avg v(xcl.tail) from=125u to=130u
* a .meas level that is another measure's result works only here ($&)
let thr = 0.9 * iclamp
meas tran tdrop when i(viq)=$&thr fall=1 from=130u
meas tran vout_min_v find v(clv) at=$&tdrop
let vsd_tail_v = 1.2 - tail_v
let vsd_mp1_v = tail_v - d1_v
let iclamp_ua = iclamp * 1e6
let ishunt_ua = ishunt * 1e6
let vsd_mp2_v = tail_high - sg_high_v
let headroom_v = 1.2 - vout_min_v
print vsd_tail_v vsd_mp1_v iclamp_ua ishunt_ua vsd_mp2_v headroom_v
.endc
.end
