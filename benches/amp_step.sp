* amp_step: the switches' stress after an amplitude step and two RF gaps, clamp idle before
* Whole mbar at 100 uA. The profile: 1.25 V until 20 us, {vdd} from 20 us, gaps of 2 us at
* 35 us and 5 us at 45 us. Then, at the specification's 2.4 V, the step alone, landing at six
* phases of the RF cycle: each run settles 15 us at 1.25 V (as settled as at 20 us) and steps
* T/12 later than the last, so the six cover half a period; the two switches make the other
* half the same.
.include "spice/mbar.spice"
.include "benches/common.sp"
.include "benches/coil.sp"

* coil and amplitude
.param tstep=20u
VENV ENV 0 pwl(0 1.25 {tstep} 1.25 {tstep+0.1u} {vdd} 35u {vdd} 35.1u 0 37u 0 37.1u {vdd}
+ 45u {vdd} 45.1u 0 50u 0 50.1u {vdd} 62u {vdd})
XCOIL LA LB VOUT ENV mbar_coil_am

* circuit, PMU and load
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
RLOAD VOUT 0 12k
CLOAD VOUT 0 {cload}

* step cap 1/200 of the RF period; only the measured nodes saved
.tran 0.18n 62u 0 0.37n
.save v(la) v(lb) v(vout) v(xdut.g1) v(xdut.g2) v(xdut.sg) v(xdut.sx) v(xdut.xgb.gb) v(pg) v(env)

* Measures are made here, since every run of the loop would repeat a .meas line.
* stress: the largest drain-gate or drain-source voltage of MN1 and MN2 (sources at VSS)
.control
run
let d1 = v(la) - v(xdut.g1)
let d2 = v(lb) - v(xdut.g2)
let dg = (d1 + d2 + abs(d1 - d2))/2
let ds = (v(la) + v(lb) + abs(v(la) - v(lb)))/2
let s = (dg + ds + abs(dg - ds))/2
meas tran vdg_run_v max s
meas tran vdg_step_v max s from=20u to=35u
meas tran vdg_gap_v max s from=35u to=62u

* levels before the step
meas tran vout_idle_v avg v(vout) from=18u to=20u
meas tran sg_idle_v avg v(xdut.sg) from=18u to=20u
meas tran v_gb_idle_v avg v(xdut.xgb.gb) from=18u to=20u

* VOUT's peaks and the long gap's droop
meas tran step_peak_v max v(vout) from=20u to=35u
meas tran gap_peak_v max v(vout) from=35u to=62u
meas tran gap_min_v min v(vout) from=45u to=50.1u

* gate bias through the gaps
meas tran v_gb_gap2us_v avg v(xdut.xgb.gb) from=35.1u to=37u
meas tran v_gb_gap5us_v avg v(xdut.xgb.gb) from=45.1u to=50u
meas tran gb_gap_min_v min v(xdut.xgb.gb) from=35u to=62u
meas tran gb_ret_max_v max v(xdut.xgb.gb) from=50.1u to=62u
meas tran gb_end_v avg v(xdut.xgb.gb) from=60u to=62u
let gb_return_over_mv = (gb_ret_max_v - gb_end_v)*1000
echo "gb_return_over_mv = $&gb_return_over_mv"

* power-good as VOUT falls through 0.85 V in the 5 us gap
meas tran pg_fall_v find v(pg) when v(vout)=0.85 fall=1 td=45u

* the step at six phases, at 2.4 V only, each run to 1.5 us after its step
set worst = $&vdg_run_v
meas tran amp_v find v(env) at=30u
if amp_v > 2
  foreach k 0 1 2 3 4 5
    let ts = 15u + $k*73.7463n/12
    set ts = $&ts
    alterparam tstep = $ts
    reset
    tran 0.18n 16.6u 0 0.37n
    let d1 = v(la) - v(xdut.g1)
    let d2 = v(lb) - v(xdut.g2)
    let dg = (d1 + d2 + abs(d1 - d2))/2
    let ds = (v(la) + v(lb) + abs(v(la) - v(lb)))/2
    let s = (dg + ds + abs(dg - ds))/2
    meas tran vdg_phase_v max s from=15u to=16.6u
    echo "phase $k: the step at $ts s"
    if vdg_phase_v > $worst
      set worst = $&vdg_phase_v
    end
  end
end

* the row's figure: the worst of the profile and, at 2.4 V, the six phases
echo "vdg_peak_v = $worst"

* the run's time, for tools/cpu_sum.py
rusage
.endc
.end
