* mbar_gbias: the switches' gate bias, a replica of the switch less a drop set by VOUT

.subckt mbar_gbias VOUT G1 G2 VSS

* replica
* R1 feeds the replica's gate A from VOUT and the same current leaves A through RD into
* GB, the replica's drain, so V_GB = V_A - (RD/R1) (VOUT - V_A) with no reference.
XMR GB A VSS VSS sg13_hv_nmos w=200u l=0.6u ng=10    $ the switch's L, so its Vth

* drop set by VOUT
* R1 is rppd and RD rhigh on purpose: their ratio falls from cold to hot as the window's
* optimum does.
XR1 VOUT A VSS rppd w=0.5u l=516u b=0
XRD A GB VSS rhigh w=0.5u l=48u b=0

* low-VOUT pull-down
* Takes GB as a divider of VOUT once VOUT is too low to run the replica.
XRPD GB VSS VSS rhigh w=0.5u l=116u b=0

* gate returns
XRG1 GB G1 VSS rhigh w=0.5u l=18.3u b=0   $ 50 kohm: gates settle in microseconds
XRG2 GB G2 VSS rhigh w=0.5u l=18.3u b=0

* holds GB against the gate returns' 27 MHz currents
XCB GB VSS cap_cmim w=51.6u l=51.6u
.ends mbar_gbias
