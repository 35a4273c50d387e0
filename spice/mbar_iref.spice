* mbar_iref: beta-multiplier current reference with rppd, its start-up, and three
* PMOS mirror legs that source bias current into the consuming blocks' NMOS diodes.
* Hand-written.
*
* Ports: VOUT  the rail (supply of this block), 1.0 to 1.3 V
*        IBG   2.0 uA (tt) into mbar_gbias's replica cell (its gate, about 0.65 V)
*        IBC   250 nA (tt) into the clamp OTA's NMOS bias diode (mbar_clamp)
*        IBP   250 nA (tt) into the power-good comparator's NMOS bias diode (mbar_pgood)
*        VSS   ground
*
* Core: MN1 (diode, 1 unit) and MN2 (8 units) carry equal currents, forced by the PMOS
* mirror MP3 (diode) / MP4; MN2's source sits on R, so in weak inversion
*   I = n UT ln(8) / R,  n about 1.35, R = 460 um / 0.5 um of rppd = 240 kohm,
* giving I = 250 nA at tt/27 C (PTAT: 177 nA at ss/-40 C, 347 nA at ff/105 C; rppd's
* small +170 ppm/K hardly moves it). Simulated, not from the formula: DC operating
* points of this file with the legs loaded by 0.3 V / 0.6 V sources (run at tt, ss/-40 C,
* ff/105 C, VOUT 0.85 to 1.3 V).
* Currents at VOUT = 1.2 V, tt: core 2 x 250 nA, IBG 2.0 uA, IBC 250 nA, IBP 250 nA
* (IBG: 1.42 uA at ss/-40 C, 2.79 uA at ff/105 C; tools/gbias_dc.py, 2026-12-25).
*
* Start-up: MSUP/MSUN form an inverter that senses VN. In the zero-current state VN = 0,
* so its output X sits at VOUT and MSU (the start-up device) pulls VP (the PMOS gates)
* towards VSS: the PMOS mirror conducts, VN rises, the inverter flips X to VSS and MSU
* turns off (its leakage at Vgs = 0 is pA). MSU returns to VSS, not to VN: returned to
* VN it could only pull VP down to VN, and at ss/-40 C the core then sat in a stuck
* state (VP = VN = 0.39 V, a few nA) up to VOUT = 0.96 V (docs/notes/bias.md).
* The start-up is level-sensitive, not edge-triggered: whenever the core falls back to
* zero current (a dip of VOUT to 0.3 V and back, review R10) VN falls, X follows VOUT
* up again and the kick repeats, on any ramp rate (bench ref_start).
* MSUP, W/L = 1/5, is long so the inverter's crowbar current in the running state stays
* small (its Vsg is only VOUT - VN), and strong enough to lift X while VOUT is still
* below the PMOS threshold: with 0.5/20 and the wider mirror below, the subthreshold
* leakage of MP4 held VN at 0.12 V, MSUN held X down and the start waited for VOUT =
* 0.86 V at ss/-40 C; with 1/5 the core reaches 90 % of its current at VOUT = 0.794 V on
* a ramp of 2 mV/us (private transient of this file with mbar_gbias at ss/-40 C,
* 2026-12-25; 0.832 V with the first cut). At RF-on the clamp holds VOUT near 0.82 V at
* slow until the reference is up (mbar_clamp), so this level sets when the gate bias
* starts: 3 to 4 us after RF-on at slow in the pce runs (docs/notes/gate-bias.md).
*
* Headroom at VOUT = 1.0 V (DC operating points, benches/bias_dc.sp, run by hand with
* signoff sim ... bias_dc --corner slow / fast; legs loaded as in mbar):
*   ss/-40 C: VN = 0.645 V, VP = 0.283 V. MN2 has Vds = VP - V(R) = 0.239 V against
*     about 0.08 V (4 UT) needed; MP4 and the IBC leg have Vsd = 0.355 V. IBP = 175 nA
*     (177 nA at 1.2 V); at VOUT = 0.9 V it is still 97.8 % of its 1.2 V value.
*   ff/105 C: VN = 0.425 V, VP = 0.573 V: MN2 Vds = 0.499 V, MP4 Vsd = 0.575 V. IBP =
*     347 nA (349 nA at 1.2 V); 98.8 % of it at 0.9 V.
*   (bias_dc, 2026-12-25, with the mirror of 40/2 units.)
*   Output legs: each needs about 0.1 V of Vsd; its drain sits at the load's diode
*     (0.1 to 0.65 V), leaving 0.35 V or more at VOUT = 1.0 V; the IBG leg's drain is the
*     replica's gate, 0.73 V at ss/-40 C: 0.268 V of Vsd (spice/mbar_gbias.spice).
.subckt mbar_iref VOUT IBC IBP VSS
* PMOS mirror, unit W/L = 40/2 (eight fingers of 5 um): deep weak inversion at 250 nA
* keeps Vsg near 0.72 V at ss/-40 C (0.77 V with the first cut's 10/2), which sets the
* headroom of MN2 and the lowest VOUT at which the core runs (0.79 V at ss/-40 C).
XMP3 VP VP VOUT VOUT sg13_hv_pmos w=40u l=2u ng=8
XMP4 VN VP VOUT VOUT sg13_hv_pmos w=40u l=2u ng=8
* NMOS pair, unit W/L = 10/2; MN2 is 8 units (K = 8, ln K = 2.08). L = 2 um for
* output resistance and matching; weak inversion (MN1 50 nA per square, MN2 6).
XMN1 VN VN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XMN2 VP VN NR VSS sg13_hv_nmos w=80u l=2u ng=8
* R: 240 kohm of rppd (920 squares, 0.5 um wide, folded in layout).
XR NR VSS VSS rppd w=0.5u l=460u b=0
* Start-up: inverter on VN (MSUP, MSUN) driving the start-up device MSU from VP to VSS.
XMSUP X VN VOUT VOUT sg13_hv_pmos w=1u l=5u ng=1
XMSUN X VN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XMSU VP X VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
* Output legs, each a copy of MP3 (or a multiple of it): the same L, unit fingers.
*   IBG: 8 units (W = 320 um) -> 2.0 uA.   IBC, IBP: 1 unit each -> 250 nA.
*   IBG is the gate bias's current and its drop (spice/mbar_gbias.spice): 2 uA gives
*   GB an impedance of about 20 kohm and costs 0.2 points of PCE at 1.2 V.
XMPC IBC VP VOUT VOUT sg13_hv_pmos w=40u l=2u ng=8
XMPP IBP VP VOUT VOUT sg13_hv_pmos w=40u l=2u ng=8
* Estimated wire loads: the three outputs run about 200 um to their blocks.
XWC IBC VSS cparasitic c=30f
XWP IBP VSS cparasitic c=30f
.ends mbar_iref
