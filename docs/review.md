# MBAR review table

Each finding of the design review of the plan ("MBAR design review of the plan", R1 to
R10) and of the second review of the plan (S1 to S4, cases found by reading the plan and
the specification), with the run or test that covers it and its status. A status names
the run it rests on; "open" rows are in signoff/pending.

Runs are `signoff run signoff/mbar.toml` (all rows, every corner) or
`signoff sim signoff/mbar.toml BENCH --corner C`; tests are `python3 -m pytest tests`.
All figures here are on the schematic: nothing is drawn or extracted yet.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | conduction window: gate bias above the window line | bench `pce` prints k_ratio, k_eff, v_gb, vth_sw and phase_err_deg; design experiment docs/notes/r1-window.md (PCE against IBG and trim code, `tools/window_sweep.py`) | met at tt (80.0 %) and fast (88.0 %); **open at slow** (67.9 %, row pce in pending, attempt 1 recorded in the note) |
| R2 | coupling ratio ignores the switch's own Cgd | `pce` prints k (.ac at the bias point, Cgd to an AC ground) and k_eff (gate amplitude over Va); project row `coupling_ratio` holds k in 0.45 to 0.6 at the default code | closed: k 0.49 / 0.52 / 0.46 and k_eff 0.39 / 0.41 / 0.36 (tt / slow / fast); Cc sized from them |
| R3 | stress at RF-on, before bias and trim | bench `stress`: RF-on at 2.4 V, 100 uA, every terminal pair of every sg13_hv device (40, counted against the netlist), 100 us; prints the pair, time, V_GB, k_eff, VOUT peak | met at every corner (worst 3.25 V at fast, after the clamp set point moved to 1.234 V: benches/common.sp) |
| R4 | stress after a load release | bench `load_step` (1 kohm to 100 uA and back, 1.8 and 2.4 V), project row `load_step_stress` at 3.3 V | met at every corner (worst 3.288 V, fast, 2.4 V) |
| R5 | VOUT ripple against the clamp set point | `stress` prints vout_dc_v, ripple_v and vout_peak_v; row clamp_level judges the mean; set point in spice/mbar_clamp.spice and benches/common.sp | met: clamp_level 1.24 to 1.25 V; ripple 0.24 V p-p at fast, 2.4 V |
| R6 | clamp loop: wrong poles, current-source bench | bench `clamp_ac`: the rectifier's equivalent from short RF runs at the same corner, Tian probe at FBC, 100 uA and 5 mA; tests/test_clamp_ac.py; `load_step` prints the release overshoot beside it | met: 89 to 95 degrees at every corner and both points |
| R7 | headroom of the input pairs and the reference | benches `bias_dc` and `clamp_dc` at slow and fast (run by hand, no row); figures in each block's header | closed on the schematic: iref and power-good at 1.0 V, clamp at 1.2 V, recorded in spice/mbar_iref.spice, mbar_pgood.spice, mbar_clamp.spice |
| R8 | power-good blind to ripple, chatter on a slow ramp | bench `pg_amp`: a whole-circuit amplitude ramp through the threshold, project row `pg_one_edge` (exactly one rising edge, one falling edge) | met at every corner |
| R9 | upper-limit rows pass a broken circuit or a failed run | tests/test_measure.py (truncated run, run stopped early, dead VOUT, empty device list, garbled files, unknown node, drift over 1 mV); `stress` counts devices against the netlist; `whole` fails the run unless VOUT settled at a plausible level and the reference is up; `pg_amp` unless PG was high before the drop | closed: 57 tests pass |
| R10 | start-up may not re-arm after an RF dropout | bench `ref_start`: ramps of 1 us, 100 us, 1 ms and two dips of VOUT to 0.3 V and back; planted fault `startup_open` | met at every corner (iref_ratio 1.0); the fault is caught |
| S1 | an amplitude rise from 1.25 to 2.4 V while the clamp is idle overstresses the switches | bench `amp_step`, project row `amp_step_stress` at 3.3 V | **open**: 3.5 to 3.7 V at 2.4 V (pending; docs/notes/clamp.md, section 6) |
| S2 | PCE, VCE and stress can pass on the schematic core and never be held after extraction | signoff simulates every bench on the extraction of each block with a layout key; mbar_core gets that key when drawn | not built yet: the core is not drawn (pending: core_layout, extracted_benches) |
| S3 | power-good may stay high when the amplitude drops quickly | bench `pg_amp`: 1.8 V to 1.0 V in 0.1 us, project row `pg_drop_low` (PG ends below 0.3 V); mbar_pgood's 10 Mohm pull-down holds PG low without bias; FBP filter corner 1.0 to 2.8 MHz | met at every corner |
| S4 | VREFC and VREFP from a VOUT-powered PMU: clamp holds the rail, PG reads high | the port definition in spice/mbar.spice and benches/common.sp: both references valid before RF-on from a supply independent of VOUT; every bench applies them from t = 0 | closed by definition of the ports; a start with references that come up later is not simulated |
