* mbar: the receiver front end, hierarchy only; decks include it, signoff supplies the leaves
.subckt mbar LA LB VOUT VSS VREFC VREFP TRIM1 TRIM0 PG
XCORE LA LB G1 G2 VOUT SG SX TRIM1 TRIM0 VSS mbar_core
XGB VOUT G1 G2 VSS mbar_gbias
XREF VOUT IBC IBP VSS mbar_iref
XDIV VOUT FBC FBO FBP HYS VSS mbar_div
XCL FBC VREFC IBC SG VOUT VSS mbar_clamp
XPG FBP VREFP IBP PG HYS VOUT VSS mbar_pgood
XOVP FBO VREFC VREFP SX SG VOUT VSS mbar_ovp
.ends mbar
