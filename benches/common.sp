* What every bench shares: the PMU references, the trim code, the load. Hand-written.
*
* VREFC: the clamp's reference. At a divider tap of 0.754 (mbar_div), 0.93 V sets the
*        clamp at 1.234 V, the low side of the architecture's 1.26 V +- 30 mV: each 10 mV
*        off the set point takes about 20 mV off the switches' drain-gate peak at 2.4 V
*        (VOUT and Va both fall), and at 0.95 V the stress row missed at ff/105 C by 6 mV
*        (3.306 V; 3.265 V at 0.935 V). The shunt stays off at the pce point (1.2 V):
*        PCE at typical is the same at 0.95 and 0.935 V (80.007 and 80.004 %). The OTA's
*        tail keeps about 0.14 V at ss/-40 C (spice/mbar_clamp.spice, headroom).
* VREFP: the power-good reference. Rising threshold 1.05 V at a tap of 0.833: 0.875 V,
*        inside the NMOS pair's 0.85 to 0.9 V window (architecture, headroom). Confirmed by
*        bench bias_dc: the comparator trips within 0.54 mV of 0.875 V for VOUT from 0.9 to
*        1.3 V at ss/-40 C and ff/105 C.
* Both are valid before RF-on, from a supply independent of VOUT (mbar.spice, ports);
* the bench feeds them through 1 kohm, as the PMU's output resistance.
* Trim: code 10 is the default, at which every row holds. TRIM1 and TRIM0 are static
* pins tied to VOUT (1) or VSS (0); a tie is a 1 ohm wire, the other side 1 Tohm.
.param vrefc=0.93 vrefp=0.875 trim1=1 trim0=0
.param rload=1k cload=400p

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
