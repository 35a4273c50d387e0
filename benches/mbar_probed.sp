* mbar_probed: the hierarchy of spice/mbar.spice with a zero-volt ammeter in each block's
* VOUT pin, in the reference's three bias legs and in both gate returns. Hand-written; a
* bench part of bench `model`, which reads from it where the power goes at the pce point
* (the loss budget). An ammeter is a zero-volt source: the circuit is the same as mbar's,
* which tests/test_model.py checks net by net.
*   VPCORE  VOUT into mbar_core: the VOUT shunt MS
*   VPREF   VOUT into mbar_iref: the reference and its output legs IBC, IBP
*   VPGB    VOUT into mbar_gbias
*   VPDIV   VOUT into mbar_div;  VPCL into mbar_clamp;  VPPG into mbar_pgood;
*   VPOVP   VOUT into mbar_ovp
*   VPIBC, VPIBP          each leg from mbar_iref into the block that it biases
*   VPG1, VPG2            each gate from mbar_core into mbar_gbias's gate resistor
.subckt mbar_probed LA LB VOUT VSS VREFC VREFP TRIM1 TRIM0 PG
XCORE LA LB G1 G2 VCORE SG SX TRIM1 TRIM0 VSS mbar_core
VPCORE VOUT VCORE 0
XGB VGB G1B G2B VSS mbar_gbias
VPGB VOUT VGB 0
VPG1 G1 G1B 0
VPG2 G2 G2B 0
XREF VREF IBC IBP VSS mbar_iref
VPREF VOUT VREF 0
XDIV VDIV FBC FBO FBP HYS VSS mbar_div
VPDIV VOUT VDIV 0
XCL FBC VREFC IBCB SG VCL VSS mbar_clamp
VPIBC IBC IBCB 0
VPCL VOUT VCL 0
XPG FBP VREFP IBPB PG HYS VPGS VSS mbar_pgood
VPIBP IBP IBPB 0
VPPG VOUT VPGS 0
XOVP FBO VREFC VREFP SX SG VOVP VSS mbar_ovp
VPOVP VOUT VOVP 0
.ends mbar_probed
