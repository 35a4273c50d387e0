# The real-number model against the transistors

What it is: model/mbar.sv, a cycle-averaged SystemVerilog model of VOUT, PCE, VCE and
power-good against the coil's open-circuit amplitude and the load (R || C); its
parameters measured on the blocks at each corner by bench `model` (benches/model.py), which
also runs the transistors at the model's pce point and prints both PCEs (locked row
`model_pce`, at most 3 points apart) and the loss budget of both, and runs the model
again with the committed model/params/CORNER.txt, written by `make model-params` (row
`model_shipped_pce`, at most 3 points from the same transistors); its self-checking bench
model/mbar_tb.sv (bench `model_tb`, locked row `model_bench`, 0 failures). Runs below are
`signoff sim signoff/mbar.toml model --corner tt,slow,fast`, 2026-12-25, on the extracted
core (other blocks schematic); figures are model / transistors / difference in points.

## 1. First cut: 0.23 / 3.44 / 2.69 points (tt / slow / fast)

The switch was an EKV fitted to DC sweeps of the core's MN1; SG (the gate of the coil
shunt MX) and the quiescent current came from a 20 us RF run with VOUT stepped to 1.2 V
at power-on. PCE 90.24 / 87.40 / 85.58 % against 90.02 / 90.84 / 82.89 %.

The budgets side by side showed two causes:
- **SG not settled.** The step of VOUT kicks SG up through the clamp's Miller capacitor,
  and 20 us later SG was still at 0.42 / 0.59 / 0.34 V against its settled 0.24 / 0.17 /
  0.33 V. The model put 21 / 89 / 72 uW into MX, the transistors 0.3 / 0.0 / 92 uW.
  Fix: SG and the quiescent current from a run without RF (`bias`: VOUT ramped and held,
  SG's drift under 1 mV over 50 us checked).
- **Conduction 12 to 15 % low** (116 / 105 / 122 against 133 / 123 / 141 uW). The EKV of
  the DC fit, evaluated on the transistors' own waveforms of the pce run at tt, carries
  8 to 11 % more current than MN1 does at the same terminal voltages (0.70 against 0.64
  mA of forward current): at 13.56 MHz the channel lags its gate.

## 2. Settled SG, ripple, trim switches: 1.15 / 1.16 / 3.44 points

With SG from the bias run, VOUT's ripple in the cycle (the load capacitor takes the
pulses: about 85 mV peak to peak at 1.2 mA), the closed trim switches' loss in the gate
term, and the switch fitted to MN1's channel current in an RF block run against its real
gate: 91.16 / 92.00 / 86.30 % against 90.02 / 90.84 / 82.87 %. The MX fit on DC sweeps
below threshold first failed at tt and slow (5.1 and 8.7 rms in ln I): there only
beta exp(-V_T0 / n U_T) is seen, and the fit ran to its bound. Beta is now held at the
switch's, scaled by MX's width (the same device and length).

Still low: conduction (118 / 109 / 123 uW) and MX at fast (54 against 92 uW). Evaluated
on the transistors' waveforms at tt, the EKV gives MN1 67.8 uW with the real gate (66.2
uW on the transistors) but 81.6 uW with the gate as the model draws it, its mean plus its
fundamental: the real gate's peak is 8 mV flatter, its capacitance growing as the channel
forms, and in moderate inversion 8 mV is some 20 % of current. MX with the real SG gives
80 uW, with a constant SG 74 uW: SG carries VOUT's ripple through the Miller capacitor.

## 3. The gate as the model draws it: 0.46 / 0.56 / 1.08 points

The switch is now fitted (bench model, run `gates`) to MN1's channel current against the
gate as the model draws it, V_G1 + k_g1 va sin(wt), at the pce point's amplitude: the fit
takes the gate's flattening and the channel's lag in, and the EKV parameters are
effective ones (R_on at 0.2 V over V_T0 is 12.6 / 11.2 / 14.2 ohm at tt / slow / fast). SG carries 0.88 to 0.90 of
VOUT's ripple (measured by a 10 mV step of VOUT at the end of the bias run), and MX's DC
sweeps include its source 0.1 V below VSS, where it sits while a switch conducts.
PCE 90.48 / 91.39 / 83.89 % against 90.02 / 90.84 / 82.82 %. Every loss is now within
5 uW of the transistors' but MX at fast (81 against 93 uW); the rest of the difference
is the 3.4 to 4.4 uW that the model does not hold (junctions, capacitors).

## 4. The gate bias and SG against VOUT

At the pce point the model then tracked the transistors, but not at 1.0 to 1.4 V of
amplitude (`make curves`): at tt, 1.0 V, 75.6 against 83.3 %, and at fast, 1.2 V, 77.8
against 85.2 %. Below 0.8 V of VOUT the reference is weak and the gate bias rises (0.29 V
at 0.6 V at tt, 0.11 V at 1.2 V), which helps the switches; and SG, the clamp OTA's low
end, falls with VOUT (0.33 V at 1.2 V to 0.06 V at 0.8 V at fast), which takes MX's
leakage away. The bias run now ramps VOUT over 400 us and tables both at 0.6 to 1.2 V;
the model moves its 1.2 V levels by the tables' change. At the pce point nothing moved
(0.46 / 0.56 / 1.08 points); at 1.0 to 1.4 V the model now follows `make curves` (fast,
1.2 V: 85.9 against 85.2 %).

## 5. The clamp on the tank, the tank detuned: 0.46 / 0.56 / 0.58 points

Two last changes, from `make curves`: in the clamp (1.8 to 2.4 V) the model's VCE was
83 % against 88 to 91 % on the transistors, its clamp sinking at VOUT, through the
rectifier, where the circuit's coil shunt MX loads the tank; and at the pce point the
model needed 1.5 to 1.8 % less amplitude than the transistors. The clamp now takes the
surplus as an in-phase current across the tank, and the tank sees the rectifier's input
susceptance, measured in the gate run (0.27 to 0.29 mS end to end, about 3.3 pF). PCE at
1.2 V out 90.48 / 91.39 / 83.90 % against 90.02 / 90.84 / 83.32 % (the transistors' run
at fast settled at 1.196 V, inside the search's +- 5 mV, where the coil shunt leaks less
than at 1.200 V); the model's amplitude for 1.2 V out is 1.0 % under the transistors'
(1.594 against 1.609 V at tt). Against `make curves` the model's PCE lies within 1.7
points and its VCE within 1.3 points from 1.0 to 1.6 V at every corner; in the clamp it
reads PCE up to 3.0 points low and VCE up to 2.3 points high (docs/datasheet.md,
section 3).

## Other failures on the way

- **A spurious state at 1.0 V.** With SG fixed at its 1.2 V level, the model settled at
  VOUT 0.013 V for 1.0 V of amplitude: at low VOUT the coil ends swing below VSS, MX
  turned on and shorted the tank, and the solver found that root first. SG following VOUT
  (section 4) removed it: SG is then as the bias run finds it at that VOUT (1 mV at
  0.6 V at tt, 10 mV at fast), not its 1.2 V level.
- **The bench hung.** An amplitude that is not a number was refused, and the model then
  waited for the inputs to change, comparing with `!=`: NaN != NaN is true, so it looped
  at one time step. Inputs are now compared with a test that takes two NaNs as equal.
- **The planted fault was an error, not a catch.** With C1 from LA the transistors make
  0.59 V at most (3.0 V amplitude), the pce search did not converge, and signoff counted
  the run's exit as an error ("no item of spec:pce went from pass to fail"). The pce
  search now tells a circuit that cannot make 1.2 V out from a failed search: a run at
  its highest amplitude, 3.0 V, whose VOUT is below 1.2 V and not rising (mbar.measure.
  out_of_reach) means no power at 1.2 V out, PCE 0. The first clean-clone CI after
  that still missed the fault at fast: there the faulty circuit's first run, at 1.5 V,
  did not settle (VOUT 0.40 V, drifting), and the next one, still low, drifted up. A
  run that does not settle below the target and is not rising now sends the search to
  3.0 V at once (no figure is taken from it); at fast that run gives 0.99 V, not rising. The model does the same up to 3.0 V;
  with the fault its gate coupling k_g1 is measured as -0.51 to -0.54 (in phase with its
  own drain) and it reaches 1.12 / 1.12 / 1.04 V at 3.0 V (tt / slow / fast; the
  transistors 0.59 / 0.63 / 0.99 V): PCE 0 at 1.2 V out, and row model_pce_min fails at
  every corner (`signoff sim signoff/mbar.toml model` on a patched copy, 2026-12-25).
- **The ripple's fixed point diverged at small load capacitance.** Each step took half of
  the new ripple; where the switches' conductance over c_load is high, a mode of the
  ripple grew by about 10 % a step, so VOUT's ripple did not settle within the 40 steps
  and the next point started from a wrong ripple. With model/params from the current
  design the search for 1.2 V out into 500 ohm || 200 pF at tt then failed
  (tests/test_load.py); at 100 pF the model warned at 28 of 45 points (500 ohm and
  1 kohm, every amplitude from 1.0 to 2.4 V) and at 200 pF at 6 of 45, and gave PCE up
  to 17 points off. A step that moves the ripple more than the last now halves the share
  taken, down to 1/32, within at most 400 steps: 135 points (tt, slow, fast; 500 ohm,
  1 and 12 kohm; 100, 200 and 400 pF; 1.0 to 2.4 V; scratch runs of model/mbar_point.sv)
  gave no warning, the same figures as before at 400 pF, and different ones only where
  the old model had warned. tests/test_model.py holds the hardest point, slow, 2.4 V into
  500 ohm || 100 pF.
- **Icarus.** `table` is a keyword; a function cannot take an unpacked real array; `case`
  on strings does not run; string literals cannot be joined across lines.

## What the model does not hold

- **The clamp**'s current across the tank is taken in phase with the coil and sized by
  the loop's DC resistance at VOUT; MX's real current is neither. In the clamp PCE reads
  up to 3.1 points low and VCE up to 2.4 points high against the transistors
  (docs/datasheet.md, section 3).
- **The gate's shape** is fitted at the pce point's amplitude; elsewhere the compression
  differs.
- **Time:** VOUT follows its settled point with the small-signal time constant; the
  reference's and the gate bias's start-up are not modelled, and power-good is decided on
  the cycle mean of VOUT.
- **The tank's harmonics**: the model's amplitude for 1.2 V out is 1.0 % under the
  transistors'.
- **Load**: the model is compared with the transistors at 1 kohm only.
