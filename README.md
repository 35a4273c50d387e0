# MBAR: a capacitively gated wireless-power rectifier on IHP SG13G2

MBAR is the receiver front end of a power-management chip: it turns 13.56 MHz AC from a
centre-tapped receiving coil into a clamped 1.2 V rail, VOUT, with its own bias, clamp
and power-good. The rectifier is two sg13_hv NMOS switches, each gated from the opposite
coil end through a MIM coupling capacitor (after "A High-Efficient Low-Voltage Rectifier
for CMOS Technology", Jendernalik et al., Metrology and Measurement Systems, 2016,
section 2): source and body are grounded, so only one on-resistance lies in the current
path and no body diode conducts backwards. What sets MBAR apart is the gate bias: the
gates return through rhigh resistors to GB, the drain of a replica of the switch (L 0.6
um) whose gate is fed from VOUT through rppd and whose drop to GB, through rhigh, grows
with VOUT, so the conduction window follows the switch's threshold over process and the
window's line over VOUT, with no reference; a 2-bit trim of the coupling ratio
re-centres it. A coil shunt from the clamp's gate node holds the switches' stress at
2.4 V amplitude, and an overvoltage comparator with a coil shunt of its own catches
amplitude steps before the clamp's loop can; a firing also presets the clamp's gate, so
that the clamp takes the surplus over when the comparator lets its shunt go.

```
 bench:  50 ohm -- primary == secondary, Q 20, tuned to 13.56 MHz     load: 1 kohm || 400 pF
                               LA        CT        LB                          |
 +- mbar ----------------------+---------+---------+---------------------------+ VOUT
 | mbar_core  (drawn: layout/core.tcl)    +-- VOUT -+--------------------------+
 |   MN1 d=LA g=G1 s,b=VSS  3000/0.6    C2 7.0 pF: LA -> G2   MN2 d=LB g=G2 s,b=VSS
 |   C1 7.0 pF: LB -> G1    CF1, CF2 1.2 pF: G1, G2 -> VSS (fixed gate load)    |
 |   trim: G1,G2 -> {1 pF, 2 pF} -> switch(TRIM0, TRIM1) -> VSS                 |
 |   MS  d=VOUT g=SG s,b=VSS 600/0.5 (VOUT shunt)   MX d=LA g=SG s=LB 1000/0.6 (coil shunt)
 |   MF  d=LA g=SX s=LB 400/0.6 (fast coil shunt)                               |
 | mbar_gbias:  VOUT -R1-> MR's gate -RD-> GB = V_A - (RD/R1)(VOUT - V_A); GB -> G1,G2 |
 | mbar_iref:   beta multiplier (rppd) + start-up that re-arms, from VOUT -> IBC, IBP |
 | mbar_div:    VOUT -> FBC (clamp), FBO (overvoltage), FBP (power-good, HYS)   |
 | mbar_clamp:  PMOS-pair OTA, FBC vs VREFC, IBC -> SG (near VSS when idle); Cc |
 | mbar_ovp:    comparator FBO vs VREFC, biased from VOUT -> SX; SG preset;     |
 |              rail detector on VREFP that lets MF go below about 1.1 V        |
 | mbar_pgood:  comparator FBP vs VREFP, IBP -> PG, HYS; bias-free rail detector|
 +-----------------------------------------------------------------------------+
```

Ports of `mbar` (spice/mbar.spice): LA LB VOUT VSS VREFC VREFP TRIM1 TRIM0 PG. VREFC
(0.35 V) and VREFP (0.875 V) come from the PMU and must be valid before RF-on, from a
supply that does not depend on VOUT, each through a source impedance of at most 1 kohm,
as in every bench. TRIM1:0 are static, tied to VOUT or VSS; code 10 is the default.

## Results

Run: `signoff run` on both configurations under `make test`, in a clean clone under
`.ci/run` on 2026-12-27 (8 cores); tables in build/signoff/mbar/spec/table.md and
build/signoff/core/. **View**:
*extracted* means the bench simulates mbar_core's extraction from its layout (capacitance
only, `make extracted`) with the other blocks as schematics (signoff prints these "on the
schematic", as not every block is drawn);
*schematic* means the bench holds no mbar_core; *layout* means the drawn core's GDS;
*model* means the real-number model, model/mbar.sv, with the parameters that bench model
measures on the blocks (mbar_core extracted) at the same corner. Corners: tt 27 C;
slow = ss, -40 C, wcs passives; fast = ff, 105 C, bcs passives. Amplitudes are the
coil's open-circuit amplitude per half-winding. The datasheet, docs/datasheet.md, gives
the loss budget, the curves against amplitude and load, the stress margins per device,
the trim table and the area, each figure with its run.

| row | limit | view | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| PCE at 1.2 V out, 1 kohm | >= 70 % | extracted | 89.9 % | 90.8 % | 88.0 % | met |
| VCE, same run | >= 80 % | extracted | 90.7 % | 91.3 % | 90.2 % | met |
| stretch: PCE at typical | >= 80 % | extracted | 89.9 % | | | met (gates nothing) |
| sg13_hv pair stress, 2.4 V, 100 uA, from RF-on | <= 3.3 V | extracted | 3.13 V | 3.09 V | 3.15 V | met |
| clamp level (mean VOUT), 2.4 V, 100 uA | <= 1.3 V | extracted | 1.239 V | 1.238 V | 1.240 V | met |
| clamp phase margin, 100 uA shunt | >= 50 deg | extracted | 95.9 | 101.8 | 88.3 | met |
| clamp phase margin, full shunt current (MS and MX) | >= 50 deg | extracted | 100.4 | 105.7 | 93.3 | met |
| power-good rising threshold, mean +- 3 sigma of 30 samples | 1.05 V +- 50 mV | schematic | 1.040 to 1.061 V | 1.040 to 1.061 V | 1.040 to 1.060 V | met |
| quiescent current at 1.2 V | <= 20 uA | extracted | 9.40 uA | | | met |
| reference start-up (ramps, dips to 0.3 V) | >= 0.9 | schematic | 1.00 | 1.00 | 1.00 | met |
| whole circuit from RF-on at 1.8 V | works | extracted | yes | yes | yes | met |
| power-good at 1.0 V amplitude | <= 0.3 V | extracted | 18.1 mV | 21.8 mV | 13.3 mV | met |
| model PCE against transistors, 1.2 V out | <= 3 points | model, extracted | 0.53 | 0.64 | 0.44 | met |
| *project:* the same with the committed model/params (`model_shipped_pce`; bench model alone, 2026-12-27) | <= 3 points | model, extracted | 0.53 | 0.64 | 0.44 | met |
| model's self-checking Icarus bench: failed checks | 0 | model | 0 | | | met |
| LU.b, N+ to substrate tie | <= 20 um | layout | 17.47 um | | | met |
| wide-metal spacing errors | 0 | layout | 0 | | | met |
| *core:* DRC, LVS, area | 0, match | layout | 0 errors, match, 60,686 um2 | | | SIGNOFF PASS |
| *core:* coupling ratio k at code 10 (`core_k`) | 0.45 to 0.6 | extracted | 0.508 | 0.525 | 0.488 | met |
| *project:* coupling ratio k at code 10 (in `pce`) | 0.45 to 0.6 | extracted | 0.506 | 0.525 | 0.482 | met |
| *project:* one power-good edge on a slow ramp, one on a drop (`pg_amp`) | 0 extra | extracted | **2** | **2** | **2** | open: MF's first firing at 1 kohm drains the rail |
| *project:* power-good after a drop from 1.8 to 1.0 V (`pg_amp`) | <= 0.3 V | extracted | 0 V | 0 V | 0 V | met |
| *project:* power-good's return after an RF gap, over its cold start (`rf_gap`) | <= 1.25 | extracted | 0.81 | 0.88 | 0.90 | met |
| *project:* power-good when VOUT falls through 0.85 V after RF stops (`pg_fall`) | <= 0.3 V | extracted | 1.6 mV | 6.6 mV | 0 mV | met |
| *project:* power-good above VOUT after RF stops (`pg_fall`) | <= 0.05 V | extracted | 8.8 mV | 11.8 mV | 7.4 mV | met |
| *project:* power-good high before RF stops (`pg_fall`) | >= 1.0 V | extracted | 1.190 V | 1.182 V | 1.190 V | met |
| *project:* switch stress through a load release, 1.8 and 2.4 V | <= 3.3 V | extracted | 3.24 V | 3.18 V | 3.26 V | met |
| *project:* switch stress through an amplitude step from 1.25 V to 1.8 and 2.4 V (at 2.4 V the worst of seven landings in the RF cycle) and RF gaps of 2 and 5 us | <= 3.3 V | extracted | 3.29 V | 3.26 V | 3.28 V | met |
| *project:* the same at 2.4 V and 105 C with typical and slow transistors (`amp_step_stress_hot`; fast is at 105 C in the row above; `signoff sim signoff/mbar.toml amp_step --corner tt,slow --at vdd=2.4 --at temp=105`, 2026-12-27) | <= 3.3 V | extracted | **3.32 V** | **3.39 V** | | open: the switches pass 3.3 V |
| *project:* power-good when VOUT falls through 0.85 V in `amp_step`'s 5 us gap | <= 0.3 V | extracted | 0 V | 0 V | 0 V | met |
| *project:* MF's firings in steady state, 1.8 V / 1 kohm and 2.4 V / 100 uA (`mf_steady`) | 0 | extracted | 0 | 0 | 0 | met |
| *project:* overvoltage trip, mean - 3 sigma of 30 samples (`ovp_trip`) | >= 1.320 V | extracted | 1.326 V | 1.331 V | 1.323 V | met |
| *project:* overvoltage trip, mean + 3 sigma of 30 samples | <= 1.37 V | extracted | 1.359 V | 1.363 V | 1.355 V | met |
| *project:* overvoltage hysteresis, every sample | 20 to 80 mV | extracted | 31 to 39 mV | 31 to 39 mV | 32 to 40 mV | met |
| *project:* overvoltage delay at 2.5 mV/ns to MF at 4 mA, every sample | <= 20 ns | extracted | **44 to 48 ns** | **44 to 48 ns** | **38 to 43 ns** | open |
| *project:* overvoltage comparator's current at 1.2 V | <= 1.5 uA | extracted | 1.36 uA | | | met |
| *project:* clamp set point, 100 uA, mean + 3 sigma of 30 samples | <= 1.3 V | extracted |  | 1.251 V (worst) |  | met |
| *project:* clamp set point, 5 mA, mean + 3 sigma of 30 samples | <= 1.3 V | extracted |  |  | 1.259 V (worst) | met |
| *project:* after a step from 1.25 to 2.4 V at 100 uA, VOUT's 60-cycle mean settled (`rise_step`) | <= 5 mV | extracted | 0.0005 mV | 0.24 mV | 0.0006 mV | met |
| *project:* the same run: VOUT's last 60-cycle mean, SX, power-good's extra edges, PG at the end | <= 1.3 V, <= 0.05 V, 0, >= 1.0 V | extracted | 1.239 V, 4.6 mV, 0, 1.205 V | 1.238 V, 4.1 mV, 0, 1.206 V | 1.240 V, 5.4 mV, 0, 1.204 V | met |
| *project:* after a ramp from 0 to 2.4 V over 60 us at 1 kohm, VOUT's 60-cycle mean settled (`rise_ramp`) | <= 5 mV | extracted | 1.05 mV | 1.11 mV | 0.76 mV | met |
| *project:* the same run: VOUT's last 60-cycle mean, SX, PG at the end | <= 1.3 V, <= 0.05 V, >= 1.0 V | extracted | 1.238 V, 5.9 mV, 1.177 V | 1.236 V, 5.3 mV, 1.177 V | 1.239 V, 6.7 mV, 1.175 V | met |
| *project:* the same run: power-good's extra edges | 0 | extracted | **2** | **2** | 0 | open: PG falls once when MF first fires |
| *project:* the model's own PCE at 1.2 V out | >= 70 % | model | 90.4 % | 91.4 % | 88.5 % | met |
| *project:* planted faults (start-up open, a tie segment left out, C1 returned from LA: on pce and on the model's PCE, FBO and VREFC swapped) | caught | | 5 of 5 | | | met |

After the amplitude rises into the clamp, by a step at 100 uA or a ramp from zero at 1 kohm,
the comparator lets MF go and the rail settles under the clamp at every corner (`rise_step`,
`rise_ramp`). At 1 kohm MF's first firing still takes VOUT down to 0.66 to 0.8 V, and
power-good falls and rises once more on the ramp at tt and slow and on `pg_amp`'s step at
every corner (signoff/pending). A firing presets the clamp's gate on the assumption that it
stops VOUT's rise; with VOUT fed from a DC source instead, the preset holds the clamp back for
microseconds (signoff/pending, `ovp_preset_dc_feed`; docs/notes/ovp.md, sections 7 and 8).

At 105 C with typical and slow transistors the switches pass 3.3 V on the amplitude step
from 1.25 to 2.4 V (`amp_step_stress_hot` in the table, signoff/pending). Slow transistors
let VOUT climb furthest before MF turns on, and the gate bias, which follows the switch's
threshold, stands lowest when hot. Three attempts on the overvoltage path left it above
3.3 V at some landing or broke another row (docs/notes/ovp.md, section 10).

The gate bias, from the same run (`pce`; docs/notes/gate-bias.md): V_GB at 1.2 V out is
0.131 / 0.199 / 0.071 V, within +10 / +3 / -3 mV of the optimum that an ideal bias gives
(tools/vgb_sweep.py), and settles to 1 mV 12.4 / 16.2 / 8.6 us after RF-on (tt / slow / fast; figures as tt / slow / fast below too). The
reference starts at VOUT 0.611 / 0.704 / 0.506 V (`ref_start`, start_v) and holds IBC
and IBP within 10 % down to 0.70 V at slow (docs/notes/reference.md).

Outside CI (make targets, results in docs/notes/, failures too), all run on the design
before the PMOS-pair clamp, mbar_ovp and MF and not run again since: `make gbias-mismatch`,
V_GB at 1.2 V over 30 fixed-seed samples: sigma 4.9 / 5.5 / 3.3 mV (docs/notes/mismatch.md);
`make stress-mismatch`, stress over 30 samples: mean + 3 sigma 3.18 V at fast and 3.26 V
at ff with wcs passives, while V_GB's mean - 3 sigma there, 0.049 and 0.007 V, misses the
plan's 0.05 V floor (pending); `make crossings`, the blocks at slow and fast with
amplitude 1.0 V and with transistors against passives (ss with bcs, ff with wcs): every
row met, power-good at 1.0 V included; stress 3.23 V at ff with wcs passives, the worst
(docs/notes/crossings.md); `make trim`, pce at each trim code and corner on the reference-fed gate bias
(docs/notes/trim.md, not run again); `make mismatch`, PCE at typical over ten samples, was
likewise not run again on this gate bias (docs/notes/mismatch.md, section 3). A corner's parameters trim1 and trim0 set the code of
benches pce, curves and model (benches/rf.py, trim_code); the other benches were not
changed to read it. `make curves`, run on the current design (2026-12-27), gives PCE and
VCE against the open-circuit amplitude 1.0 to 2.4 V at tt, slow and fast, code 10: PCE
87.0 / 88.2 / 89.0 / 89.8 % at tt from 1.0 to 1.6 V, 24 % at 2.4 V where the clamp takes
the surplus; at slow the points at 1.0 V and from 1.8 V are not settled in their 30 us
runs, GB still falling (docs/notes/curves.md). Against those curves the model, with the
committed model/params, lies within 0.9 points of PCE and 1.3 points of VCE from 1.0 to
1.6 V at every corner, and reads PCE up to 3.1 points low in the clamp (docs/datasheet.md,
section 3; docs/notes/model.md).

What is not met or not built is listed, with its reason, in `signoff/pending`, which CI
prints. The design notes (`docs/notes/`) keep each design failure with its cause and
fix, and `doc/design_review.rst` keeps each design-review finding with its severity, its
fix and the run or test that covers it.

## Use

Needs: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its PSP and R3 OSDI
models), Magic and netgen (the layout and its extraction), KLayout's Python module,
Python 3 with numpy and pytest, and **`signoff`**, the sign-off command that this
project uses and does not contain. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means everything that failed is on the
pending list.

    make run          # the whole circuit at typical: PCE, VCE, VOUT (bench pce) and
                      # power-good from RF-on (bench whole)
    make test         # the measurements' tests, then signoff run on every configuration

Also: `make layout` (mbar_core's GDS, build/layout), `make extracted` (its extraction
with the fingers merged, which every bench simulates), `make layout-png`
(docs/layout/mbar_core.png), `make mismatch`, `make gbias-mismatch`, `make stress-mismatch`, `make crossings`,
`make curves` and `make trim` (outside CI), `make area` (the drawn core's area and the other blocks' estimates,
docs/notes/area.md), `make model-params` (the model's parameters at tt, slow and fast,
copied to model/params) and `make datasheet-plots` (docs/datasheet/*.png; needs
matplotlib).

`.ci/run` installs what the tests use and calls `make test`. The clean-clone run of the
results above (70da3e9, 8 cores, 2026-12-27) took 1 h 07 min for all of `.ci/run`
(`make test` 4,009 s) and 23,635 s of CPU (user 23,477 + system 157, from GNU time). The
clean-clone run of 650808f (8 cores, 2026-12-27), the same circuit with the row
`amp_step_stress_hot` added, took 1 h 31 min (`make test` 5,446 s) and 31,143 s of CPU
(user 30,943 + system 200): **nearly 4 times the 8,000 s budget** (signoff/pending,
`ci_cpu`). In it the sign-off of mbar took 3,638 s for its rows and 1,698 s for its planted
faults; `amp_step` alone took 6,366 s of CPU, its runs at 2.4 V, with their six extra
landings in the RF cycle, 969 to 1,222 s each, the two at 105 C 989 and 990 s. The same
benches ran slower than in the run of 70da3e9: the planted faults' rerun of `ovp_trip` took
983 s against 680 s and of `model` 1,325 s against 912 s, with no change to those benches
or the blocks they simulate. tools/cpu_sum.py reads 20,095 s of ngspice time in the runs'
logs, a lower bound, as the benches that write their own data (`clamp_set`, `pg_amp`,
`rf_gap`, `rise_step`, `rise_ramp`, `whole`) print no time. The run ended SIGNOFF OPEN for
mbar, everything that failed being on the pending list, and SIGNOFF PASS for mbar_core; the
five planted faults were caught.
While designing, run one bench at one corner:
`signoff sim signoff/mbar.toml BENCH --corner tt`.

## Files

| where | what |
|---|---|
| spice/ | one hand-written subcircuit a block; spice/mbar.spice joins them |
| layout/ | core.tcl, the hand-written Magic script that draws mbar_core |
| benches/ | the benches: decks (`*.sp`), command benches and post scripts (`*.py`); coil.sp (the coil, a bench part) and common.sp (references, trim code, load) |
| model/ | mbar.sv, the real-number model (hand-written SystemVerilog); mbar_point.sv (the model at one point or at a target VOUT); mbar_tb.sv, its self-checking bench; params/ (its parameters at tt, slow, fast, written by bench model: `make model-params`) |
| mbar/ | the measurements (PCE, VCE, settling, drift, stress, phase margin, edges, turn-on phase, quiescent current, out of reach), the model's device fit (model_fit.py) and the own layout rules (own_rules.py) |
| tests/ | their tests; tests/cases holds the project's own inputs (with the generator of its small layouts), tests/faults the planted faults |
| signoff/ | mbar.toml and core.toml (the configurations), the locked mbar.limits.toml, parts/ (benches and the project's rows), pending |
| sweeps/ | the configurations of `make mismatch`, `make crossings`, `make curves` (with its bench benches/curves.py) and `make trim` |
| tools/ | merge_fingers.py (the extraction's fingers back into devices), cpu_sum.py (the CPU the sign-off's simulations report), area.py (`make area`: the drawn core's area, the other blocks estimated), loss_budget.py (the datasheet's loss budget from bench model's runs), datasheet_plots.py (`make datasheet-plots`), and the experiment of the notes, vgb_sweep.py (PCE and VOUT against an ideal gate bias) |
| doc/ | design_review.rst, the design review's table |
| docs/ | datasheet.md (with its plots in datasheet/), notes/, layout/ (the core's picture and its generator) |
