// Single-vector wrapper of the sequencer for ngspice d_cosim, whose generator reorders named ports.
module zcd_sequencer_cosim (
  input  wire [5:0]  din,   // clk, rst_n, en, refresh, sleep, dec from the top bit down
  output wire [11:0] dout   // short, preset, pump_en, power_down, hold_mid, up, dn, upf, dnf, done, fail, busy from the top bit down
);

  // d_cosim maps the first node of an instance's port list to the top bit.
  zcd_sequencer sequencer (
    .clk       (din[5]),
    .rst_n     (din[4]),
    .en        (din[3]),
    .refresh   (din[2]),
    .sleep     (din[1]),
    .dec       (din[0]),
    .short_in  (dout[11]),
    .preset    (dout[10]),
    .pump_en   (dout[9]),
    .power_down(dout[8]),
    .hold_mid  (dout[7]),
    .up        (dout[6]),
    .dn        (dout[5]),
    .upf       (dout[4]),
    .dnf       (dout[3]),
    .done      (dout[2]),
    .fail      (dout[1]),
    .busy      (dout[0])
  );

endmodule
