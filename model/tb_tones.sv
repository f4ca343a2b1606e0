`timescale 1ns/1ps

module tb_tones;
  localparam real PI = 3.141592653589793;

  logic clk = 1'b0;
  logic en = 1'b1;
  logic comp;
  real vin = 0.0, vout;
  real f1 = 0.0, f2 = 0.0, amplitude, stop, spacing = 0.0, sum;
  int count = 0;
  string path;
  int fd;

  filter_model dut (
    .clk(clk), .en(en), .vin(vin), .trim(5'd16), .isolate(1'b0), .swap(1'b0), .strobe(1'b0),
    .comp(comp), .vout(vout)
  );

  // the first ph1 starts at t = 0, as the rising edge of the bench clock
  initial begin
    #0 clk = 1'b1;
    forever #12.5 clk = ~clk;
  end

  initial begin
    // either two tones, or count tones at multiples of spacing
    if ($value$plusargs("count=%d", count)) begin
      if (count < 1) $fatal(1, "tb_tones: +count must be positive");
      if (!$value$plusargs("spacing=%f", spacing)) $fatal(1, "tb_tones: +spacing is required with +count");
    end else begin
      if (!$value$plusargs("f1=%f", f1)) $fatal(1, "tb_tones: +f1 is required");
      if (!$value$plusargs("f2=%f", f2)) $fatal(1, "tb_tones: +f2 is required");
    end
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "tb_tones: +amplitude is required");
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "tb_tones: +stop is required");
    if (!$value$plusargs("wave=%s", path)) $fatal(1, "tb_tones: +wave is required");
    if (stop <= 0.0) $fatal(1, "tb_tones: +stop must be positive");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "tb_tones: cannot write %s", path);
    #(stop * 1e9 + 0.5 * 0.1);
    $fclose(fd);
    $display("samples_written = %0d", $rtoi(stop * 1e10) + 1);
    $finish;
  end

  // vin follows the output ticks, so the model samples it 0.1 ns before the end of ph1
  always @(dut.updated) begin
    $fwrite(fd, "%.6e %.9e\n", $realtime * 1e-9, vout);
    if (count > 0) begin
      // Schroeder phases hold the crest factor of the sum near 1.9 (twenty tones)
      sum = 0.0;
      for (int k = 1; k <= count; k++)
        sum += $sin(2.0 * PI * k * spacing * $realtime * 1e-9 + PI * k * (k - 1) / count);
      vin = amplitude * sum;
    end else
      vin = amplitude * ($sin(2.0 * PI * f1 * $realtime * 1e-9) + $sin(2.0 * PI * f2 * $realtime * 1e-9));
  end
endmodule
