* bias_dc: DC headroom of the bias blocks at low VOUT, and the gate bias against VOUT
* Run by hand at each corner; docs/notes/bias.md says what each figure is.
.include "benches/common.sp"

VS VOUT 0 1.2 ac 1
XPMU VOUT VREFC VREFP TRIM1 TRIM0 mbar_pmu
XREF VOUT IBC IBP 0 mbar_iref
XGB VOUT G1 G2 0 mbar_gbias
VMC IBC IBCD 0
XDC IBCD IBCD 0 0 sg13_hv_nmos w=16u l=2u ng=4
VMP IBP IBPD 0
VF FBP 0 0.8
XPG FBP VREFP IBPD PG HYS VOUT 0 mbar_pgood
XDIV VOUT FBC FBO FBD HYSD 0 mbar_div
VH HYSD 0 0
* dividers for the AC figures, HYS high, FBC loaded by the clamp's pair (0.34 pF) less and more 0.1 pF
XDA VOUT FBCA FBOA FBPA VOUT 0 mbar_div
CFA FBCA 0 0.24p
XDB VOUT FBCB FBOB FBPB VOUT 0 mbar_div
CFB FBCB 0 0.44p
.nodeset v(xpg.nbd)=0.5

* gate bias alone on its own VOUT, the switch for vth_sw, the core for k_eff
VG VG 0 1.2
XGBL VG GL1 GL2 0 mbar_gbias
CGL1 GL1 0 4p
CGL2 GL2 0 4p
XSW SWD SWG 0 0 sg13_hv_nmos w=3000u l=0.6u ng=150
VSWD SWD 0 0.1
VSWG SWG 0 0.5
XCORE KA KB KG1 KG2 KV KS 0 KT1 0 0 mbar_core
VKA KA 0 dc 1.2 ac -1
VKB KB 0 dc 1.2 ac 1
VKV KV 0 1.2
VKS KS 0 0
VKT1 KT1 0 1.2
VKGB KGB 0 0.12
RK1 KGB KG1 50k
RK2 KGB KG2 50k

.control
op
let i12 = i(vmp)
set si12 = $&i12
let c12 = i(vmc)
set sc12 = $&c12
let su12 = @n.xref.xmns.nsg13_hv_nmos[ids]
set ssu12 = $&su12
alter VS dc=0.72
op
let ref_i072_pct = 100*i(vmp)/$si12
let ref_ibc072_pct = 100*i(vmc)/$sc12
let ref_mn2_vds072_v = v(xref.vp) - v(xref.nr)
let ref_mp4_vsd072_v = 0.72 - v(xref.vn)
let ref_ibp_vsd072_v = 0.72 - v(ibpd)
let ref_ibc_vsd072_v = 0.72 - v(ibcd)
echo "ref_i072_pct = $&ref_i072_pct"
echo "ref_ibc072_pct = $&ref_ibc072_pct"
echo "ref_mn2_vds072_v = $&ref_mn2_vds072_v"
echo "ref_mp4_vsd072_v = $&ref_mp4_vsd072_v"
echo "ref_ibp_vsd072_v = $&ref_ibp_vsd072_v"
echo "ref_ibc_vsd072_v = $&ref_ibc_vsd072_v"
alter VS dc=0.9
op
let i09 = i(vmp)
set si09 = $&i09
alter VS dc=1.0
op
let ref_i12_na = $si12*1e9
let ref_i10_na = i(vmp)*1e9
let ref_i09_pct = 100*$si09/$si12
let ref_vn_v = v(xref.vn)
let ref_vp_v = v(xref.vp)
let ref_mn2_vds_v = v(xref.vp) - v(xref.nr)
let ref_mp4_vsd_v = 1.0 - v(xref.vn)
let ref_ibc_vsd_v = 1.0 - v(ibc)
let ref_startup_na = $ssu12*1e9
let div_lo = v(fbd)/1.0
let div_c = v(fbc)/1.0
echo "ref_i12_na = $&ref_i12_na"
echo "ref_i10_na = $&ref_i10_na"
echo "ref_i09_pct = $&ref_i09_pct"
echo "ref_vn_v = $&ref_vn_v"
echo "ref_vp_v = $&ref_vp_v"
echo "ref_mn2_vds_v = $&ref_mn2_vds_v"
echo "ref_mp4_vsd_v = $&ref_mp4_vsd_v"
echo "ref_ibc_vsd_v = $&ref_ibc_vsd_v"
echo "ref_startup_na = $&ref_startup_na"
echo "div_lo = $&div_lo"
echo "div_c = $&div_c"
alter VH dc=1.0
op
let div_hi = v(fbd)/1.0
echo "div_hi = $&div_hi"
dc VF 0.85 0.90 0.0001
meas dc ftrip when v(xpg.o2)=0.5 fall=1
meas dc ttail find v(xpg.t) when v(xpg.o2)=0.5 fall=1
meas dc td1 find v(xpg.d1) when v(xpg.o2)=0.5 fall=1
let pg_trip_mv = (ftrip - 0.875)*1000
let pg_tail_v = ttail
let pg_pair_vds_v = td1 - ttail
echo "pg_trip_mv = $&pg_trip_mv"
echo "pg_tail_v = $&pg_tail_v"
echo "pg_pair_vds_v = $&pg_pair_vds_v"
alter VS dc=0.9
dc VF 0.85 0.90 0.0001
meas dc ftrip9 when v(xpg.o2)=0.45 fall=1
let pg_trip09_mv = (ftrip9 - 0.875)*1000
echo "pg_trip09_mv = $&pg_trip09_mv"
alter VS dc=1.2
ac dec 50 10k 100meg
meas ac fbp_c when vdb(fbpa)=-4.16
meas ac fbp_27 find vdb(fbpa) at=27.12meg
meas ac ph_lo find vp(fbca) at=0.4meg
meas ac ph_hi find vp(fbcb) at=0.4meg
let fbp_corner_mhz = fbp_c/1e6
let fbp_27m_db = fbp_27
let fbc_ph04_lo_deg = ph_lo*180/3.14159265
let fbc_ph04_hi_deg = ph_hi*180/3.14159265
echo "fbp_corner_mhz = $&fbp_corner_mhz"
echo "fbp_27m_db = $&fbp_27m_db"
echo "fbc_ph04_lo_deg = $&fbc_ph04_lo_deg"
echo "fbc_ph04_hi_deg = $&fbc_ph04_hi_deg"
* gate bias against VOUT beside the window line vth_sw - k_eff VOUT
dc VSWG 0.2 1.2 0.002
let isw = -i(VSWD)
meas dc vth_sw when isw=300e-6
echo "vth_sw = $&vth_sw"
set svth = $&vth_sw
ac lin 1 13.56meg 13.56meg
let k_eff_ac = mag(v(kg1))
echo "k_eff_ac = $&k_eff_ac"
set skeff = $&k_eff_ac
alter VG dc=0.7
op
let v_gb_0p7 = v(xgbl.gb)
let line_0p7 = $svth - $skeff*0.7
echo "v_gb_0p7 = $&v_gb_0p7"
echo "line_0p7 = $&line_0p7"
alter VG dc=0.8
op
let v_gb_0p8 = v(xgbl.gb)
let line_0p8 = $svth - $skeff*0.8
echo "v_gb_0p8 = $&v_gb_0p8"
echo "line_0p8 = $&line_0p8"
alter VG dc=0.9
op
let v_gb_0p9 = v(xgbl.gb)
let line_0p9 = $svth - $skeff*0.9
echo "v_gb_0p9 = $&v_gb_0p9"
echo "line_0p9 = $&line_0p9"
alter VG dc=1.0
op
let v_gb_1p0 = v(xgbl.gb)
let line_1p0 = $svth - $skeff*1.0
echo "v_gb_1p0 = $&v_gb_1p0"
echo "line_1p0 = $&line_1p0"
alter VG dc=1.1
op
let v_gb_1p1 = v(xgbl.gb)
let line_1p1 = $svth - $skeff*1.1
echo "v_gb_1p1 = $&v_gb_1p1"
echo "line_1p1 = $&line_1p1"
alter VG dc=1.2
op
let v_gb_1p2 = v(xgbl.gb)
let line_1p2 = $svth - $skeff*1.2
echo "v_gb_1p2 = $&v_gb_1p2"
echo "line_1p2 = $&line_1p2"
alter VG dc=1.3
op
let v_gb_1p3 = v(xgbl.gb)
let line_1p3 = $svth - $skeff*1.3
echo "v_gb_1p3 = $&v_gb_1p3"
echo "line_1p3 = $&line_1p3"
alter VG dc=1.2
op
let i_gb_ua = -i(VG)*1e6
echo "i_gb_ua = $&i_gb_ua"
.endc
.end
