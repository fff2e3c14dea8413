// ----------------------------------------------------------------------------
// dwa.sv  data-weighted-averaging pointer and output flops
// ----------------------------------------------------------------------------

module dwa (
  input  logic       clk,
  input  logic       rst,
  input  logic [7:0] therm,
  output logic [7:0] sel0,
  output logic [7:0] sel1,
  output logic       par,
  output logic [3:0] code
);

  logic [2:0]  pointer;
  logic [3:0]  count;
  logic [7:0]  ones;
  logic [7:0]  rotated;

  // thermometer count
  always_comb begin
    count = '0;
    for (int i = 0; i < 8; i++)
      count = count + 4'(therm[i]);
  end

  // count ones from bit 0, then rotated up by the pointer
  assign ones    = 8'((9'h001 << count) - 9'h001);
  assign rotated = (ones << pointer) | (ones >> (4'd8 - 4'(pointer)));

  // registers
  always_ff @(posedge clk) begin
    if (rst) begin
      sel0    <= 8'b0000_1111;
      sel1    <= 8'b0000_1111;
      pointer <= '0;
      par     <= 1'b0;
      code    <= '0;
    end else begin
      sel0    <= rotated;
      sel1    <= sel0;
      pointer <= pointer + count[2:0];
      par     <= ~par;
      code    <= count - 4'd4;
    end
  end

endmodule
