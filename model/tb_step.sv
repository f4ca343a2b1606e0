`timescale 1ns/1ps

module tb_step;
  logic clk = 1'b0;
  logic comp;
  real vin = 0.0, vout;
  real level = 0.0;
  int clocks = 200;

  filter_model dut (
    .clk(clk), .en(1'b1), .vin(vin), .trim(5'd16), .isolate(1'b0), .swap(1'b0), .strobe(1'b0),
    .comp(comp), .vout(vout)
  );

  // the step reaches the first ph1 sample; V3 is held from the following ph2 onwards
  initial begin
    if ($value$plusargs("vin=%f", level)) ;
    if ($value$plusargs("clocks=%d", clocks)) ;
    vin = level;
    repeat (clocks) begin
      #12.5 clk = 1'b1;
      #10 $display("held = %.12e", vout);
      #2.5 clk = 1'b0;
    end
    $finish;
  end
endmodule
