`timescale 1ns/1ps

module filter_model (
  input  logic       clk,
  input  logic       en,
  input  real        vin,
  input  logic [4:0] trim,
  input  logic       isolate,
  input  logic       swap,
  input  logic       strobe,
  output logic       comp,
  output real        vout
);

  // branch over integrating capacitor: C11/C01, C11'/C01 and C13/C03 are a, C12/C02 is b
  localparam real A = 5.0 / 16.0;
  localparam real B = 5.0 / 32.0;

  localparam real HALF_CLOCK = 12.5;
  localparam real STEP = 0.1;
  localparam real STROBE_DELAY = 6.0;

  localparam int COUNT = 45;

  string names [COUNT];
  real   values [COUNT];
  bit    given [COUNT];

  real a1, a2, a3;
  real vos1, vos2, vos3;
  real trim_offset [32];
  real vcmp;
  real settle1, settle2, settle3;
  real tau3, kick3, kicktau3;

  // held outputs of INT1, INT2 and INT3, differential
  real v1 = 0.0, v2 = 0.0, v3 = 0.0;
  real vsample = 0.0;

  // waveform of the output within the current phase
  real phase_start = 0.0;
  real wave_start = 0.0, wave_final = 0.0;
  real kick_step = 0.0;
  logic integrating = 1'b0;
  event updated;

  function automatic int find(input string name);
    for (int index = 0; index < COUNT; index++)
      if (names[index] == name) return index;
    return -1;
  endfunction

  function automatic real param(input string name);
    return values[find(name)];
  endfunction

  // parameter file and overrides
  initial begin
    string path, line, name, key;
    int fd, count, index;
    real value;

    names[0] = "a1";       names[1] = "a2";       names[2] = "a3";
    names[3] = "vos1";     names[4] = "vos2";     names[5] = "vos3";
    names[6] = "vcmp";
    names[7] = "settle1";  names[8] = "settle2";  names[9] = "settle3";
    names[10] = "tau3";    names[11] = "kick3";   names[12] = "kicktau3";
    for (int code = 0; code < 32; code++) names[13 + code] = $sformatf("trim%0d", code);

    if (!$value$plusargs("params=%s", path)) $fatal(1, "filter_model: +params=PATH is required");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "filter_model: cannot open %s", path);

    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      count = $sscanf(line, "%s %f", name, value);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "filter_model: unreadable line in %s: %s", path, line);
      index = find(name);
      if (index < 0) $fatal(1, "filter_model: unknown parameter %s in %s", name, path);
      values[index] = value;
      given[index] = 1;
    end
    $fclose(fd);

    for (index = 0; index < COUNT; index++) begin
      key = {names[index], "=%f"};
      if ($value$plusargs(key, value)) begin
        values[index] = value;
        given[index] = 1;
      end
      if (!given[index]) $fatal(1, "filter_model: parameter %s missing from %s", names[index], path);
    end

    a1 = param("a1");  a2 = param("a2");  a3 = param("a3");
    vos1 = param("vos1");  vos2 = param("vos2");  vos3 = param("vos3");
    vcmp = param("vcmp");
    settle1 = param("settle1");  settle2 = param("settle2");  settle3 = param("settle3");
    tau3 = 1e9 * param("tau3");  kick3 = param("kick3");  kicktau3 = 1e9 * param("kicktau3");
    for (int code = 0; code < 32; code++) trim_offset[code] = param($sformatf("trim%0d", code));

    if (a1 <= 0.0 || a2 <= 0.0 || a3 <= 0.0) $fatal(1, "filter_model: gains a1 to a3 must be positive");
    if (tau3 <= 0.0 || kicktau3 <= 0.0) $fatal(1, "filter_model: tau3 and kicktau3 must be positive");
  end

  // ph1: INT2 integrates, C12's plate joins the output and kicks it while INT3 holds
  always @(posedge clk) begin
    real gain, settled, v3_end;

    if (!en) begin
      v1 = 0.0;  v2 = 0.0;  v3 = 0.0;
      kick_step = 0.0;
    end else begin
      kick_step = kick3 * (v1 - v3);
      v3_end = v3 + kick_step * $exp(-HALF_CLOCK / kicktau3);

      gain = 1.0 + 1.0 / a2;
      settled = (gain * v2 + B * (v1 - v3_end + vos2)) / (gain + B / a2);
      v2 = settled + settle2 * (v2 - settled);
    end

    phase_start = $realtime;
    integrating = 1'b0;
  end

  // ph2: INT1 and INT3 integrate, C13's plate joins the output with V2 on it
  always @(negedge clk) begin
    real gain, settled, trimmed, v3_start;

    v3_start = v3 + kick_step * $exp(-HALF_CLOCK / kicktau3);

    if (!en) begin
      v1 = 0.0;  v2 = 0.0;  v3 = 0.0;
      v3_start = 0.0;
    end else begin
      // the input branch samples vcmo on both sides while isolated
      vsample = isolate ? 0.0 : vin;

      // INT1, damped by C11 and fed back through C11', each branch with vos1
      gain = 1.0 + 1.0 / a1;
      settled = (gain * v1 + A * (vsample - v2 + 2.0 * vos1)) / (gain + A + 2.0 * A / a1);
      v1 = settled + settle1 * (v1 - settled);

      // INT3, damped by C13; the trim is output-referred and INT3 reaches the output at half weight
      trimmed = vos3 + 2.0 * trim_offset[trim];
      gain = 1.0 + 1.0 / a3;
      settled = (gain * v3 + A * (v2 + trimmed)) / (gain + A + A / a3);
      v3 = settled + settle3 * (v3 - settled);
    end

    wave_start = v3_start;
    wave_final = v3;
    phase_start = $realtime;
    integrating = 1'b1;
  end

  // output waveform
  initial begin
    real elapsed;
    vout = 0.0;
    forever begin
      #0;
      elapsed = $realtime - phase_start;
      if (!en)
        vout = 0.0;
      else if (integrating)
        vout = wave_final + (wave_start - wave_final) * $exp(-elapsed / tau3);
      else
        vout = v3 + kick_step * $exp(-elapsed / kicktau3);
      -> updated;
      #(STEP);
    end
  end

  // comparator, strobed 6 ns into ph1 of a strobe clock
  initial comp = 1'b0;

  always @(posedge clk) begin
    #(STROBE_DELAY);
    if (strobe && en) comp = (swap ? -vout : vout) > vcmp;
  end

endmodule
