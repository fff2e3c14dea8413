// ----------------------------------------------------------------------------
// dwa_model.sv  reference model of the DWA pointer
// ----------------------------------------------------------------------------

module dwa_model (
  input  logic       clk,
  input  logic       rst,
  input  logic [7:0] therm,
  output logic [7:0] sel0,
  output logic [7:0] sel1,
  output logic       par,
  output logic [3:0] code
);

  int pointer;
  int count;
  logic [7:0] next;

  always @(posedge clk) begin
    if (rst) begin
      sel0    = 8'h0f;
      sel1    = 8'h0f;
      pointer = 0;
      par     = 1'b0;
      code    = 4'd0;
    end else begin
      count = $countones(therm);

      // units pointer .. pointer + count - 1, wrapping
      next = '0;
      for (int unit = 0; unit < count; unit++)
        next[(pointer + unit) % 8] = 1'b1;

      sel1    = sel0;
      sel0    = next;
      pointer = (pointer + count) % 8;
      par     = !par;
      code    = 4'(count - 4);
    end
  end

endmodule
