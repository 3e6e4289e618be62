`timescale 1ns/1ps

module notis_model_tb;

  // The temperature grid sits half a step off the datasheet's hundredths, so no trip falls on a step.
  localparam real STEP_C = 0.01;
  localparam real COLD_C = -40.005;
  localparam real HOT_C = 130.005;
  localparam real DWELL_NS = 1000.0;      // each temperature and slow supply step
  localparam real EDGE_STEP_NS = 100.0;   // supply edges
  localparam real SUPPLY_STEP_V = 0.001;   // slow fall, on a grid half a step off the millivolts
  localparam real SAMPLE_NS = 100.0;
  localparam int  REPORT_LIMIT = 20;

  supply1 vdd;
  supply0 vss;
  wire warn;
  wire shdn;
  wire valid;
  logic [3:0] trim = 4'b0000;

  int  failures = 0;
  real good_since_ns = 0.0;   // last time the supply came up through its threshold

  notis dut (
    .VDD   (vdd),
    .VSS   (vss),
    .WARN  (warn),
    .SHDN  (shdn),
    .VALID (valid),
    .TRIM0 (trim[0]),
    .TRIM1 (trim[1]),
    .TRIM2 (trim[2]),
    .TRIM3 (trim[3])
  );

  // STIMULUS
  // Every change lands on a multiple of 100 ns, and the checks look 50 ns later.
  task automatic set_supply(input real volts);
    if (volts >= dut.SUPPLY_GOOD_V && dut.supply_v < dut.SUPPLY_GOOD_V)
      good_since_ns = $realtime;
    dut.supply_v = volts;
  endtask

  task automatic supply_edge(input real to_v, input real edge_ns);
    real from_v = dut.supply_v;
    int steps = $rtoi(edge_ns / EDGE_STEP_NS);
    for (int step = 1; step <= steps; step++) begin
      #(EDGE_STEP_NS);
      set_supply(from_v + (to_v - from_v) * step / steps);
    end
  endtask

  task automatic dip(input real bottom_v, input real edge_ns, input real width_ns, input real recover_ns);
    real top_v = dut.supply_v;
    supply_edge(bottom_v, edge_ns);
    #(width_ns);
    supply_edge(top_v, edge_ns);
    #(recover_ns);
  endtask

  // The flag's change in one ramp, as the middle of the step that made it; none unless exactly one.
  task automatic ramp(input real from_c, input real to_c, input string name, input bit flag_is_shdn,
                      output real trip_c, output bit found);
    int steps = $rtoi((to_c > from_c ? to_c - from_c : from_c - to_c) / STEP_C + 0.5);
    real direction = to_c > from_c ? 1.0 : -1.0;
    real last_c = from_c;
    logic last_level;
    int changes = 0;
    dut.die_temperature_c = from_c;
    #(DWELL_NS);
    last_level = flag_is_shdn ? shdn : warn;
    for (int step = 1; step <= steps; step++) begin
      real now_c;
      now_c = from_c + direction * STEP_C * step;
      dut.die_temperature_c = now_c;
      #(DWELL_NS);
      if ((flag_is_shdn ? shdn : warn) !== last_level) begin
        changes++;
        trip_c = (last_c + now_c) / 2.0;
        last_level = flag_is_shdn ? shdn : warn;
      end
      last_c = now_c;
    end
    found = changes == 1 && valid === 1'b1;
    if (!found)
      $display("%s: the flag changed %0d times in the ramp from %.3f C to %.3f C", name, changes, from_c, to_c);
  endtask

  // FAIL-SAFE CHECKS
  // Unpowered, every output is low. Powered, VALID is high only once the supply has stayed above
  // its threshold for the hold, and while it is low both flags are high. While VALID is high with
  // the die clear of both bands, each flag is the one its trips give.
  function automatic logic expected_flag(input real rise_c, input real hysteresis_c, input logic level);
    if (dut.die_temperature_c > rise_c + STEP_C)
      return 1'b1;
    if (dut.die_temperature_c < rise_c - hysteresis_c - STEP_C)
      return 1'b0;
    return level;
  endfunction

  logic powered, valid_due, warn_due, shdn_due, wrong;

  initial begin
    #(SAMPLE_NS / 2);
    forever begin
      powered = dut.supply_v > 0.0;
      valid_due = dut.supply_v >= dut.SUPPLY_GOOD_V
                  && $realtime - good_since_ns >= dut.VALID_HOLD_US * 1000.0;
      shdn_due = expected_flag(dut.SHUTDOWN_RISE_C + $signed(trim) * dut.TRIM_STEP_C,
                               dut.SHUTDOWN_HYSTERESIS_C, shdn);
      warn_due = expected_flag(dut.WARNING_RISE_C, dut.WARNING_HYSTERESIS_C, warn);
      if (powered)
        wrong = valid !== valid_due || (valid !== 1'b1 && (warn !== 1'b1 || shdn !== 1'b1))
                || (valid === 1'b1 && (warn !== warn_due || shdn !== shdn_due));
      else
        wrong = {warn, shdn, valid} !== 3'b000;
      if (wrong) begin
        failures++;
        if (failures <= REPORT_LIMIT)
          $display("fail-safe check at %.1f us: supply %.3f V, %.3f C, VALID %b (due %b), WARN %b, SHDN %b",
                   $realtime / 1000.0, dut.supply_v, dut.die_temperature_c, valid, valid_due, warn, shdn);
      end
      #(SAMPLE_NS);
    end
  end

  // SEQUENCE
  real power_up_ns;
  real release_ns = -1.0;
  real valid_fall_v = -1.0;
  real shutdown_rise_c, shutdown_fall_c, warning_rise_c, warning_fall_c;
  real plus7_rise_c, minus8_rise_c;
  bit  found;
  int  missing = 0;

  always @(posedge valid)
    if (release_ns < 0.0)
      release_ns = $realtime;

  initial begin
    $display("model bench: temperature step %.3f C, one step a %.0f ns", STEP_C, DWELL_NS);
    set_supply(0.0);
    dut.die_temperature_c = 27.0;

    // POWER-UP
    #20000;
    set_supply(1.8);
    power_up_ns = $realtime;
    #60000;

    // TRIPS AT CODE 0000
    ramp(COLD_C, HOT_C, "shutdown rising", 1, shutdown_rise_c, found);
    missing += int'(!found);
    ramp(HOT_C, COLD_C, "shutdown falling", 1, shutdown_fall_c, found);
    missing += int'(!found);
    ramp(COLD_C, HOT_C, "warning rising", 0, warning_rise_c, found);
    missing += int'(!found);
    ramp(HOT_C, COLD_C, "warning falling", 0, warning_fall_c, found);
    missing += int'(!found);

    // TRIM STEP
    trim = 4'b0111;
    ramp(80.005, HOT_C, "shutdown rising at +7", 1, plus7_rise_c, found);
    missing += int'(!found);
    trim = 4'b1000;
    ramp(80.005, HOT_C, "shutdown rising at -8", 1, minus8_rise_c, found);
    missing += int'(!found);
    trim = 4'b0000;
    dut.die_temperature_c = 27.0;
    #20000;

    // DIPS, HOT
    dut.die_temperature_c = 112.0;
    #20000;
    dip(1.3, 1000, 20000, 60000);
    dip(0.9, 1000, 20000, 60000);
    dip(0.0, 1000, 20000, 60000);
    // a second dip inside the hold of the first
    dip(1.5, 1000, 2000, 10000);
    dip(1.5, 1000, 2000, 60000);

    // DIPS, COLD
    dut.die_temperature_c = 27.0;
    #20000;
    dip(1.3, 1000, 20000, 60000);
    dip(0.0, 100, 5000, 60000);

    // SLOW SUPPLY FALL
    for (int step = 0; step <= 400; step++) begin
      real volts;
      volts = 1.8005 - SUPPLY_STEP_V * step;
      set_supply(volts);
      #(DWELL_NS);
      if (valid !== 1'b1 && valid_fall_v < 0.0)
        valid_fall_v = volts + SUPPLY_STEP_V / 2.0;
    end
    supply_edge(1.8, 10000);
    #60000;

    // FIGURES
    if (missing == 0) begin
      $display("shutdown_rise_c = %.4f", shutdown_rise_c);
      $display("shutdown_fall_c = %.4f", shutdown_fall_c);
      $display("warning_rise_c = %.4f", warning_rise_c);
      $display("warning_fall_c = %.4f", warning_fall_c);
      $display("shutdown_trim_step_c = %.4f", (plus7_rise_c - minus8_rise_c) / 15.0);
    end
    if (release_ns >= 0.0)
      $display("valid_release_us = %.3f", (release_ns - power_up_ns) / 1000.0);
    else
      $display("VALID never rose after the power-up");
    if (valid_fall_v >= 0.0)
      $display("valid_fall_v = %.4f", valid_fall_v);
    else
      $display("VALID never fell in the slow supply fall");
    $display("failsafe_failures = %0d", failures);
    $finish;
  end

endmodule
