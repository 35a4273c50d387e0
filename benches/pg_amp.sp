* pg_amp: power-good against the coil amplitude, whole circuit, 1 kohm || 400 pF.
* Hand-written. Review R8 and review case S3 (doc/design_review.rst), the amplitude drop:
*   0 us      RF-on at 1.30 V per half-winding (VOUT about 0.95 V, below the threshold)
*   15-55 us  a slow ramp to 1.65 V (VOUT about 1.2 V, some 6 mV per us: 0.5 mV per RF
*             cycle, slow against the ripple and the FBP filter): PG must rise exactly once
*   60 us     a step to {vdd} (1.8 V at every corner), held; PG stays high
*   75 us     a drop to 1.0 V within 0.1 us; PG must fall once and end below 0.3 V
*   95 us     end
* benches/pg_amp_post.py counts the edges.
.include "spice/mbar.spice"
.include "benches/common.sp"
.include "benches/coil.sp"
VENV ENV 0 pwl(0 1.30 15u 1.30 55u 1.65 60u 1.65 60.1u {vdd} 75u {vdd} 75.1u 1.0 95u 1.0)
XCOIL CA CB VOUT ENV mbar_coil_am
VLA CA LA 0
VLB CB LB 0
XDUT LA LB VOUT 0 VREFC VREFP TRIM1 TRIM0 PG mbar
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
CPG PG 0 20f
RLOAD VOUT 0 {rload}
CLOAD VOUT 0 {cload}
.tran 0.18n 95u 0 0.37n
.save v(vout) v(pg) v(env)
.control
run
wrdata pg_amp.txt v(vout) v(pg) v(env)
.endc
