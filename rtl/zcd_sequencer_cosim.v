// Single-vector wrapper of the sequencer for ngspice d_cosim, whose generator reorders named ports.
module zcd_sequencer_cosim (
  input  wire [3:0] din,   // clk, rst_n, en, dec from the top bit down
  output wire [6:0] dout   // short, up, dn, upf, dnf, done, fail from the top bit down
);

  // d_cosim maps the first node of an instance's port list to the top bit.
  zcd_sequencer sequencer (
    .clk     (din[3]),
    .rst_n   (din[2]),
    .en      (din[1]),
    .dec     (din[0]),
    .short_in(dout[6]),
    .up      (dout[5]),
    .dn      (dout[4]),
    .upf     (dout[3]),
    .dnf     (dout[2]),
    .done    (dout[1]),
    .fail    (dout[0])
  );

endmodule
