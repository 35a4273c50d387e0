* The receiving coil and its driver: a bench part, outside the IP, of ideal L, K, R, C.
* Hand-written.
*
* Secondary: two half-windings LH of 62.81 nH, coupled at k = 0.99, so end to end
*   L2 = 2 LH (1 + 0.99) = 0.25 uH,
* tuned at f0 = 13.56 MHz by an off-chip capacitor across LA-LB,
*   CTUNE = 1/(w0^2 L2) = 551.0 pF.
* Primary: LP = 1 uH, series-tuned by CP = 1/(w0^2 LP), driven from a 50 ohm sine source.
* Each half couples to the primary at KP, so the primary-to-secondary mutual is
*   M = 2 KP sqrt(LP LH).
* Seen from the secondary, the tuned primary is RS (50 ohm) reflected in series,
*   r = (w0 M)^2 / RS, which is a parallel resistance across the tank of
*   RP = (w0 L2)^2 / r = RS L2 / (KP_total^2 LP) with KP_total = M / sqrt(LP L2).
* The specification's Q of 20 with the source attached sets RP = Q w0 L2 = 426 ohm:
*   KP_total^2 = RS L2 / (RP LP) = 0.02934, M = 85.64 nH, KP = M/(2 sqrt(LP LH)) = 0.1709.
* Open-circuit gain: with both loops tuned at w0 the primary current is zero and the
* secondary loop carries VS/(j w0 M), so the voltage across CTUNE is VS L2/M end to end,
* and per half-winding VA = VS L2/(2M). The source amplitude for an open-circuit
* amplitude VA per half-winding is therefore
*   VS = VA * GAIN, GAIN = 2M/L2 = 0.6851.
* tests/test_coil.py checks it by .ac with the rectifier removed (within 1 %).
*
* Ports: LA LB (the coil ends) and CT (the centre tap, the rectifier's output).
* mbar_coil: parameter va, the open-circuit amplitude per half-winding in volts, from
* RF-on at t = 0 (its source also carries an AC magnitude of va * GAIN for .ac).
* mbar_coil_am: the same coil with its amplitude set by the voltage of node ENV (1 V of
* ENV is 1 V of open-circuit amplitude), for amplitude ramps, steps and gaps; the bench
* drives ENV with a PWL source.
.param coil_f0=13.56e6 coil_lh=62.81e-9 coil_lp=1e-6 coil_kh=0.99 coil_rs=50 coil_q=20
.param coil_l2='2*coil_lh*(1+coil_kh)' coil_w0='2*3.14159265358979*coil_f0'
.param coil_rp='coil_q*coil_w0*coil_l2' coil_ktot='sqrt(coil_rs*coil_l2/(coil_rp*coil_lp))'
.param coil_m='coil_ktot*sqrt(coil_lp*coil_l2)'
.param coil_kp='coil_m/(2*sqrt(coil_lp*coil_lh))' coil_gain='2*coil_m/coil_l2'

* The tank: S is the 50 ohm source's driven end.
.subckt mbar_tank LA LB CT S
RS S P1 {coil_rs}
CP P1 P2 {1/(coil_w0*coil_w0*coil_lp)}
LP P2 0 {coil_lp}
LHA LA CT {coil_lh}
LHB CT LB {coil_lh}
KPA LP LHA {coil_kp}
KPB LP LHB {coil_kp}
KAB LHA LHB {coil_kh}
CTUNE LA LB {1/(coil_w0*coil_w0*coil_l2)}
.ends mbar_tank

.subckt mbar_coil LA LB CT params: va=1.8
VS S 0 dc 0 ac {va*coil_gain} sin(0 {va*coil_gain} {coil_f0})
XT LA LB CT S mbar_tank
.ends mbar_coil

.subckt mbar_coil_am LA LB CT ENV
BS S 0 V = {coil_gain} * v(ENV) * sin({coil_w0} * time)
XT LA LB CT S mbar_tank
.ends mbar_coil_am
