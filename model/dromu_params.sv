// Block parameters of the dromu coder's analog part, read from the file named by +params.
`timescale 1ns / 1ps

module dromu_params;

  real vref;          // reference on the string and the array (V)
  real c [0:7];       // binary capacitors, c[7] the largest (F)
  real c_bias;        // bias capacitor (F)
  real c_top;         // the rest of top to fixed potentials (F)
  real tap [0:16];    // string taps as fractions of vref
  real offset;        // toggle input at trim 256, half-LSB cell out (V)
  real trim_step;     // toggle input change for one trim code up (V)
  real half_lsb;      // toggle input change with the half-LSB cell in (V)
  real noise;         // comparator input noise, rms (V)
  real pedestal;      // held top minus tracked top at a calibration vote, plates parked (V)
  real pedestal_pos;  // the same at R7 with the plates at the positive rest (V)
  real pedestal_neg;  // the same at R7 with the plates at the negative rest (V)
  real ktc;           // kT/C of the held sample, rms (V)
  real open_delay;    // from the clock's rising edge to the sampling switch's opening (s)
  real flip_shift_negative;  // held top after a rest move to the negative side at R7, less that without (V)
  real flip_shift_positive;  // held top after a rest move to the positive side at R7, less that without (V)

  localparam int COUNT = 37;

  string names [0:COUNT-1];
  bit    seen  [0:COUNT-1];
  bit    loaded = 1'b0;

  task automatic name_list;
    names[0] = "vref";
    for (int j = 0; j < 8; j++) names[1 + j] = $sformatf("c%0d", j);
    names[9]  = "c_bias";
    names[10] = "c_top";
    for (int k = 1; k < 16; k++) names[10 + k] = $sformatf("tap%0d", k);
    names[26] = "offset";
    names[27] = "trim_step";
    names[28] = "half_lsb";
    names[29] = "noise";
    names[30] = "pedestal";
    names[31] = "pedestal_pos";
    names[32] = "pedestal_neg";
    names[33] = "ktc";
    names[34] = "open_delay";
    names[35] = "flip_shift_negative";
    names[36] = "flip_shift_positive";
  endtask

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic string trimmed(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic int find(string text, byte character);
    for (int i = 0; i < text.len(); i++)
      if (text[i] == character) return i;
    return -1;
  endfunction

  task automatic store(int index, real value);
    if (index == 0) vref = value;
    else if (index <= 8) c[index - 1] = value;
    else if (index == 9) c_bias = value;
    else if (index == 10) c_top = value;
    else if (index <= 25) tap[index - 10] = value;
    else if (index == 26) offset = value;
    else if (index == 27) trim_step = value;
    else if (index == 28) half_lsb = value;
    else if (index == 29) noise = value;
    else if (index == 30) pedestal = value;
    else if (index == 31) pedestal_pos = value;
    else if (index == 32) pedestal_neg = value;
    else if (index == 33) ktc = value;
    else if (index == 34) open_delay = value;
    else if (index == 35) flip_shift_negative = value;
    else flip_shift_positive = value;
  endtask

  // READER
  initial begin : read
    string path, line, name, value_text, rest;
    int    handle, number, split, index, fields;
    real   value;

    name_list();
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model parameters: no +params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "model parameters: cannot open %s", path);

    number = 0;
    while ($fgets(line, handle)) begin
      number++;
      split = find(line, "#");
      if (split == 0) line = "";
      else if (split > 0) line = line.substr(0, split - 1);
      line = trimmed(line);
      if (line.len() == 0) continue;

      split = find(line, "=");
      if (split <= 0 || split == line.len() - 1)
        $fatal(1, "%s:%0d: expected 'name = value', got '%s'", path, number, line);
      name = trimmed(line.substr(0, split - 1));
      value_text = trimmed(line.substr(split + 1, line.len() - 1));

      index = -1;
      for (int i = 0; i < COUNT; i++)
        if (names[i] == name) index = i;
      if (index < 0)
        $fatal(1, "%s:%0d: unknown name '%s'", path, number, name);
      if (seen[index])
        $fatal(1, "%s:%0d: '%s' is repeated", path, number, name);

      fields = $sscanf(value_text, "%f%s", value, rest);
      if (fields != 1 || value != value || value > 1.0e30 || value < -1.0e30)
        $fatal(1, "%s:%0d: cannot read '%s' as a number", path, number, value_text);
      seen[index] = 1'b1;
      store(index, value);
    end
    $fclose(handle);

    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "%s: '%s' is missing", path, names[i]);

    tap[0] = 0.0;
    tap[16] = 1.0;
    loaded = 1'b1;
  end

endmodule
