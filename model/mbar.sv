// mbar: real-number model of the MBAR receiver front end. Hand-written.
//
// What it gives: VOUT, PCE, VCE and power-good against the coil's open-circuit amplitude
// per half-winding (va_oc) and the load (r_load in parallel with c_load), with the
// losses that make up the PCE. Its parameters are measured on the blocks at one corner by
// the `model` bench (benches/model.py) and read from the file PARAMS, one `name value` a
// line (`#` starts a comment).
//
// The model is cycle-averaged: one RF cycle of the switches is integrated over its phase
// at the settled operating point, VOUT's ripple within it included, and VOUT follows
// that point with the load's time constant (section 6). Not modelled: the reference's
// and the gate bias's start-up (their levels are taken settled, against VOUT), the tank's
// harmonics, the gate's shape away from the amplitude at which the switch was fitted
// (docs/notes/model.md).
//
// Sections (each equation cites where it comes from):
//   1. coil       the tank as a Thevenin source
//   2. switch     the channel current of MN1, MN2 (EKV)
//   3. cycle      one RF cycle at terminal amplitude va and output v: current and losses
//   4. loads      quiescent current and clamp
//   5. solve      the settled point at va_oc, r_load
//   6. time       VOUT's response and power-good
//
// Bad inputs are refused, never turned into a number: a negative or non-finite
// amplitude, a load resistance that is not positive, a load capacitance below 100 pF, an
// unreadable, unknown, repeated, missing or unphysical parameter. A refusal prints an
// error, raises `refused`, and sets every real output to NaN and pg to x; a refused input
// is taken again once it is valid. A bad parameter file is final.
`timescale 1ns / 1ps

module mbar #(
    parameter PARAMS = "model/params/tt.txt",   // the parameter file (benches/model.py)
    parameter real STEP_NS = 10.0                 // time step of VOUT's response
) (
    input  real  va_oc,          // V, open-circuit amplitude per half-winding
    input  real  r_load,         // ohm, load resistance, > 0
    input  real  c_load,         // F, load capacitance, >= 100 pF
    output real  vout,           // V, VOUT in time (its cycle mean), from 0 V at time zero
    output real  vout_settled,   // V, VOUT once settled at the present inputs
    output real  va,             // V, amplitude per half-winding at the terminals, settled
    output real  pce,            // %, P_out / P_in, settled
    output real  vce,            // %, VOUT / va, settled
    output real  p_in,           // W, real power into the terminals, settled
    output real  p_out,          // W, VOUT^2 / r_load, settled
    output real  p_cond,         // W, switches' channel loss while their drain is below VSS
    output real  p_rev,          // W, switches' channel loss while their drain is above VSS
    output real  p_gate,         // W, gate resistors and closed trim switches
    output real  p_quiescent,    // W, reference, gate bias, clamp and power-good bias, dividers
    output real  p_coil_shunt,   // W, the coil shunt MX's leakage across LA-LB
    output real  p_clamp,        // W, what the clamp takes across LA-LB above its set point
    output real  rev_share,      // reverse charge over forward charge of the switches
    output logic pg = 1'b0,      // power-good, low from time zero
    output logic refused = 1'b0  // 1 while an input or the parameter file is refused
);

  localparam real PI = 3.14159265358979;
  localparam real K_B_Q = 8.617333262e-5;       // Boltzmann's constant over q, V/K
  localparam integer NPH = 256;                 // phase points in one RF cycle
  localparam real TOL_V = 1e-6;                 // the solutions' bracket, V
  localparam real RIPPLE_TOL = 1e-4;            // V, the ripple's fixed point
  localparam integer RIPPLE_STEPS = 400;        // at most, to reach it
  localparam real MIX_MIN = 0.03125;            // the least share of a new ripple taken
  localparam real C_MIN = 100e-12;              // F, the least load capacitance
  localparam integer NPAR = 38;                // parameters in the file

  // ---- parameters, as the file names them ------------------------------------------
  real temp_c;                        // corner temperature, C
  real coil_q, coil_l2_h, coil_f0_hz; // benches/coil.sp: Q, L end to end, resonance
  real b_in_s;                        // the rectifier's input susceptance end to end
  real sw_vt0_v, sw_n, sw_beta_a_v2;  // MN1 and MN2 (section 2)
  real k_g1, k_g2;                    // gate swing over va, signed: G1 from LB, G2 from LA
  real v_g1_v, v_g2_v;                // the gates' mean levels (V_GB)
  real r_gate_ohm;                    // each gate's loss resistance
  real mx_vt0_v, mx_n, mx_beta_a_v2, mx_sigma, sg_v;  // coil shunt MX (section 3)
  real sg_ripple;                     // SG's share of VOUT's ripple
  real vgb_tab[0:6];                  // the gates' level at VOUT 0.6, 0.7 .. 1.2 V, no RF
  real sg_tab[0:6];                   // SG at VOUT 0.6, 0.7 .. 1.2 V, no RF
  real iq_a;                          // quiescent current at VOUT = 1.2 V
  real clamp_v, clamp_r_ohm;          // clamp set point at zero shunt current, its slope
  real pg_rise_v, pg_fall_v;          // power-good thresholds
  reg [NPAR-1:0] seen = '0;            // bit i: parameter i given
  bit params_ok = 0;

  real nan, ut, r_p;

  // the settled point of the present inputs
  real va_oc_s, r_load_s, c_load_s;   // the inputs solved for
  bit  solved = 0;
  real tau;                           // s, VOUT's time constant there

  // ---- reading the parameter file ----------------------------------------------------
  function automatic void refuse(input string why);
    $error("mbar model (%s): refused: %s", PARAMS, why);
    refused = 1'b1;
  endfunction

  task automatic set_param(input string name, input real value);
    integer i;
    i = -1;
    if      (name == "temp_c")          begin i = 0;  temp_c = value; end
    else if (name == "coil_q")          begin i = 1;  coil_q = value; end
    else if (name == "coil_l2_h")       begin i = 2;  coil_l2_h = value; end
    else if (name == "coil_f0_hz")      begin i = 3;  coil_f0_hz = value; end
    else if (name == "sw_vt0_v")        begin i = 4;  sw_vt0_v = value; end
    else if (name == "sw_n")            begin i = 5;  sw_n = value; end
    else if (name == "sw_beta_a_v2")    begin i = 6;  sw_beta_a_v2 = value; end
    else if (name == "k_g1")            begin i = 7;  k_g1 = value; end
    else if (name == "k_g2")            begin i = 8;  k_g2 = value; end
    else if (name == "v_g1_v")          begin i = 9;  v_g1_v = value; end
    else if (name == "v_g2_v")          begin i = 10; v_g2_v = value; end
    else if (name == "r_gate_ohm")      begin i = 11; r_gate_ohm = value; end
    else if (name == "mx_vt0_v")        begin i = 12; mx_vt0_v = value; end
    else if (name == "mx_n")            begin i = 13; mx_n = value; end
    else if (name == "mx_beta_a_v2")    begin i = 14; mx_beta_a_v2 = value; end
    else if (name == "mx_sigma")        begin i = 15; mx_sigma = value; end
    else if (name == "sg_v")            begin i = 16; sg_v = value; end
    else if (name == "sg_ripple")       begin i = 17; sg_ripple = value; end
    else if (name == "v_gb_0v6")         begin i = 18; vgb_tab[0] = value; end
    else if (name == "v_gb_0v7")         begin i = 19; vgb_tab[1] = value; end
    else if (name == "v_gb_0v8")         begin i = 20; vgb_tab[2] = value; end
    else if (name == "v_gb_0v9")         begin i = 21; vgb_tab[3] = value; end
    else if (name == "v_gb_1v0")         begin i = 22; vgb_tab[4] = value; end
    else if (name == "v_gb_1v1")         begin i = 23; vgb_tab[5] = value; end
    else if (name == "v_gb_1v2")         begin i = 24; vgb_tab[6] = value; end
    else if (name == "sg_0v6")           begin i = 25; sg_tab[0] = value; end
    else if (name == "sg_0v7")           begin i = 26; sg_tab[1] = value; end
    else if (name == "sg_0v8")           begin i = 27; sg_tab[2] = value; end
    else if (name == "sg_0v9")           begin i = 28; sg_tab[3] = value; end
    else if (name == "sg_1v0")           begin i = 29; sg_tab[4] = value; end
    else if (name == "sg_1v1")           begin i = 30; sg_tab[5] = value; end
    else if (name == "sg_1v2")           begin i = 31; sg_tab[6] = value; end
    else if (name == "b_in_s")          begin i = 37; b_in_s = value; end
    else if (name == "iq_a")            begin i = 32; iq_a = value; end
    else if (name == "clamp_v")         begin i = 33; clamp_v = value; end
    else if (name == "clamp_r_ohm")     begin i = 34; clamp_r_ohm = value; end
    else if (name == "pg_rise_v")       begin i = 35; pg_rise_v = value; end
    else if (name == "pg_fall_v")       begin i = 36; pg_fall_v = value; end
    if (i < 0) refuse($sformatf("unknown parameter '%s'", name));
    else if (seen[i]) refuse($sformatf("parameter '%s' given twice", name));
    else if (value != value) refuse($sformatf("parameter '%s' is not a number", name));
    else seen[i] = 1'b1;
  endtask

  task automatic read_params();
    integer fd, n, c;
    string line, name, rest;
    real value;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) begin
      refuse("the parameter file cannot be opened");
      return;
    end
    while (!$feof(fd) && !refused) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      // drop a comment and surrounding blanks
      for (c = 0; c < line.len(); c++)
        if (line[c] == "#") begin
          line = line.substr(0, c - 1);
          break;
        end
      if (blank(line)) continue;
      name = "";
      rest = "";
      n = $sscanf(line, "%s %f %s", name, value, rest);
      if (n != 2) refuse($sformatf("unparsed line '%s'", trim(line)));
      else set_param(name, value);
    end
    $fclose(fd);
    if (refused) return;
    if (seen != '1) begin
      refuse($sformatf("missing parameters (given: %b, bit 0 = temp_c)", seen));
      return;
    end
    // unphysical values
    if (coil_q <= 0 || coil_l2_h <= 0 || coil_f0_hz <= 0) refuse("coil parameters must be positive");
    else if (sw_n < 1 || sw_beta_a_v2 <= 0) refuse("switch: n >= 1, beta > 0");
    else if (r_gate_ohm <= 0) refuse("r_gate_ohm must be positive");
    else if (mx_n < 1 || mx_beta_a_v2 <= 0 || mx_sigma < 0) refuse("coil shunt: n >= 1, beta > 0, sigma >= 0");
    else if (iq_a < 0) refuse("iq_a must not be negative");
    else if (clamp_v <= 0 || clamp_r_ohm <= 0) refuse("clamp_v and clamp_r_ohm must be positive");
    else if (pg_fall_v <= 0 || pg_rise_v <= pg_fall_v) refuse("power-good: 0 < pg_fall_v < pg_rise_v");
    else if (temp_c < -273.15) refuse("temp_c below absolute zero");
    else if (sg_ripple < 0 || sg_ripple > 1) refuse("sg_ripple must lie in 0 to 1");
    if (refused) return;
    params_ok = 1;
    ut = K_B_Q * (temp_c + 273.15);
    // 1. coil: at resonance the tank's L and C cancel, and the 50 ohm source, reflected
    //    through the tuned primary, is a parallel resistance across the tank (benches/
    //    coil.sp, header): the Thevenin source is 2 va_oc end to end behind
    //    R_P = Q w0 L2 (426 ohm). The rectifier's input susceptance B (its capacitance,
    //    and the conduction window's quadrature current) detunes it a little.
    r_p = coil_q * 2.0 * PI * coil_f0_hz * coil_l2_h;
  endtask

  function automatic bit blank(input string s);
    integer c;
    for (c = 0; c < s.len(); c++)
      if (s[c] != " " && s[c] != "\t" && s[c] != "\n" && s[c] != "\r") return 0;
    return 1;
  endfunction

  function automatic string trim(input string s);
    integer a, b;
    a = 0;
    b = s.len() - 1;
    while (a <= b && (s[a] == " " || s[a] == "\t")) a++;
    while (b >= a && (s[b] == " " || s[b] == "\t" || s[b] == "\n" || s[b] == "\r")) b--;
    return s.substr(a, b);
  endfunction

  // ---- 2. switch --------------------------------------------------------------------
  // The EKV interpolation ("An analytical MOS transistor model valid in all regions of
  // operation and dedicated to low-voltage and low-current applications", section 3):
  // with bulk and source at VSS,
  //   I = I_spec [F(V_p - V_s) - F(V_p - V_d)],  F(x) = ln^2(1 + exp(x / 2 U_T)),
  //   V_p = (V_g - V_T0) / n,  I_spec = 2 n beta U_T^2,
  // symmetric in drain and source, so it holds for the rectifying direction (the coil end
  // below VSS) and the reverse one. In strong inversion and small V_ds it is
  // 1 / R_on = beta (V_g - V_T0): the on-resistance against gate overdrive. V_T0, n and
  // beta are fitted to the core's own MN1 at the corner (mbar/model_fit.py).
  function automatic real ekv_f(input real x);
    real y;
    y = x / (2.0 * ut);
    if (y > 40.0) return y * y;                       // ln(1 + e^y) = y
    y = $ln(1.0 + $exp(y));
    return y * y;
  endfunction

  // EKV channel current from terminal a to terminal b, bulk at VSS: gate vg, threshold
  // vt0 (its drain-induced lowering taken outside), slope n, beta
  function automatic real ekv(input real vg, input real va_, input real vb, input real vt0,
                              input real n, input real beta);
    real vp;
    vp = (vg - vt0) / n;
    return 2.0 * n * beta * ut * ut * (ekv_f(vp - vb) - ekv_f(vp - va_));
  endfunction

  // channel current of a switch from VSS into its coil end (drain) at gate vg, drain vd:
  // positive while it rectifies (vd < 0), negative in reverse
  function automatic real i_switch(input real vg, input real vd);
    return ekv(vg, 0.0, vd, sw_vt0_v, sw_n, sw_beta_a_v2);
  endfunction

  // The gate bias and SG follow the reference, which starts as VOUT rises: each level
  // measured against VOUT with no RF (a table at 0.6, 0.7 .. 1.2 V) moves the level
  // measured at 1.2 V by its change from 1.2 V, linear between points, held outside.
  localparam integer T_GATES = 0, T_SG = 1;   // the tables
  function automatic real at_tab(input integer which, input integer k);
    return which == T_GATES ? vgb_tab[k] : sg_tab[k];
  endfunction

  function automatic real tab_shift(input integer which, input real v);
    real x;
    integer k;
    x = (v - 0.6) / 0.1;
    if (x <= 0) return at_tab(which, 0) - at_tab(which, 6);
    if (x >= 6) return 0.0;
    k = $rtoi(x);
    return at_tab(which, k) + (x - k) * (at_tab(which, k + 1) - at_tab(which, k))
           - at_tab(which, 6);
  endfunction

  // ---- 3. one RF cycle ----------------------------------------------------------------
  // The tank holds the coil ends sinusoidal about the centre tap, VOUT ("MBAR
  // architecture", "The conduction window"):
  //   LA = v - va sin(wt),  LB = v + va sin(wt),
  // and each gate follows the opposite end through its coupling capacitor, less the
  // switch's own Cgd (k signed, the measured effective swing ratio):
  //   G1 = V_G1 + dV_G(v) + k_g1 va sin(wt),  G2 = V_G2 + dV_G(v) - k_g2 va sin(wt).
  // Over a cycle: the DC current into VOUT is the mean of both channel currents, and the
  // real power into the terminals is v times it plus the channels' loss, split by the
  // sign of the drain (below VSS: conduction; above: reverse conduction), plus the gates'
  // (k va)^2 / 2R each (R: the gate resistor of spice/mbar_gbias.spice with the closed
  // trim switch of mbar_core, measured together) and the coil shunt MX.
  // MX (spice/mbar_core.spice) sits across LA-LB with its gate at SG and its bulk at VSS:
  // the same EKV current (section 2) with its own fit, its threshold lowered by
  // sigma V_ds (drain-induced barrier lowering, which sets its leakage at 2 va). Below
  // its set point the clamp OTA holds SG at its low end, sg_v at VOUT = 1.2 V, which falls
  // with VOUT (sg_tab; spice/mbar_clamp.spice, headroom). The Miller capacitor CC carries
  // VOUT's ripple onto SG, sg_ripple of it, and MX's leakage, exponential in
  // SG, follows it.
  // VOUT is not flat within the cycle: the load capacitor takes the switches' current
  // pulses less the DC, so VOUT(t) = v + r(t), with
  //   c_load dr/dt = i_1 + i_2 - I_dc,  r of zero mean
  // ("MBAR architecture", "Clamp set point and ripple": dVpp = I t_off / C), about 80 mV
  // peak to peak at 1.2 mA into 400 pF. The switches conduct while VOUT is low, which
  // takes some tens of mV off VOUT against a flat one. r is found with the settled point
  // (section 5); its power in the load, under 1 uW, is left out.
  real c_idc, c_pin, c_cond, c_rev, c_gate, c_mx, c_qf, c_qr, c_cl;
  real rip[0:NPH-1];                   // r over the cycle, V
  real cur[0:NPH-1];                   // i_1 + i_2 at the last cycle, A

  function automatic void cycle(input real va_t, input real v);
    integer j;
    real s, la, lb, g1, g2, i1, i2, vds, imx, sg, dvg;
    c_idc = 0; c_cond = 0; c_rev = 0; c_mx = 0; c_qf = 0; c_qr = 0;
    dvg = tab_shift(T_GATES, v);
    sg = sg_v + tab_shift(T_SG, v);         // SG's DC level; its ripple is added below
    for (j = 0; j < NPH; j++) begin
      s  = $sin(2.0 * PI * (j + 0.5) / NPH);
      la = v + rip[j] - va_t * s;
      lb = v + rip[j] + va_t * s;
      g1 = v_g1_v + dvg + k_g1 * va_t * s;
      g2 = v_g2_v + dvg - k_g2 * va_t * s;
      i1 = i_switch(g1, la);
      i2 = i_switch(g2, lb);
      cur[j] = i1 + i2;
      c_idc += i1 + i2;
      if (la < 0) c_cond += -la * i1; else c_rev += -la * i1;
      if (lb < 0) c_cond += -lb * i2; else c_rev += -lb * i2;
      if (i1 > 0) c_qf += i1; else c_qr -= i1;
      if (i2 > 0) c_qf += i2; else c_qr -= i2;
      vds  = la > lb ? la - lb : lb - la;
      imx  = ekv(sg + sg_ripple * rip[j], la, lb, mx_vt0_v - mx_sigma * vds, mx_n,
                 mx_beta_a_v2);
      c_mx += (la - lb) * imx;
    end
    c_idc  /= NPH;
    c_cond /= NPH;
    c_rev  /= NPH;
    c_mx   /= NPH;
    c_gate = (k_g1 * k_g1 + k_g2 * k_g2) * va_t * va_t / (2.0 * r_gate_ohm);
    c_cl   = va_t * i_clamp(v);
    c_pin  = v * c_idc + c_cond + c_rev + c_gate + c_mx + c_cl;
  endfunction

  // ---- 4. what VOUT feeds besides the load ---------------------------------------------
  // Quiescent current ("MBAR architecture", "Budgets"): measured at 1.2 V; the reference
  // is flat and the dividers ohmic, taken here as a resistance, iq_a v / 1.2 V.
  // Clamp ("MBAR architecture", "Device stress"; docs/notes/coil-shunt.md): above its set
  // point the clamp's coil shunt MX loads the tank, taking the surplus before it reaches
  // VOUT. Its current across LA-LB, in phase with the coil and of amplitude i_clamp,
  // grows with VOUT over the set point by the loop's DC resistance clamp_r_ohm (measured
  // at VOUT, bench clamp_set); it takes va i_clamp from the coil (section 3). The VOUT
  // shunt MS, which catches fast steps, carries no DC here.
  function automatic real i_quiescent(input real v);
    return iq_a * v / 1.2;
  endfunction

  function automatic real i_clamp(input real v);
    return v > clamp_v ? (v - clamp_v) / clamp_r_ohm : 0.0;
  endfunction

  // ---- 5. the settled point -------------------------------------------------------------
  // At output v the tank gives the terminal amplitude va with
  //   va_oc = sqrt((va + R_P P_in(va, v) / (2 va))^2 + (va R_P B)^2)
  // (section 1: across the tank, the rectifier's fundamental current I_1 = P_in / va in
  // phase and 2 va B in quadrature, against the Norton current 2 va_oc / R_P),
  // P_in holding the clamp's share (section 4), and the rectifier gives I_dc(va, v);
  // VOUT settles where that equals what VOUT feeds:
  //   I_dc = v / r_load + I_q(v).
  // Both are found in a bracket that shrinks each step: regula falsi (Illinois), with a
  // bisection every third step so that a steep side (the clamp) cannot stall it.
  // the open-circuit amplitude that gives terminal amplitude x, with c_pin of the last
  // cycle at x
  function automatic real tank_open(input real x);
    real re, im;
    re = x + r_p * c_pin / (2.0 * x);
    im = x * r_p * b_in_s;
    return $sqrt(re * re + im * im);
  endfunction

  function automatic real tank_f(input real va_open, input real v, input real x);
    if (x <= 0) return -va_open;
    cycle(x, v);
    return tank_open(x) - va_open;
  endfunction

  function automatic real tank_va(input real va_open, input real v);
    real a, b, fa, fb, x, fx, w;
    integer it, side;
    bit slow;
    if (va_open <= 0) return 0.0;
    a = 0.0;
    fa = -va_open;
    b = va_open;
    fb = tank_f(va_open, v, b);
    // with VOUT above what the coil gives, power flows back into the tank: va > va_oc
    for (it = 0; it < 60 && fb < 0; it++) begin
      a = b; fa = fb;
      b = 2.0 * b + 0.1;
      fb = tank_f(va_open, v, b);
    end
    if (fb < 0) return b;
    side = 0;
    x = b;
    w = b - a;
    for (it = 0; it < 200 && b - a > TOL_V; it++) begin
      // a bisection whenever two steps have not halved the bracket
      if (it % 2 == 0) begin
        slow = (b - a) > 0.5 * w;
        w = b - a;
      end
      x = (slow && it % 2 == 0) ? 0.5 * (a + b) : (a * fb - b * fa) / (fb - fa);
      fx = tank_f(va_open, v, x);
      if (fx == 0) break;
      if (fx > 0) begin
        b = x; fb = fx;
        if (side == -1) fa = fa / 2;
        side = -1;
      end else begin
        a = x; fa = fx;
        if (side == 1) fb = fb / 2;
        side = 1;
      end
    end
    return x;
  endfunction

  // I_dc less what VOUT feeds, at output v: positive while VOUT would still rise
  function automatic real surplus(input real va_open, input real v);
    real x;
    x = tank_va(va_open, v);
    cycle(x, v);
    return c_idc - v / r_load_s - i_quiescent(v);
  endfunction

  // The same point by Newton's method on both equations at once, from the last settled
  // point, in a tenth of the time; steps are halved until the residual falls. Returns 0
  // (and the bracketing solution is taken) if it does not converge in 40 steps.
  real n_va = 0.0, n_v = 0.0;          // Newton's last solution, its next start
  real f1, f2;                         // the residuals at the last newton_f
  real n_slope;                        // d(surplus)/dv along the tank's line, last step
  function automatic void newton_f(input real va_open, input real x_va, input real x_v);
    cycle(x_va, x_v);
    f1 = tank_open(x_va) - va_open;
    f2 = (c_idc - x_v / r_load_s - i_quiescent(x_v)) * r_load_s;
  endfunction

  function automatic bit newton(input real va_open);
    real x_va, x_v, g1, g2, j11, j12, j21, j22, det, dva, dv, lam, norm0, t_va, t_v;
    integer it, k;
    x_va = n_va > 0 ? n_va : 0.9 * va_open;
    x_v = n_v > 0 ? n_v : 0.8 * x_va;
    for (it = 0; it < 40; it++) begin
      newton_f(va_open, x_va, x_v);
      g1 = f1;
      g2 = f2;
      norm0 = (g1 < 0 ? -g1 : g1) + (g2 < 0 ? -g2 : g2);
      if (norm0 < TOL_V) begin
        n_va = x_va;
        n_v = x_v;
        return 1;
      end
      newton_f(va_open, x_va + 1e-5, x_v);
      j11 = (f1 - g1) / 1e-5;
      j21 = (f2 - g2) / 1e-5;
      newton_f(va_open, x_va, x_v + 1e-5);
      j12 = (f1 - g1) / 1e-5;
      j22 = (f2 - g2) / 1e-5;
      det = j11 * j22 - j12 * j21;
      if (det == 0 || det != det || j11 == 0) return 0;
      n_slope = (j22 - j21 * j12 / j11) / r_load_s;
      dva = -(g1 * j22 - g2 * j12) / det;
      dv = -(j11 * g2 - j21 * g1) / det;
      lam = 1.0;
      for (k = 0; k < 12; k++) begin
        t_va = x_va + lam * dva;
        t_v = x_v + lam * dv;
        if (t_va > 0 && t_v >= 0) begin
          newton_f(va_open, t_va, t_v);
          if ((f1 < 0 ? -f1 : f1) + (f2 < 0 ? -f2 : f2) < norm0) break;
        end
        lam = lam / 2;
      end
      if (k == 12) return 0;
      x_va = t_va;
      x_v = t_v;
    end
    return 0;
  endfunction

  // the settled point for the present ripple r: s_x (VOUT), s_va, by_newton
  real s_x, s_va;
  bit by_newton;
  task automatic solve_point();
    real a, b, fa, fb, x, fx, w;
    integer it, side;
    bit slow;
    x = 0.0;
    by_newton = va_oc_s > 0 && newton(va_oc_s) && n_v > 0;
    if (by_newton) x = n_v;
    else if (va_oc_s > 0 && surplus(va_oc_s, 0.0) > 0) begin
      a = 0.0;
      fa = surplus(va_oc_s, a);
      b = va_oc_s;
      fb = surplus(va_oc_s, b);
      side = 0;
      w = b - a;
      for (it = 0; it < 200 && b - a > TOL_V; it++) begin
        if (it % 2 == 0) begin
          slow = (b - a) > 0.5 * w;
          w = b - a;
        end
        x = (slow && it % 2 == 0) ? 0.5 * (a + b) : (a * fb - b * fa) / (fb - fa);
        fx = surplus(va_oc_s, x);
        if (fx == 0) break;
        if (fx < 0) begin
          b = x; fb = fx;
          if (side == -1) fa = fa / 2;
          side = -1;
        end else begin
          a = x; fa = fx;
          if (side == 1) fb = fb / 2;
          side = 1;
        end
      end
    end
    s_x = x;
    s_va = by_newton ? n_va : tank_va(va_oc_s, x);
    n_va = s_va;
    n_v = x;
  endtask

  // r from the switches' current of the last cycle, a share mix of it taken into the old
  // one; returns how far the new r lies from the old, V
  function automatic real ripple_step(input real idc, input real mix);
    integer j;
    real acc, mean, moved, d;
    real r_new[0:NPH-1];
    acc = 0.0;
    for (j = 0; j < NPH; j++) begin
      acc += (cur[j] - idc) / (coil_f0_hz * NPH * c_load_s);
      r_new[j] = acc;
    end
    mean = 0.0;
    for (j = 0; j < NPH; j++) mean += r_new[j] / NPH;
    moved = 0.0;
    for (j = 0; j < NPH; j++) begin
      d = r_new[j] - mean - rip[j];
      if (d < 0) d = -d;
      if (d > moved) moved = d;
      rip[j] = rip[j] + mix * (r_new[j] - mean - rip[j]);
    end
    return moved;
  endfunction

  task automatic settle();
    real x, g, mix, moved, last;
    integer k;
    va_oc_s = va_oc;
    r_load_s = r_load;
    c_load_s = c_load;
    mix = 0.5;
    last = 0.0;
    for (k = 0; k < RIPPLE_STEPS; k++) begin
      solve_point();
      cycle(s_va, s_x);
      if (s_x == 0) break;
      moved = ripple_step(c_idc, mix);
      if (moved < RIPPLE_TOL) break;
      // a step that moved r more than the last: the switches' conductance over c_load
      // is high enough that the iteration overshoots, so take less of each new ripple
      if (k > 0 && moved > last && mix > MIX_MIN) mix = mix / 2;
      last = moved;
    end
    if (k == RIPPLE_STEPS)
      $warning("mbar model: VOUT's ripple did not settle within %0d steps", RIPPLE_STEPS);
    if (s_x == 0) for (k = 0; k < NPH; k++) rip[k] = 0.0;
    solve_point();
    x = s_x;
    va = s_va;
    cycle(va, x);
    vout_settled = x;
    p_out = x * x / r_load_s;
    p_cond = c_cond;
    p_rev = c_rev;
    p_gate = c_gate;
    p_coil_shunt = c_mx;
    p_quiescent = x * i_quiescent(x);
    p_clamp = c_cl;
    p_in = c_pin;
    rev_share = c_qf > 0 ? c_qr / c_qf : nan;
    // PCE and VCE are ratios: with no power in (va_oc = 0) they are not numbers
    pce = p_in > 0 ? 100.0 * p_out / p_in : nan;
    vce = va > 0 ? 100.0 * x / va : nan;
    // 6. VOUT's time constant: c_load over the slope of the surplus at the settled point
    g = by_newton ? -n_slope
                  : (surplus(va_oc_s, x - 1e-3) - surplus(va_oc_s, x + 1e-3)) / 2e-3;
    if (!(g > 0)) g = 1.0 / r_load_s;
    tau = c_load_s / g;
    solved = 1;
  endtask

  // equal, or both not a number (an input that stays NaN is no change)
  function automatic bit same(input real a, input real b);
    return a == b || (a != a && b != b);
  endfunction

  function automatic bit bad_inputs();
    if (va_oc != va_oc || va_oc < 0 || va_oc > 1e3) begin
      refuse($sformatf("amplitude %g V: must be a finite number >= 0", va_oc));
      return 1;
    end
    if (r_load != r_load || r_load <= 0 || r_load > 1e15) begin
      refuse($sformatf("load resistance %g ohm: must be a finite number > 0", r_load));
      return 1;
    end
    if (c_load != c_load || c_load < C_MIN || c_load > 1) begin
      refuse($sformatf("load capacitance %g F: must be %g F or more (small ripple)",
                       c_load, C_MIN));
      return 1;
    end
    return 0;
  endfunction

  task automatic void_outputs();
    vout = nan; vout_settled = nan; va = nan; pce = nan; vce = nan;
    p_in = nan; p_out = nan; p_cond = nan; p_rev = nan; p_gate = nan;
    p_quiescent = nan; p_coil_shunt = nan; p_clamp = nan; rev_share = nan;
    pg = 1'bx;
    solved = 0;
  endtask

  // ---- 6. time: VOUT follows the settled point; power-good ------------------------------
  // From RF-on (time zero) VOUT starts at 0 V and moves towards the settled point with
  //   dVOUT/dt = (VOUT_settled - VOUT) / tau,  tau = c_load / d(surplus)/dv,
  // integrated exactly over each step. Power-good ("MBAR architecture", "Ports"): low
  // from time zero until VOUT passes the rising threshold, low again once VOUT falls
  // below the falling one.
  real last_vout;
  initial begin
    nan = 0.0 / 0.0;
    vout = 0.0;
    last_vout = 0.0;
    read_params();
    if (!params_ok) begin
      void_outputs();
    end else begin
      #0;  // the inputs that the bench applies at time zero
      forever begin
        if (!solved || !same(va_oc, va_oc_s) || !same(r_load, r_load_s)
            || !same(c_load, c_load_s)) begin
          if (bad_inputs()) begin
            void_outputs();
            va_oc_s = va_oc; r_load_s = r_load; c_load_s = c_load;
            wait (!same(va_oc, va_oc_s) || !same(r_load, r_load_s) || !same(c_load, c_load_s));
            refused = 1'b0;
            vout = last_vout;
            pg = last_vout >= pg_rise_v;
            continue;
          end
          settle();
        end
        if (tau > 0) vout = vout_settled + (vout - vout_settled) * $exp(-STEP_NS * 1e-9 / tau);
        else vout = vout_settled;
        last_vout = vout;
        if (vout >= pg_rise_v) pg = 1'b1;
        else if (vout < pg_fall_v) pg = 1'b0;
        #(STEP_NS);
      end
    end
  end

endmodule
