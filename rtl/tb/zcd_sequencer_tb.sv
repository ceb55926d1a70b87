// Self-checking testbench of the calibration sequencer around a loop model of the channel.
`timescale 1ns / 1ps
module zcd_sequencer_tb;

  // LOOP MODEL
  // vh moves 1/65 of its distance to VU or VL on each coarse packet and 1/193
  // on each fine one, the trim adds Gt (vh - vmid) to the comparator's input
  // offset, and the decision is taken at the falling clock edge, after the
  // packet of the cycle has landed.
  localparam real VoltsUp = 0.6;
  localparam real VoltsLow = 0.2;
  localparam real VoltsMid = 0.4;
  localparam real Share = 1.0 / 65.0;
  localparam real FineShare = 1.0 / 193.0;
  localparam int  CycleLimit = 200;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic dec = 1'b0;
  logic short_in, up, dn, upf, dnf, done, fail;
  bit   scripted = 1'b0;  // dec comes from the script, not the loop model

  real vh;
  real offset_mv;
  real gt;
  real residual_mv;
  int  failures = 0;
  int  checks = 0;
  real held_margin_mv = 1.0e9;  // least of the smaller step less the held residual

  zcd_sequencer dut (
    .clk, .rst_n, .en, .dec, .short_in, .up, .dn, .upf, .dnf, .done, .fail
  );

  always #10 clk = ~clk;

  function automatic real residual_of(real trim_volts);
    return offset_mv + 1000.0 * gt * (trim_volts - VoltsMid);
  endfunction

  always @(negedge clk) begin
    if (up) vh = vh + (VoltsUp - vh) * Share;
    if (dn) vh = vh + (VoltsLow - vh) * Share;
    if (upf) vh = vh + (VoltsUp - vh) * FineShare;
    if (dnf) vh = vh + (VoltsLow - vh) * FineShare;
    if (!scripted) dec <= residual_of(vh) > 0.0;
  end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // One calibration from vh = 0 V; returns the cycles from EN to DONE.
  task automatic calibrate(input real offset, input real trim_gain, input real start_volts,
                           output int cycles, output bit failed, output bit last_down);
    vh = start_volts;
    offset_mv = offset;
    gt = trim_gain;
    cycles = 0;
    last_down = 1'b0;
    @(posedge clk);
    en <= 1'b1;
    while (!done && cycles < CycleLimit + 10) begin
      @(posedge clk);
      #1;
      cycles++;
      if (up || upf) last_down = 1'b0;
      if (dn || dnf) last_down = 1'b1;
      check(int'(up) + int'(dn) + int'(upf) + int'(dnf) <= 1, "two packets in one cycle");
      check(!((up || dn || upf || dnf) && !short_in), "a packet while the inputs are not shorted");
    end
    failed = fail;
    residual_mv = residual_of(vh);
  endtask

  task automatic finish_calibration();
    repeat (3) begin
      @(posedge clk);
      #1;
      check(!up && !dn && !upf && !dnf && !short_in && done, "outputs move after DONE");
    end
    en <= 1'b0;
    @(posedge clk);
    #1;
    check(!done && !fail && !short_in, "EN low does not clear DONE, FAIL and SHORT");
  endtask

  // The calibration ends on fine packets, so the held state is within a fine step.
  function automatic real step_mv(real trim_volts, bit down);
    return 1000.0 * gt * (down ? (trim_volts - VoltsLow) : (VoltsUp - trim_volts)) * FineShare;
  endfunction

  real margin_mv;  // held step less the residual of the last calibration

  task automatic converging(input real offset, input real trim_gain, input bit exact_small_step,
                            input real start_volts = 0.0);
    int  cycles;
    bit  failed;
    bit  last_down;
    real up_step;
    real down_step;
    real bound;
    calibrate(offset, trim_gain, start_volts, cycles, failed, last_down);
    up_step = step_mv(vh, 1'b0);
    down_step = step_mv(vh, 1'b1);
    // The held state is left by the last packet, which crossed the balance point.
    bound = last_down ? down_step : up_step;
    if (exact_small_step) bound = (up_step < down_step) ? up_step : down_step;
    $display("offset %7.2f mV  Gt %4.2f  cycles %3d  fail %0d  residual %6.3f mV  steps up %5.3f down %5.3f",
             offset, trim_gain, cycles, failed, residual_mv, up_step, down_step);
    check(!failed, $sformatf("FAIL at offset %0.2f mV", offset));
    check(cycles <= CycleLimit, $sformatf("%0d cycles at offset %0.2f mV", cycles, offset));
    check(residual_mv <= bound + 1e-6 && residual_mv >= -bound - 1e-6,
          $sformatf("residual %0.3f mV beyond the held step %0.3f mV", residual_mv, bound));
    margin_mv = bound - (residual_mv < 0.0 ? -residual_mv : residual_mv);
    if (exact_small_step && margin_mv < held_margin_mv) held_margin_mv = margin_mv;
    finish_calibration();
  endtask

  // Decisions from a script, with the packet and DONE expected at every edge. Three up
  // packets, then a window of 10 down and 6 up fine packets that ends on an up run.
  // The first reversal after the window ends the minority run, so its packet is
  // applied, and the next one raises DONE.
  task automatic scripted_case();
    bit    script[$] = '{1, 1, 1, 1, 0, 0, 0,
                         1, 1, 0, 1, 1, 0, 1, 1, 0, 1, 1, 0, 1, 1, 0, 0,
                         1, 1, 0, 0, 0};
    string expected = "----UUUdduddudduddudduudd!!!";
    string seen = "";
    scripted = 1'b1;
    foreach (script[index]) begin
      @(negedge clk);
      dec = script[index];
      en = 1'b1;
      @(posedge clk);
      #1;
      seen = {seen, up ? "U" : dn ? "D" : upf ? "u" : dnf ? "d" : done ? "!" : "-"};
    end
    $display("scripted %s", seen);
    check(seen == expected, $sformatf("scripted trace %s, expected %s", seen, expected));
    check(!fail, "FAIL in the scripted case");
    scripted = 1'b0;
    finish_calibration();
  endtask

  initial begin
    int  cycles;
    bit  failed;
    bit  last_down;

    // RESET
    repeat (2) @(posedge clk);
    #1;
    check(!short_in && !up && !dn && !done && !fail, "outputs not low in reset");
    rst_n <= 1'b1;

    // BALANCE ACROSS THE TRIM RANGE
    // An offset of +Gt (VL - vmid) or beyond cannot be reached from below VL, so the
    // sweep stays inside +-0.6 of the half range on both sides.
    for (int index = -6; index <= 6; index++) begin
      converging(-4.0 * index, 0.2, 1'b0);
    end
    converging(-20.0, 0.17, 1'b0);
    converging(20.0, 0.17, 1'b0);

    // UNEQUAL STEPS IN BOTH ORDERS
    // Balance 0.3 of the half range above vmid (up step 0.43 mV, down step 0.80 mV)
    // and the same below it. DONE must hold the state left by the smaller step.
    converging(-12.0, 0.2, 1'b1);
    converging(12.0, 0.2, 1'b1);
    converging(-16.4, 0.2, 1'b1);
    converging(9.0, 0.2, 1'b1);

    // A recalibration from a held state just above the balance at -12 mV, so the
    // loop reverses at once and the window starts from the held state.
    converging(-12.0, 0.2, 1'b1, VoltsMid + 12.0 / 200.0 + 0.001);

    // SCRIPTED DECISIONS
    scripted_case();

    // NO BALANCE
    calibrate(60.0, 0.2, 0.0, cycles, failed, last_down);
    check(failed && done, "an offset beyond the range does not end in FAIL");
    check(cycles == 4 + 192 + 1, $sformatf("FAIL after %0d cycles", cycles));
    finish_calibration();

    // ABORT
    vh = 0.0;
    offset_mv = -10.0;
    en <= 1'b1;
    repeat (30) @(posedge clk);
    en <= 1'b0;
    @(posedge clk);
    #1;
    check(!short_in && !up && !dn && !done && !fail, "EN low does not abort");

    // ASYNCHRONOUS RESET
    en <= 1'b1;
    repeat (10) @(posedge clk);
    #3 rst_n <= 1'b0;
    #1;
    check(!short_in && !up && !dn && !done && !fail, "reset does not clear the outputs at once");
    en <= 1'b0;
    rst_n <= 1'b1;

    $display("held_step_margin_mv = %0.4f", held_margin_mv);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
