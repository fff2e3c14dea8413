// ----------------------------------------------------------------------------
// csd_model_pkg.sv  constants and shared functions of the model
// ----------------------------------------------------------------------------

package csd_model_pkg;

  // ----------------------------------------------------------------------------
  // Clock, arrays and constants
  // ----------------------------------------------------------------------------

  localparam real FS_HZ        = 256.0e3;
  localparam real PHASE_S      = 1.9e-6;
  localparam int  UNITS        = 8;
  localparam int  RESET_CYCLES = 16;
  localparam real PI           = 3.14159265358979323846;
  localparam real BOLTZMANN    = 1.380649e-23;

  // bits of the mismatch mask, one per capacitor array
  localparam int ARRAY_I1 = 0;
  localparam int ARRAY_X1 = 1;
  localparam int ARRAY_IN = 2;
  localparam int ARRAY_Z1 = 3;
  localparam int ARRAY_ZA = 4;
  localparam int ARRAY_ZB = 5;

  // ----------------------------------------------------------------------------
  // Integrator transfer
  // ----------------------------------------------------------------------------

  // finite DC gain, old output
  function automatic real kept(input real dc_gain, input real transferring);
    return (1.0 + 1.0 / dc_gain) / (1.0 + (1.0 + transferring) / dc_gain);
  endfunction

  // finite DC gain, new charge
  function automatic real scaled(input real dc_gain, input real transferring);
    return 1.0 / (1.0 + (1.0 + transferring) / dc_gain);
  endfunction

  // The output slews at slew_vus while the single-pole slope step / tau would
  // exceed it, then settles linearly from where the two slopes meet.
  function automatic real settle(input real start, input real target, input real bw_hz,
                                 input real slew_vus);
    real step, size, tau, slew, slewing;
    step = target - start;
    size = step < 0.0 ? -step : step;
    tau  = 1.0 / (2.0 * PI * bw_hz);
    slew = slew_vus * 1.0e6;
    if (size <= slew * tau)
      return start + step * (1.0 - $exp(-PHASE_S / tau));
    slewing = size / slew - tau;
    if (slewing >= PHASE_S)
      return start + (step < 0.0 ? -slew : slew) * PHASE_S;
    return target - (step < 0.0 ? -slew : slew) * tau * $exp(-(PHASE_S - slewing) / tau);
  endfunction

  // ----------------------------------------------------------------------------
  // Random numbers
  // ----------------------------------------------------------------------------

  // splitmix64 step
  function automatic longint unsigned next_state(input longint unsigned state);
    longint unsigned z;
    z = state + 64'h9E37_79B9_7F4A_7C15;
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    return z ^ (z >> 31);
  endfunction

  // separate stream for each seed and user
  function automatic longint unsigned stream_state(input int seed, input int stream);
    return next_state({32'(seed), 32'(stream)});
  endfunction

  // uniform on (0, 1]
  function automatic real uniform(input longint unsigned state);
    return (real'(state >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Box-Muller
  function automatic real normal(input real u1, input real u2);
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

endpackage
