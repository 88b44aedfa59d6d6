`timescale 1s/1ps

module rastik_tb;

  // the sides differ, and their node capacitances differ more than in the layout, so that a swapped side,
  // edge or capacitance moves some figure past the tolerance
  localparam real i_dls_a      = 1.3e-12;
  localparam real i_dls_b      = 1.1e-12;
  localparam real v_abh_a      = 0.32;
  localparam real v_abh_b      = 0.34;
  localparam real v_dlsl_a     = 0.23;
  localparam real v_dlsl_b     = 0.24;
  localparam real c_low        = 3.04e-12;
  localparam real c_high       = 0.31e-12;
  localparam real cp_a_low     = 76e-15;
  localparam real cp_b_low     = 92e-15;
  localparam real cp_a_high    = 34e-15;
  localparam real cp_b_high    = 48e-15;
  localparam real delay_a_low  = 17e-3;
  localparam real delay_b_low  = 23e-3;
  localparam real delay_a_high = 7e-3;
  localparam real delay_b_high = 9e-3;

  localparam real tolerance_pct = 1.0;
  localparam int  edge_limit    = 1024;

  logic enable = 1'b0;
  logic range  = 1'b0;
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

  // closed form
  function automatic real bank(input bit high);
    return high ? c_high : c_low;
  endfunction

  function automatic real node(input bit side_b, input bit high);
    if (side_b)
      return bank(high) + (high ? cp_b_high : cp_b_low);
    return bank(high) + (high ? cp_a_high : cp_a_low);
  endfunction

  function automatic real current(input bit side_b);
    return side_b ? i_dls_b : i_dls_a;
  endfunction

  function automatic real held(input bit side_b);
    return side_b ? v_abh_b : v_abh_a;
  endfunction

  function automatic real trip(input bit side_b);
    return side_b ? v_dlsl_b : v_dlsl_a;
  endfunction

  function automatic real swing(input bit side_b);
    return held(side_b) - trip(side_b);
  endfunction

  function automatic real loop_delay(input bit side_b, input bit high);
    if (side_b)
      return high ? delay_b_high : delay_b_low;
    return high ? delay_a_high : delay_a_low;
  endfunction

  function automatic real rise(input bit side_b, input bit high);
    return swing(side_b) + current(side_b) * loop_delay(side_b, high) / node(side_b, high);
  endfunction

  // from the toggle that releases side_b to its own toggle
  function automatic real interval(input bit side_b, input bit high);
    return (node(side_b, high) * swing(side_b) + bank(high) * rise(!side_b, high)) / current(side_b)
           + loop_delay(side_b, high);
  endfunction

  function automatic real period(input bit high);
    return interval(1'b0, high) + interval(1'b1, high);
  endfunction

  function automatic real first_edge(input bit high);
    return node(1'b1, high) * swing(1'b1) / current(1'b1) + loop_delay(1'b1, high);
  endfunction

  // edge log
  real  edge_at [0:edge_limit-1];
  logic edge_level [0:edge_limit-1];
  int   edge_count = 0;

  always @(out) begin
    if ($isunknown(out))
      $fatal(1, "OUT is unknown at %.6g s", $realtime);
    if (enable === 1'b0 && out !== 1'b0)
      $fatal(1, "OUT is high with ENABLE low at %.6g s", $realtime);
    if (edge_count >= edge_limit)
      $fatal(1, "more than %0d OUT edges", edge_limit);
    edge_at[edge_count]    = $realtime;
    edge_level[edge_count] = out;
    edge_count++;
  end

  // edge handling and checks
  real timeout;
  real edge_time;
  bit  edge_rose;
  int  taken = 0;
  int  checks = 0;
  real worst_pct = 0.0;

  task next_edge();
    fork
      wait (edge_count > taken);
      #(timeout);
    join_any
    disable fork;
    if (edge_count <= taken)
      $fatal(1, "no OUT edge within %.6g s, at %.6g s", timeout, $realtime);
    edge_time = edge_at[taken];
    edge_rose = edge_level[taken];
    taken++;
  endtask

  task wait_until(input real moment);
    if (moment > $realtime)
      #(moment - $realtime);
  endtask

  task check(input string name, input real measured, input real expected);
    real error;

    error = 100.0 * (measured - expected) / expected;
    if (error < 0.0)
      error = -error;
    if (!(error <= tolerance_pct))
      $fatal(1, "%s = %.6g s against %.6g s from the closed form (%.3g %%)", name, measured, expected, error);
    if (error > worst_pct)
      worst_pct = error;
    checks++;
  endtask

  task show(input string name, input string unit, input real measured, input real expected);
    $display("%s_%s = %.6g", name, unit, measured);
    $display("%s_closed_form_%s = %.6g", name, unit, expected);
  endtask

  task check_edge(input string name, input real measured, input real expected);
    check(name, measured, expected);
    show(name, "s", measured, expected);
  endtask

  task expect_preset(input string name);
    if (out !== 1'b0)
      $fatal(1, "%s: OUT is %b with ENABLE low", name, out);
  endtask

  // steady intervals, periods and duty cycles
  task follow(input string group, input bit high, input int edges);
    real start;
    real length;
    real previous;
    real cycle;
    real duty;
    real period_sum;
    real duty_sum;
    int  periods;

    previous   = 0.0;
    period_sum = 0.0;
    duty_sum   = 0.0;
    periods    = 0;
    for (int n = 0; n < edges; n++) begin
      start = edge_time;
      next_edge();
      length = edge_time - start;
      check({group, " interval"}, length, interval(edge_rose, high));

      if (n > 0) begin
        cycle = previous + length;
        duty  = 100.0 * (edge_rose ? previous : length) / cycle;
        check({group, " period"}, cycle, period(high));
        if (duty < 40.0 || duty > 60.0)
          $fatal(1, "%s: duty cycle of %.4g %% at %.6g s", group, duty, edge_time);
        period_sum += cycle;
        duty_sum   += duty;
        periods++;
      end
      previous = length;
    end

    show({"period_", group}, "s", period_sum / periods, period(high));
    show({"duty_", group}, "pct", duty_sum / periods, 100.0 * interval(1'b0, high) / period(high));
    $display("periods_%s = %0d", group, periods);
  endtask

  // ENABLE rising from the preset, and the first edge
  task start_from_preset(input string name, input bit high);
    real start;

    taken  = edge_count;
    start  = $realtime;
    enable = 1'b1;
    next_edge();
    if (!edge_rose)
      $fatal(1, "first OUT edge after ENABLE must rise");
    check_edge(name, edge_time - start, first_edge(high));
  endtask

  // sequence
  initial begin
    real start;
    real step;
    real crossing;
    real level;
    real expected;
    real rise_now;
    bit  side_b;

    timeout = 3.0 * ((period(1'b0) > period(1'b1)) ? period(1'b0) : period(1'b1));

    // preset, low range
    #0.5;
    expect_preset("preset");

    // run from ENABLE
    start_from_preset("first_edge_low", 1'b0);
    follow("low", 1'b0, 8);

    // RANGE high during a fall
    side_b = !edge_rose;
    start  = edge_time;
    step   = start + 0.4 * (interval(side_b, 1'b0) - loop_delay(side_b, 1'b0));
    wait_until(step);
    range = 1'b1;
    level = held(side_b) + bank(1'b0) * rise(!side_b, 1'b0) / node(side_b, 1'b0)
            - current(side_b) / node(side_b, 1'b0) * (step - start);
    expected = step - start + (level - trip(side_b)) * node(side_b, 1'b1) / current(side_b)
               + loop_delay(side_b, 1'b1);
    next_edge();
    check_edge("range_step_fall", edge_time - start, expected);
    follow("high", 1'b1, 8);

    // RANGE low during a loop delay
    side_b   = !edge_rose;
    start    = edge_time;
    crossing = start + interval(side_b, 1'b1) - loop_delay(side_b, 1'b1);
    step     = crossing + 0.5 * loop_delay(side_b, 1'b1);
    wait_until(step);
    range = 1'b0;
    expected = interval(side_b, 1'b1);
    next_edge();
    check_edge("range_step_delay", edge_time - start, expected);

    // the rise of that node kicks the other at the new range
    rise_now = swing(side_b) + current(side_b) * ((step - crossing) / node(side_b, 1'b1)
               + (start + expected - step) / node(side_b, 1'b0));
    side_b   = !side_b;
    start    = edge_time;
    expected = (node(side_b, 1'b0) * swing(side_b) + bank(1'b0) * rise_now) / current(side_b)
               + loop_delay(side_b, 1'b0);
    next_edge();
    check_edge("range_step_kick", edge_time - start, expected);
    follow("low_after_step", 1'b0, 7);

    // ENABLE low while OUT is high
    if (out !== 1'b1)
      $fatal(1, "OUT should be high before ENABLE falls");
    wait_until(edge_time + 0.5 * interval(1'b0, 1'b0));
    enable = 1'b0;
    #1e-6;
    expect_preset("ENABLE falling");
    range = 1'b1;
    #1.0;
    expect_preset("second preset");

    // run again, high range
    start_from_preset("first_edge_high", 1'b1);
    follow("high_after_enable", 1'b1, 8);

    $display("checks = %0d", checks);
    $display("worst_error_pct = %.3g", worst_pct);
    $display("rastik_tb: PASS");
    $finish(0);
  end

endmodule
