* gb_dc: the gate bias alone from a VOUT source, V_GB at 1.2 V and 0.74 V

* rail and gate loads
VS VOUT 0 1.2
XGB VOUT G1 G2 0 mbar_gbias
CG1 G1 0 4p
CG2 G2 0 4p

* operating points
.control
op
let v_gb_v = v(xgb.gb)
let i_gb_ua = -i(VS)*1e6
echo "v_gb_v = $&v_gb_v"
echo "i_gb_ua = $&i_gb_ua"
alter VS dc=0.74
op
let v_gb_0p74_v = v(xgb.gb)
echo "v_gb_0p74_v = $&v_gb_0p74_v"
.endc
.end
