* mbar_gbias: the switches' gate bias, a replica of the switch less a drop set by VOUT

.subckt mbar_gbias VOUT G1 G2 VSS

* replica
* R1 feeds MR's gate A from VOUT and the same current leaves A through RD into GB, MR's
* drain: V_GB = V_A - (RD/R1) (VOUT - V_A), right from RF-on with no reference.
XMR GB A VSS VSS sg13_hv_nmos w=200u l=0.6u ng=10   $ the switch's L, so its Vth

* drop set by VOUT
* R1 is rppd and RD rhigh on purpose: their ratio falls from cold to hot as the window's
* optimum does, while a ratio of one material would leave V_GB's spread at twice Vth's.
XR1 VOUT A VSS rppd w=0.5u l=516u b=0      $ 2.5 uA: GB's 1/gm settles the gates in us
XRD A GB VSS rhigh w=0.5u l=48u b=0

* low-VOUT pull-down
* Below about 0.9 V the replica starves and GB becomes a divider of VOUT, which keeps the
* window right at 1.0 V amplitude when cold.
XRPD GB VSS VSS rhigh w=0.5u l=116u b=0

* gate returns
XRG1 GB G1 VSS rhigh w=0.5u l=18.3u b=0   $ 50 kohm each
XRG2 GB G2 VSS rhigh w=0.5u l=18.3u b=0

* holds GB against the gate returns' 27 MHz currents
XCB GB VSS cap_cmim w=51.6u l=51.6u
.ends mbar_gbias
