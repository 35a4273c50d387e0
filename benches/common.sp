* What every bench shares: the PMU references, the trim code, the load

* references and trim code
* VREFC sits in the clamp's PMOS pair's input range; VREFP in power-good's NMOS pair's.
* Both are valid before RF-on (mbar.spice, ports), through the PMU's 1 kohm.
.param vrefc=0.35 vrefp=0.875 trim1=1 trim0=0
.param rload=1k cload=400p

* PMU: references and trim ties (a tie is 1 ohm, the open side 1 Tohm)
.subckt mbar_pmu VOUT VREFC VREFP TRIM1 TRIM0
VRC RC 0 {vrefc}
RRC RC VREFC 1k
VRP RP 0 {vrefp}
RRP RP VREFP 1k
RT1H TRIM1 VOUT {1+1e12*(1-trim1)}
RT1L TRIM1 0 {1+1e12*trim1}
RT0H TRIM0 VOUT {1+1e12*(1-trim0)}
RT0L TRIM0 0 {1+1e12*trim0}
.ends mbar_pmu
