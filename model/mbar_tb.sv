// mbar_tb: the real-number model's self-checking bench. Hand-written.
//
// Run by benches/model_tb.py (bench model_tb), which writes the bad parameter files named
// below into the run's folder first. Each check that fails prints `FAIL: ...` and counts;
// the end prints `checks = N`, `failures = N` and `mbar_tb: done`.
//
// Checks, on the model with the parameters PARAMS (model/params/tt.txt):
//   1. power-good never unknown from time zero (a monitor on every change, and a sample
//      every 100 ns), and low at time zero
//   2. 1.0 V amplitude, 1 kohm || 400 pF: power-good stays low over 40 us
//   3. 1.8 V amplitude, 1 kohm: power-good high within 40 us
//   4. amplitude 1.0 to 2.4 V in 0.2 V steps at loads 500 ohm, 1, 2, 5 and 12 kohm
//      (|| 400 pF), 20 us each: every output a number, not refused; PCE within 0 to
//      100 %; VCE within 0 and below 100 %; P_out at most P_in and the losses adding up
//      to P_in - P_out; VOUT at or below the clamp's limit (1.3 V, the specification's
//      clamp level) at every point and so at 2.4 V; the settled VOUT not falling as the
//      amplitude rises
//   5. bad inputs refused (refused high, VOUT not a number, power-good x) and taken
//      again once valid: a negative amplitude, an amplitude that is not a number, zero and
//      negative load resistance, a negative load capacitance
//   6. bad parameter files refused: an unknown name, a name given twice, a missing name,
//      an unparsed line, an unphysical value, a file that does not exist
`timescale 1ns / 1ps

module mbar_tb #(
    parameter PARAMS = "model/params/tt.txt"
);
  localparam real CLAMP_LIMIT = 1.3;   // V, the specification's clamp level
  localparam real NAN = 0.0 / 0.0;

  integer checks = 0, failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s (t = %0t)", what, $time);
    end
  endtask

  function automatic bit isnan(input real x);
    return x != x;
  endfunction

  // ---- the model under test, and a second one for bad inputs --------------------------
  real va_oc = 0.0, r_load = 1e3, c_load = 400e-12;
  real vout, vout_s, va, pce, vce, p_in, p_out, p_cond, p_rev, p_gate, p_q, p_mx, p_cl, rs;
  logic pg, refused;
  mbar #(.PARAMS(PARAMS)) dut (
      .va_oc(va_oc), .r_load(r_load), .c_load(c_load), .vout(vout), .vout_settled(vout_s),
      .va(va), .pce(pce), .vce(vce), .p_in(p_in), .p_out(p_out), .p_cond(p_cond),
      .p_rev(p_rev), .p_gate(p_gate), .p_quiescent(p_q), .p_coil_shunt(p_mx),
      .p_clamp(p_cl), .rev_share(rs), .pg(pg), .refused(refused));

  real b_va = 1.5, b_r = 1e3, b_c = 400e-12, b_vout, b_vs, b_x;
  logic b_pg, b_refused;
  mbar #(.PARAMS(PARAMS)) bad (
      .va_oc(b_va), .r_load(b_r), .c_load(b_c), .vout(b_vout), .vout_settled(b_vs),
      .va(b_x), .pce(), .vce(), .p_in(), .p_out(), .p_cond(), .p_rev(), .p_gate(),
      .p_quiescent(), .p_coil_shunt(), .p_clamp(), .rev_share(), .pg(b_pg),
      .refused(b_refused));

  // 6. one model a bad parameter file; each must refuse it
  logic [5:0] f_refused;
  mbar #(.PARAMS("bad_unknown.txt")) f0 (.va_oc(1.5), .r_load(1e3), .c_load(400e-12),
      .refused(f_refused[0]));
  mbar #(.PARAMS("bad_twice.txt")) f1 (.va_oc(1.5), .r_load(1e3), .c_load(400e-12),
      .refused(f_refused[1]));
  mbar #(.PARAMS("bad_missing.txt")) f2 (.va_oc(1.5), .r_load(1e3), .c_load(400e-12),
      .refused(f_refused[2]));
  mbar #(.PARAMS("bad_garbled.txt")) f3 (.va_oc(1.5), .r_load(1e3), .c_load(400e-12),
      .refused(f_refused[3]));
  mbar #(.PARAMS("bad_unphysical.txt")) f4 (.va_oc(1.5), .r_load(1e3), .c_load(400e-12),
      .refused(f_refused[4]));
  mbar #(.PARAMS("no_such_file.txt")) f5 (.va_oc(1.5), .r_load(1e3), .c_load(400e-12),
      .refused(f_refused[5]));

  // ---- 1. power-good never unknown ------------------------------------------------------
  bit pg_seen_x = 0;
  always @(pg) if (pg !== 1'b0 && pg !== 1'b1) pg_seen_x = 1;
  initial forever begin
    if (pg !== 1'b0 && pg !== 1'b1) pg_seen_x = 1;
    #100;
  end

  // power-good's highest level over a span
  bit pg_was_high;
  always @(posedge pg) pg_was_high = 1;

  task automatic hold(input real va_new, input real r_new, input real t_ns);
    va_oc = va_new;
    r_load = r_new;
    #(t_ns);
  endtask

  function automatic bit near(input real a, input real b, input real tol);
    return (a - b <= tol) && (b - a <= tol);
  endfunction

  initial begin
    real amps[$], loads[$], last, losses;
    integer i, j;
    check(pg === 1'b0, "power-good is low at time zero");

    // 2. 1.0 V: power-good stays low
    pg_was_high = 0;
    hold(1.0, 1e3, 40000);
    check(!pg_was_high && pg === 1'b0, $sformatf(
          "power-good stays low at 1.0 V, 1 kohm (VOUT %.4f V)", vout));
    // 3. 1.8 V: power-good high
    hold(1.8, 1e3, 40000);
    check(pg === 1'b1, $sformatf("power-good is high at 1.8 V, 1 kohm (VOUT %.4f V)", vout));

    // 4. the sweep
    amps = '{1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4};
    loads = '{500.0, 1e3, 2e3, 5e3, 12e3};
    for (j = 0; j < loads.size(); j++) begin
      last = 0.0;
      for (i = 0; i < amps.size(); i++) begin
        hold(amps[i], loads[j], 20000);
        check(refused === 1'b0 && !isnan(vout) && !isnan(vout_s) && !isnan(pce)
              && !isnan(vce) && !isnan(p_in), $sformatf(
              "a number at %.1f V, %.0f ohm", amps[i], loads[j]));
        check(pce >= 0.0 && pce <= 100.0, $sformatf(
              "PCE %.3f %% within 0 to 100 %% at %.1f V, %.0f ohm", pce, amps[i], loads[j]));
        check(vce >= 0.0 && vce < 100.0, $sformatf(
              "VCE %.3f %% below 100 %% at %.1f V, %.0f ohm", vce, amps[i], loads[j]));
        losses = p_cond + p_rev + p_gate + p_q + p_mx + p_cl;
        check(p_out <= p_in && near(losses, p_in - p_out, 1e-9 + 1e-6 * p_in), $sformatf(
              "losses %.4e W add up to P_in - P_out %.4e W at %.1f V, %.0f ohm",
              losses, p_in - p_out, amps[i], loads[j]));
        check(vout <= CLAMP_LIMIT && vout_s <= CLAMP_LIMIT, $sformatf(
              "VOUT %.4f V at or below %.2f V at %.1f V, %.0f ohm", vout, CLAMP_LIMIT,
              amps[i], loads[j]));
        check(vout_s >= last - 1e-6, $sformatf(
              "VOUT %.4f V does not fall from %.4f V as the amplitude rises to %.1f V, %.0f ohm",
              vout_s, last, amps[i], loads[j]));
        last = vout_s;
      end
    end

    // 5. bad inputs on the second model
    #1000;
    check(b_refused === 1'b0 && !isnan(b_vout), "the second model runs on valid inputs");
    b_va = -1.0;
    #100;
    check(b_refused === 1'b1 && isnan(b_vout) && isnan(b_vs) && b_pg === 1'bx,
          "a negative amplitude is refused");
    b_va = 1.5;
    #100;
    check(b_refused === 1'b0 && !isnan(b_vs), "a valid amplitude is taken again");
    b_va = NAN;
    #100;
    check(b_refused === 1'b1 && isnan(b_vs), "an amplitude that is not a number is refused");
    b_va = 1.5;
    b_r = 0.0;
    #100;
    check(b_refused === 1'b1 && isnan(b_vs), "a zero load resistance is refused");
    b_r = -1e3;
    #100;
    check(b_refused === 1'b1 && isnan(b_vs), "a negative load resistance is refused");
    b_r = 1e3;
    b_c = -1e-12;
    #100;
    check(b_refused === 1'b1 && isnan(b_vs), "a negative load capacitance is refused");
    b_c = 400e-12;
    #100;
    check(b_refused === 1'b0 && !isnan(b_vs), "valid inputs are taken again");

    // 6. bad parameter files
    check(f_refused[0] === 1'b1, "an unknown parameter is refused");
    check(f_refused[1] === 1'b1, "a parameter given twice is refused");
    check(f_refused[2] === 1'b1, "a missing parameter is refused");
    check(f_refused[3] === 1'b1, "an unparsed line is refused");
    check(f_refused[4] === 1'b1, "an unphysical parameter is refused");
    check(f_refused[5] === 1'b1, "a parameter file that does not exist is refused");

    // 1. power-good over the whole run
    check(!pg_seen_x, "power-good was never unknown");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("mbar_tb: done");
    $finish;
  end
endmodule
