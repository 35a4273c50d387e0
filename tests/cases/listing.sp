* Test input for mbar.measure.devices_from_listing: two levels of hierarchy, hv NMOS and
* PMOS, and the kit's passive devices beside them. tests/cases/make_listing.py runs it.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.subckt leaf a b vss
XM1 a b vss vss sg13_hv_nmos w=10u l=0.6u ng=2
XP1 b a vss vss sg13_hv_pmos w=10u l=0.6u ng=1
XC1 a b cap_cmim w=10u l=10u
XR1 a b vss rhigh w=0.5u l=10u b=0
.ends leaf
.subckt pair in out vss
X1 in out vss leaf
X2 out in vss leaf
XM3 out out vss vss sg13_hv_nmos w=1u l=0.6u ng=1
.ends pair
XTOP n1 n2 0 pair
XM9 n2 n1 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
V1 n1 0 1
R1 n2 0 1k
.end
