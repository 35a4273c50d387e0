* mbar_pgood: power-good comparator with a bias-free rail detector

.subckt mbar_pgood FBP VREFP IBP PG HYS VOUT VSS

* bias diode and mirrors
XMB IBP IBP VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XMT T IBP VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XMN4 O2 NBD VSS VSS sg13_hv_nmos w=10u l=2u ng=1

* MN4's bias delayed
* The first stage settles before MN4 can pull O2 down, so an abrupt reference start gives no PG glitch.
XRBD IBP NBD VSS rhigh w=0.5u l=470u b=0
XCBD NBD VSS cap_cmim w=18.3u l=18.3u

* input pair
XMN1 D1 FBP T VSS sg13_hv_nmos w=10u l=2u ng=1
XMN2 O1 VREFP T VSS sg13_hv_nmos w=10u l=2u ng=1

* mirror load
XMP1 D1 D1 VOUT VOUT sg13_hv_pmos w=20u l=1u ng=2      $ wide and short: low Vsg, headroom at 1.0 V
XMP2 O1 D1 VOUT VOUT sg13_hv_pmos w=20u l=1u ng=2

* second stage
XMP3 O2 O1 VOUT VOUT sg13_hv_pmos w=40u l=1u ng=4      $ twice MP1, so the pair sees equal drains at the trip
XMPU O2 NBD VOUT VOUT sg13_hv_pmos w=0.5u l=10u ng=1   $ holds O2 high, PG low, while there is no bias

* outputs
XMGP PG O2 VOUT VOUT sg13_hv_pmos w=1u l=1u ng=1
XMGN PG O2 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMHP HYS O2 VOUT VOUT sg13_hv_pmos w=1u l=1u ng=1
XMHN HYS O2 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* rail detector, X low below about 0.97 V
* MA at Vsg = VOUT against a sink at Vgs = VREFP, so the two thresholds move together over the
* corners. No bias current is needed.
XMA X VSS VOUT VOUT sg13_hv_pmos w=0.45u l=2.2u ng=1
XMS1 X VREFP S1 VSS sg13_hv_nmos w=0.6u l=4.2u ng=2   $ 0.3 um fingers keep the trip flat over temperature
XMS2 S1 VREFP VSS VSS sg13_hv_nmos w=0.6u l=4.2u ng=2  $ in series for matching

* PG pull-down
XMYP Y X VOUT VOUT sg13_hv_pmos w=0.5u l=0.5u ng=1
XMYN Y VOUT VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1     $ weak, draws current only while Y is high
XMPD PG Y VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* comparator reset, held about a microsecond
* A firing on one ripple trough must outlast FBP's settling at the rising ratio, or PG would return high.
XMZN Z Y VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMZP Z VSS VOUT VOUT sg13_hv_pmos w=0.3u l=40u ng=1
XCZ Z VSS cap_cmim w=5u l=5u
XMPZ O2 Z VOUT VOUT sg13_hv_pmos w=2u l=0.6u ng=1

* estimated wire loads
XWG PG VSS cparasitic c=15f
XWH HYS VSS cparasitic c=15f
.ends mbar_pgood
