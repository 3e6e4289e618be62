`timescale 1ns/1ps

module notis_ctrl_tb;

  localparam int PERIOD_NS = 1000;
  localparam int RANDOM_CYCLES = 40000;
  localparam int REPORT_LIMIT = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic valid = 1'b0;
  logic warn = 1'b1;
  logic shdn = 1'b1;
  logic power_down;
  logic driver_off;
  logic model_power_down;
  logic model_driver_off;

  int failures = 0;
  int cycle = 0;
  int seed = 1789;
  int power_down_clears = 0;
  int driver_off_clears = 0;
  int driver_off_sets = 0;
  int valid_drops = 0;          // VALID falling while DRIVER_OFF is clear
  logic last_power_down = 1'b1;
  logic last_driver_off = 1'b1;

  notis_ctrl dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .valid      (valid),
    .warn       (warn),
    .shdn       (shdn),
    .power_down (power_down),
    .driver_off (driver_off)
  );

  notis_ctrl_model model (
    .clk        (clk),
    .rst_n      (rst_n),
    .valid      (valid),
    .warn       (warn),
    .shdn       (shdn),
    .power_down (model_power_down),
    .driver_off (model_driver_off)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // COMPARISON
  // Outputs move only on a rising edge or on reset, so one look at mid-cycle covers the cycle.
  always @(negedge clk) begin
    cycle++;
    if (power_down !== model_power_down || driver_off !== model_driver_off) begin
      failures++;
      if (failures <= REPORT_LIMIT) begin
        $display("mismatch at %0d ns: power_down %b driver_off %b, model %b %b",
                 $time, power_down, driver_off, model_power_down, model_driver_off);
      end
    end
    if (last_power_down && !model_power_down) power_down_clears++;
    if (last_driver_off && !model_driver_off) driver_off_clears++;
    if (!last_driver_off && model_driver_off) driver_off_sets++;
    last_power_down = model_power_down;
    last_driver_off = model_driver_off;
  end

  always @(negedge valid) begin
    if (!last_driver_off) valid_drops++;
  end

  // STIMULUS HELPERS
  // Inputs move at an offset after the rising edge, never on an edge itself.
  task automatic after_edge(input int offset_ns);
    @(posedge clk);
    #(offset_ns);
  endtask

  task automatic hold(input int cycles);
    repeat (cycles) @(posedge clk);
    #(200);
  endtask

  task automatic start(input logic warn_level, input logic shdn_level);
    after_edge(300);
    rst_n = 1'b0;
    warn  = warn_level;
    shdn  = shdn_level;
    hold(3);
    rst_n = 1'b1;
  endtask

  task automatic pulse_warn(input logic level, input int cycles);
    warn = level;
    hold(cycles);
    warn = ~level;
  endtask

  task automatic pulse_shdn(input logic level, input int cycles);
    shdn = level;
    hold(cycles);
    shdn = ~level;
  endtask

  // VALID falls at the given offset after an edge and must assert both outputs at once.
  task automatic drop_valid(input int offset_ns, input real low_ns);
    after_edge(offset_ns);
    valid = 1'b0;
    #(0.5);
    expect_outputs(1'b1, 1'b1, "outputs asserted as VALID falls");
    #(low_ns - 0.5);
    valid = 1'b1;
  endtask

  task automatic expect_outputs(input logic power_down_level, input logic driver_off_level, input string what);
    if (power_down !== power_down_level || driver_off !== driver_off_level) begin
      failures++;
      $display("directed check missed at %0d ns: %s", $time, what);
    end
  endtask

  function automatic int pick(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // SEQUENCES
  initial begin
    warn  = 1'b1;
    shdn  = 1'b1;
    rst_n = 1'b0;
    hold(2);

    // Power-up with VALID low past the release of reset and the flags low
    {warn, shdn} = 2'b00;
    rst_n = 1'b1;
    hold(60);
    expect_outputs(1'b1, 1'b1, "outputs held while VALID is low");
    valid = 1'b1;
    hold(49);
    expect_outputs(1'b1, 1'b1, "outputs held through the settling time after the first VALID");
    hold(10);
    expect_outputs(1'b0, 1'b0, "outputs clear after the first VALID");

    // Reset released with each flag high and low
    for (int levels = 0; levels < 4; levels++) begin
      start(levels[0], levels[1]);
      hold(49);
      expect_outputs(1'b1, 1'b1, "outputs held through the settling time");
      hold(20);
      expect_outputs(levels[0] | levels[1], levels[1], "outputs follow the flags after settling");
    end

    // VALID rising with each flag high and low, reset released long before
    for (int levels = 0; levels < 4; levels++) begin
      after_edge(300);
      valid = 1'b0;
      warn  = levels[0];
      shdn  = levels[1];
      hold(3);
      valid = 1'b1;
      hold(49);
      expect_outputs(1'b1, 1'b1, "outputs held through the settling time after VALID rises");
      hold(20);
      expect_outputs(levels[0] | levels[1], levels[1], "outputs follow the flags after VALID has settled");
    end

    // Flag falling during the settling time
    start(1'b1, 1'b1);
    hold(10);
    warn = 1'b0;
    shdn = 1'b0;
    hold(30);
    expect_outputs(1'b1, 1'b1, "no clear before the settling time");
    hold(30);
    expect_outputs(1'b0, 1'b0, "clear once settled");

    // Glitches of one to three cycles, and pulses of four and five
    for (int width = 1; width <= 5; width++) begin
      pulse_warn(1'b1, width);
      hold(8);
      pulse_shdn(1'b1, width);
      hold(8);
    end
    warn = 1'b1;
    shdn = 1'b1;
    hold(10);
    for (int width = 1; width <= 5; width++) begin
      pulse_warn(1'b0, width);
      hold(8);
      pulse_shdn(1'b0, width);
      hold(8);
    end

    // SHDN clearing while WARN holds
    warn = 1'b1;
    shdn = 1'b1;
    hold(10);
    shdn = 1'b0;
    hold(10);
    expect_outputs(1'b1, 1'b0, "driver on while the warning holds");
    warn = 1'b0;
    hold(10);
    expect_outputs(1'b0, 1'b0, "all clear");

    // Both flags together
    {warn, shdn} = 2'b11;
    hold(10);
    {warn, shdn} = 2'b00;
    hold(10);
    {warn, shdn} = 2'b10;
    hold(10);
    {warn, shdn} = 2'b01;
    hold(10);
    expect_outputs(1'b1, 1'b1, "shutdown replaces the warning");
    {warn, shdn} = 2'b10;
    hold(10);
    {warn, shdn} = 2'b00;
    hold(10);

    // Chatter at the band edges
    for (int burst = 0; burst < 40; burst++) begin
      warn = ~warn;
      hold(pick(1, 3));
      if (burst % 3 == 0) shdn = ~shdn;
    end
    hold(10);
    for (int burst = 0; burst < 40; burst++) begin
      shdn = ~shdn;
      hold(pick(1, 4));
    end
    {warn, shdn} = 2'b00;
    hold(10);

    // Reset asserted mid-run, long and shorter than a cycle
    {warn, shdn} = 2'b01;
    hold(2);
    rst_n = 1'b0;
    hold(2);
    rst_n = 1'b1;
    hold(80);
    {warn, shdn} = 2'b00;
    hold(10);
    after_edge(100);
    rst_n = 1'b0;
    #(250);
    rst_n = 1'b1;
    hold(5);
    {warn, shdn} = 2'b11;
    hold(70);

    // VALID falling while both outputs are clear, held low for cycles
    {warn, shdn} = 2'b00;
    hold(60);
    expect_outputs(1'b0, 1'b0, "clear before VALID falls");
    drop_valid(100, 3500);
    hold(49);
    expect_outputs(1'b1, 1'b1, "outputs held through the settling time after VALID returns");
    hold(10);
    expect_outputs(1'b0, 1'b0, "clear again after VALID returns");

    // VALID glitches low, each shorter than a cycle, from 1 ns to 650 ns
    for (int glitch = 0; glitch < 4; glitch++) begin
      drop_valid(150 + 100 * glitch, (glitch == 0) ? 1.0 : 50.0 + 300.0 * (glitch - 1));
      hold(10);
      expect_outputs(1'b1, 1'b1, "outputs held after a VALID glitch");
      hold(50);
    end
    expect_outputs(1'b0, 1'b0, "clear after the last VALID glitch");

    // VALID glitches high while it is held low, shorter than a cycle and up to three
    after_edge(300);
    valid = 1'b0;
    hold(3);
    for (int glitch = 0; glitch < 4; glitch++) begin
      after_edge(250);
      valid = 1'b1;
      if (glitch == 0) #(300);
      else repeat (glitch) @(posedge clk);
      #(100);
      valid = 1'b0;
      hold(60);
      expect_outputs(1'b1, 1'b1, "outputs held through a VALID glitch high");
    end
    valid = 1'b1;
    hold(60);
    expect_outputs(1'b0, 1'b0, "clear once VALID stays high");

    // VALID toggling while the flags chatter
    for (int burst = 0; burst < 80; burst++) begin
      after_edge(10 + 20 * pick(0, 48));
      shdn = ~shdn;
      if (pick(0, 1) == 0) warn = ~warn;
      if (pick(0, 2) == 0) valid = ~valid;
      repeat (pick(0, 3)) @(posedge clk);
    end
    valid = 1'b1;
    {warn, shdn} = 2'b00;
    hold(60);
    expect_outputs(1'b0, 1'b0, "clear after VALID and the flags chattered");

    // Seeded random flags, input timing, resets and VALID, mostly high
    for (int step = 0; step < RANDOM_CYCLES; ) begin
      int span;
      span = pick(1, 8);
      after_edge(10 + 20 * pick(0, 48));
      case (pick(0, 9))
        0, 1, 2: warn = ~warn;
        3, 4, 5: shdn = ~shdn;
        6:       {warn, shdn} = ~{warn, shdn};
        7:       {warn, shdn} = {shdn, warn};
        8:       ;
        default: begin
          // Each release falls half a nanosecond off the grid, so that it never meets a clock edge.
          case (pick(0, 19))
            0: begin
              rst_n = 1'b0;
              #(pick(1, 300));
              if (pick(0, 1) == 1) repeat (pick(1, 3)) @(posedge clk);
              #(pick(1, 300) + 0.5);
              rst_n = 1'b1;
            end
            1, 2: begin
              valid = 1'b0;
              #(pick(1, 300));
              if (pick(0, 1) == 1) repeat (pick(1, 3)) @(posedge clk);
              #(pick(1, 300) + 0.5);
              valid = 1'b1;
            end
            default: ;
          endcase
        end
      endcase
      repeat (span) @(posedge clk);
      step += span;
    end

    // Coverage of the comparison
    if (power_down_clears < 50 || driver_off_clears < 50 || driver_off_sets < 50 || valid_drops < 20) begin
      failures++;
      $display("too few output changes: power_down cleared %0d times, driver_off cleared %0d and set %0d, VALID fell %0d times with driver_off clear",
               power_down_clears, driver_off_clears, driver_off_sets, valid_drops);
    end

    $display("compared %0d cycles; power_down cleared %0d times, driver_off cleared %0d and set %0d, VALID fell %0d times with driver_off clear",
             cycle, power_down_clears, driver_off_clears, driver_off_sets, valid_drops);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
