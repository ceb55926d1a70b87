// Self-checking testbench of the channel's behavioural model.
`timescale 1ns / 1ps
module zcd_channel_tb;

  real  inp = 0.0;
  real  inn = 0.0;
  real  vcal = 0.0;
  logic clk = 1'b1;
  logic iref = 1'b1;
  logic vu = 1'b1;
  logic vl = 1'b1;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic refresh = 1'b0;
  logic sleep = 1'b0;
  logic vdd = 1'b1;
  logic vss = 1'b0;
  logic out, done, fail, busy;

  int  checks = 0;
  int  failures = 0;
  int  judged = 0;       // OUT decisions judged against INP - VCAL
  bit  expect_valid = 1'b0;  // OUT must be 0 or 1 whenever BUSY is low

  zcd_channel dut (
    .inp, .inn, .vcal, .clk, .iref, .vu, .vl, .rst_n, .en, .refresh, .sleep,
    .out, .done, .fail, .busy, .vdd, .vss
  );

  // Falling edges at 10 ns, rising edges at 20 ns, then every 20 ns.
  always #10 clk = ~clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  function automatic real millivolts(input real volts);
    return 1000.0 * volts;
  endfunction

  // OUT MONITOR
  // Each evaluation is judged 5 ns after CLK falls, once the slower output delay has passed.
  always @(negedge clk) begin
    real level_mv;
    level_mv = millivolts(inp - vcal);
    #5;
    if (busy === 1'b1) begin
      check(out === 1'bx, "OUT valid while BUSY is high");
    end else if (out === 1'b0 || out === 1'b1) begin
      if (level_mv > dut.ResidualMv || level_mv < -dut.ResidualMv) begin
        judged++;
        check(out == (level_mv > 0.0), $sformatf("OUT %b at INP - VCAL = %.3f mV", out, level_mv));
      end
    end else if (expect_valid) begin
      check(1'b0, "OUT unknown with BUSY low after a calibration");
    end
  end

  // STIMULUS HELPERS
  // Inputs move 2 ns after a rising edge, well before the evaluation.
  task automatic next_edge();
    @(posedge clk);
    #2;
  endtask

  // Icarus fails on an array literal passed to a task, so the levels are a module variable.
  real levels_mv[];

  task automatic detect();
    foreach (levels_mv[index]) begin
      next_edge();
      inp = vcal + levels_mv[index] / 1000.0;
    end
    next_edge();
  endtask

  // Raises EN and counts the rising edges until DONE; returns 0 when DONE never comes.
  task automatic calibrate(output int cycles, input int limit);
    expect_valid = 1'b0;
    next_edge();
    en = 1'b0;
    next_edge();
    en = 1'b1;
    cycles = 0;
    while (cycles < limit) begin
      @(posedge clk);
      cycles++;
      #(dut.SequencerDelayNs + 0.1);
      if (done === 1'b1) break;
      check(done === 1'b0 && fail === 1'b0 && busy === 1'b0, "DONE, FAIL or BUSY during calibration");
      if (cycles > 1) check(out === 1'bx, "OUT known during calibration");
    end
    if (done !== 1'b1) cycles = 0;
  endtask

  // Opens a window and holds REFRESH for high_edges edges from E0. Returns how many edges
  // from E0 on found BUSY high.
  task automatic window(input int high_edges, output int busy_edges);
    next_edge();
    refresh = 1'b1;
    busy_edges = 0;
    for (int edge_index = 0; edge_index < 20; edge_index++) begin
      @(posedge clk);
      #(dut.SequencerDelayNs + 0.1);
      if (edge_index == high_edges - 1) refresh = 1'b0;
      if (busy !== 1'b1) break;
      busy_edges++;
    end
    refresh = 1'b0;
  endtask

  // Each character of sleeps, requests and enables is the level that one edge samples. The
  // traces are BUSY and DONE just after each edge, 1 high and 0 low.
  task automatic sleep_trace(input string sleeps, input string requests, input string enables,
                             output string busy_seen, output string done_seen);
    busy_seen = "";
    done_seen = "";
    next_edge();
    for (int index = 0; index < sleeps.len(); index++) begin
      sleep = (sleeps[index] == "1");
      refresh = (requests[index] == "1");
      en = (enables[index] == "1");
      @(posedge clk);
      #(dut.SequencerDelayNs + 0.1);
      if (busy === 1'b1) busy_seen = {busy_seen, "1"};
      else if (busy === 1'b0) busy_seen = {busy_seen, "0"};
      else busy_seen = {busy_seen, "x"};
      if (done === 1'b1) done_seen = {done_seen, "1"};
      else if (done === 1'b0) done_seen = {done_seen, "0"};
      else done_seen = {done_seen, "x"};
    end
    sleep = 1'b0;
    refresh = 1'b0;
  endtask

  function automatic string repeated(input string text, input int count);
    string result = "";
    repeat (count) result = {result, text};
    return result;
  endfunction

  // SEQUENCE
  localparam int CyclesToFail = 173;  // zcd_sequencer: 4 shorted cycles, 168 packets (192 less 24 vote decisions), then DONE and FAIL

  int  cycles;
  int  busy_edges;
  int  wake;
  string busy_seen;
  string done_seen;
  string expected;
  int  packets;
  int  expected_packets;
  real before_mv;
  real distance_mv;
  real expected_mv;
  real steps_mv[2] = '{2.5, -2.5};
  real beyond_mv[2] = '{40.0, -30.0};  // VCAL beyond the trim range above and below

  initial begin
    // RESET AND FIRST CALIBRATION
    // RST_N is low from time 0, which the model sees at the first rising edge.
    next_edge();
    check(out === 1'bx, "OUT known before any calibration");
    check(done === 1'b0 && fail === 1'b0 && busy === 1'b0, "outputs not low in reset");
    next_edge();
    rst_n = 1'b1;

    // REFRESH is held high for the first 40 cycles to show that it is ignored before DONE.
    fork
      begin
        next_edge();
        refresh = 1'b1;
        repeat (40) @(posedge clk);
        #2 refresh = 1'b0;
      end
      calibrate(cycles, 250);
    join
    check(cycles == dut.CyclesToDone, $sformatf("DONE after %0d cycles", cycles));
    check(fail === 1'b0, "FAIL within the trim range");
    $display("calibration: DONE after %0d cycles, FAIL %b", cycles, fail);

    // DETECTION AROUND VCAL
    expect_valid = 1'b1;
    levels_mv = '{0.1, -0.1, 0.25, -0.25, 0.5, -0.5, 1.0, -1.0, 2.0, -2.0, 10.0, -10.0, 100.0, -100.0,
                 -2.0, 2.0, -0.3, 0.3, 0.15, -0.15};
    detect();
    $display("detection: %0d decisions judged", judged);

    // OUTPUT DELAY
    // A +2 mV level after -2 mV gives a rising OUT, and the reverse a falling one.
    next_edge();
    inp = vcal - 0.002;
    next_edge();
    inp = vcal + 0.002;
    @(negedge clk);
    #(dut.DelayRiseNs - 0.05) check(out === 1'b0, "OUT rises before the rising delay");
    #0.1 check(out === 1'b1, "OUT has not risen after the rising delay");
    next_edge();
    inp = vcal - 0.002;
    @(negedge clk);
    #(dut.DelayFallNs - 0.05) check(out === 1'b1, "OUT falls before the falling delay");
    #0.1 check(out === 1'b0, "OUT has not fallen after the falling delay");

    // REFRESH AFTER VCAL STEPS
    // Each complete window moves the trip point one fine step towards VCAL while it lies
    // more than half a step away, and leaves it alone from there.
    // INP moves clear of both trip points with each step, because OUT is wrong between them
    // until the windows have moved the trim.
    foreach (steps_mv[step]) begin
      vcal = vcal + steps_mv[step] / 1000.0;
      inp = vcal - 0.05;
      packets = 0;
      distance_mv = millivolts(vcal - inn) - dut.trip_mv;
      expected_packets = int'((distance_mv > 0.0 ? distance_mv : -distance_mv) / dut.FineStepMv);
      for (int count = 1; count <= 15; count++) begin
        before_mv = dut.trip_mv;
        distance_mv = millivolts(vcal - inn) - before_mv;
        if (distance_mv > dut.FineStepMv / 2.0) expected_mv = before_mv + dut.FineStepMv;
        else if (distance_mv < -dut.FineStepMv / 2.0) expected_mv = before_mv - dut.FineStepMv;
        else expected_mv = before_mv;
        window(6, busy_edges);
        check(busy_edges == 6, $sformatf("BUSY high for %0d edges of a complete window", busy_edges));
        check(dut.trip_mv > expected_mv - 1e-9 && dut.trip_mv < expected_mv + 1e-9,
              $sformatf("trip point %.3f mV after a window, %.3f mV expected", dut.trip_mv, expected_mv));
        if (dut.trip_mv != before_mv) packets++;
        $display("VCAL %+.2f mV, window %2d: trip point %+.3f mV", millivolts(vcal), count, dut.trip_mv);
        levels_mv = '{5.0, -5.0, 50.0, -50.0};
        detect();
      end
      check(packets == expected_packets,
            $sformatf("%0d packets to follow a 2.5 mV step, %0d expected", packets, expected_packets));
      distance_mv = millivolts(vcal - inn) - dut.trip_mv;
      $display("VCAL %+.2f mV: %0d packets, trip point %+.3f mV from VCAL", millivolts(vcal), packets,
               -distance_mv);
      check(distance_mv <= dut.FineStepMv / 2.0 && distance_mv >= -dut.FineStepMv / 2.0,
            $sformatf("trip point %.3f mV from VCAL after the windows", distance_mv));
      levels_mv = '{0.25, -0.25, 0.5, -0.5, 2.0, -2.0};
      detect();
    end

    // WINDOW CUT SHORT
    // After a 0.7 mV step a complete window would move the trip point. REFRESH sampled low
    // at E3 ends the window there with no packet, and BUSY falls at the next edge.
    vcal = vcal + 0.0007;
    inp = vcal - 0.05;
    before_mv = dut.trip_mv;
    window(3, busy_edges);
    check(busy_edges == 4, $sformatf("BUSY high for %0d edges of a window cut at E3", busy_edges));
    check(dut.trip_mv == before_mv, "a window cut short moved the trip point");
    levels_mv = '{5.0, -5.0};
    detect();
    window(6, busy_edges);
    check(dut.trip_mv > before_mv, "a complete window after the cut one did not move the trip point");

    // BACK-TO-BACK WINDOWS
    // REFRESH held high through E6 opens the next window at the edge where BUSY would fall.
    before_mv = dut.trip_mv;
    window(12, busy_edges);
    check(busy_edges == 12, $sformatf("BUSY high for %0d edges of two windows", busy_edges));
    check(dut.trip_mv > before_mv + 1.5 * dut.FineStepMv, "two back-to-back windows gave fewer than two packets");
    levels_mv = '{5.0, -5.0};
    detect();

    // SLEEP AFTER DONE
    // BUSY rises at the first edge that samples SLEEP high and falls WakeCycles edges after
    // the first that samples it low again. OUT is judged from the next evaluation on.
    wake = dut.WakeCycles;
    sleep_trace({"0111", repeated("0", wake + 2)}, repeated("0", wake + 6), repeated("1", wake + 6),
                busy_seen, done_seen);
    expected = {"0111", repeated("1", wake), "00"};
    check(busy_seen == expected, $sformatf("BUSY %s in a sleep, expected %s", busy_seen, expected));
    check(done_seen == repeated("1", wake + 6), $sformatf("DONE %s in a sleep", done_seen));
    $display("sleep after DONE: BUSY %s", busy_seen);
    levels_mv = '{0.25, -0.25, 2.0, -2.0};
    detect();

    // SLEEP IN A WINDOW
    // After a 0.7 mV step SLEEP at E2 ends the window with no packet.
    vcal = vcal + 0.0007;
    inp = vcal - 0.05;
    before_mv = dut.trip_mv;
    sleep_trace({"0011", repeated("0", wake + 2)}, {"111", repeated("0", wake + 3)}, repeated("1", wake + 6),
                busy_seen, done_seen);
    expected = {repeated("1", wake + 4), "00"};
    check(busy_seen == expected, $sformatf("BUSY %s with SLEEP in a window, expected %s", busy_seen, expected));
    check(dut.trip_mv == before_mv, "a window cut by SLEEP moved the trip point");
    $display("sleep at E2 of a window: BUSY %s", busy_seen);

    // REFRESH THROUGH A SLEEP
    // The window opens at the edge after BUSY falls, so BUSY is low at one edge in between,
    // and it moves the trip point.
    sleep_trace({"111", repeated("0", wake + 8)}, {repeated("1", wake + 10), "0"}, repeated("1", wake + 11),
                busy_seen, done_seen);
    expected = {repeated("1", wake + 3), "0", repeated("1", 6), "0"};
    check(busy_seen == expected, $sformatf("BUSY %s with REFRESH through a sleep, expected %s", busy_seen, expected));
    check(dut.trip_mv > before_mv, "the window after a sleep did not move the trip point");
    $display("REFRESH through a sleep: BUSY %s", busy_seen);
    levels_mv = '{5.0, -5.0};
    detect();

    // SLEEP AGAIN IN THE WAKE
    sleep_trace({"1100", "11", repeated("0", wake + 1)}, repeated("0", wake + 7), repeated("1", wake + 7),
                busy_seen, done_seen);
    expected = {repeated("1", wake + 6), "0"};
    check(busy_seen == expected, $sformatf("BUSY %s with SLEEP again in the wake, expected %s", busy_seen, expected));
    $display("sleep again at W0 + 2: BUSY %s", busy_seen);

    // SLEEP IGNORED IN A CALIBRATION
    // SLEEP rises with EN and falls once DONE is seen.
    fork
      begin
        next_edge();
        next_edge();
        sleep = 1'b1;
        wait (done === 1'b1);
        sleep = 1'b0;
      end
      calibrate(cycles, 250);
    join
    check(cycles == dut.CyclesToDone, $sformatf("DONE after %0d cycles with SLEEP high", cycles));
    $display("calibration with SLEEP high: DONE after %0d cycles", cycles);
    expect_valid = 1'b1;
    levels_mv = '{0.25, -0.25, 2.0, -2.0};
    detect();

    // EN LOW IN A SLEEP
    // DONE falls at the first edge that samples EN low, and the sleep and its wake run on.
    sleep_trace({"1111", repeated("0", wake + 2)}, repeated("0", wake + 6), {"1", repeated("0", wake + 5)},
                busy_seen, done_seen);
    expected = {repeated("1", wake + 4), "00"};
    check(busy_seen == expected, $sformatf("BUSY %s with EN low in a sleep, expected %s", busy_seen, expected));
    check(done_seen == {"1", repeated("0", wake + 5)}, $sformatf("DONE %s with EN low in a sleep", done_seen));
    $display("EN low in a sleep: BUSY %s  DONE %s", busy_seen, done_seen);

    // EN RISES IN A SLEEP
    // The calibration starts at the edge after BUSY falls and ends CyclesToDone edges later.
    expect_valid = 1'b0;
    sleep_trace({"111", repeated("0", wake + 1)}, repeated("0", wake + 4), {"00", repeated("1", wake + 2)},
                busy_seen, done_seen);
    expected = {repeated("1", wake + 3), "0"};
    check(busy_seen == expected, $sformatf("BUSY %s with EN rising in a sleep, expected %s", busy_seen, expected));
    cycles = 0;
    while (cycles < 250) begin
      @(posedge clk);
      cycles++;
      #(dut.SequencerDelayNs + 0.1);
      if (done === 1'b1) break;
      check(busy === 1'b0, "BUSY during the calibration after a sleep");
    end
    check(cycles == dut.CyclesToDone, $sformatf("DONE %0d edges after BUSY fell, expected %0d", cycles, dut.CyclesToDone));
    $display("EN rises in a sleep: BUSY %s, DONE %0d edges after BUSY fell", busy_seen, cycles);
    expect_valid = 1'b1;
    levels_mv = '{0.25, -0.25, 2.0, -2.0};
    detect();

    // ASYNCHRONOUS RESET
    // Ch holds the trim through reset and with EN low, so OUT stays valid.
    check(done === 1'b1, "DONE low before the reset");
    next_edge();
    #3 rst_n = 1'b0;
    #(dut.SequencerDelayNs + 0.1);
    check(done === 1'b0, "DONE still high after RST_N fell, before any edge");
    window(6, busy_edges);
    check(busy_edges == 0, "REFRESH opened a window in reset");
    en = 1'b0;
    next_edge();
    rst_n = 1'b1;

    // EN LOW
    window(6, busy_edges);
    check(busy_edges == 0 && done === 1'b0, "REFRESH opened a window with EN low");
    levels_mv = '{0.25, -0.25, 5.0, -5.0};
    detect();

    // FAILED CALIBRATIONS
    // VCAL beyond the trim range either way: DONE and FAIL come together once the packets run out.
    foreach (beyond_mv[index]) begin
      vcal = beyond_mv[index] / 1000.0;
      calibrate(cycles, 250);
      check(cycles == CyclesToFail,
            $sformatf("DONE after %0d cycles of a failed calibration", cycles));
      check(fail === 1'b1, $sformatf("no FAIL with VCAL at %+.1f mV", millivolts(vcal)));
      $display("VCAL %+.1f mV: DONE after %0d cycles, FAIL %b", millivolts(vcal), cycles, fail);
      window(6, busy_edges);
      check(busy_edges == 0, "REFRESH opened a window after FAIL");
      repeat (3) @(posedge clk);
      #5 check(out === 1'bx, "OUT known after a failed calibration");
    end

    $display("OUT decisions judged = %0d", judged);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
