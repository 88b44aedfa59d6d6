`timescale 1s/1ps

// The defaults are the typical figures of the model bench on the extracted macro (tt, 0.6 V, 27 C),
// from the clean-clone CI run of commit ab233d3.
module rastik #(
  parameter real i_dls_a      = 1.47e-12,
  parameter real i_dls_b      = 1.47e-12,
  parameter real v_abh_a      = 0.342,
  parameter real v_abh_b      = 0.342,
  parameter real v_dlsl_a     = 0.251,
  parameter real v_dlsl_b     = 0.251,
  parameter real c_low        = 2.78e-12,
  parameter real c_high       = 0.310e-12,
  parameter real cp_a_low     = 88e-15,
  parameter real cp_b_low     = 90e-15,
  parameter real cp_a_high    = 41e-15,
  parameter real cp_b_high    = 44e-15,
  parameter real delay_a_low  = 15.3e-3,
  parameter real delay_b_low  = 15.6e-3,
  parameter real delay_a_high = 5.9e-3,
  parameter real delay_b_high = 6.1e-3
) (
  input  logic enable,
  input  logic range,
  output logic out = 1'b0
);

  real  v_a = v_abh_a;
  real  v_b = v_abh_b;
  logic b_falls = 1'b1;
  logic high;

  // an unknown RANGE selects the low range
  assign high = (range === 1'b1);

  // range bank and node terms
  function automatic real bank(input logic high_range);
    return high_range ? c_high : c_low;
  endfunction

  function automatic real parasitic(input logic side_b, input logic high_range);
    if (side_b)
      return high_range ? cp_b_high : cp_b_low;
    return high_range ? cp_a_high : cp_a_low;
  endfunction

  function automatic real slope(input logic side_b, input logic high_range);
    return (side_b ? i_dls_b : i_dls_a) / (bank(high_range) + parasitic(side_b, high_range));
  endfunction

  function automatic real loop_delay(input logic side_b, input logic high_range);
    if (side_b)
      return high_range ? delay_b_high : delay_b_low;
    return high_range ? delay_a_high : delay_a_low;
  endfunction

  function automatic real kick(input logic side_b, input logic high_range);
    return bank(high_range) / (bank(high_range) + parasitic(side_b, high_range));
  endfunction

  function automatic real trip(input logic side_b);
    return side_b ? v_dlsl_b : v_dlsl_a;
  endfunction

  // discharging node
  function automatic real level(input logic side_b);
    return side_b ? v_b : v_a;
  endfunction

  task set_level(input real voltage);
    if (b_falls)
      v_b = voltage;
    else
      v_a = voltage;
  endtask

  // fall to the sensor trip
  // a RANGE change ends the wait and the rest of the fall is timed again at the new slope
  task fall_to_trip();
    real  start;
    real  from;
    real  rate;
    logic crossed;

    crossed = 1'b0;
    while (!crossed) begin
      start = $realtime;
      from  = level(b_falls);
      rate  = slope(b_falls, high);

      if (from <= trip(b_falls)) begin
        crossed = 1'b1;
      end else begin
        fork
          begin
            #((from - trip(b_falls)) / rate);
            crossed = 1'b1;
          end
          @(high);
        join_any
        disable fork;
        set_level(crossed ? trip(b_falls) : from - rate * ($realtime - start));
      end
    end
  endtask

  // loop delay
  // the end time is fixed at the crossing, and a RANGE change only alters the slope of the fall
  task fall_for(input real length);
    real  finish;
    real  start;
    real  from;
    real  rate;
    logic done;

    finish = $realtime + length;
    done   = 1'b0;
    while (!done) begin
      start = $realtime;
      from  = level(b_falls);
      rate  = slope(b_falls, high);

      fork
        begin
          #((finish > start) ? finish - start : 0.0);
          done = 1'b1;
        end
        @(high);
      join_any
      disable fork;
      set_level(from - rate * ($realtime - start));
    end
  endtask

  // half-periods
  task oscillate();
    real rise;

    forever begin
      fall_to_trip();
      fall_for(loop_delay(b_falls, high));

      if (b_falls) begin
        rise    = v_abh_b - v_b;
        v_b     = v_abh_b;
        v_a     = v_abh_a + rise * kick(1'b0, high);
        b_falls = 1'b0;
        out     = 1'b1;
      end else begin
        rise    = v_abh_a - v_a;
        v_a     = v_abh_a;
        v_b     = v_abh_b + rise * kick(1'b1, high);
        b_falls = 1'b1;
        out     = 1'b0;
      end
    end
  endtask

  // parameter checks
  // a held level at or under its trip is refused because the sensor would read the held node as crossed,
  // and with zero loop delays the model would then toggle forever in zero time
  initial begin
    if (!(i_dls_a > 0.0 && i_dls_b > 0.0))
      $fatal(1, "rastik: i_dls_a and i_dls_b must be positive");
    if (!(c_low > 0.0 && c_high > 0.0))
      $fatal(1, "rastik: c_low and c_high must be positive");
    if (!(cp_a_low >= 0.0 && cp_b_low >= 0.0 && cp_a_high >= 0.0 && cp_b_high >= 0.0))
      $fatal(1, "rastik: node capacitances must not be negative");
    if (!(delay_a_low >= 0.0 && delay_b_low >= 0.0 && delay_a_high >= 0.0 && delay_b_high >= 0.0))
      $fatal(1, "rastik: loop delays must not be negative");
    if (!(v_abh_a > v_dlsl_a && v_abh_b > v_dlsl_b))
      $fatal(1, "rastik: each held level must lie above its own trip");
  end

  // preset while ENABLE is low, run while it is high
  initial begin : oscillator
    forever begin
      out     = 1'b0;
      b_falls = 1'b1;
      v_a     = v_abh_a;
      v_b     = v_abh_b;

      wait (enable === 1'b1);
      fork
        oscillate();
        wait (enable !== 1'b1);
      join_any
      disable fork;
    end
  end

endmodule
