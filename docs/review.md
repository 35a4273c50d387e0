# MBAR review table

Each finding of the design review of the plan ("MBAR design review of the plan", R1 to
R10), of the second review of the plan (S1 to S4, cases found by reading the plan and
the specification) and of the review of the first landing ("MBAR design review", section
"Review of the first landing", R11 to R15), with the run or test that covers it and its
status. A status names the run it rests on; "open" rows are in signoff/pending.

Runs are `signoff run signoff/mbar.toml` (all rows, every corner) or
`signoff sim signoff/mbar.toml BENCH --corner C`; tests are `python3 -m pytest tests`.
Figures are from the sign-off run of 2026-12-25 in a clean clone (`make test` under
`.ci/run`, the run whose times README.md gives), with mbar_core **extracted** from its
layout (capacitance only) and the other blocks as schematics.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | conduction window: gate bias above the window line | bench `pce` prints k_ratio, k_eff, v_gb, vth_sw and phase_err_deg; docs/notes/r1-window.md: attempt 1 (PCE against IBG and trim code) and attempt 2 (PCE against an ideal V_GB at every corner, `tools/vgb_sweep.py`) | met: PCE 90.0 / 90.8 / 83.1 % (tt / slow / fast), turn-on 1.6 / -1.9 / 14.8 degrees early |
| R2 | coupling ratio ignores the switch's own Cgd | `pce` prints k (.ac at the bias point on the extracted core, Cgd to an AC ground) and k_eff (gate amplitude over Va); project row `coupling_ratio` | closed: k 0.505 / 0.524 / 0.483, k_eff 0.44 / 0.47 / 0.41 |
| R3 | stress at RF-on, before bias and trim | bench `stress`: RF-on at 2.4 V, 100 uA, every terminal pair of every sg13_hv device (41, counted against the netlist), 40 us; prints the pair, time, V_GB, k_eff, VOUT peak | met: 3.13 / 3.09 / 3.13 V |
| R4 | stress after a load release | bench `load_step` (1 kohm to 100 uA and back, 1.8 and 2.4 V), project row `load_step_stress` at 3.3 V | met: 3.18 to 3.24 V |
| R5 | VOUT ripple against the clamp set point | `stress` prints vout_dc_v, ripple_v and vout_peak_v; row clamp_level judges the mean; set point in spice/mbar_clamp.spice and benches/common.sp | met: clamp_level 1.239 to 1.242 V |
| R6 | clamp loop: wrong poles, current-source bench | bench `clamp_ac`: the rectifier's equivalent from short RF runs at the same corner, Tian probe at FBC, 100 uA and 5 mA; tests/test_clamp_ac.py; `load_step` prints the release overshoot beside it | met: 88 to 97 degrees at every corner and both points. Not covered: the coil shunt MX's path (SG to the tank), which `clamp_ac` holds off with the VOUT shunt's equivalent; the RF load step (`load_step`) is its time-domain cross-check |
| R7 | headroom of the input pairs and the reference | benches `bias_dc` and `clamp_dc` at slow and fast (run by hand, no row); figures in each block's header | closed on the schematic at the blocks' design points (iref and power-good at 1.0 V, clamp at 1.2 V); see R10 and pg_low below for VOUT under 0.8 V at slow |
| R8 | power-good blind to ripple, chatter on a slow ramp | bench `pg_amp`: a whole-circuit amplitude ramp through the threshold, project row `pg_one_edge` | met at every corner |
| R9 | upper-limit rows pass a broken circuit or a failed run | tests/test_measure.py, test_quiescent.py, test_post.py (truncated run, dead VOUT, empty device list, garbled files, drift over 1 mV, a dead reference); `stress` counts devices against the netlist; `whole` fails the run unless VOUT settled at a plausible level, V_GB settled and the reference is up | closed (`python3 -m pytest tests`). The rule refuses the 1.0 V case at slow, where the reference is not up: row pg_low open there (pending) |
| R10 | start-up may not re-arm after an RF dropout | bench `ref_start`: ramps of 1 us, 100 us, 1 ms and two dips of VOUT to 0.3 V and back; planted fault `startup_open` | met at every corner (iref_ratio 1.0); the fault is caught |
| R11 | the gate bias is still settling when PCE is read | mbar_gbias redesigned (replica less a drop, GB at MR's 1/gm); `pce` and `whole` fail unless V_GB moved under 1 mV over their last 10 us (mbar.measure.drift, tests/test_measure.py); `load_step` and `amp_step` print V_GB before each step; docs/notes/gate-bias.md | met: drift -0.13 / -0.06 / -0.08 mV (tt / slow / fast) in 25 us pce runs. GB is within 1 mV of its final value 6.8 / 10.0 / 8.3 us after RF-on (read from the same runs' waveforms): slow at the 10 us aim with no margin (the reference's start-up kick; docs/notes/gate-bias.md) |
| R12 | the replica's gap to threshold is PTAT | docs/notes/r1-window.md attempt 2: PCE against an ideal V_GB at slow, tt, fast (optimum 0.187 / 0.113 / 0.068 V); V_GB = Vgs(MR) - IBG RD | met: V_GB 0.177 / 0.110 / 0.084 V in the pce runs, within -10 / -3 / +16 mV of the optimum; the gap 0.539 / 0.501 / 0.398 V grows when cold across the corners (over temperature alone it is flat within 26 mV; note) |
| R13 | the coupling ratio sits 0.007 above its floor at fast, before extraction | mbar_core: Cc 7.0 pF, a fixed 1.2 pF MIM, trim 1 / 2 pF; `coupling_ratio` on the extracted core in `pce` (mbar.toml) and in `core_k` (signoff/core.toml) | met: 0.483 at fast on the extraction (0.47 asked), 0.488 in core_k |
| R14 | the stress margin is thin at fast, the crossings and with the clamp's offset | coil shunt MX across LA-LB from SG (docs/notes/coil-shunt.md); project rows `clamp_set_light` and `clamp_set_full` (30 fixed-seed samples, mean + 3 sigma); stress crossings in docs/notes/crossings.md (`make crossings`) | met: stress 3.13 V at fast (3.30 V without MX), 3.23 V at the crossing ff_wcs (ff, 105 C, wcs passives), the worst of seven corners; set point mean + 3 sigma 1.255 / 1.259 V at worst (slow) |
| R15 | `iq` passes a dead circuit | `iq` is judged by mbar.measure.quiescent (benches/iq_post.py): VOUT 1.2 V +- 10 mV and IBC, IBP at or above 0.25 V; tests/test_quiescent.py feeds a dead reference, which fails | closed: iq 6.51 uA at tt, with the reference up |
| S1 | an amplitude rise from 1.25 to 2.4 V while the clamp is idle overstresses the switches | bench `amp_step`, project row `amp_step_stress` at 3.3 V; four attempts (docs/notes/clamp.md section 6, docs/notes/coil-shunt.md) | **open**: 3.35 to 4.15 V (pending); worse since the gate bias's redesign (V_GB 0.18 V at slow, was 0.48 V) |
| S2 | PCE, VCE and stress can pass on the schematic core and never be held after extraction | mbar_core drawn (layout/core.tcl), `signoff/core.toml` (DRC 0, LVS match); every bench of signoff/mbar.toml simulates its extraction, fingers merged back into the schematic's transistors (`make extracted`, tools/merge_fingers.py) | closed: every RF row's figure is on the extracted core |
| S3 | power-good may stay high when the amplitude drops quickly | bench `pg_amp`: 1.8 V to 1.0 V in 0.1 us, project row `pg_drop_low` | met at every corner (PG ends at 2 mV or less) |
| S4 | VREFC and VREFP from a VOUT-powered PMU: clamp holds the rail, PG reads high | the port definition in spice/mbar.spice and benches/common.sp: both references valid before RF-on from a supply independent of VOUT; every bench applies them from t = 0 | closed by definition of the ports; a start with references that come up later is not simulated |
