* ref_start: start-up of the current reference on VOUT ramps and after a dip
*
* mbar_iref alone, loaded as in mbar: IBG into mbar_gbias (the 3 mm diode and its two
* rhigh gate resistors, with the switches' 4 pF of gate at their far ends), IBC and IBP
* into NMOS diodes of W/L = 10/2 (the clamp's and the comparator's bias inputs). Each
* case is its own copy of the reference with its own VOUT source through 10 ohm; the
* reference current is the one the IBP leg delivers (ammeter VMx in series with its
* diode), taken at 2.99 ms, 10 us before the end of the run.
*
* Ramps from 0 V (starting at 10 us):
*   R1 1 us, R2 100 us, R3 1 ms to 1.0 V (the least rail);
*   R4 1 us, R5 100 us, R6 1 ms to 1.2 V;
*   D1 up in 100 us to 1.2 V, at 1 ms a dip to 0.3 V in 1 us, held 200 us, back in 1 us;
*   D2 the same dip with 100 us edges (slow fall, slow return).
* Forced start: F1 at 1.0 V and F2 at 1.2 V from t = 0, their mirror gates VP and VN
*   set by .ic near the running point, so that they run whatever the start-up does.
* iref_ratio = the lowest of R1..R3 over F1 and of R4..R6, D1, D2 over F2. A forced
*   current under 10 nA gives iref_ratio = 0 (a failed forced start is never a ratio).
* Also printed: i_forced_na (F2, nA), i_min_na (the lowest of the ramped cases, nA).
.include "benches/common.sp"

.subckt refcase VOUT
XREF VOUT IBC IBP 0 mbar_iref
XGB VOUT G1 G2 0 mbar_gbias
CG1 G1 0 4p
CG2 G2 0 4p
XDC IBC IBC 0 0 sg13_hv_nmos w=10u l=2u ng=1
VM IBP IBPD 0
XDP IBPD IBPD 0 0 sg13_hv_nmos w=10u l=2u ng=1
.ends refcase

VR1 SR1 0 PWL(0 0 10u 0 11u 1.0)
VR2 SR2 0 PWL(0 0 10u 0 110u 1.0)
VR3 SR3 0 PWL(0 0 10u 0 1.01m 1.0)
VR4 SR4 0 PWL(0 0 10u 0 11u 1.2)
VR5 SR5 0 PWL(0 0 10u 0 110u 1.2)
VR6 SR6 0 PWL(0 0 10u 0 1.01m 1.2)
VD1 SD1 0 PWL(0 0 10u 0 110u 1.2 1m 1.2 1.001m 0.3 1.201m 0.3 1.202m 1.2)
VD2 SD2 0 PWL(0 0 10u 0 110u 1.2 1m 1.2 1.1m 0.3 1.3m 0.3 1.4m 1.2)
VF1 SF1 0 1.0
VF2 SF2 0 1.2
RR1 SR1 R1 10
RR2 SR2 R2 10
RR3 SR3 R3 10
RR4 SR4 R4 10
RR5 SR5 R5 10
RR6 SR6 R6 10
RD1 SD1 D1 10
RD2 SD2 D2 10
RF1 SF1 F1 10
RF2 SF2 F2 10
XR1 R1 refcase
XR2 R2 refcase
XR3 R3 refcase
XR4 R4 refcase
XR5 R5 refcase
XR6 R6 refcase
XD1 D1 refcase
XD2 D2 refcase
XF1 F1 refcase
XF2 F2 refcase
.ic v(xf1.xref.vp)=0.4 v(xf1.xref.vn)=0.55 v(xf2.xref.vp)=0.6 v(xf2.xref.vn)=0.55

.tran 2u 3m 0 2u
.save i(v.xr1.vm) i(v.xr2.vm) i(v.xr3.vm) i(v.xr4.vm) i(v.xr5.vm) i(v.xr6.vm) i(v.xd1.vm) i(v.xd2.vm) i(v.xf1.vm) i(v.xf2.vm)
.meas tran ir1 find i(v.xr1.vm) at=2.99m
.meas tran ir2 find i(v.xr2.vm) at=2.99m
.meas tran ir3 find i(v.xr3.vm) at=2.99m
.meas tran ir4 find i(v.xr4.vm) at=2.99m
.meas tran ir5 find i(v.xr5.vm) at=2.99m
.meas tran ir6 find i(v.xr6.vm) at=2.99m
.meas tran id1 find i(v.xd1.vm) at=2.99m
.meas tran id2 find i(v.xd2.vm) at=2.99m
.meas tran if1 find i(v.xf1.vm) at=2.99m
.meas tran if2 find i(v.xf2.vm) at=2.99m
.meas tran idip min i(v.xd1.vm) from=1.1m to=1.2m
.meas tran i_forced_na param='if2*1e9'
.meas tran i_min_na param='min(min(min(ir1,ir2),min(ir3,ir4)),min(min(ir5,ir6),min(id1,id2)))*1e9'
.meas tran i_dip_na param='idip*1e9'
.meas tran iref_ratio param='(if1 > 10e-9 && if2 > 10e-9) ? min(min(min(ir1,ir2),ir3)/if1, min(min(min(ir4,ir5),ir6),min(id1,id2))/if2) : 0'
.end
