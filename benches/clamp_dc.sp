* clamp_dc: the clamp OTA's headroom at VOUT = 1.2 V (review R7), no RF. Hand-written.
*
* mbar_clamp with its bias from the real mbar_iref and VREFC from the PMU of
* benches/common.sp, driving the real shunt (mbar_core; its switches idle, LA LB G1 G2
* at VSS). The rail is 1.2 V for the reference, the shunt and the PMU; the clamp's own
* VOUT pin has its own source (VCL, with ammeter) so that it can be lowered alone. FBC
* comes from a bench source through 10 kohm. A transient, so the reference starts as it
* would (kit notes: no idle figure from .op):
*   0-20 us    everything ramps to 1.2 V, FBC to VREFC (benches/common.sp)
*   20-50 us   FBC = VREFC, balanced (45-50 us): tail_v (MN5's Vds), d1_v, vds_mn1_v
*              (D1 - TAIL), vsg_mp3_v, iclamp_ua (the clamp's current from VOUT: its
*              tail and pull-down)
*   50-90 us   FBC = 0.905 V = 0.754 x 1.2 V, the pce point (85-90 us): sg_low_v and
*              ishunt_ua, the shunt's current with SG driven low
*   90-130 us  FBC = 1.05 V (125-130 us): sg_high_v, vsd_mp4_v (VOUT - SG, what MP4
*              leaves at the top of SG's range)
*   130-230 us FBC = VREFC and the clamp's VOUT falls from 1.2 V to 0.5 V: vout_min_v
*              is where the clamp's current has fallen 10 % below its 1.2 V value (the
*              bias stack collapses), headroom_v = 1.2 V - vout_min_v
* Phases are long because SG slews slowly here: CC's far end is held by the source.
.include "spice/mbar.spice"
.include "benches/common.sp"

VS S 0 pwl(0 0 20u 1.2)
VCL CLS 0 pwl(0 0 20u 1.2 130u 1.2 230u 0.5)
VIQ CLS CLV 0
VFB FS 0 pwl(0 0 20u {vrefc} 50u {vrefc} 50.1u 0.905 90u 0.905 90.1u 1.05 130u 1.05 130.1u {vrefc})
RFB FS FBC 10k
XPMU S VREFC VREFP TRIM1 TRIM0 mbar_pmu
XREF S IBC IBP 0 mbar_iref
RIBP IBP 0 2.4Meg
XCL FBC VREFC IBC SG CLV 0 mbar_clamp
VISH S SD 0
XCORE 0 0 0 0 SD SG 0 TRIM1 TRIM0 0 mbar_core

.tran 0.1u 230u 0 0.2u
.save v(sg) v(clv) v(xcl.tail) v(xcl.d1) i(viq) i(vish) v(ibc)
.control
run
meas tran tail_v avg v(xcl.tail) from=45u to=50u
meas tran d1_v avg v(xcl.d1) from=45u to=50u
meas tran sg_bal_v avg v(sg) from=45u to=50u
meas tran iclamp avg i(viq) from=45u to=50u
meas tran sg_low_v avg v(sg) from=85u to=90u
meas tran ishunt avg i(vish) from=85u to=90u
meas tran sg_high_v avg v(sg) from=125u to=130u
let thr = 0.9 * iclamp
meas tran tdrop when i(viq)=$&thr fall=1 from=130u
meas tran vout_min_v find v(clv) at=$&tdrop
let vds_mn1_v = d1_v - tail_v
let vsg_mp3_v = 1.2 - d1_v
let iclamp_ua = iclamp * 1e6
let ishunt_ua = ishunt * 1e6
let vsd_mp4_v = 1.2 - sg_high_v
let headroom_v = 1.2 - vout_min_v
print vds_mn1_v vsg_mp3_v iclamp_ua ishunt_ua vsd_mp4_v headroom_v
.endc
.end
