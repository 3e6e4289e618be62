`timescale 1ns/1ps

// d_cosim passes one input and one output vector, so the ports keep their order in ngspice
// whatever the simulator does with named ports. Bit 0 of each vector is the last node listed.
module notis_ctrl_cosim (
  input  logic [4:0] inputs,    // {valid, shdn, warn, rst_n, clk}
  output logic [1:0] outputs    // {driver_off, power_down}
);

  notis_ctrl ctrl (
    .clk        (inputs[0]),
    .rst_n      (inputs[1]),
    .warn       (inputs[2]),
    .shdn       (inputs[3]),
    .valid      (inputs[4]),
    .power_down (outputs[0]),
    .driver_off (outputs[1])
  );

endmodule
