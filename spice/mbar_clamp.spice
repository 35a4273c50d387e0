* mbar_clamp: five-transistor OTA with a PMOS pair, driving the shunts' gate SG

.subckt mbar_clamp FBC VREFC IBC SG VOUT VSS

* bias: IBC's diode, a leg to the PMOS diode, the tail
XMN6 IBC IBC VSS VSS sg13_hv_nmos w=16u l=2u ng=4    $ wide: IBC's leg keeps its Vsd at VOUT 0.72 V, cold
XMN7 PB IBC VSS VSS sg13_hv_nmos w=16u l=2u ng=4
XMP6 PB PB VOUT VOUT sg13_hv_pmos w=4u l=4u ng=1
XMP5 TAIL PB VOUT VOUT sg13_hv_pmos w=32u l=4u ng=8   $ 1:8, 2 uA

* input pair, FBC on the diode side
* SG's top is the tail, a Vsg above the inputs. Wide for a low Vsg when cold, where the
* tail meets VOUT; bulk on VOUT, whose body effect lifts the tail most when hot, where
* MS needs SG near the tail for 5 mA.
XMP1 D1 FBC TAIL VOUT sg13_hv_pmos w=160u l=2u ng=16
XMP2 SG VREFC TAIL VOUT sg13_hv_pmos w=160u l=2u ng=16

* mirror load, 4:3, and a sink of IBC that makes up the quarter
* The sink pulls SG down as soon as the reference runs, while VOUT is still below the
* pair's range (RF-on, when CC has lifted SG).
XMN3 D1 D1 VSS VSS sg13_hv_nmos w=40u l=4u ng=4     $ weak inversion: SG reaches a few UT of VSS
XMN4 SG D1 VSS VSS sg13_hv_nmos w=30u l=4u ng=4
XMN8 SG IBC VSS VSS sg13_hv_nmos w=16u l=2u ng=4

* Miller capacitor, 5 pF
* From VOUT, not from a buffer, so that a rise of VOUT lifts SG within the RF cycle.
* No larger: at RF-on it lifts SG, which the starved pair then discharges slowly when cold.
XCC VOUT SG cap_cmim w=57.7u l=57.7u

* SG pull-down, 20 Mohm
* Holds the shunts off while the OTA has no current (reference down); folded in layout.
* Its current offsets the pair, and the tap's 0.28 makes that 3.5 times more at VOUT.
XRPD SG VSS VSS rhigh w=0.5u l=7352u b=0

* wire to the shunts in mbar_core
XWSG SG VSS cparasitic c=30f
.ends mbar_clamp
