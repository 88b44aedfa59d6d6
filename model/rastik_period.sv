`timescale 1s/1ps

// The defaults are the typical figures of the model bench on the extracted macro (tt, 0.6 V, 27 C),
// from the clean-clone CI run of commit ab233d3.
module rastik_period #(
  parameter real    i_dls_a      = 1.47e-12,
  parameter real    i_dls_b      = 1.47e-12,
  parameter real    v_abh_a      = 0.342,
  parameter real    v_abh_b      = 0.342,
  parameter real    v_dlsl_a     = 0.251,
  parameter real    v_dlsl_b     = 0.251,
  parameter real    c_low        = 2.78e-12,
  parameter real    c_high       = 0.310e-12,
  parameter real    cp_a_low     = 88e-15,
  parameter real    cp_b_low     = 90e-15,
  parameter real    cp_a_high    = 41e-15,
  parameter real    cp_b_high    = 44e-15,
  parameter real    delay_a_low  = 15.3e-3,
  parameter real    delay_b_low  = 15.6e-3,
  parameter real    delay_a_high = 5.9e-3,
  parameter real    delay_b_high = 6.1e-3,
  parameter integer range_level  = 0,
  parameter integer cycles       = 6
);

  localparam real preset_s = 1e-3;

  logic enable = 1'b0;
  logic range  = (range_level != 0);
  logic out;

  rastik #(
    .i_dls_a(i_dls_a), .i_dls_b(i_dls_b),
    .v_abh_a(v_abh_a), .v_abh_b(v_abh_b),
    .v_dlsl_a(v_dlsl_a), .v_dlsl_b(v_dlsl_b),
    .c_low(c_low), .c_high(c_high),
    .cp_a_low(cp_a_low), .cp_b_low(cp_b_low),
    .cp_a_high(cp_a_high), .cp_b_high(cp_b_high),
    .delay_a_low(delay_a_low), .delay_b_low(delay_b_low),
    .delay_a_high(delay_a_high), .delay_b_high(delay_b_high)
  ) dut (
    .enable(enable),
    .range(range),
    .out(out)
  );

  // closed-form period, for the edge bound only
  function automatic real closed_form_period(input bit high);
    real c;
    real node_a;
    real node_b;
    real delay_a;
    real delay_b;
    real rise_a;
    real rise_b;

    c       = high ? c_high : c_low;
    node_a  = c + (high ? cp_a_high : cp_a_low);
    node_b  = c + (high ? cp_b_high : cp_b_low);
    delay_a = high ? delay_a_high : delay_a_low;
    delay_b = high ? delay_b_high : delay_b_low;
    rise_a  = v_abh_a - v_dlsl_a + i_dls_a * delay_a / node_a;
    rise_b  = v_abh_b - v_dlsl_b + i_dls_b * delay_b / node_b;
    return delay_a + delay_b
           + (node_b * (v_abh_b - v_dlsl_b) + c * rise_a) / i_dls_b
           + (node_a * (v_abh_a - v_dlsl_a) + c * rise_b) / i_dls_a;
  endfunction

  real bound;
  real edge_time;
  bit  edge_seen;

  task next_edge();
    edge_seen = 1'b0;
    fork
      begin
        @(out);
        edge_seen = 1'b1;
      end
      #(bound);
    join_any
    disable fork;
    if (!edge_seen)
      $fatal(1, "rastik_period: no OUT edge within %.9g s, at %.9g s", bound, $realtime);
    if ($isunknown(out))
      $fatal(1, "rastik_period: OUT is unknown at %.9g s", $realtime);
    edge_time = $realtime;
  endtask

  initial begin
    real enabled;
    real first;
    real rose;
    real high_time;

    if (cycles < 1)
      $fatal(1, "rastik_period: cycles must be at least 1");
    bound = 20.0 * closed_form_period(range_level != 0);
    if (!(bound > 0.0))
      $fatal(1, "rastik_period: no positive closed-form period from these parameters");

    // preset, then run
    #(preset_s);
    enabled = $realtime;
    enable  = 1'b1;

    next_edge();
    if (out !== 1'b1)
      $fatal(1, "rastik_period: first OUT edge after ENABLE must rise");
    $display("first_edge_s = %.9g", edge_time - enabled);

    // whole periods from the second edge on, which is a falling one
    next_edge();
    first     = edge_time;
    high_time = 0.0;
    rose      = 0.0;
    for (int n = 0; n < 2 * cycles; n++) begin
      next_edge();
      if (out === 1'b1)
        rose = edge_time;
      else
        high_time += edge_time - rose;
    end

    $display("period_s = %.9g", (edge_time - first) / cycles);
    $display("duty_pct = %.9g", 100.0 * high_time / (edge_time - first));
    $finish(0);
  end

endmodule
