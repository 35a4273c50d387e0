* Test input for mbar.measure.devices_from_listing: a flat deck, read by `listing
* logical`. tests/cases/make_listing.py runs it.
.lib cornerMOShv.lib mos_tt
XMA out in 0 0 sg13_hv_nmos w=10u l=0.6u ng=2
XMB out in vdd vdd sg13_hv_pmos w=20u l=0.6u ng=2
V1 in 0 0.6
V2 vdd 0 1.2
R1 out 0 1Meg
.end
