* ovp_trip: the overvoltage comparator's trip, release and delay on VOUT ramps, no RF
* mbar_div's FBO tap, mbar_ovp and MF in mbar_core; VREFC from the PMU of benches/common.sp
.include "benches/common.sp"

* VOUT: up to 1.2 V, a slow ramp from 1.26 V through the trip and back (5 mV/us), then a fast
* one (2.5 mV/ns) once MF's gate has been released
VS S 0 pwl(0 0 1u 1.2 5u 1.2 6u 1.26 38u 1.42 40u 1.42 72u 1.26 74u 1.2 84u 1.2 84.12u 1.5 85u 1.5)
RS S VOUT 1
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
XDIV VOUT FBC FBO FBP HYS 0 mbar_div
VH HYS 0 0
XOVP FBO VREFC VREFP SX 0 VO 0 mbar_ovp
VPO VOUT VO 0

* MF: drain at VOUT through an ammeter, source at VSS; the switches and MS, MX off, so the
* comparator's SG output is tied to VSS
VLA VOUT LA 0
XCORE LA 0 0 0 VOUT 0 SX 0 0 0 mbar_core

.tran 5n 85u 0 10n
.save v(vout) v(sx) v(xovp.sxb) i(vla) i(vs) i(vpo)

* trip and release, on the comparator's decision (SXB)
.meas tran trip_v find v(vout) when v(xovp.sxb)=0.6 fall=1 td=5u
.meas tran release_v find v(vout) when v(xovp.sxb)=0.6 rise=1 td=40u
.meas tran hys_mv param='(trip_v - release_v)*1000'
* delay: from the fast ramp's crossing of trip_v to MF sinking 4 mA
.meas tran t_mf when i(vla)=4m rise=1 td=84u
.meas tran delay_ns param='(t_mf - 84u - (trip_v - 1.2)/2.5e6)*1e9'
* current from VOUT at 1.2 V: the comparator alone, and with the three divider strings
.meas tran i_ovp_ua avg par('i(vpo)*1e6') from=4u to=5u
.meas tran i_ua avg par('-i(vs)*1e6') from=4u to=5u
.end
