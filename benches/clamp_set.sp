* clamp_set: the clamp's set point, VOUT at 100 uA and 5 mA of shunt current, no RF.
* Hand-written. A short bench for the mismatch run of review R14: the OTA's offset moves
* the set point, hence clamp_level and the stress rows.
*
* The whole mbar with the PMU and trim of benches/common.sp. VOUT is fed from a bench
* current source into 400 pF, with no load: the current it pushes in, less the
* quiescent current (6.5 uA at tt in bench iq; 4.5 and 15 uA at slow and fast, run by
* hand, docs/notes/gate-bias.md), is the current that the
* shunt MS sinks at the set point. LA and LB are tied to VOUT through 1 ohm each (the
* coil's DC path), so the coil shunt MX has no drain-source voltage and carries nothing.
* The run starts from every node at 0 V (uic): the current source charges VOUT from 0.
*   0 to 100 us     105 uA: VOUT charges, the reference starts, the clamp settles with
*                   about 100 uA in the shunt
*   100 to 200 us   5.005 mA (10 ns edge): about 5 mA in the shunt
* benches/clamp_set_post.py prints the figures: vout_light_v and vout_full_v, the means
* of VOUT over the last 20 us of each step (the set point at about 100 uA and 5 mA), and
* their drift (the mean over the last 10 us against the 10 us before); a drift of 1 mV
* or more, or a run short of 200 us, is no figure.
* The mismatch of each sample is signoff's (samples = 30, its fixed seeds).
.include "spice/mbar.spice"
.include "benches/common.sp"

IIN 0 VIN pwl(0 105u 100u 105u 100.01u 5.005m 200u 5.005m)
VIQ VIN VOUT 0
RLA VOUT LA 1
RLB VOUT LB 1
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
XM LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
CPG PG 0 20f
CLOAD VOUT 0 {cload}

.tran 0.05u 200u 0 0.1u uic
.save v(vout)
.control
run
wrdata clamp_set.txt v(vout)
.endc
.end
