// ----------------------------------------------------------------------------
// csd_model_params.sv  reader of the model parameter file
// ----------------------------------------------------------------------------

module csd_model_params;

  localparam int COUNT = 37;

  real   value [COUNT];
  bit    seen [COUNT];
  string file;

  // ----------------------------------------------------------------------------
  // Names, in the order of the file
  // ----------------------------------------------------------------------------

  function string name_of(input int index);
    if (index >= 7 && index <= 14)
      return $sformatf("i1_dac_%0d", index - 7);
    if (index >= 26 && index <= 33)
      return $sformatf("q_th_%0d", index - 26);
    case (index)
      0:  return "temp_c";
      1:  return "vref_v";
      2:  return "i1_gain";
      3:  return "i1_bw_hz";
      4:  return "i1_slew_vus";
      5:  return "i1_offset_v";
      6:  return "i1_x";
      15: return "i2_gain";
      16: return "i2_bw_hz";
      17: return "i2_slew_vus";
      18: return "i2_offset_v";
      19: return "i2_x1";
      20: return "i2_x";
      21: return "i2_dac";
      22: return "i2_z1";
      23: return "i2_za";
      24: return "i2_zb";
      25: return "i2_ntf_dc";
      34: return "ota1_vn_uvrms";
      35: return "ota1_white_nv";
      36: return "c_in1_f";
      default: return "";
    endcase
  endfunction

  function int find(input string name);
    for (int index = 0; index < COUNT; index++)
      if (name_of(index) == name)
        return index;
    return -1;
  endfunction

  function string uncommented(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line.substr(i, i) == "#")
        return line.substr(0, i - 1);
    return line;
  endfunction

  // ----------------------------------------------------------------------------
  // Reading
  // ----------------------------------------------------------------------------

  // Every key must appear exactly once with one finite number. NaN fails the
  // scan and infinity fails the finite test.
  task load(input string path);
    int    handle, number, fields, index;
    string line, name, text, extra, rest;
    real   number_value;

    file = path;
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "%s: parameter file cannot be opened", path);
    for (int i = 0; i < COUNT; i++)
      seen[i] = 0;

    number = 0;
    while ($fgets(line, handle)) begin
      number++;
      name  = "";
      text  = "";
      extra = "";
      fields = $sscanf(uncommented(line), "%s %s %s", name, text, extra);
      if (fields <= 0)
        continue;
      index = find(name);
      if (index < 0)
        $fatal(1, "%s: line %0d: unknown key %s", path, number, name);
      if (fields != 2)
        $fatal(1, "%s: line %0d: key %s needs exactly one value", path, number, name);
      if (seen[index])
        $fatal(1, "%s: line %0d: key %s is repeated", path, number, name);
      if ($sscanf(text, "%f%s", number_value, rest) != 1
          || number_value != number_value || number_value - number_value != 0.0)
        $fatal(1, "%s: line %0d: key %s: %s is not a finite number", path, number, name, text);
      value[index] = number_value;
      seen[index]  = 1;
    end
    $fclose(handle);

    for (int i = 0; i < COUNT; i++)
      if (!seen[i])
        $fatal(1, "%s: key %s is missing", path, name_of(i));
  endtask

  function real get(input string name);
    int index;
    index = find(name);
    if (index < 0)
      $fatal(1, "%s: no key %s", file, name);
    return value[index];
  endfunction

endmodule
