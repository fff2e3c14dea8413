// ----------------------------------------------------------------------------
// csd_model_int2.sv  second integrator with feedforward and noise coupling
// ----------------------------------------------------------------------------

module csd_model_int2
  import csd_model_pkg::*;
(
  input  logic       phi1,
  input  logic       phi2d,
  input  logic       rst,
  input  logic       load,
  input  logic       coupling,
  input  real        x,
  input  real        x1,
  input  real        a_load,
  input  logic [7:0] sel0,
  input  logic [7:0] sel1,
  input  logic       par,
  input  real        vref_v,
  input  real        dc_gain,
  input  real        bw_hz,
  input  real        slew_vus,
  input  real        offset_v,
  input  real        x1_gain,
  input  real        x_gain,
  input  real        dac_gain,
  input  real        z1_gain,
  input  real        za_gain,
  input  real        zb_gain,
  input  real        ntf_dc,
  input  real        mismatch_sigma,
  input  int         mismatch_seed,
  input  logic [5:0] mismatch_arrays,
  input  logic       mismatch_whole,
  output real        a
);

  // arrays in the order of their mismatch bits
  localparam int X1 = 0;
  localparam int IN = 1;
  localparam int Z1 = 2;
  localparam int ZA = 3;
  localparam int ZB = 4;

  real             unit_gain [5][UNITS];
  real             mean_gain [5];
  real             x1_held, dac2_held, z1_held, za_held, zb_held;
  real             charge, transferring, z2_gain, delta;
  real             mean_transfer, a_excess;
  longint unsigned state;

  function real deviation(input int array);
    real u1;
    state = next_state(state);
    u1 = uniform(state);
    state = next_state(state);
    return mismatch_arrays[ARRAY_X1 + array] ? mismatch_sigma * normal(u1, uniform(state)) : 0.0;
  endfunction

  // level of one array's units from the select bits
  function real level(input logic [7:0] sel, input int array);
    real sum;
    sum = 0.0;
    for (int k = 0; k < UNITS; k++)
      sum += sel[k] ? unit_gain[array][k] : -unit_gain[array][k];
    return sum * vref_v / UNITS;
  endfunction

  // ----------------------------------------------------------------------------
  // Units, drawn again in every reset cycle from the same seed
  // ----------------------------------------------------------------------------

  // With mismatch_whole every unit takes its array's one draw.
  always @(posedge phi1)
    if (rst)
      for (int array = X1; array <= ZB; array++) begin
        state = stream_state(mismatch_seed, ARRAY_X1 + array);
        mean_gain[array] = 0.0;
        delta = deviation(array);
        for (int k = 0; k < UNITS; k++) begin
          if (k > 0 && !mismatch_whole)
            delta = deviation(array);
          unit_gain[array][k] = 1.0 + delta;
          mean_gain[array] += unit_gain[array][k] / UNITS;
        end
      end

  // ----------------------------------------------------------------------------
  // Coupling branches on A
  // ----------------------------------------------------------------------------

  // The frozen gains hold the D side of the coupling branches. The switched
  // fixture measures the loop's DC factor 1 - c1 + c2 of
  // A[n] = c1 A[n-1] - c2 A[n-2], and the excess gain on A[n-1] sets the
  // model's own factor to it, with the finite-gain terms below.
  always @(posedge phi1)
    if (rst) begin
      mean_transfer = x1_gain + x_gain + z1_gain + (za_gain + zb_gain) / 2.0;
      a_excess = (1.0 - kept(dc_gain, mean_transfer) - ntf_dc) / scaled(dc_gain, mean_transfer)
                 - z1_gain + (za_gain + zb_gain) / 2.0;
    end

  // ----------------------------------------------------------------------------
  // Phase 1, transfer into A
  // ----------------------------------------------------------------------------

  // Array a transfers while par is low and b while it is high, each with the
  // selects of two cycles back (sel1).
  always @(negedge phi1) begin
    if (rst)
      a = 0.0;
    else begin
      z2_gain = par ? zb_gain : za_gain;
      charge = x1_held + x_gain * mean_gain[IN] * x - dac2_held;
      transferring = x1_gain + x_gain;
      if (coupling) begin
        charge += z1_held - z1_gain * level(sel0, Z1) + a_excess * a;
        charge -= par ? zb_held - zb_gain * level(sel1, ZB)
                      : za_held - za_gain * level(sel1, ZA);
        transferring += z1_gain + z2_gain;
      end
      charge += transferring * offset_v;
      a = settle(a, kept(dc_gain, transferring) * a + scaled(dc_gain, transferring) * charge,
                 bw_hz, slew_vus);
    end
  end

  // ----------------------------------------------------------------------------
  // Phase 2, arrays sample x1, D(Y[n]) and A
  // ----------------------------------------------------------------------------

  // a replay puts the recorded A on the output before the arrays sample it
  always @(negedge phi2d) begin
    if (load)
      a = a_load;
    x1_held   = x1_gain * mean_gain[X1] * x1;
    dac2_held = dac_gain * level(sel0, IN);
    z1_held   = z1_gain * mean_gain[Z1] * a;
    if (par)
      za_held = za_gain * mean_gain[ZA] * a;
    else
      zb_held = zb_gain * mean_gain[ZB] * a;
  end

endmodule
