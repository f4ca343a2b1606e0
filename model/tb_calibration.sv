`timescale 1ns/1ps

module tb_calibration;
  localparam real PI = 3.141592653589793;
  localparam real INPUT_SETTLE = 4000.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic comp, isolate, swap, strobe, done;
  logic [4:0] trim;
  real vin = 0.0, vout;
  real level = 0.0, tone_hz = 0.0, tone_v = 0.0, low_at = -1.0, low_for = 0.0;
  real enabled_at = 0.0;
  real held15, held16, offset_sum;
  int count15, count16, offset_count, calibrations;
  bit first_strobe_seen;
  bit input_zero = 0;

  cal_ctrl logic_block (
    .clk(clk), .en(en), .comp(comp), .trim(trim), .isolate(isolate), .swap(swap), .strobe(strobe), .done(done)
  );

  filter_model dut (
    .clk(clk), .en(en), .vin(vin), .trim(trim), .isolate(isolate), .swap(swap), .strobe(strobe),
    .comp(comp), .vout(vout)
  );

  always #12.5 clk = ~clk;

  always @(dut.updated)
    vin = input_zero ? 0.0 : level + tone_v * $sin(2.0 * PI * tone_hz * $realtime * 1e-9);

  always @(posedge en) begin
    enabled_at = $realtime;
    first_strobe_seen = 0;
    held15 = 0.0;  held16 = 0.0;  count15 = 0;  count16 = 0;
  end

  // held output 10 ns into ph1, over the last 8 clocks of codes 15 and 16 ahead of the first strobe
  always @(posedge clk) begin
    #10;
    if (en && !done && !first_strobe_seen) begin
      if (strobe) first_strobe_seen = 1;
      else if (trim == 5'd15 && logic_block.count < 6'd8) begin held15 += vout; count15++; end
      else if (trim == 5'd16 && logic_block.count < 6'd8) begin held16 += vout; count16++; end
    end
  end

  initial begin
    if ($value$plusargs("vin=%f", level)) ;
    if ($value$plusargs("tone_hz=%f", tone_hz)) ;
    if ($value$plusargs("tone_v=%f", tone_v)) ;
    if ($value$plusargs("en_low_at=%f", low_at)) ;
    if ($value$plusargs("en_low_for=%f", low_for)) ;
    calibrations = (low_at >= 0.0) ? 2 : 1;

    #20 en = 1'b1;
    if (low_at >= 0.0) begin
      #(low_at * 1e9 - 20.0);
      en = 1'b0;
      #(low_for * 1e9);
      en = 1'b1;
    end

    wait (done === 1'b1);
    if (count15 == 0 || count16 == 0) $fatal(1, "tb_calibration: no held output at codes 15 and 16");
    $display("untrimmed_mv = %.6f", 1e3 * (held15 / count15 + held16 / count16) / 2.0);
    $display("done_us = %.6f", ($realtime - enabled_at) * 1e-3);
    $display("final_code = %0d", trim);

    // the offset is read with the input at zero, once the filter has let go of the stimulus
    // (its slowest pole pair, 184 ns, falls by a factor of over 1e9 in 4 us)
    input_zero = 1;
    #(INPUT_SETTLE);
    offset_sum = 0.0;
    offset_count = 0;
    repeat (20) begin
      @(posedge clk);
      #10;
      offset_sum += (vout < 0.0) ? -vout : vout;
      offset_count++;
    end
    $display("offset_mv = %.6f", 1e3 * offset_sum / offset_count);
    $finish;
  end

  initial begin
    #50000;
    $fatal(1, "tb_calibration: done never rose");
  end
endmodule
