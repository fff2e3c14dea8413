// ----------------------------------------------------------------------------
// csd_model_top.sv  real-number model of the modulator, run and replay
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module csd_model_top;

  import csd_model_pkg::*;

  // ----------------------------------------------------------------------------
  // Run settings (plusargs)
  // ----------------------------------------------------------------------------

  string param_path, out_path, replay_path;
  int    cycles          = 1024;
  int    bin             = 0;
  int    length          = 65536;
  int    seed            = 1;
  int    mismatch_seed   = 1;
  int    mismatch_arrays = 0;
  real   dc              = 0.0;
  real   amplitude       = 0.0;
  real   mismatch_sigma  = 0.0;
  real   stop_v          = 0.0;
  bit    noise_on        = 0;
  bit    coupling_on     = 1;
  bit    replay          = 0;
  bit    mismatch_whole  = 0;

  // ----------------------------------------------------------------------------
  // Block parameters, from the parameter file
  // ----------------------------------------------------------------------------

  real temp_c, vref_v;
  real i1_gain, i1_bw_hz, i1_slew_vus, i1_offset_v, i1_x;
  real i1_dac [8];
  real i2_gain, i2_bw_hz, i2_slew_vus, i2_offset_v;
  real i2_x1, i2_x, i2_dac, i2_z1, i2_za, i2_zb, i2_ntf_dc;
  real q_th [8];
  real ota1_vn_uvrms, ota1_white_nv, c_in1_f;

  // ----------------------------------------------------------------------------
  // Phases, loop signals and logic
  // ----------------------------------------------------------------------------

  logic       phi1  = 0;
  logic       phi2  = 0;
  logic       phi2d = 0;
  logic       latch = 0;
  logic       clk   = 0;
  logic       rst   = 1;
  logic [7:0] therm, record_therm, logic_therm, sel0, sel1;
  logic       par;
  logic [3:0] code;

  real x, x1, a, noise;
  real x1_load, a_load, record_x1, x1_into_int2, a_model;
  int  output_file, record_file;

  assign logic_therm  = replay ? record_therm : therm;
  assign x1_into_int2 = replay ? record_x1 : x1;

  csd_model_params params ();

  csd_model_noise noise_source (
    .phi1          (phi1),
    .rst           (rst),
    .enable        (noise_on),
    .seed          (seed),
    .temp_c        (temp_c),
    .c_in1_f       (c_in1_f),
    .ota1_vn_uvrms (ota1_vn_uvrms),
    .ota1_white_nv (ota1_white_nv),
    .noise         (noise)
  );

  csd_model_int1 int1 (
    .phi1           (phi1),
    .phi2           (phi2),
    .rst            (rst),
    .load           (replay),
    .x              (x),
    .noise          (noise),
    .x1_load        (x1_load),
    .sel0           (sel0),
    .vref_v         (vref_v),
    .dc_gain        (i1_gain),
    .bw_hz          (i1_bw_hz),
    .slew_vus       (i1_slew_vus),
    .offset_v       (i1_offset_v),
    .x_gain         (i1_x),
    .dac_gain       (i1_dac),
    .mismatch_sigma (mismatch_sigma),
    .mismatch_seed  (mismatch_seed),
    .mismatch_on    (mismatch_arrays[ARRAY_I1]),
    .mismatch_whole (mismatch_whole),
    .x1             (x1)
  );

  csd_model_int2 int2 (
    .phi1            (phi1),
    .phi2d           (phi2d),
    .rst             (rst),
    .load            (replay),
    .coupling        (coupling_on),
    .x               (x),
    .x1              (x1_into_int2),
    .a_load          (a_load),
    .sel0            (sel0),
    .sel1            (sel1),
    .par             (par),
    .vref_v          (vref_v),
    .dc_gain         (i2_gain),
    .bw_hz           (i2_bw_hz),
    .slew_vus        (i2_slew_vus),
    .offset_v        (i2_offset_v),
    .x1_gain         (i2_x1),
    .x_gain          (i2_x),
    .dac_gain        (i2_dac),
    .z1_gain         (i2_z1),
    .za_gain         (i2_za),
    .zb_gain         (i2_zb),
    .ntf_dc          (i2_ntf_dc),
    .mismatch_sigma  (mismatch_sigma),
    .mismatch_seed   (mismatch_seed),
    .mismatch_arrays (6'(mismatch_arrays)),
    .mismatch_whole  (mismatch_whole),
    .a               (a)
  );

  csd_model_quantizer quantizer (
    .latch     (latch),
    .a         (a),
    .threshold (q_th),
    .therm     (therm)
  );

  dwa dwa_logic (
    .clk   (clk),
    .rst   (rst),
    .therm (logic_therm),
    .sel0  (sel0),
    .sel1  (sel1),
    .par   (par),
    .code  (code)
  );

  // ----------------------------------------------------------------------------
  // Set-up
  // ----------------------------------------------------------------------------

  task read_settings();
    int flag;
    if (!$value$plusargs("params=%s", param_path))
      $fatal(1, "csd_model_top: +params=FILE is required");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "csd_model_top: +out=FILE is required");
    replay = $value$plusargs("replay=%s", replay_path);
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("length=%d", length));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("mismatch=%f", mismatch_sigma));
    void'($value$plusargs("mismatch_seed=%d", mismatch_seed));
    void'($value$plusargs("mismatch_arrays=%d", mismatch_arrays));
    void'($value$plusargs("stop=%f", stop_v));
    if ($value$plusargs("noise=%d", flag))
      noise_on = flag != 0;
    if ($value$plusargs("coupling=%d", flag))
      coupling_on = flag != 0;
    if ($value$plusargs("mismatch_whole=%d", flag))
      mismatch_whole = flag != 0;
    if (replay)
      noise_on = 0;
  endtask

  task read_parameters();
    params.load(param_path);
    temp_c        = params.get("temp_c");
    vref_v        = params.get("vref_v");
    i1_gain       = params.get("i1_gain");
    i1_bw_hz      = params.get("i1_bw_hz");
    i1_slew_vus   = params.get("i1_slew_vus");
    i1_offset_v   = params.get("i1_offset_v");
    i1_x          = params.get("i1_x");
    i2_gain       = params.get("i2_gain");
    i2_bw_hz      = params.get("i2_bw_hz");
    i2_slew_vus   = params.get("i2_slew_vus");
    i2_offset_v   = params.get("i2_offset_v");
    i2_x1         = params.get("i2_x1");
    i2_x          = params.get("i2_x");
    i2_dac        = params.get("i2_dac");
    i2_z1         = params.get("i2_z1");
    i2_za         = params.get("i2_za");
    i2_zb         = params.get("i2_zb");
    i2_ntf_dc     = params.get("i2_ntf_dc");
    ota1_vn_uvrms = params.get("ota1_vn_uvrms");
    ota1_white_nv = params.get("ota1_white_nv");
    c_in1_f       = params.get("c_in1_f");
    for (int k = 0; k < 8; k++) begin
      i1_dac[k] = params.get($sformatf("i1_dac_%0d", k));
      q_th[k]   = params.get($sformatf("q_th_%0d", k));
    end
  endtask

  // ----------------------------------------------------------------------------
  // Inputs of each cycle
  // ----------------------------------------------------------------------------

  function real stimulus(input int cycle);
    return dc + amplitude * $sin(2.0 * PI * bin * (cycle - RESET_CYCLES) / length);
  endfunction

  // A replay takes X and the code from the record, preloads I1 with the
  // recorded x1 of the cycle before and I2 with the recorded A of this
  // cycle, and feeds I2's x1 array the recorded x1, so every cycle is a
  // one-cycle prediction from the transistors' own state.
  task next_record(input int cycle);
    int  number, level, fields;
    real record_x, record_a, next_x1;
    fields = $fscanf(record_file, "%d %f %f %d %f", number, record_x, record_a, level, next_x1);
    if (fields != 5 || number != cycle)
      $fatal(1, "%s: cycle %0d is missing or garbled", replay_path, cycle);
    if (level < -4 || level > 4)
      $fatal(1, "%s: cycle %0d: code %0d is outside -4..+4", replay_path, cycle, level);
    x            = record_x;
    record_therm = 8'((9'h001 << (level + 4)) - 9'h001);
    x1_load      = record_x1;
    record_x1    = next_x1;
    a_load       = record_a;
  endtask

  task prepare(input int cycle);
    rst = cycle < RESET_CYCLES;
    if (replay)
      next_record(cycle);
    else
      x = stimulus(cycle);
  endtask

  // ----------------------------------------------------------------------------
  // Cycles
  // ----------------------------------------------------------------------------

  // phi1 0 to 1900 ns, comparators 10 ns after it falls, clk at 1925 ns,
  // phi2 1953 to 3853 ns and phi2d 5 ns later, record at 3880 ns
  initial begin
    int total;
    read_settings();
    read_parameters();
    output_file = $fopen(out_path, "w");
    if (output_file == 0)
      $fatal(1, "%s: cannot be written", out_path);

    if (replay) begin
      record_file = $fopen(replay_path, "r");
      if (record_file == 0)
        $fatal(1, "%s: record cannot be opened", replay_path);
      total = cycles;
      $fdisplay(output_file, "cycle a_model x1_model");
    end
    else begin
      total = RESET_CYCLES + cycles;
      $fdisplay(output_file, "cycle x a code x1");
    end

    record_x1 = 0.0;
    prepare(0);
    #10;
    for (int cycle = 0; cycle < total; cycle++) begin
      phi1 = 1;
      #1900 phi1  = 0;
      #10   latch = 1;
            a_model = a;
      #15   clk   = 1;
      #28   phi2  = 1;
            phi2d = 1;
            latch = 0;
            clk   = 0;
      #1900 phi2  = 0;
      #5    phi2d = 0;
      #22;
      if (replay)
        $fdisplay(output_file, "%0d %.17g %.17g", cycle, a_model, x1);
      else
        $fdisplay(output_file, "%0d %.17g %.17g %0d %.17g", cycle, x, a, $signed(code), x1);
      // a run that has left any bounded range ends here, before it overflows
      if (stop_v > 0.0 && (a > stop_v || a < -stop_v))
        break;
      if (cycle + 1 < total)
        prepare(cycle + 1);
      #26.25;
    end

    $fclose(output_file);
    $finish;
  end

endmodule
