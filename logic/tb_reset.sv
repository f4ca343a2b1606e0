`timescale 1ns/1ps

module tb_reset;

  localparam real HALF_CLOCK = 12.5;
  localparam int CLOCKS_AFTER_EN = 400;
  localparam int SEED = 7;

  logic       clk;
  logic       en;
  logic       comp;
  logic [4:0] trim;
  logic       isolate;
  logic       swap;
  logic       strobe;
  logic       done;

  cal_ctrl dut (
    .clk(clk), .en(en), .comp(comp),
    .trim(trim), .isolate(isolate), .swap(swap), .strobe(strobe), .done(done)
  );

  string names [9] = '{"trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]", "isolate", "swap", "strobe", "done"};
  bit    unknown [9];
  bit    sampling = 1'b0;
  int    seed = SEED;

  // every output bit, every half nanosecond once reset is applied
  always #0.5 if (sampling) begin
    logic [8:0] outputs;
    outputs = {done, strobe, swap, isolate, trim};
    for (int index = 0; index < 9; index++)
      if ($isunknown(outputs[index]) && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("unknown %s at %0t ps, en %b", names[index], $time, en);
      end
  end

  initial begin
    int count;

    clk = 1'bx;
    en = 1'bx;
    comp = 1'bx;

    // reset with the clock and comp unknown, then floating
    #5 en = 1'b0;
    #1 sampling = 1'b1;
    #50;
    clk = 1'bz;
    comp = 1'bz;
    #50;

    // clock running, comp toggling through known and unknown values
    clk = 1'b0;
    repeat (40) begin
      #(HALF_CLOCK) clk = ~clk;
      comp = (($random(seed) & 3) == 0) ? 1'bx : ($random(seed) & 1);
    end

    // en rises between edges; comp is known only in the strobe clocks, as the comparator holds it
    #3 en = 1'b1;
    comp = 1'bx;
    fork
      forever #(HALF_CLOCK) clk = ~clk;
      forever begin
        @(posedge clk);
        #1;
        comp = 1'bx;
        if (strobe === 1'b1) #5 comp = $random(seed) & 1;
      end
    join_none

    repeat (CLOCKS_AFTER_EN) @(posedge clk);
    #1;

    count = 0;
    foreach (unknown[index]) count += unknown[index];
    $display("done %b after %0d clocks", done, CLOCKS_AFTER_EN);
    $display("unknown_outputs %0d", count);
    $finish;
  end

endmodule
