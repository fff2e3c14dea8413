// ----------------------------------------------------------------------------
// csd_model_int1.sv  first integrator, input branch and DAC1
// ----------------------------------------------------------------------------

module csd_model_int1
  import csd_model_pkg::*;
(
  input  logic       phi1,
  input  logic       phi2,
  input  logic       rst,
  input  logic       load,
  input  real        x,
  input  real        noise,
  input  real        x1_load,
  input  logic [7:0] sel0,
  input  real        vref_v,
  input  real        dc_gain,
  input  real        bw_hz,
  input  real        slew_vus,
  input  real        offset_v,
  input  real        x_gain,
  input  real        dac_gain [8],
  input  real        mismatch_sigma,
  input  int         mismatch_seed,
  input  logic       mismatch_on,
  input  logic       mismatch_whole,
  output real        x1
);

  real             unit_gain [UNITS];
  real             array_gain;
  real             sampled;
  real             charge;
  longint unsigned state;

  function real deviation();
    real u1;
    state = next_state(state);
    u1 = uniform(state);
    state = next_state(state);
    return mismatch_on ? mismatch_sigma * normal(u1, uniform(state)) : 0.0;
  endfunction

  // DAC1 level from the select bits
  function real level(input logic [7:0] sel);
    real sum;
    sum = 0.0;
    for (int k = 0; k < UNITS; k++)
      sum += sel[k] ? unit_gain[k] : -unit_gain[k];
    return sum * vref_v / UNITS;
  endfunction

  // ----------------------------------------------------------------------------
  // Units, drawn again in every reset cycle from the same seed
  // ----------------------------------------------------------------------------

  // With mismatch_whole every unit takes the array's one draw.
  always @(posedge phi1)
    if (rst) begin
      real delta;
      state = stream_state(mismatch_seed, ARRAY_I1);
      array_gain = 0.0;
      delta = deviation();
      for (int k = 0; k < UNITS; k++) begin
        if (k > 0 && !mismatch_whole)
          delta = deviation();
        unit_gain[k] = dac_gain[k] * (1.0 + delta);
        array_gain += x_gain * (1.0 + delta) / UNITS;
      end
    end

  // ----------------------------------------------------------------------------
  // Phase 1, input sampled
  // ----------------------------------------------------------------------------

  always @(negedge phi1)
    sampled = array_gain * (x + noise);

  // ----------------------------------------------------------------------------
  // Phase 2, transfer against DAC1
  // ----------------------------------------------------------------------------

  // a replay starts each transfer from the recorded x1
  always @(negedge phi2) begin
    if (load)
      x1 = x1_load;
    if (rst)
      x1 = 0.0;
    else begin
      charge = sampled - level(sel0) + x_gain * offset_v;
      x1 = settle(x1, kept(dc_gain, x_gain) * x1 + scaled(dc_gain, x_gain) * charge,
                  bw_hz, slew_vus);
    end
  end

endmodule
