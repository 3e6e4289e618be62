`timescale 1ns/1ps

module notis_ctrl_reset_tb;

  localparam int PERIOD_NS = 1000;
  localparam int CASES = 256;

  // Early levels hold through reset and until both synchroniser stages have taken them;
  // the late levels follow. Case bits: [1:0] late warn and shdn, [3:2] early warn, [5:4] early shdn,
  // [7:6] VALID while held, which is 1 otherwise.
  localparam logic [3:0] LEVELS = 4'bzx10;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic checking = 1'b0;
  logic early = 1'b1;
  logic valid_held = 1'b1;
  int   unknowns = 0;
  int   failures = 0;              // outputs deasserted while VALID is held other than 1
  logic [CASES-1:0] valid;
  logic [CASES-1:0] warn;
  logic [CASES-1:0] shdn;
  logic [CASES-1:0] power_down;
  logic [CASES-1:0] driver_off;

  always #(PERIOD_NS / 2) clk = ~clk;

  for (genvar index = 0; index < CASES; index++) begin : cases
    assign warn[index] = early ? LEVELS[index[3:2]] : index[0];
    assign shdn[index] = early ? LEVELS[index[5:4]] : index[1];
    assign valid[index] = valid_held ? LEVELS[index[7:6]] : 1'b1;

    notis_ctrl dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .valid      (valid[index]),
      .warn       (warn[index]),
      .shdn       (shdn[index]),
      .power_down (power_down[index]),
      .driver_off (driver_off[index])
    );
  end

  // OUTPUT CHECKS
  // VALID at 0, x or z must leave both outputs asserted.
  task automatic check_output(input logic level, input int index);
    if ($isunknown(level)) begin
      unknowns++;
    end else if (valid_held && index[7:6] != 1 && !level) begin
      failures++;
    end
  endtask

  task automatic check_outputs;
    for (int index = 0; index < CASES; index++) begin
      check_output(power_down[index], index);
      check_output(driver_off[index], index);
    end
  endtask

  always @(posedge clk) begin
    if (checking) begin
      #1 check_outputs();
    end
  end

  always @(negedge clk) begin
    if (checking) check_outputs();
  end

  // Checking starts at the first clock after reset is asserted.
  task automatic assert_reset;
    rst_n = 1'b0;
    @(posedge clk);
    checking = 1'b1;
  endtask

  task automatic run(input int cycles);
    repeat (cycles) @(posedge clk);
    #(300);
  endtask

  // SEQUENCE
  initial begin
    // Power-up with the reset unknown, then a reset held four cycles
    run(3);
    assert_reset();
    run(3);
    rst_n = 1'b1;
    run(6);
    early = 1'b0;
    valid_held = 1'b0;
    run(120);

    // VALID leaving 1 mid-run, with the outputs clear where the late flags are low
    valid_held = 1'b1;
    run(8);
    valid_held = 1'b0;
    run(120);

    // A second reset mid-run, with the early levels back
    early = 1'b1;
    valid_held = 1'b1;
    run(2);
    rst_n = 1'b0;
    run(2);
    rst_n = 1'b1;
    run(6);
    early = 1'b0;
    valid_held = 1'b0;
    run(120);

    $display("checked %0d instances over %0d ns", CASES, $time);
    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
