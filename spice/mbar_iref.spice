* mbar_iref: beta-multiplier current reference with rppd and its start-up, fed from VOUT
.subckt mbar_iref VOUT IBC IBP VSS

* PMOS mirror, 20 um fingers
* Wide and short, so that MP3's Vsg leaves MN2 its Vds at the lowest VOUT, cold.
XMP3 VP VP VOUT VOUT sg13_hv_pmos w=240u l=1u ng=12
XMP4 VN VP VOUT VOUT sg13_hv_pmos w=240u l=1u ng=12

* NMOS pair, 1:8
* L = 4 um: MN2's Vds follows VOUT, and a short channel would pass that on to the current.
XMN1 VN VN VSS VSS sg13_hv_nmos w=20u l=4u ng=1
XMN2 VP VN NR VSS sg13_hv_nmos w=160u l=4u ng=8
* About 470 kohm: each core branch carries half an output's current.
XR NR VSS VSS rppd w=0.5u l=895u b=0

* start-up
* S follows VOUT while the core is off, so MSU pulls VP down; MNS, twice MN1, holds S low once
* the core runs.
* RS is 20 Mohm over an n-well at VOUT, so that S also follows VOUT's steps.
XRS VOUT S VOUT rhigh w=0.5u l=7350u b=0
XMNS S VN VSS VSS sg13_hv_nmos w=40u l=4u ng=2
XMSU VP S VSS VSS sg13_hv_nmos w=4u l=1u ng=1

* output legs, twice a core branch
XMPC IBC VP VOUT VOUT sg13_hv_pmos w=480u l=1u ng=24
XMPP IBP VP VOUT VOUT sg13_hv_pmos w=480u l=1u ng=24

* ripple filters
* The legs' wide drain junctions couple VOUT's ripple into the loads' diodes, and 1.5 pF to VSS
* divides it down.
XCFC IBC VSS cap_cmim w=31.6u l=31.6u
XCFP IBP VSS cap_cmim w=31.6u l=31.6u

* estimated wire loads
XWC IBC VSS cparasitic c=30f
XWP IBP VSS cparasitic c=30f
.ends mbar_iref
