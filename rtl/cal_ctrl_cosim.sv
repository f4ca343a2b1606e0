// vlnggen does not keep the module's port order, so every pin goes through one
// packed vector each way. The a-device lists map onto these most significant bit
// first. d_cosim holds every output at zero until the first input change, so the
// reset state appears only at the first clock edge.
module cal_ctrl_cosim (
  input  logic [2:0] digital_in,
  output logic [8:0] digital_out
);

  logic [4:0] trim;
  logic       isolate;
  logic       swap;
  logic       strobe;
  logic       done;

  cal_ctrl logic_core (
    .clk     (digital_in[2]),
    .en      (digital_in[1]),
    .comp    (digital_in[0]),
    .trim    (trim),
    .isolate (isolate),
    .swap    (swap),
    .strobe  (strobe),
    .done    (done)
  );

  assign digital_out = {trim, isolate, swap, strobe, done};

endmodule
