// ----------------------------------------------------------------------------
// dwa_cosim.sv  dwa wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------

// vlnggen sorts ports by its own rule, so everything is packed into one input
// and one output vector. d_cosim maps the first net of each bracket list to
// the most significant bit.
module dwa_cosim (
  input  logic [9:0]  inputs,
  output logic [20:0] outputs
);

  logic [7:0] sel0;
  logic [7:0] sel1;
  logic       par;
  logic [3:0] code;

  dwa logic_core (
    .clk   (inputs[9]),
    .rst   (inputs[8]),
    .therm (inputs[7:0]),
    .sel0,
    .sel1,
    .par,
    .code
  );

  assign outputs = {sel0, sel1, par, code};

endmodule
