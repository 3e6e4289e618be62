// Turns the asynchronous WARN and SHDN flags into filtered power-down and driver-off controls.
`timescale 1ns/1ps

module notis_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic valid,
  input  logic warn,
  input  logic shdn,
  output logic power_down,
  output logic driver_off
);

  localparam int WARNING = 0;
  localparam int SHUTDOWN = 1;
  localparam int HOLD_SAMPLES = 4;
  localparam int SETTLE_CLOCKS = 50;

  logic       reset_request_n;  // rst_n high and the flags valid
  logic       reset_meta_n;
  logic       reset_n;          // reset request released on a clock edge
  logic [1:0] flags;
  logic [1:0] flag_meta;
  logic [1:0] flag_sync;
  logic [1:0] state;            // filtered flags
  logic [1:0] state_next;
  logic [3:0] run;              // two bits a flag: samples in a row against the state
  logic [3:0] run_next;
  logic [5:0] settle_count;
  logic       clear_allowed;

  assign flags[WARNING]  = warn;
  assign flags[SHUTDOWN] = shdn;

  // RESET SYNCHRONISER
  // VALID low resets the logic like rst_n, and its release waits for the same two clocks.
  // The reset branch is the else, so that a request at x or z (VALID unknown or floating)
  // is taken as reset in simulation, never as a release.
  assign reset_request_n = rst_n & valid;

  always_ff @(posedge clk or negedge reset_request_n) begin : reset_sync
    if (reset_request_n) begin
      reset_meta_n <= 1'b1;
      reset_n      <= reset_meta_n;
    end else begin
      reset_meta_n <= 1'b0;
      reset_n      <= 1'b0;
    end
  end

  // FLAG SYNCHRONISERS
  always_ff @(posedge clk or negedge reset_n) begin : flag_synchroniser
    if (!reset_n) begin
      flag_meta <= 2'b11;
      flag_sync <= 2'b11;
    end else begin
      flag_meta <= flags;
      flag_sync <= flag_meta;
    end
  end

  // SETTLING COUNTER
  // The comparators are valid only 50 us after the supply ramp starts, so no filter
  // may clear before 50 clocks have passed since reset was released. VALID falling
  // restarts the count.
  always_ff @(posedge clk or negedge reset_n) begin : settle_counter
    if (!reset_n) begin
      settle_count <= '0;
    end else if (!clear_allowed) begin
      settle_count <= settle_count + 6'd1;
    end
  end

  assign clear_allowed = (settle_count == 6'(SETTLE_CLOCKS));

  // FILTERS
  // A barred clear keeps its run at the last count, so the filter clears on the first
  // allowed clock if the flag is still low.
  always_comb begin : filter_next
    for (int flag = 0; flag < 2; flag++) begin
      state_next[flag]       = state[flag];
      run_next[2*flag +: 2]  = 2'd0;
      if (flag_sync[flag] != state[flag]) begin
        if (run[2*flag +: 2] != 2'(HOLD_SAMPLES - 1)) begin
          run_next[2*flag +: 2] = run[2*flag +: 2] + 2'd1;
        end else if (flag_sync[flag] || clear_allowed) begin
          state_next[flag] = flag_sync[flag];
        end else begin
          run_next[2*flag +: 2] = run[2*flag +: 2];
        end
      end
    end
  end

  // A separate register for power_down, so that it cannot glitch low when one filter
  // sets on the same clock as the other clears.
  always_ff @(posedge clk or negedge reset_n) begin : filter_state
    if (!reset_n) begin
      state      <= 2'b11;
      run        <= '0;
      power_down <= 1'b1;
    end else begin
      state      <= state_next;
      run        <= run_next;
      power_down <= |state_next;
    end
  end

  assign driver_off = state[SHUTDOWN];

endmodule
