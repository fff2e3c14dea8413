// ----------------------------------------------------------------------------
// csd_model_quantizer.sv  nine-level flash quantizer, thermometer out
// ----------------------------------------------------------------------------

module csd_model_quantizer (
  input  logic       latch,
  input  real        a,
  input  real        threshold [8],
  output logic [7:0] therm
);

  always @(posedge latch)
    for (int k = 0; k < 8; k++)
      therm[k] = a > threshold[k];

endmodule
