// ----------------------------------------------------------------------------
// csd_model_noise.sv  seeded kT/C and first-OTA noise at I1
// ----------------------------------------------------------------------------

// ngspice devices are silent in transient, so this noise is an estimate: kT/C
// of the I1 sampling capacitors, and OTA1 noise whose white density and
// in-band total come from the .noise run of csd_ota1 in its integrator.
// Everything is referred to the I1 input and drawn once a cycle.

module csd_model_noise
  import csd_model_pkg::*;
(
  input  logic phi1,
  input  logic rst,
  input  logic enable,
  input  int   seed,
  input  real  temp_c,
  input  real  c_in1_f,
  input  real  ota1_vn_uvrms,
  input  real  ota1_white_nv,
  output real  noise
);

  // The flicker part is a bank of first-order lowpass sequences with corners
  // two a decade from 0.1 Hz to 31.6 kHz. Equal variances at log-spaced
  // corners sum to a 1/f density between the outer corners.
  localparam int  POLES   = 12;
  localparam real LOW_HZ  = 1.0;
  localparam real HIGH_HZ = 2.0e3;

  real             ktc_rms, white_rms, pole_rms, flicker_kf, coverage;
  real             pole_hz [POLES];
  real             pole_a [POLES];
  real             pole_b [POLES];
  real             pole_y [POLES];
  longint unsigned state;

  function real draw();
    real u1;
    state = next_state(state);
    u1 = uniform(state);
    state = next_state(state);
    return normal(u1, uniform(state));
  endfunction

  // ----------------------------------------------------------------------------
  // Set-up in reset
  // ----------------------------------------------------------------------------

  // Per-sample kT/C variance 8kT/C covers both sides, both phases and the
  // OTA's share of the sampled noise. Kf sets the 1 Hz to 2 kHz integral of
  // S_w + Kf/f to the .noise figure, and is zero where the white part alone
  // exceeds it.
  always @(posedge phi1)
    if (rst) begin
      state      = stream_state(seed, 16);
      ktc_rms    = $sqrt(8.0 * BOLTZMANN * (temp_c + 273.15) / c_in1_f);
      white_rms  = ota1_white_nv * 1.0e-9 * $sqrt(FS_HZ / 2.0);
      flicker_kf = (ota1_vn_uvrms * 1.0e-6) ** 2
                   - (ota1_white_nv * 1.0e-9) ** 2 * (HIGH_HZ - LOW_HZ);
      flicker_kf = flicker_kf > 0.0 ? flicker_kf / $ln(HIGH_HZ / LOW_HZ) : 0.0;

      // the pole variance is set so that the bank's Lorentzians integrate to
      // Kf ln(2000) over the band
      coverage = 0.0;
      for (int i = 0; i < POLES; i++) begin
        pole_hz[i] = 0.1 * 10.0 ** (i / 2.0);
        pole_a[i]  = $exp(-2.0 * PI * pole_hz[i] / FS_HZ);
        coverage  += 2.0 / PI * ($atan(HIGH_HZ / pole_hz[i]) - $atan(LOW_HZ / pole_hz[i]));
      end
      pole_rms = $sqrt(flicker_kf * $ln(HIGH_HZ / LOW_HZ) / coverage);
      for (int i = 0; i < POLES; i++) begin
        pole_b[i] = pole_rms * $sqrt(1.0 - pole_a[i] ** 2);
        pole_y[i] = pole_rms * draw();
      end
      noise = 0.0;
    end
    else if (enable) begin
      noise = ktc_rms * draw() + white_rms * draw();
      for (int i = 0; i < POLES; i++) begin
        pole_y[i] = pole_a[i] * pole_y[i] + pole_b[i] * draw();
        noise += pole_y[i];
      end
    end
    else
      noise = 0.0;

endmodule
