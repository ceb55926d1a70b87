// Reset test of the calibration sequencer: every output is known once reset is asserted.
`timescale 1ns / 1ps
module zcd_sequencer_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic dec = 1'bx;
  logic short_in, up, dn, done, fail;
  int   unknown = 0;

  zcd_sequencer dut (
    .clk, .rst_n, .en, .dec, .short_in, .up, .dn, .done, .fail
  );

  always #10 clk = ~clk;

  task automatic count_unknown(input string when);
    logic [4:0] outputs;
    outputs = {short_in, up, dn, done, fail};
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown++;
        $display("unknown output bit %0d %s", bit_index, when);
      end
    end
  endtask

  initial begin
    // Reset arrives with no clock edge and every other input still unknown.
    #3 rst_n = 1'b0;
    #1 count_unknown("after reset is asserted");
    repeat (2) @(posedge clk);
    #1 count_unknown("in reset with clock running");

    en = 1'b0;
    #2 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 count_unknown("after reset with EN low");

    // A calibration with an unknown decision may carry X into UP and DN, so the
    // decision is defined before EN rises.
    dec = 1'b0;
    en = 1'b1;
    repeat (8) @(posedge clk);
    #1 count_unknown("while steering");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
