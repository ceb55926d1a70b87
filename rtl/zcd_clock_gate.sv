// Clock gate of the sequencer's flops, the kit's integrated cell in synthesis.
module zcd_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic pin_clk,   // to flops timed from the CLK pin, no tree
  output logic tree_clk   // root of the clock tree for every other flop
);

`ifdef SYNTHESIS
  // The x4 cell drives the pump-output flops with no buffer between, because the x1 cell
  // and a tree behind it put them 0.5 ns beyond their output budget at slow. The tree's
  // root hangs on its own buffer, so that the flow builds a tree for that net alone.
  sky130_fd_sc_hd__dlclkp_4 kit_gate (
    .CLK (clk),
    .GATE(enable),
    .GCLK(pin_clk)
  );

  sky130_fd_sc_hd__clkbuf_4 tree_root (
    .A(pin_clk),
    .X(tree_clk)
  );
`else
  // The cell's latch, transparent while CLK is low, and its AND gate
  logic latched;

  always_latch begin
    if (!clk) latched = enable;
  end

  assign pin_clk  = clk && latched;
  assign tree_clk = pin_clk;
`endif

endmodule
