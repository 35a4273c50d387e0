* ref_start: start-up and headroom of mbar_iref on VOUT ramps, dips and a forced start
* iref_ratio   lowest IBP current at the end of the ramps and dips over the forced start's (row ref_startup)
* start_v      VOUT at which IBP first reaches 90 % of the forced 1.2 V current on the 1 ms ramp R6
* hold_v       VOUT at which IBP falls below 90 % of it on the 1 ms ramp down, H
* hold_ibc_v   the same for IBC, into the clamp's diode
* i_forced_na, i_min_na, i_dip_na   the forced 1.2 V current, the lowest ramped one, the lowest in D1's dip
.include "benches/common.sp"

* one reference, loaded as in mbar
.subckt refcase VOUT
XREF VOUT IBC IBP 0 mbar_iref
VMC IBC IBCD 0
XDC IBCD IBCD 0 0 sg13_hv_nmos w=16u l=2u ng=4
VM IBP IBPD 0
XDP IBPD IBPD 0 0 sg13_hv_nmos w=10u l=2u ng=1
.ends refcase

* ramps to 1.0 V and 1.2 V in 1 us, 100 us and 1 ms
VR1 SR1 0 PWL(0 0 10u 0 11u 1.0)
VR2 SR2 0 PWL(0 0 10u 0 110u 1.0)
VR3 SR3 0 PWL(0 0 10u 0 1.01m 1.0)
VR4 SR4 0 PWL(0 0 10u 0 11u 1.2)
VR5 SR5 0 PWL(0 0 10u 0 110u 1.2)
VR6 SR6 0 PWL(0 0 10u 0 1.01m 1.2)

* dips to 0.3 V, fast and slow edges
VD1 SD1 0 PWL(0 0 10u 0 110u 1.2 1m 1.2 1.001m 0.3 1.201m 0.3 1.202m 1.2)
VD2 SD2 0 PWL(0 0 10u 0 110u 1.2 1m 1.2 1.1m 0.3 1.3m 0.3 1.4m 1.2)

* ramp down
VH SH 0 PWL(0 0 10u 0 110u 1.2 1m 1.2 2m 0.3)

* forced start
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
RH SH H 10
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
XH H refcase
XF1 F1 refcase
XF2 F2 refcase
.ic v(xf1.xref.vp)=0.45 v(xf1.xref.vn)=0.5 v(xf2.xref.vp)=0.65 v(xf2.xref.vn)=0.5

* currents against 90 % of the forced start's
BS6 S6 0 V='i(v.xr6.vm) - 0.9*i(v.xf2.vm)'
BHP HP 0 V='i(v.xh.vm) - 0.9*i(v.xf2.vm)'
BHC HC 0 V='i(v.xh.vmc) - 0.9*i(v.xf2.vmc)'

.tran 2u 3m 0 2u
.save i(v.xr1.vm) i(v.xr2.vm) i(v.xr3.vm) i(v.xr4.vm) i(v.xr5.vm) i(v.xr6.vm) i(v.xd1.vm) i(v.xd2.vm) i(v.xf1.vm) i(v.xf2.vm) v(s6) v(hp) v(hc)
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
.meas tran t_start when v(s6)=0 rise=1
.meas tran t_hold when v(hp)=0 fall=1 td=1m
.meas tran t_hold_ibc when v(hc)=0 fall=1 td=1m
.meas tran i_forced_na param='if2*1e9'
.meas tran i_min_na param='min(min(min(ir1,ir2),min(ir3,ir4)),min(min(ir5,ir6),min(id1,id2)))*1e9'
.meas tran i_dip_na param='idip*1e9'
.meas tran start_v param='1.2*(t_start - 10u)/1m'
.meas tran hold_v param='1.2 - 0.9*(t_hold - 1m)/1m'
.meas tran hold_ibc_v param='1.2 - 0.9*(t_hold_ibc - 1m)/1m'
* A forced current under 10 nA gives 0: a failed forced start is never a ratio.
.meas tran iref_ratio param='(if1 > 10e-9 && if2 > 10e-9) ? min(min(min(ir1,ir2),ir3)/if1, min(min(min(ir4,ir5),ir6),min(id1,id2))/if2) : 0'
.end
