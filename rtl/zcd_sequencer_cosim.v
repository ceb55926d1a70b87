// Single-vector wrapper of the sequencer for ngspice d_cosim, whose generator reorders named ports.
module zcd_sequencer_cosim (
  input  wire [4:0] din,   // clk, rst_n, en, refresh, dec from the top bit down
  output wire [9:0] dout   // short, preset, pump_en, up, dn, upf, dnf, done, fail, busy from the top bit down
);

  // d_cosim maps the first node of an instance's port list to the top bit.
  zcd_sequencer sequencer (
    .clk     (din[4]),
    .rst_n   (din[3]),
    .en      (din[2]),
    .refresh (din[1]),
    .dec     (din[0]),
    .short_in(dout[9]),
    .preset  (dout[8]),
    .pump_en (dout[7]),
    .up      (dout[6]),
    .dn      (dout[5]),
    .upf     (dout[4]),
    .dnf     (dout[3]),
    .done    (dout[2]),
    .fail    (dout[1]),
    .busy    (dout[0])
  );

endmodule
