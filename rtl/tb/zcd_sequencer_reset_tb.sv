// Reset test of the calibration sequencer: every output is known from reset through DONE and FAIL.
`timescale 1ns / 1ps
module zcd_sequencer_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic dec = 1'bx;
  logic refresh = 1'bx;
  logic sleep = 1'bx;
  logic short_in, preset, pump_en, power_down, hold_mid, up, dn, upf, dnf, done, fail, busy;
  logic [11:0] outputs;
  bit   watching = 1'b0;
  int   unknown = 0;
  int   samples = 0;
  bit   reached_done = 1'b0;
  bit   reached_fail = 1'b0;
  int   windows = 0;  // refresh windows seen, by rising BUSY without POWER_DOWN
  int   presets = 0;  // rising PRESET
  int   vote_starts = 0;  // calibrations seen reaching their vote windows
  int   sleeps = 0;   // rising POWER_DOWN

  zcd_sequencer dut (
    .clk, .rst_n, .en, .refresh, .sleep, .dec, .short_in, .preset, .pump_en, .power_down, .hold_mid,
    .up, .dn, .upf, .dnf, .done, .fail, .busy
  );

  assign outputs = {short_in, preset, pump_en, power_down, hold_mid, up, dn, upf, dnf, done, fail, busy};

  always #10 clk = ~clk;

  // UNKNOWN-OUTPUT MONITOR
  // Every output change and both clock edges are checked from reset on.
  always @(outputs or posedge clk or negedge clk) begin
    if (watching) begin
      #0.1;
      samples++;
      if ($isunknown(outputs)) begin
        unknown++;
        $display("unknown outputs %b at %0t", outputs, $time);
      end
    end
  end

  always @(posedge busy) #0.1 if (!power_down) windows++;
  always @(posedge preset) presets++;
  always @(posedge power_down) sleeps++;

  // DECISION
  // Alternating decisions balance the loop once it starts to dither. A decision
  // held at 0 never balances, so the calibration ends in FAIL.
  bit balancing = 1'b1;
  always @(negedge clk) begin
    if (dec !== 1'bx) dec <= balancing ? (up || upf ? 1'b1 : (dn || dnf ? 1'b0 : dec)) : 1'b0;
  end

  // Waits up to 250 edges for the first edge of the vote windows, where SHORT stays high
  // after the steering with no packet.
  // RST_N low for two rising edges, from 3 ns after one edge to 2 ns after another
  task automatic reset_pulse();
    #3 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #2 rst_n = 1'b1;
  endtask

  task automatic wait_for_votes();
    bit steering = 1'b0;
    repeat (250) begin
      @(posedge clk);
      #1;
      if (steering && short_in && !(up || dn || upf || dnf)) begin
        vote_starts++;
        return;
      end
      if (up || dn || upf || dnf) steering = 1'b1;
    end
  endtask

  // One calibration from EN low, until DONE or 250 cycles.
  task automatic calibration(output bit ended, output bit failed);
    en = 1'b0;
    repeat (2) @(posedge clk);
    en = 1'b1;
    ended = 1'b0;
    fork
      begin
        wait (done === 1'b1);
        ended = 1'b1;
      end
      repeat (250) @(posedge clk);
    join_any
    disable fork;
    failed = (fail === 1'b1);
    repeat (3) @(posedge clk);
  endtask

  // REFRESH high for some edges, then low for some
  task automatic request(input int high, input int low);
    @(negedge clk) refresh = 1'b1;
    repeat (high) @(posedge clk);
    @(negedge clk) refresh = 1'b0;
    repeat (low) @(posedge clk);
  endtask

  initial begin
    bit ended;
    bit failed;

    // Reset arrives with no clock edge and every other input still unknown.
    #3 rst_n = 1'b0;
    watching = 1'b1;
    repeat (2) @(posedge clk);

    en = 1'b0;
    sleep = 1'b0;
    #2 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // A calibration with an unknown decision may carry X into the packets, so the
    // decision and the refresh request are defined before EN rises.
    dec = 1'b0;
    refresh = 1'b0;
    calibration(ended, failed);
    reached_done = ended && !failed;

    // REFRESH WINDOWS
    // Whole windows, two back to back, windows cut at E1 and E3, then a reset in a
    // window and a new calibration with REFRESH high throughout.
    repeat (3) request(6, 8);
    request(12, 8);
    request(1, 4);
    request(3, 4);
    @(negedge clk) refresh = 1'b1;
    repeat (3) @(posedge clk);
    reset_pulse();
    fork
      wait (done === 1'b1);
      repeat (250) @(posedge clk);
    join_any
    disable fork;
    repeat (8) @(posedge clk);
    @(negedge clk) refresh = 1'b0;
    repeat (4) @(posedge clk);

    // FAIL
    // REFRESH stays high through the calibration and after FAIL.
    balancing = 1'b0;
    refresh = 1'b1;
    calibration(ended, failed);
    reached_fail = ended && failed;
    repeat (8) @(posedge clk);
    refresh = 1'b0;

    // RESET IN THE PRESET CYCLE
    // EN stays high, so a new calibration starts once RST_N rises.
    balancing = 1'b1;
    en = 1'b0;
    repeat (2) @(posedge clk);
    en = 1'b1;
    repeat (2) @(posedge clk);
    reset_pulse();

    // RESET AND EN LOW IN THE VOTE WINDOWS
    // REFRESH is high in both, and no window may open.
    if (dut.VoteWindows > 0) begin
      wait_for_votes();
      @(negedge clk) refresh = 1'b1;
      repeat (2) @(posedge clk);
      reset_pulse();
      wait_for_votes();
      repeat (dut.RefreshDecisions - 1) @(posedge clk);
      @(negedge clk) en = 1'b0;
      repeat (2) @(posedge clk);
      refresh = 1'b0;
    end

    // SLEEP
    // A sleep after DONE with REFRESH high, SLEEP again in its wake, and the window that
    // opens after it, cut at E2. Then SLEEP at E3 of a second window, a reset in that sleep
    // with EN and SLEEP high, the calibration after it with SLEEP still high and the sleep
    // after its DONE. Last, a sleep with EN low in which EN rises.
    calibration(ended, failed);
    @(negedge clk) begin
      sleep = 1'b1;
      refresh = 1'b1;
    end
    repeat (3) @(posedge clk);
    @(negedge clk) sleep = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk) sleep = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk) sleep = 1'b0;
    repeat (dut.WakeCycles + 3) @(posedge clk);
    @(negedge clk) refresh = 1'b0;
    repeat (3) @(posedge clk);

    @(negedge clk) refresh = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk) sleep = 1'b1;
    @(negedge clk) refresh = 1'b0;
    repeat (2) @(posedge clk);
    reset_pulse();
    fork
      wait (done === 1'b1);
      repeat (250) @(posedge clk);
    join_any
    disable fork;
    repeat (3) @(posedge clk);
    @(negedge clk) sleep = 1'b0;
    repeat (dut.WakeCycles + 2) @(posedge clk);

    @(negedge clk) begin
      en = 1'b0;
      sleep = 1'b1;
    end
    repeat (3) @(posedge clk);
    @(negedge clk) en = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk) sleep = 1'b0;
    repeat (dut.WakeCycles + 4) @(posedge clk);

    // RESET IN THE MIDDLE OF A CALIBRATION
    en = 1'b0;
    repeat (2) @(posedge clk);
    en = 1'b1;
    repeat (20) @(posedge clk);
    #3 rst_n = 1'b0;
    repeat (2) @(posedge clk);

    if (!reached_done) begin
      unknown++;
      $display("the balanced calibration never raised DONE without FAIL");
    end
    if (!reached_fail) begin
      unknown++;
      $display("the unbalanced calibration never raised FAIL");
    end
    if (windows != 10) begin
      unknown++;
      $display("%0d refresh windows seen, expected 10", windows);
    end
    if (sleeps != 5) begin
      unknown++;
      $display("%0d sleeps seen, expected 5", sleeps);
    end
    if (dut.VoteWindows > 0 && vote_starts != 2) begin
      unknown++;
      $display("%0d calibrations reached their vote windows, expected 2", vote_starts);
    end

    // Every calibration started, each stopped by a reset included, had its preset cycle.
    if (presets != (dut.VoteWindows > 0 ? 10 : 8)) begin
      unknown++;
      $display("%0d preset cycles seen", presets);
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
