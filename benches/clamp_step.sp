* clamp_step: the clamp loop in time, a VREFC step and a load release at both points
* Two whole circuits in one run: light at {vdd} into 1 kohm, full at 2.4 V into 100 uA.
.include "spice/mbar.spice"
.include "benches/common.sp"
.include "benches/coil.sp"

* VREFC 2 % up at 18 us, 10 ns edge, through the PMU's 1 kohm; trims and VREFP from the PMU
.param tref=18u tload=30u
VRC RC 0 pwl(0 {vrefc} {tref} {vrefc} {tref+10n} {1.02*vrefc})

* light point
XCOILA LAA LBA VOA mbar_coil va={vdd}
XA LAA LBA VOA 0 VREFCA VREFPA TRIMA1 TRIMA0 PGA mbar
XPMUA VOA VRCA VREFPA TRIMA1 TRIMA0 mbar_pmu
RRCA RC VREFCA 1k
CPGA PGA 0 20f
RLA VOA 0 1.0909k
CLA VOA 0 {cload}

* full point
XCOILB LAB LBB VOB mbar_coil va=2.4
XB LAB LBB VOB 0 VREFCB VREFPB TRIMB1 TRIMB0 PGB mbar
XPMUB VOB VRCB VREFPB TRIMB1 TRIMB0 mbar_pmu
RRCB RC VREFCB 1k
CPGB PGB 0 20f
CLB VOB 0 {cload}

* load release: 100 uA (12 kohm at 1.2 V) off at 30 us, 10 ns edge
VSW SW 0 pwl(0 1 {tload} 1 {tload+10n} 0)
BSWA VOA 0 I = v(sw) * v(voa) / 12k
BSWB VOB 0 I = v(sw) * v(vob) / 12k

* save only the two VOUTs: the run is 42 us at a 0.37 ns step
.tran 0.18n 42u 0 0.37n
.save v(voa) v(vob)
.control
run
wrdata clamp_step.txt v(voa) v(vob)
.endc
.end
