`timescale 1ns/1ps

module notis_ctrl_model (
  input  logic clk,
  input  logic rst_n,
  input  logic valid,
  input  logic warn,
  input  logic shdn,
  output logic power_down,
  output logic driver_off
);

  localparam int RESET_STAGES = 2;
  localparam int SETTLE_CLOCKS = 50;

  logic       ready;            // rst_n and valid both exactly 1
  int         edges;            // clock edges since ready rose
  logic [4:0] warn_line;        // [0] newest capture, [1] synchronised, [4:1] the filter's window
  logic [4:0] shdn_line;
  logic       warn_state;
  logic       shdn_state;

  // The model judges a window of the last four samples where the RTL counts a run,
  // so that the two share no coding error.
  function automatic logic next_state(input logic state, input logic [3:0] window, input logic clear_allowed);
    if (window == {4{~state}} && (!state || clear_allowed)) begin
      return ~state;
    end
    return state;
  endfunction

  assign ready = (rst_n === 1'b1) && (valid === 1'b1);

  always @(posedge clk or negedge ready) begin
    if (!ready) begin
      edges      <= 0;
      warn_line  <= '1;
      shdn_line  <= '1;
      warn_state <= 1'b1;
      shdn_state <= 1'b1;
    end else begin
      if (edges < RESET_STAGES + SETTLE_CLOCKS) begin
        edges <= edges + 1;
      end
      if (edges >= RESET_STAGES) begin
        warn_state <= next_state(warn_state, warn_line[4:1], edges - RESET_STAGES >= SETTLE_CLOCKS);
        shdn_state <= next_state(shdn_state, shdn_line[4:1], edges - RESET_STAGES >= SETTLE_CLOCKS);
        warn_line  <= {warn_line[3:0], warn};
        shdn_line  <= {shdn_line[3:0], shdn};
      end
    end
  end

  assign power_down = warn_state | shdn_state;
  assign driver_off = shdn_state;

endmodule
