MBAR design review
==================

The plan of MBAR was reviewed before any circuit existed, then on the first landing, on
the revision made after the model landed and on the landed design. Each round worked
concrete failing cases through the design, and the plan was fixed before the work went
on. This table keeps every finding (R1 to R38, and S1 to S4 from a second reading of the
plan against the specification) with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it with its status.

Severity is high when a locked row fails or a run passes a broken circuit, medium when a
row passes without margin or a figure is of the wrong circuit, and low when a record or a
cross-check is missing. Figures are from the clean-clone sign-off of 2026-12-25 (``make
test`` under ``.ci/run``, mbar_core extracted, the other blocks as schematics) unless the
row names another run, and are given as tt / slow / fast. Tests run with ``python3 -m
pytest -q tests``. R19 and R20 are open: their part, the modulator, is not built yet and stands
in signoff/pending; R17 is open in part (below).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - At 1.2 V out, k 0.55 and V_GB 0.45 V, MN1 turns on about 40 degrees before its
       drain falls below ground and carries several mA of reverse current, some 11
       points of PCE.
     - high
     - The window line is stated with k_eff, the gate bias is a wide replica at low
       current density (replaced under R12), and the switches are sized for a gate
       peak near Vth + 0.2 V.
     - Bench ``pce`` prints k_eff, v_gb, vth_sw and phase_err_deg. docs/notes/r1-window.md
       holds PCE against the bias current and trim code, and against an ideal V_GB
       (tools/vgb_sweep.py).
     - Met: PCE 90.0 / 90.8 / 83.1 %, turn-on 1.6 / -1.9 / 14.8 degrees early.
   * - R2
     - The gate also sees its own drain through Cgd (0.45 pF for a 1 mm switch), so a
       ratio of 0.55 sized by Cc over the gate's capacitance swings the gate as 0.45.
     - medium
     - k is the capacitance ratio and k_eff the gate amplitude over Va. Cc is sized from
       k_eff and the trim is centred on it.
     - ``pce`` prints k (an .ac run of the extracted core) and k_eff. Project row
       coupling_ratio.
     - Closed: k 0.505 / 0.524 / 0.483, k_eff 0.44 / 0.47 / 0.41.
   * - R3
     - At RF-on V_GB is 0 and the trim sits at code 00. VOUT rises at about 10 V/us and
       drain-gate reaches 3.5 V or more at 2.4 V.
     - high
     - Stress is budgeted at V_GB 0, code 00, ff/105 C and the ripple peak. A Miller
       capacitor from VOUT to SG lifts the shunt's gate within nanoseconds. The switches
       have L of at least 0.6 um.
     - Bench ``stress``: RF-on at 2.4 V and 100 uA, every terminal pair of the 41 sg13_hv
       devices (counted against the netlist).
     - Met: 3.13 / 3.09 / 3.13 V.
   * - R4
     - At 1.8 V the load falls from 1 kohm to 100 uA. VOUT heads for 1.6 to 1.7 V within
       0.1 us and drain-gate reaches 3.7 to 4.1 V, with no row on it.
     - high
     - The same fast path, and a bench of its own with a project row at 3.3 V.
     - Bench ``load_step`` (1 kohm to 100 uA and back, at 1.8 and 2.4 V), row
       load_step_stress.
     - Met: 3.18 to 3.24 V.
   * - R5
     - At 2.4 V the ripple is 0.25 to 0.37 V peak-to-peak. A clamp held on the peak
       would regulate the mean near 1.15 V, below the 1.2 V at which ``pce`` must find
       the shunt off.
     - high
     - Vout is the mean over settled cycles, so row clamp_level judges the mean and
       ``stress`` the peaks. The set point is in spice/mbar_clamp.spice and
       benches/common.sp.
     - ``stress`` prints vout_dc_v, ripple_v and vout_peak_v. Row clamp_level.
     - Met: clamp_level 1.239 to 1.242 V.
   * - R6
     - The VOUT pole cannot pass 100 MHz at 5 mA and the shunt's gm grows twentyfold
       from 100 uA to 5 mA (estimated margins 15 and 3 degrees). The bench fed VOUT from
       an ideal current source.
     - high
     - A Miller capacitor from VOUT to SG. The bench takes the rectifier's equivalent
       from RF runs at the same corner, and an RF load step cross-checks it.
     - Bench ``clamp_ac`` (Tian probe at FBC, at 100 uA and at the total shunt current
       that runs at 2.4 V, MX's path included) and tests/test_clamp_ac.py. ``clamp_step``
       prints the overshoot after a VREFC step and a load release at both points.
     - Met with the PMOS-pair OTA (its own runs, docs/notes/clamp.md sections 15, 16):
       88 to 106 degrees at every corner and both points; no overshoot after VREFC's
       step (0.2 mV at most).
   * - R7
     - A PMOS power-good pair at VREFP 0.3 V needs VOUT of 1.1 to 1.24 V at ss/-40 C, and
       the clamp's NMOS pair at VREFC 0.8 V leaves 0 to 70 mV for its tail.
     - high
     - VREFC 0.93 V, and power-good with an NMOS pair at VREFP 0.875 V. Every block's
       headroom at ss/-40 C and ff/105 C is recorded. The clamp's PMOS pair (step 1 of
       the revision) works at VREFC 0.35 V: 52 mV of headroom at 1.2 V and 0.14 V at the
       set point at slow (``clamp_dc``, docs/notes/clamp.md section 9).
     - Benches ``bias_dc`` and ``clamp_dc`` at slow and fast, run by hand (no row).
     - Closed on the schematic at the blocks' design points (reference and power-good at
       1.0 V, clamp at 1.2 V). The reference holds IBC and IBP within 10 % down to 0.72 V
       at slow (``bias_dc``, docs/notes/reference.md).
   * - R8
     - With RF, VOUT carries about 70 mV of ripple near 1.05 V. A slow comparator
       rectifies it, which shifts the threshold by up to 35 mV, and chatters on a slow
       amplitude ramp.
     - high
     - FBP is filtered (corner at most 100 kHz) and the hysteresis exceeds the residual
       ripple.
     - Bench ``pg_amp``, a whole-circuit amplitude ramp through the threshold. Project
       row pg_one_edge.
     - Met at every corner.
   * - R9
     - The upper-limit rows (stress, clamp_level, pg_low) print small, passing figures
       for a run that stopped early, a device search that found nothing, or a dead
       circuit.
     - high
     - Every bench fails unless its run reached its stop time. ``stress`` counts its
       devices against the netlist, and ``whole`` needs a plausible VOUT, a settled V_GB
       and the reference up. No ratio has a zero denominator.
     - tests/test_measure.py, test_quiescent.py and test_post.py feed a truncated run, a
       dead VOUT, an empty device list, garbled files, a drift over 1 mV and a dead
       reference.
     - Closed by the tests. The 1.0 V case now runs with the reference up at every
       corner (R18).
   * - R10
     - If VOUT dips when RF drops out and returns, a start-up circuit that fires only on
       the first ramp may leave the reference in its zero-current state.
     - high
     - The start-up bench includes dips of VOUT to 0.3 V and back. The start-up senses
       the core's current through a node that follows VOUT, so it re-arms whenever the
       core stops (R25).
     - Bench ``ref_start`` (ramps of 1 us to 1 ms, two dips and a ramp down). Planted
       fault startup_open.
     - Met at every corner (iref_ratio 1.0), and the fault is caught.
   * - S1
     - An amplitude rise from 1.25 to 2.4 V while the clamp is idle overstresses the
       switches.
     - high
     - mbar_ovp, a comparator on FBO against VREFC biased from VOUT, drives MF (400/0.6 um
       across LA-LB): up at once, down by a bias-sized current so that the surplus goes
       back to the load over microseconds (docs/notes/ovp.md, sections 1 to 5 and 9).
     - Bench ``amp_step`` (steps from 1.25 V to 1.8 and 2.4 V at 100 uA, at 2.4 V landing
       at seven phases of the RF cycle, gaps of 2 and 5 us), project row amp_step_stress.
     - Met at the three corners and both amplitudes, 3.22 to 3.29 V (at 2.4 V over seven
       landings of the step in the RF cycle), in the sign-off of 2026-12-27 that README.md
       gives (docs/notes/ovp.md sections 8 and 9); open at 105 C with typical and slow
       transistors (R38).
   * - S2
     - PCE, VCE and stress can pass on the schematic core and never be held after
       extraction.
     - medium
     - mbar_core is drawn (layout/core.tcl) and every bench of signoff/mbar.toml
       simulates its extraction, with the fingers merged back (``make extracted``).
     - signoff/core.toml (DRC 0, LVS match), and every RF row.
     - Closed: every RF row's figure is on the extracted core.
   * - S3
     - Power-good may stay high when the amplitude drops quickly.
     - high
     - A whole-circuit drop with a row of its own.
     - Bench ``pg_amp``: 1.8 V to 1.0 V in 0.1 us. Project row pg_drop_low.
     - Met at every corner (PG ends at 2 mV or less).
   * - S4
     - With VREFC and VREFP from a PMU powered by VOUT, the clamp holds the rail and PG
       reads high.
     - medium
     - By the port definition, both references are valid before RF-on, from a supply
       independent of VOUT (spice/mbar.spice, benches/common.sp).
     - Every bench applies them from t = 0.
     - Closed by the port definition. A start with references that come up later is
       not simulated.
   * - R11
     - At RF-on the coupling capacitors lift GB, which discharges only through a 50 nA
       diode. At slow V_GB falls from 0.500 V at 10 us to 0.480 V at 45 us, so PCE was
       read with V_GB about 10 mV high.
     - medium
     - GB is the replica's drain, at its 1/gm, fed from VOUT with 2.6 uA. ``pce`` and
       ``whole`` fail unless V_GB moved less than 1 mV over their last 10 us, ``pce``
       prints GB's settling time, and the step benches print V_GB before each step.
     - mbar.measure.drift and mbar.measure.settle_time with tests/test_measure.py.
       docs/notes/gate-bias.md.
     - Met: drift under 0.08 mV in 30 us ``pce`` runs. GB is within 1 mV of its final
       value 11.1 / 14.7 / 7.3 us after RF-on, over the plan's 10 us at tt and slow,
       since GB now follows VOUT (pending gbias_settle).
   * - R12
     - A replica at 17 pA/um sits 0.25 / 0.31 / 0.385 V below Vth, a gap that grows with
       temperature while the window wants about 0.45 to 0.5 V at every corner. At slow
       PCE is 67.9 % with 13 mA of reverse current.
     - high
     - A gate bias whose gap grows when cold: V_GB = V_A - (RD/R1)(VOUT - V_A), R1 of
       rppd and RD of rhigh, whose ratio falls from cold to hot as the optimum does.
     - tools/vgb_sweep.py on today's extracted core: optimum 0.121 / 0.196 / 0.074 V at
       1.2 V out (docs/notes/gate-bias.md). ``bias_dc`` prints V_GB against VOUT beside
       the window line.
     - Met at 1.2 V out: V_GB 0.131 / 0.199 / 0.071 V, within +10 / +3 / -3 mV of the
       optimum. The plan's 40 mV to the line vth_sw - k_eff VOUT is not met (pending
       gbias_line): the line lies 38 to 82 mV below the optimum.
   * - R13
     - k is 0.457 at fast, 0.007 above its floor before extraction, and 0.15 pF more of
       gate wiring takes it below 0.45.
     - medium
     - Sized for k of at least 0.47 at the extracted fast corner: Cc 7.0 pF, a fixed
       1.2 pF MIM, trim 1 and 2 pF.
     - Row coupling_ratio on the extraction, in ``pce`` (signoff/mbar.toml) and ``core_k``
       (signoff/core.toml).
     - Met: 0.483 at fast against 0.47, and 0.488 in ``core_k``.
   * - R14
     - Stress reads 3.251 V at fast and ``load_step`` 3.288 V. ff transistors with wcs MIM
       add about 0.05 V, and the clamp's offset up to 28 mV on the peak.
     - medium
     - The coil shunt MX across LA-LB from SG (docs/notes/coil-shunt.md), the clamp's set
       point over mismatch, the stress crossings recorded.
     - Project rows clamp_set_light and clamp_set_full (30 fixed-seed samples, mean plus
       3 sigma). docs/notes/crossings.md (``make crossings``).
     - Met: stress 3.13 V at fast (3.30 V without MX) and 3.23 V at ff_wcs, the worst of
       seven corners. Set point mean plus 3 sigma 1.255 and 1.259 V at worst (slow).
       With the PMOS-pair OTA (its own runs): stress 3.155 V at fast, ``load_step``
       3.268 V at fast and 1.8 V, set point mean plus 3 sigma 1.261 V at worst (fast,
       5 mA); the crossings were not run again.
   * - R15
     - ``iq`` averages the current into VOUT only. With the reference stuck off it falls
       to the dividers' 1.2 uA and the 20 uA row passes.
     - high
     - ``iq`` is judged by mbar.measure.quiescent: VOUT 1.2 V +- 10 mV, with IBC and IBP
       at their running levels in the same window.
     - benches/iq_post.py. tests/test_quiescent.py feeds a dead reference, which fails.
     - Closed: iq 6.51 uA at tt with the reference up.
   * - R16
     - At 2.4 V and 100 uA the ripple peak reaches 1.31 V, above a 1.30 V trip. A kick
       that only pulls SG up fires on it, dips VOUT by 0.2 to 0.5 V and keeps it from
       settling.
     - high
     - mbar_ovp drives its own shunt MF, not SG, with 35 to 48 mV of hysteresis; the
       trip's mean less 3 sigma sits at least 10 mV above the steady ripple peak.
     - Bench ``mf_steady`` (1.8 V with 1 kohm, 2.4 V with 100 uA, 15 us after 40 us),
       project row mf_steady_fires; bench ``ovp_trip``, 30 samples at each corner, rows
       ovp_trip_low, ovp_trip_high, ovp_hysteresis, ovp_delay, ovp_current; planted fault
       ovp_swapped.
     - MF never fires in steady state; trip 1.323 to 1.363 V (mean less and plus 3
       sigma; sign-off of 2026-12-27). ovp_delay is open: 38 to 48 ns against 20 ns
       (signoff/pending).
   * - R17
     - A 3 us RF gap at 2.4 V and 12 kohm leaves VOUT at 0.49 V, below the reference's
       0.79 V start at slow, so a comparator biased from the reference is off when RF
       returns.
     - high
     - The comparator is biased from VOUT by its own resistor.
     - ``amp_step`` with gaps of 2 and 5 us at every corner, the 5 us gap ending with VOUT
       at 0.36 to 0.42 V, below the reference's start.
     - The returns at 100 uA are met (within amp_step_stress), and gap_return and
       pg_drop_low at 1 kohm (clean-clone sign-off of 2026-12-26): a rail detector lets MF
       go where the pair has no headroom. pg_one_edge is open: at 1 kohm MF's first
       firing takes VOUT to about 0.7 V (docs/notes/ovp.md sections 6 and 7).
   * - R18
     - At 1.0 V, 1 kohm and slow the coil leaves about 0.76 V of loaded amplitude. VOUT
       reaches 0.75 to 0.78 V at best against a reference start of 0.79 V.
     - high
     - mbar_iref starts and holds its current within 10 % down to VOUT = 0.72 V at
       ss/-40 C, its PMOS mirror deeper in weak inversion.
     - Row pg_low at slow. ``ref_start`` prints the lowest VOUT at which the reference
       runs. The gate bias, set by VOUT, gives the window that 1.0 V needs (V_GB 0.375 V
       at slow). No bound run was needed.
     - Met: pg_low 2.3 / 2.5 / 2.4 mV with the reference up, VOUT 0.742 V at slow
       against a start of 0.704 V; met at the crossings too (docs/notes/crossings.md).
   * - R19
     - A resistive modulator is paid from the surplus that the clamp sheds. 10 % depth at
       2.4 V needs about 500 ohm, which takes VOUT to about 0.8 V at 1.8 V and 1 kohm.
     - high
     - A switched capacitor of about 12 pF across LA-LB (an estimate), which the clamp
       cannot mask because it regulates real power only.
     - Bench ``lsk``: the modulator's rows at both points and every corner.
     - Open.
   * - R20
     - With TX inverted the two states differ by the same amount and the driver draws no
       static current, so the planted fault moves no row.
     - high
     - The depth row is signed in the direction that the design gives, and the fault
       entry names it.
     - ``lsk``'s static depth row and the planted fault with TX's driver inverted.
     - Open.
   * - R21
     - After RF stops at slow, 1.8 V and 1 kohm, PG stays high until VOUT is 0.75 V, then
       sits up to 0.38 V above VOUT and falls below 0.3 V only with VOUT at 4 mV.
     - high
     - A rail detector in mbar_pgood that needs no bias current takes PG low near 0.96 V
       and resets the comparator. FBP's filter is kept: the falling edge no longer
       passes through it. RPG is removed, and PG is driven only from VOUT and VSS.
     - Bench ``pg_fall`` (RF stopped at 1.8 V, 1 kohm || 400 pF), project rows
       pg_fall_low (PG at most 0.3 V when VOUT falls through 0.85 V), pg_fall_over (PG
       at most 0.05 V above VOUT) and pg_fall_ready (PG high before the stop).
       ``amp_step``'s 5 us gap: project row pg_gap_fall.
     - Met on the schematic (``signoff sim``, docs/notes/power-good.md): PG falls through
       0.3 V at VOUT 0.892 / 0.884 / 0.896 V, and stands at most 9 / 12 / 7 mV above
       VOUT; pg_gap_fall met at every corner and both amplitudes, PG at 0 V when VOUT
       passes 0.85 V (make test).
   * - R22
     - sigma(V_GB) is 17.6 mV at tt over ten samples. At fast the nominal 0.085 V less 2
       sigma reaches the 0.05 V that the stress row needs, and ff_wcs puts V_GB at
       0.015 V.
     - medium
     - A drop set by a resistor ratio fed from VOUT, with no reference, for sigma(V_GB)
       of at most 10 mV.
     - ``make gbias-mismatch`` (bench ``gb_dc``, 30 samples a corner) and ``make
       stress-mismatch`` (30 samples at fast and ff_wcs), docs/notes/mismatch.md.
     - sigma(V_GB) 4.9 / 5.5 / 3.3 mV: met. Stress mean + 3 sigma 3.181 V at fast and
       3.260 V at ff_wcs: met. V_GB's mean - 3 sigma at the stress peak, 0.049 V at fast
       and 0.007 V at ff_wcs, misses the plan's 0.05 V floor (pending gbias_floor).
   * - R23
     - In ``amp_step`` at slow and 2.4 V the reference drops out in the 3 us gap. GB falls
       to -0.039 V, overshoots to 0.341 V on restart, and the return alone reaches
       3.398 V drain-gate.
     - high
     - A gate bias that is right with the reference off, its drop set by VOUT.
     - ``amp_step``'s gap returns at every corner, with GB's lowest level over the gaps
       and its excursion after the return printed. Row amp_step_stress.
     - Open. GB no longer depends on the reference's restart. In the gaps at 2.4 V it
       falls to 14 / -7 / -9 mV at slow / tt / fast (was -39 mV), so a few mV below VSS
       at tt and fast, and after the 3 us gap's return it stands 40 to 99 mV above its
       final value while it follows VOUT's recovery from 0.57 V, against the plan's
       20 mV (pending gbias_gap). The switches' stress through the returns stays open
       (pending mbar:spec:amp_step_stress).
   * - R24
     - At 2.4 V and 100 uA, MS carries 1.38 to 1.50 mA and MX the rest, while
       ``clamp_ac`` holds MX off, so its 5 mA point describes no state that occurs.
     - medium
     - The full point at the total shunt current with MX's path in the analysis,
       cross-checked by steps of VREFC and of the load in the whole circuit.
     - ``clamp_ac``'s full point, and the whole-circuit steps at both points
       (``clamp_step``).
     - Closed with the PMOS-pair OTA (its own runs): the full point is the closed loop at
       2.4 V and 100 uA, 4.83 to 4.93 mA of MS and MX together; pm_full 93 to 106
       degrees; ``clamp_step`` shows no ringing at either point (docs/notes/clamp.md
       sections 15, 16).
   * - R25
     - After an RF gap that collapses VOUT at 1 kohm and slow, the reference reaches
       90 % about 17 us after RF returns and PG about 20 us, against 6.5 us from a cold
       start.
     - medium
     - A start-up circuit that re-arms whenever VOUT falls below the reference's start:
       a node that follows VOUT while the core is off (docs/notes/reference.md).
     - Bench ``rf_gap``: a whole-circuit RF gap at 1 kohm at every corner, PG's return
       time beside its cold start's; project row gap_return at most 1.25.
     - Met: return over cold start 0.89 / 0.78 / 0.84 (PG back 2.3 / 3.5 / 1.4 us after
       RF returns).
   * - R26
     - ``pce`` passed 1 kohm to the conversion and ``model`` ran the model at
       +rload=1000, while the deck's load is rload from benches/common.sp. A 500 ohm run
       would print half the true PCE.
     - medium
     - benches/rf.py reads rload and cload once from the ``.param`` line of
       benches/common.sp, which every RF deck includes. ``pce``, ``curves`` and
       tools/vgb_sweep.py take P_out at that rload, and ``model`` hands both to the
       model. A missing, repeated or garbled definition fails.
     - tests/test_measure.py (PCE 51.94 % at 500 ohm) and tests/test_load.py (the
       reader, and ``pce``, ``curves`` and the model at a 500 ohm load).
     - Closed by the tests. ``signoff sim signoff/mbar.toml pce --corner tt``, and the
       same for ``model``, give the same decks and figures as before the change (on
       commit 01b0279: PCE 90.019 %, the model's 90.475 % against 90.016 %).
   * - R27
     - The gate bias is fed from VOUT, not the diode-connected NMOS fed from the current
       reference that the specification names.
     - medium
     - mbar_gbias with an IBG port fed by mbar_iref (the plan's "Revision after the gate
       bias landed").
     - V_GB at 1.2 V and at 1.0 V amplitude against the optimum at every corner.
     - Open: not built; signoff/pending gbias_iref_feed.
   * - R28
     - With the PMU's references late, PG can assert at VOUT 0.7 to 0.8 V while the clamp
       pins the rail.
     - high
     - mbar_pgood holds PG low while VREFP is below its valid range.
     - Bench late_refs, three orders of the references, every corner.
     - Open: not built; signoff/pending late_refs.
   * - R29
     - The datasheet does not say where the design departs from the specification's
       wording.
     - low
     - A conformance table in the datasheet.
     - The table itself.
     - Open: not written; signoff/pending conformance_table.
   * - R30
     - A drop carried by the reference's current through rppd is PTAT, against a window
       that wants less drop when hot.
     - medium
     - IBG sets MR's current without flowing through RD.
     - V_GB at every corner against the optimum.
     - Open: comes with R27 (gbias_iref_feed).
   * - R31
     - A 30 mV limit on V_GB's fall from 1.2 to 1.4 V contradicts the slope that the two
       optima need.
     - low
     - No such limit; the fast path carries the slope's stress.
     - amp_step_stress.
     - No limit was set. amp_step_stress met at the three corners, 3.22 to 3.29 V (S1).
   * - R32
     - A reference-fed drop leaves GB high in every gap, and the start at 1.0 V amplitude
       at slow has 4 mV to spare.
     - medium
     - V_GB with the reference off within 50 mV of its value with it on; whole at 1.0 V
       prints VOUT's margin over the reference's start.
     - bias_dc, whole at 1.0 V.
     - Open: comes with R27 (gbias_iref_feed).
   * - R33
     - late_refs with both references held passes a PG that has no VREFP gate.
     - high
     - late_refs holds VREFP alone with VREFC valid, and the reverse.
     - Bench late_refs.
     - Open: comes with R28 (late_refs).
   * - R34
     - The landed curve's slow points at 1.0 and 1.2 V never settled, so a curve target has
       no baseline there.
     - low
     - make curves with runs long enough to settle at slow, before and after the change.
     - make curves, docs/notes/curves.md.
     - Open: runs not lengthened; slow still unsettled at 1.0 and 1.8 to 2.4 V;
       signoff/pending curves_baseline.
   * - R35
     - After an amplitude rise into the clamp, MF's firing parks VOUT below the
       comparator's range and the rail cycles.
     - high
     - A larger tail, SG preset while firing, a rail detector that lets MF go.
     - rise_step, rise_ramp.
     - Step met at every corner; the 1 kohm ramp settles but PG dips once at tt and slow (pending).
   * - R36
     - The step's stress depends on the RF phase where it lands; amp_step landed it at one
       kind phase (3.31 V elsewhere).
     - high
     - CT 7.35 pF: MF fires a half-cycle sooner.
     - amp_step at 2.4 V.
     - Met at the three corners: 3.29 V at worst; open at 105 C (R38).
   * - R37
     - Shipped model/params predated the PMOS-pair clamp: 84.0 % at fast against the
       transistors' 88.0 %; no row judged them.
     - medium
     - make model-params again; row model_shipped_pce.
     - model, three corners.
     - Met: 0.64 points at worst.
   * - R38
     - The step at 105 C with typical and slow transistors: 3.32 and 3.39 V.
     - high
     - None kept: three attempts left it above 3.3 V or broke a row (docs/notes/ovp.md,
       section 10).
     - amp_step_stress_hot.
     - Open (signoff/pending).
