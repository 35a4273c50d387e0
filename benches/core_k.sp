* core_k: coupling ratio k of mbar_core alone, at the default trim code 10
*
* k = Cc/(Cc + Cgs + Cgd + Cgb + Cf + Ctrim + Cwire), the small-signal divider at the
* bias point ("MBAR architecture", the seed paper's equation 2). mbar_core alone, as
* signoff supplies it (under signoff/core.toml, the extraction of its layout): both
* drains and VOUT held at 1.2 V DC, TRIM1 at 1.2 V and TRIM0 at 0 (code 10: CT1 on the
* gate, CT0 floating), SG at 0 (shunts off), each gate returned to 0.2 V (V_GB) through
* 300 kohm. 1 V AC on LB alone: LA is an AC ground like every other node at G1's
* capacitances but C1's, so |v(G1)| at 13.56 MHz is k. 300 kohm is some 350 times the
* reactance of the gate's 14 pF at 13.56 MHz (840 ohm) and changes k by under 0.001 %.
* Figure: k_ratio.
XCORE LA LB G1 G2 VOUT SG 0 TRIM1 TRIM0 0 mbar_core
VLA LA 0 dc 1.2
VLB LB 0 dc 1.2 ac 1
VVO VOUT 0 dc 1.2
VSG SG 0 dc 0
VT1 TRIM1 0 dc 1.2
VT0 TRIM0 0 dc 0
VGB GB 0 dc 0.2
RG1 GB G1 300k
RG2 GB G2 300k

.control
ac lin 1 13.56meg 13.56meg
let k_ratio = mag(v(g1))
print k_ratio
.endc
.end
