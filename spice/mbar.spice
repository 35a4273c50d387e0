* mbar: the whole receiver front end, hierarchy only. Hand-written.
* Decks .include this file; signoff supplies the leaf blocks (spice/mbar_*.spice).
*
* Ports: LA LB   the coil ends (the centre tap is VOUT)
*        VOUT    the rail, 1.2 V, clamped at 1.3 V
*        VSS     ground, the switches' source and body
*        VREFC   clamp reference, 0.93 V (set point 1.234 V), from the PMU, valid before RF-on
*        VREFP   power-good reference, about 0.875 V, from the PMU, valid before RF-on
*        TRIM1 TRIM0  coupling trim, static, tied to VOUT or VSS (default 10)
*        PG      power-good, VOUT domain
.subckt mbar LA LB VOUT VSS VREFC VREFP TRIM1 TRIM0 PG
XCORE LA LB G1 G2 VOUT SG TRIM1 TRIM0 VSS mbar_core
XGB VOUT G1 G2 VSS mbar_gbias
XREF VOUT IBC IBP VSS mbar_iref
XDIV VOUT FBC FBP HYS VSS mbar_div
XCL FBC VREFC IBC SG VOUT VSS mbar_clamp
XPG FBP VREFP IBP PG HYS VOUT VSS mbar_pgood
.ends mbar
