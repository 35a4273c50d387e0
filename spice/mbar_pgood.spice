* mbar_pgood: continuous-time power-good comparator. Hand-written.
*
* Ports: FBP    filtered power-good tap of mbar_div (0.8333 / 0.875 of VOUT)
*        VREFP  power-good reference, 0.875 V, from the PMU through 1 kohm
*        IBP    bias current in, 250 nA (tt) sourced by mbar_iref into MB
*        PG     power-good out, VOUT domain, 20 fF load
*        HYS    copy of PG for mbar_div's hysteresis switch (high: FBP ratio 0.875)
*        VOUT   the rail (supply)
*        VSS    ground
*
* PG is high while FBP > VREFP: VOUT rising through 1.050 V (FBP = 5/6 VOUT) sets it,
* VOUT falling through 1.000 V (FBP = 7/8 VOUT once HYS is high) clears it. The
* hysteresis lives in the divider's ratio, so this block has none of its own and its
* offset is the same for both edges.
*
* Stage 1: NMOS pair MN1 (FBP) / MN2 (VREFP) on the tail MT (IBP mirrored 1:1), with a
*   PMOS current-mirror load MP1 (diode, on MN1) / MP2 (output O1 on MN2); O1 rises when
*   FBP > VREFP. An NMOS pair because VREFP = 0.875 V is near the top of a 1.0 V rail
*   (review R7); its tail keeps about 0.2 V at ss/-40 C.
* Stage 2: PMOS common source MP3 (twice MP1) against the sink MN4 (IBP mirrored 1:1):
*   at the trip MP3 carries twice MP1's current at the same Vsg, so O1 = D1 and the
*   pair sees equal drains (no systematic offset); O2 falls when FBP > VREFP.
* Output: two inverters from O2 (PG, and HYS, so the 20 fF on PG does not load the
*   hysteresis path). Their NMOS is stronger than their PMOS: with O2 near VOUT (any
*   undefined start-up state) PG stays low.
* Without bias (before the reference runs, or after VOUT collapses): MN4 has no gate
*   drive, and MPU, a long PMOS whose gate is NBD (IBP delayed, below), is fully on
*   (gate at 0 V), so it pulls O2 to VOUT and PG low. Once IBP carries current, MPU's
*   gate sits at 0.42 to 0.65 V and it passes 3 nA (tt, 1.2 V) to 46 nA (ff/105 C, 1.2 V;
*   81 nA at 1.3 V), which MN4's 250 to 350 nA overrides (transient runs with mbar_iref).
*   RPG pulls PG down when VOUT collapses faster than the comparator can act.
*
* Current from VOUT at 1.2 V, tt, beside the IBP leg that mbar_iref counts (transient
*   runs with mbar_iref and mbar_gbias, FBP driven): 0.36 uA while PG is high (tail
*   250 nA, RPG 120 nA; MN4 idles in triode), 0.50 uA while PG is low.
*
* Offset (random): MN1/MN2 W L = 20 um^2 each, 7 mV um / sqrt(20) = 1.6 mV; MP1/MP2 W L =
*   20 um^2, 4.5 mV um / sqrt(20) = 1.0 mV, times gm_p/gm_n (about 1, both in weak
*   inversion): 1.9 mV sigma at FBP, 2.2 mV at VOUT (x 1/0.8333), against the budget's
*   25 mV / 3 = 8.3 mV sigma at VOUT. Systematic: trip at FBP within 0.2 mV of VREFP at
*   every corner (DC sweeps of FBP, ideal IBP).
*
* Headroom at VOUT = 1.0 V (DC sweeps of FBP against VREFP = 0.875 V, biased by
* mbar_iref: benches/bias_dc.sp, run by hand with signoff sim ... bias_dc --corner
* slow / fast):
*   ss/-40 C: tail node T = 0.193 V (MT needs about 0.08 V), pair Vds at the trip
*     D1 - T = 0.128 V. Trip at FBP = VREFP - 0.04 mV; at VOUT = 0.9 V, VREFP - 0.54 mV.
*   ff/105 C: T = 0.367 V, pair Vds 0.256 V. Trip at VREFP + 0.03 mV; at 0.9 V,
*     + 0.01 mV.
.subckt mbar_pgood FBP VREFP IBP PG HYS VOUT VSS
* Bias diode and its mirrors: the unit of mbar_iref's NMOS (W/L = 10/2).
XMB IBP IBP VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XMT T IBP VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XMN4 O2 NBD VSS VSS sg13_hv_nmos w=10u l=2u ng=1
* Delay of MN4's (and MPU's) bias: RBD (1.4 Mohm rhigh) with CBD (0.5 pF) and MN4's
* gate, tau about 0.8 us. When the reference starts abruptly, the first stage gets its
* tail at once and pulls O1 down within 0.2 us, so MP3 holds O2 high before MN4 can
* pull it down: no PG glitch at start-up.
XRBD IBP NBD VSS rhigh w=0.5u l=470u b=0
XCBD NBD VSS cap_cmim w=18.3u l=18.3u
* Input pair, W/L = 10/2: weak inversion at 125 nA, 20 um^2 for matching.
XMN1 D1 FBP T VSS sg13_hv_nmos w=10u l=2u ng=1
XMN2 O1 VREFP T VSS sg13_hv_nmos w=10u l=2u ng=1
* Mirror load, W/L = 20/1: wide and short for a low Vsg (0.68 V at ss/-40 C), which
* leaves the pair its drain headroom at VOUT = 1.0 V.
XMP1 D1 D1 VOUT VOUT sg13_hv_pmos w=20u l=1u ng=2
XMP2 O1 D1 VOUT VOUT sg13_hv_pmos w=20u l=1u ng=2
* Stage 2: twice MP1, same L.
XMP3 O2 O1 VOUT VOUT sg13_hv_pmos w=40u l=1u ng=4
* Default-low pull-up on O2 while there is no bias.
XMPU O2 NBD VOUT VOUT sg13_hv_pmos w=0.5u l=10u ng=1
* Output inverters: NMOS 2/0.6 against PMOS 1/1.
XMGP PG O2 VOUT VOUT sg13_hv_pmos w=1u l=1u ng=1
XMGN PG O2 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMHP HYS O2 VOUT VOUT sg13_hv_pmos w=1u l=1u ng=1
XMHN HYS O2 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
* PG pull-down, 10 Mohm of rhigh (0.5 um x 3400 um, folded): when VOUT collapses faster
* than the comparator can act (1.2 V to 0.3 V in 1 us), O2 stays low and the inverter's
* PMOS keeps PG at VOUT; with under 0.3 V of Vsg that PMOS passes well under a nA, and
* RPG takes PG below 0.15 V within 3.5 us (tt) to 5.3 us (ss/-40 C) of the collapse
* (private runs of the pg deck, docs/notes/bias.md). 0.12 uA while PG is high at 1.2 V.
XRPG PG VSS VSS rhigh w=0.5u l=3400u b=0
* Estimated wire loads: PG and HYS run about 150 um.
XWG PG VSS cparasitic c=15f
XWH HYS VSS cparasitic c=15f
.ends mbar_pgood
