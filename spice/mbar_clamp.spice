* mbar_clamp: the output clamp's error amplifier. Hand-written.
*
* A five-transistor OTA (NMOS pair MN1/MN2 on a tail MN5, PMOS mirror MP3/MP4) compares
* FBC, 0.754 of VOUT from mbar_div, with VREFC = 0.93 V and drives SG, the gate of the
* shunt MS in mbar_core: set point 0.93 / 0.754 = 1.234 V (benches/common.sp says why
* 0.93 V and not 0.95 V). FBC rising lifts SG (FBC sits
* on the diode side, VREFC on the output side), so the shunt sinks more and VOUT falls.
*
* CC, 10 pF from VOUT to SG, is the Miller capacitor of the loop OTA -> MS -> VOUT: it
* sets the loop's crossover (beta gm_OTA / 2 pi CC; 25 to 170 kHz over the corners and
* points in benches/clamp_ac.py) and splits the poles; and it is the fast local path: a
* step of VOUT moves SG by CC / (CC + C_SG) = 0.9 of itself within the same RF cycle,
* so at RF-on the shunt acts within nanoseconds and holds VOUT near 0.9 to 1.0 V until
* the reference starts and the OTA takes over.
* RPD, 10 Mohm, is the SG pull-down: with no bias current (reference not yet up) it takes
* SG back to VSS, so a VOUT that rises slowly leaves the shunt off, and after a fast rise
* (RF-on) SG lets go at RPD / CC rates (VOUT climbs at about 10 mV/us while the shunt
* holds it). Its current, at most 0.13 uA, costs a few mV of offset; 2 Mohm cost 20 mV
* and held the loop's DC gain to about 30 (docs/notes/clamp.md).
*
* The low end of SG is the tail node, VREFC - Vgs(MN2): a weak-inversion pair would put
* it at 0.55 V at ff/105 C, where the 600 um shunt already sinks 0.2 mA at 1.2 V. The pair
* is therefore narrow and long (W/L = 4/2, moderate inversion at 1 uA), so SG idles at
* 0.33 V at ff/105 C with VOUT = 1.2 V (shunt 5.5 uA) and the tail keeps 0.15 V at
* ss/-40 C (VREFC 0.93 V).
*
* Currents at VOUT = 1.2 V (benches/clamp_dc.sp): 1.95 uA from VOUT at tt (1.34 uA at
* ss/-40 C, 2.79 uA at ff/105 C: the tail follows mbar_iref's PTAT current), plus IBC.
*
* Set point (a DC sweep of VOUT with an ideal 0.754 divider, IBC = 250 nA and VREFC 0.95 V
* through 1 kohm, run outside the benches; shunt current includes the OTA's own; with
* VREFC now 0.93 V every value is about 26 mV lower):
*   corner      VOUT at shunt 100 uA   1 mA     5 mA     SG at 5 mA
*   ss/-40 C    1.266                  1.268    1.270    0.96 V
*   tt/27 C     1.265                  1.267    1.270    0.88 V
*   ff/105 C    1.261                  1.267    1.272    0.80 V
*
* Headroom at VOUT = 1.2 V (benches/clamp_dc.sp, a transient with the real mbar_iref,
* run by `signoff sim signoff/mbar.toml clamp_dc --corner slow|fast`):
* with VREFC = 0.93 V:
*   ss/-40 C: tail node (MN5's Vds) 0.148 V against about 0.08 V (4 UT) needed; MN1 Vds
*     0.260 V; MP3 Vsg 0.79 V; SG spans 0.172 to 1.194 V; the OTA's current holds within
*     10 % down to VOUT = 0.869 V: 0.331 V of headroom.
*   ff/105 C: tail node 0.266 V; MN1 Vds 0.371 V; MP3 Vsg 0.56 V; SG spans 0.331 to
*     1.178 V; the current holds down to VOUT = 0.674 V: 0.526 V of headroom.
*
* Ports: FBC    divided VOUT (mbar_div), the OTA's non-inverting input
*        VREFC  0.93 V from the PMU, the inverting input
*        IBC    bias current, about 250 nA sourced by mbar_iref into MN6
*        SG     the shunt's gate (mbar_core), the OTA's output
*        VOUT   the rail, this block's supply
*        VSS    ground
.subckt mbar_clamp FBC VREFC IBC SG VOUT VSS
* Bias: MN6 is the diode at IBC, four fingers of 4/2; MN5 the tail, 32 of them (2 uA).
* MN6 is wide so that its Vgs leaves the reference's IBC leg its Vsd at VOUT = 0.72 V, cold.
XMN6 IBC IBC VSS VSS sg13_hv_nmos w=16u l=2u ng=4
XMN5 TAIL IBC VSS VSS sg13_hv_nmos w=128u l=2u ng=32
* Input pair, W/L = 4/2 (see above); 8 um^2 each: sigma(Vos) about 3.5 mV for the pair
* from 7 mV.um per device, 4.6 mV at VOUT.
XMN1 D1 FBC TAIL VSS sg13_hv_nmos w=4u l=2u ng=1
XMN2 SG VREFC TAIL VSS sg13_hv_nmos w=4u l=2u ng=1
* Mirror load, W/L = 20/2 in two fingers: weak inversion at 1 uA keeps Vsg(MP3) near
* 0.69 V (0.79 V at ss/-40 C), which leaves MN1 its Vds; MP4 pulls SG to within 30 mV
* of VOUT, which the shunt needs (0.97 V for 5 mA at ss/-40 C).
XMP3 D1 D1 VOUT VOUT sg13_hv_pmos w=20u l=2u ng=2
XMP4 SG D1 VOUT VOUT sg13_hv_pmos w=20u l=2u ng=2
* Miller capacitor: 10 pF, 81.6 um square of MIM, top plate (PLUS) on VOUT so that the
* bottom plate's substrate capacitance loads VOUT, not SG.
XCC VOUT SG cap_cmim w=81.6u l=81.6u
* SG pull-down: 10 Mohm of rhigh, 0.5 um x 3676 um (7352 squares), folded in layout.
XRPD SG VSS VSS rhigh w=0.5u l=3676u b=0
* Estimated wire load: SG runs about 200 um to the shunt in mbar_core.
XWSG SG VSS cparasitic c=30f
.ends mbar_clamp
