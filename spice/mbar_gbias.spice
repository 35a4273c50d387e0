* mbar_gbias: the switches' gate bias, a replica of the switch less a resistor drop.
* Hand-written.
*
* The conduction window opens when V_GB + k_eff Va sin(wt) passes the switch's threshold
* and should open when the drain falls below ground, so V_GB sits a gap of about
* k_eff VOUT below Vth ("MBAR architecture", "The conduction window" and its revision).
* The measured optimum (docs/notes/r1-window.md, attempt 2: an ideal V_GB through the
* gate resistors, `python3 tools/vgb_sweep.py`, 2026-12-25) is V_GB = 0.187 V at slow
* (gap 0.531 V), 0.113 V at tt (gap 0.499 V) and 0.068 V at fast (gap 0.414 V; the
* stress row wants V_GB at fast no lower than about 0.05 V). The gap falls from cold to
* hot; a diode-connected replica at low density gives the opposite, a PTAT gap.
*
* The cell: IBG (a PTAT current from mbar_iref, 2.0 uA at tt) enters at the replica's
* gate and flows through RD into GB, the replica's drain, so
*   V_GB = Vgs_MR(IBG) - IBG RD.
* MR tracks the switch's process and threshold; IBG RD is the drop. IBG is PTAT (it is
* n UT ln 8 over rppd) and rhigh falls 2300 ppm/K, so the drop rises only 9 % from
* -40 C to 27 C; MR runs at 2.5 times the density at which Vth_sw is defined, where its
* Vgs - Vth_sw grows with temperature and takes the drop's rise back when hot.
* GB's impedance is MR's 1/gm (estimated n UT / IBG: 19 kohm at slow, 16 kohm at fast);
* above its set point MR's current grows exponentially, which takes the gates' RF-on
* charge away (review R11).
*
* Figures (DC operating points, `python3 tools/gbias_dc.py` on the headers of
* `signoff sim signoff/mbar.toml bias_dc --corner tt,slow,fast`, 2026-12-25; vth_sw is
* Vgs at 0.1 uA/um, Vds 0.1 V, as bench pce takes it):
*   corner          V_GB     vth_sw   gap      IBG       V_GB at VOUT 1.0 V   leg Vsd at 1.0 V
*   slow            0.179 V  0.718 V  0.539 V  1.42 uA   +7.0 mV              0.268 V
*   tt              0.111 V  0.612 V  0.501 V  2.00 uA   +4.8 mV              0.352 V
*   fast            0.085 V  0.482 V  0.398 V  2.79 uA   +2.6 mV              0.447 V
* Against the optimum: -8, -2 and +17 mV. The same run with one change at a time from tt
* (--split): -40 C gap 0.475 V, 105 C 0.482 V (flat within 26 mV over temperature, but
* 26 mV smaller when cold, not larger); resistors wcs 0.563 V, bcs 0.413 V (rhigh's sheet
* corner against rppd's moves the drop by +13 / -17 %). The sign-off corners pair cold
* with wcs and hot with bcs, so across them the gap grows when cold.
* With RF (bench pce, whole circuit from RF-on, 25 us, at 1.2 V out): V_GB = 0.177 V at
* slow, 0.110 V at tt, 0.084 V at fast, each moving under 0.14 mV over the last 10 us;
* GB within 1 mV of its final value 10.0 / 6.8 / 8.3 us after RF-on (read from the
* pce runs' waveforms of `make test`, 2026-12-25; docs/notes/gate-bias.md).
* Headroom at VOUT = 1.0 V: the IBG leg keeps 0.268 V of Vsd at slow and 0.447 V at fast
* (98.7 and 99.2 % of its current at 1.2 V); MR's drain, GB, is 0.186 V at slow (4 UT is
* 80 mV there) and 0.087 V at fast, where MR works partly in its linear region: the set
* point above includes that.
*
* Ports: IBG G1 G2 VSS
.subckt mbar_gbias IBG G1 G2 VSS
* Replica: the switch's L (0.6 um, the same short-channel Vth), one finger of 8 um at
* 2 uA, 0.25 uA/um, 2.5 times the switch's threshold density: dense enough for the gap
* to fall when hot, and within 17 mV of the optimum at fast (4 um put fast 28 mV high,
* 40 um left the gap 36 mV smaller at -40 C than at 27 C). Its sigma(Vth) is about
* 3 mV, yet V_GB spread 0.083 to 0.147 V over ten mismatch samples at tt
* (docs/notes/mismatch.md): the mirror leg and RD that make the 0.54 V drop were not split out.
XMR GB IBG VSS VSS sg13_hv_nmos w=8u l=0.6u ng=1
* The drop: 83 um x 0.5 um of rhigh, 269 kohm at tt; V(IBG) - V_GB is 0.554 / 0.538 /
* 0.469 V at slow / tt / fast. Its length sets V_GB at tt (0.11 V).
XRD IBG GB VSS rhigh w=0.5u l=83u b=0
* Gate resistors: 50 kohm of rhigh each (18.3 um x 0.5 um, 37 squares), the material
* the specification names for the gates' return. The gates' DC level settles with R
* times about 25 pF (the gate, its share of VOUT's pull through Cc and the switch's
* channel): 1.8 us at slow, where rhigh is 1.46 times its tt value (73 kohm); the first
* cut's 357 kohm (l = 110 um) took 11 us there. Each loses (k_eff Va)^2 / 2R, about
* 0.62^2 / 100 kohm = 3.8 uW at tt, 0.5 % of P_out for both, 20 % more at fast (41 kohm).
XR1 GB G1 VSS rhigh w=0.5u l=18.3u b=0
XR2 GB G2 VSS rhigh w=0.5u l=18.3u b=0
* GB's capacitor, 4.0 pF (51.6 um square): holds GB against the resistors' 27 MHz
* currents (2.9 kohm there, against MR's 1/gm). Kept small: 40 pF held GB low before
* the reference starts but then GB had to be pulled back up by IBG alone after the
* start-up kick, and drifted 2.8 mV over the last 10 us of a 25 us run at slow.
XCB GB VSS cap_cmim w=51.6u l=51.6u
.ends mbar_gbias
