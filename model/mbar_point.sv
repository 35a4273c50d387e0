// mbar_point: the real-number model (model/mbar.sv) at one operating point. Hand-written.
//
// Parameter PARAMS: the model's parameter file (iverilog -Pmbar_point.PARAMS=\"FILE\").
// Plusargs: +rload=OHM, +cload=F, and either
//   +va=V        the open-circuit amplitude per half-winding, or
//   +vout=V      a settled VOUT to reach: the amplitude is searched (bisection and secant
//                steps inside a bracket, at most 60 model points) up to +va_max=V (10 V
//                if not given), as the `pce` bench searches the transistors' amplitude
//                for 1.2 V out. A target that VOUT does not reach at va_max prints
//                `vout_reach_v`, the VOUT there, and `mbar_point: out of reach`.
// Prints `name = value` lines of the settled point: va_open_v, vout_v, va_v, pce_pct,
// vce_pct, pin_uw, pout_uw and the losses in uW, then `mbar_point: done`. A refused input
// or a search that does not converge prints `mbar_point: error: ...` instead, and no
// figure.
`timescale 1ns / 1ps

module mbar_point #(parameter PARAMS = "model/params/tt.txt");   // iverilog -P sets it
  localparam real TOL = 1e-4;         // V, on the settled VOUT

  real va_oc = 0.0, r_load = 1e3, c_load = 400e-12, target, x, va_max;
  real vout, vout_s, va, pce, vce, p_in, p_out, p_cond, p_rev, p_gate, p_q, p_mx, p_cl, rs;
  logic pg, refused;
  bit fixed;

  mbar #(.PARAMS(PARAMS)) dut (
      .va_oc(va_oc), .r_load(r_load), .c_load(c_load), .vout(vout), .vout_settled(vout_s),
      .va(va), .pce(pce), .vce(vce), .p_in(p_in), .p_out(p_out), .p_cond(p_cond),
      .p_rev(p_rev), .p_gate(p_gate), .p_quiescent(p_q), .p_coil_shunt(p_mx),
      .p_clamp(p_cl), .rev_share(rs), .pg(pg), .refused(refused));

  // the settled VOUT at amplitude a (the model solves on the next step)
  task automatic at(input real a, output real v);
    va_oc = a;
    #(2 * dut.STEP_NS);
    v = vout_s;
  endtask

  task automatic error(input string why);
    $display("mbar_point: error: %s", why);
    $finish;
  endtask

  initial begin
    real lo, hi, vlo, vhi, v;
    integer n;
    if (!$value$plusargs("rload=%f", r_load)) r_load = 1e3;
    if (!$value$plusargs("cload=%f", c_load)) c_load = 400e-12;
    if (!$value$plusargs("va_max=%f", va_max)) va_max = 10.0;
    fixed = $value$plusargs("va=%f", x);
    if (!fixed && !$value$plusargs("vout=%f", target)) error("give +va=V or +vout=V");
    #1;
    if (refused) error("the model refused its parameters");
    if (fixed) at(x, v);
    else begin
      // bracket: VOUT rises with the amplitude up to the clamp
      lo = 0.0;
      vlo = 0.0;
      hi = 1.0;
      at(hi, vhi);
      for (n = 0; n < 20 && vhi < target && !refused && hi < va_max; n++) begin
        lo = hi;
        vlo = vhi;
        hi = hi * 1.5 > va_max ? va_max : hi * 1.5;
        at(hi, vhi);
      end
      if (vhi < target) begin
        // out of reach: VOUT at the highest amplitude, and no figure of a point
        $display("vout_reach_v = %.6f", vhi);
        $display("mbar_point: out of reach: VOUT is %.4f V at %g V", vhi, va_max);
        $display("mbar_point: done");
        $finish;
      end
      x = hi;
      v = vhi;
      for (n = 0; n < 60 && (v - target > TOL || target - v > TOL) && !refused; n++) begin
        x = (n % 2 == 1 || vhi == vlo) ? 0.5 * (lo + hi)
                                      : lo + (target - vlo) * (hi - lo) / (vhi - vlo);
        at(x, v);
        if (v < target) begin
          lo = x; vlo = v;
        end else begin
          hi = x; vhi = v;
        end
      end
      if (v - target > TOL || target - v > TOL)
        error($sformatf("the search did not reach %g V +- %g mV", target, TOL * 1e3));
    end
    if (refused) error("the model refused the inputs");
    $display("va_open_v = %.6f", va_oc);
    $display("vout_v = %.6f", vout_s);
    $display("va_v = %.6f", va);
    $display("pce_pct = %.4f", pce);
    $display("vce_pct = %.4f", vce);
    $display("pin_uw = %.4f", p_in * 1e6);
    $display("pout_uw = %.4f", p_out * 1e6);
    $display("cond_uw = %.4f", p_cond * 1e6);
    $display("rev_uw = %.4f", p_rev * 1e6);
    $display("gate_uw = %.4f", p_gate * 1e6);
    $display("quiescent_uw = %.4f", p_q * 1e6);
    $display("coil_shunt_uw = %.4f", p_mx * 1e6);
    $display("clamp_uw = %.4f", p_cl * 1e6);
    $display("rev_share = %.6f", rs);
    $display("mbar_point: done");
    $finish;
  end
endmodule
