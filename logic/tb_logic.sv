`timescale 1ns/1ps

module tb_logic;

  localparam real HALF_CLOCK = 12.5;

  // a decision closer than this to its threshold could go either way once the filter rings
  localparam real MARGIN_LSB = 0.3;

  // calibration sequence as documented, in clocks from the code applied to its strobe cycle
  localparam int SYNC_EDGES = 2;
  localparam int WAIT_HOLD = 60;
  localparam int WAIT_FIRST = 32;
  localparam int WAIT_SWAPPED_FIRST = 33;
  localparam int WAIT_STEP8 = 28;
  localparam int WAIT_STEP4 = 23;
  localparam int WAIT_STEP2 = 18;
  localparam int WAIT_STEP1 = 13;
  localparam int WAIT_DONE = 40;

  // done limit after en rises
  localparam real DONE_LIMIT_NS = 10000.0;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  real        vin = 0.0;
  logic [4:0] trim;
  logic       isolate;
  logic       swap;
  logic       strobe;
  logic       comp;
  logic       done;
  real        vout;

  cal_ctrl dut (
    .clk(clk), .en(en), .comp(comp),
    .trim(trim), .isolate(isolate), .swap(swap), .strobe(strobe), .done(done)
  );

  filter_model model (
    .clk(clk), .en(en), .vin(vin), .trim(trim), .isolate(isolate),
    .swap(swap), .strobe(strobe), .comp(comp), .vout(vout)
  );

  always #(HALF_CLOCK) clk = ~clk;

  string case_name = "unnamed";
  int    checks = 0;
  int    failures = 0;

  real vos1, vos2, vos3, vcmp;
  real trim_table [32];
  int  expected_first, expected_second, expected_code, expected_done;

  task automatic check(input string name, input int expected, input int actual);
    checks++;
    if (expected == actual) begin
      $display("check %s: %0d", name, actual);
    end else begin
      failures++;
      $display("FAIL %s: expected %0d, got %0d", name, expected, actual);
    end
  endtask

  // parameters as the model reads them, plusargs last
  task automatic read_params();
    string path, line, name, key;
    int fd, count, code;
    real value;
    bit given_offset [3];
    bit given_vcmp;
    bit given_trim [32];
    bit missing;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "tb_logic: +params=PATH is required");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_logic: cannot open %s", path);

    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      count = $sscanf(line, "%s %f", name, value);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "tb_logic: unreadable line in %s: %s", path, line);
      if (name == "vos1") begin vos1 = value; given_offset[0] = 1; end
      else if (name == "vos2") begin vos2 = value; given_offset[1] = 1; end
      else if (name == "vos3") begin vos3 = value; given_offset[2] = 1; end
      else if (name == "vcmp") begin vcmp = value; given_vcmp = 1; end
      else if ($sscanf(name, "trim%d", code) == 1 && code >= 0 && code < 32) begin
        trim_table[code] = value;
        given_trim[code] = 1;
      end
    end
    $fclose(fd);

    if ($value$plusargs("vos1=%f", value)) begin vos1 = value; given_offset[0] = 1; end
    if ($value$plusargs("vos2=%f", value)) begin vos2 = value; given_offset[1] = 1; end
    if ($value$plusargs("vos3=%f", value)) begin vos3 = value; given_offset[2] = 1; end
    if ($value$plusargs("vcmp=%f", value)) begin vcmp = value; given_vcmp = 1; end
    for (code = 0; code < 32; code++) begin
      key = $sformatf("trim%0d=%%f", code);
      if ($value$plusargs(key, value)) begin
        trim_table[code] = value;
        given_trim[code] = 1;
      end
    end

    missing = !given_vcmp;
    foreach (given_offset[index]) if (!given_offset[index]) missing = 1;
    foreach (given_trim[index]) if (!given_trim[index]) missing = 1;
    if (missing) $fatal(1, "tb_logic: offsets, vcmp or trim codes missing from %s", path);
  endtask

  // last code of a search whose held output is below the threshold
  function automatic int search_code(input real threshold, input real offset, input real lsb);
    int code = 0;
    for (int trial = 0; trial < 32; trial++) begin
      if (offset + trim_table[trial] < threshold) code = trial;
      if ((offset + trim_table[trial] - threshold) / lsb < MARGIN_LSB &&
          (threshold - offset - trim_table[trial]) / lsb < MARGIN_LSB)
        $fatal(1, "tb_logic: code %0d lies within %.2f LSB of a threshold", trial, MARGIN_LSB);
    end
    return code;
  endfunction

  task automatic expect_codes();
    real offset, lsb;

    offset = vos1 + (vos2 + vos3) / 2.0;
    lsb = (trim_table[31] - trim_table[0]) / 31.0;
    expected_first = search_code(vcmp, offset, lsb);
    expected_second = search_code(-vcmp, offset, lsb);
    expected_code = (expected_first + expected_second + 1) / 2;

    // a decision is taken one clock after its strobe cycle
    expected_done = SYNC_EDGES + WAIT_HOLD + (WAIT_FIRST + 1)
                  + (WAIT_STEP8 + 1) + (WAIT_STEP4 + 1) + (WAIT_STEP2 + 1) + (WAIT_STEP1 + 1)
                  + (WAIT_SWAPPED_FIRST + 1)
                  + (WAIT_STEP8 + 1) + (WAIT_STEP4 + 1) + (WAIT_STEP2 + 1) + (WAIT_STEP1 + 1)
                  + WAIT_DONE;

    $display("case %s: output offset %.4f mV, vcmp %.4f mV, lsb %.4f mV", case_name,
             1e3 * offset, 1e3 * vcmp, 1e3 * lsb);
    $display("expected codes %0d and %0d, average %0d, done at clock %0d",
             expected_first, expected_second, expected_code, expected_done);
  endtask

  // en rises 3 ns after a falling edge, clear of both clock edges
  task automatic raise_en();
    @(negedge clk);
    #3 en = 1'b1;
  endtask

  // one calibration from the rising edge of en, then 20 clocks with done held
  task automatic calibrate(input string label);
    int edge_count = 0, done_edge = -1, strobes = 0, early_isolate = 0;
    int first = -1, second = -1, held_code;
    realtime rise_time, done_time = -1.0;

    raise_en();
    rise_time = $realtime;

    // runs on past the limit, so a late done is still counted
    while (done_edge < 0 && edge_count < DONE_LIMIT_NS / (2 * HALF_CLOCK) + 50) begin
      @(posedge clk);
      edge_count++;
      #1;
      if (done === 1'b1) begin
        done_edge = edge_count;
        done_time = $realtime - 1.0 - rise_time;
      end
      else if (isolate !== 1'b1) early_isolate++;

      // decision read at the falling edge, once the comparator has fired
      if (strobe === 1'b1) begin
        @(negedge clk);
        strobes++;
        if (strobes == 5) first = (comp ^ swap) ? (trim & 5'b11110) : trim;
        if (strobes == 10) second = (comp ^ swap) ? (trim & 5'b11110) : trim;
      end
    end

    check({label, " first search code"}, expected_first, first);
    check({label, " swapped search code"}, expected_second, second);
    check({label, " done clock"}, expected_done, done_edge);
    check({label, " done within 10 us"}, 1, done_time >= 0.0 && done_time <= DONE_LIMIT_NS);
    check({label, " strobes"}, 10, strobes);
    check({label, " isolate low before done"}, 0, early_isolate);

    held_code = trim;
    repeat (20) begin
      @(posedge clk);
      #1;
      if (done !== 1'b1 || isolate !== 1'b0 || trim !== held_code) held_code = -1;
    end
    check({label, " final code"}, expected_code, held_code);
  endtask

  // en falls between edges; done, isolate and the reset code must follow within one clock
  task automatic drop_en(input string label);
    @(negedge clk);
    #3 en = 1'b0;
    @(posedge clk);
    #1;
    check({label, " done cleared"}, 0, done);
    check({label, " isolate asserted"}, 1, isolate);
    check({label, " code back to 15"}, 15, trim);
    repeat (5) @(posedge clk);
  endtask

  initial begin
    int partial_clocks;

    void'($value$plusargs("case=%s", case_name));
    read_params();
    expect_codes();

    repeat (4) @(posedge clk);
    calibrate("calibration");

    if ($test$plusargs("reenable")) begin
      drop_en("after done");
      calibrate("recalibration");

      partial_clocks = 150;
      void'($value$plusargs("partial_clocks=%d", partial_clocks));
      raise_en();
      repeat (partial_clocks) @(posedge clk);
      drop_en("during calibration");
      calibrate("restarted calibration");
    end

    $display("result: %0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
