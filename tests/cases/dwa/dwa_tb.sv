// ----------------------------------------------------------------------------
// dwa_tb.sv  self-checking testbench and reset test of dwa
// ----------------------------------------------------------------------------

// The checks sample this long after each rising edge. A gate-level run sets
// it beyond the unit delay of the cell models' flops.
`ifndef DWA_SAMPLE_DELAY
`define DWA_SAMPLE_DELAY 1
`endif

module dwa_tb;

  localparam int SEED   = 20211;
  localparam int RANDOM = 2000;

  logic       clk = 1'b0;
  logic       rst = 1'b1;
  logic [7:0] therm = 'x;

  logic [7:0] sel0, sel1, model_sel0, model_sel1;
  logic       par, model_par;
  logic [3:0] code, model_code;

  int failures        = 0;
  int unknown_outputs = 0;
  int checked         = 0;
  int seed            = SEED;
  logic [3:0] par_history = '0;
  int run_length      = 0;

  dwa dut (
    .clk, .rst, .therm, .sel0, .sel1, .par, .code
  );

  dwa_model model (
    .clk, .rst, .therm,
    .sel0(model_sel0), .sel1(model_sel1), .par(model_par), .code(model_code)
  );

  always #5 clk = ~clk;

  // ==========================================================================
  // Checks
  // ==========================================================================

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL t=%0t rst=%b therm=%b %s: sel0=%b/%b sel1=%b/%b par=%b/%b code=%h/%h",
               $time, rst, therm, what, sel0, model_sel0, sel1, model_sel1,
               par, model_par, code, model_code);
  endtask

  // sample just after every rising edge
  always @(posedge clk) begin
    #(`DWA_SAMPLE_DELAY);
    checked++;

    if ($isunknown({sel0, sel1, par, code})) begin
      unknown_outputs++;
      fail("unknown output");
    end

    if (sel0 !== model_sel0) fail("sel0");
    if (sel1 !== model_sel1) fail("sel1");
    if (par  !== model_par)  fail("par");
    if (code !== model_code) fail("code");

    // mid-scale selects while reset is held
    if (rst) begin
      if ($countones(sel0) != 4 || $countones(sel1) != 4) fail("reset popcount");
      if (par !== 1'b0 || code !== 4'd0) fail("reset state");
      run_length = 0;
    end else begin
      run_length++;
    end

    // par alternates over the last four cycles out of reset
    par_history = {par_history[2:0], par};
    if (run_length >= 4 && par_history != 4'b0101 && par_history != 4'b1010)
      fail("par sequence");
    if (run_length == 1 && par !== 1'b1) fail("first par after reset");

    // code agrees with the count of sel0
    if (!rst && $signed(code) != $countones(sel0) - 4) fail("code against sel0");
  end

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  function automatic logic [7:0] thermometer(input int count);
    return 8'((9'h001 << count) - 9'h001);
  endfunction

  task automatic cycle(input logic [7:0] value);
    @(negedge clk);
    therm = value;
  endtask

  task automatic reset(input int cycles);
    @(negedge clk);
    rst = 1'b1;
    repeat (cycles) cycle(8'($urandom(seed)));
    @(negedge clk);
    rst = 1'b0;
  endtask

  initial begin
    // reset with the thermometer input unknown
    repeat (3) @(negedge clk);
    rst = 1'b0;
    therm = thermometer(4);

    // every count, each held for nine cycles to walk the pointer round
    for (int count = 0; count <= 8; count++)
      repeat (9) cycle(thermometer(count));

    // wrap cases
    repeat (5) cycle(thermometer(7));
    repeat (5) cycle(thermometer(1));
    for (int count = 8; count >= 0; count--)
      cycle(thermometer(count));

    // random thermometer codes
    seed = SEED;
    repeat (RANDOM) cycle(thermometer($urandom(seed) % 9));

    // reset in the middle of a run
    reset(2);
    repeat (20) cycle(thermometer($urandom(seed) % 9));
    reset(1);

    // codes with bubbles, counted by popcount
    repeat (RANDOM) cycle(8'($urandom(seed)));

    @(negedge clk);
    @(negedge clk);
    if (checked < 2 * RANDOM) fail("too few checks");

    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
