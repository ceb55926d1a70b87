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
  logic refresh = 1'b0;
  logic short_in, up, dn, upf, dnf, done, fail, busy;
  bit   scripted = 1'b0;   // dec comes from the script, not the loop model
  bit   detecting = 1'b0;  // decisions random unless the inputs were already shorted a cycle
  bit   noisy_requests = 1'b0;  // refresh toggles at random until DONE
  bit   was_shorted = 1'b0;
  int   seed = 1;

  real vh;
  real offset_mv;
  real gt;
  real residual_mv;
  int  failures = 0;
  int  checks = 0;
  real held_margin_mv = 1.0e9;  // least of the smaller step less the held residual

  int refresh_decisions;  // read from the DUT at time 0
  int refresh_agree;

  zcd_sequencer dut (
    .clk, .rst_n, .en, .refresh, .dec, .short_in, .up, .dn, .upf, .dnf, .done, .fail, .busy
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
    if (!scripted) dec <= (detecting && !was_shorted) ? 1'($random(seed)) : residual_of(vh) > 0.0;
    if (noisy_requests) refresh <= !done && 1'($random(seed));
    was_shorted = short_in;
  end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // OUTPUT RULES AT EVERY EDGE
  always @(posedge clk) begin
    #1;
    check(int'(up) + int'(dn) + int'(upf) + int'(dnf) <= 1, $sformatf("two packets at %0t", $time));
    check(!(busy && (up || dn)), $sformatf("a coarse packet in a refresh window at %0t", $time));
    check(!busy || (done && !fail), $sformatf("BUSY without DONE or with FAIL at %0t", $time));
  end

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
  // With requested set, REFRESH is high at every edge up to the one that raises DONE,
  // and the trace of every output must not change.
  task automatic scripted_case(input bit requested, output string outputs_seen);
    bit    script[$] = '{1, 1, 1, 1, 0, 0, 0,
                         1, 1, 0, 1, 1, 0, 1, 1, 0, 1, 1, 0, 1, 1, 0, 0,
                         1, 1, 0, 0, 0};
    string expected = "----UUUdduddudduddudduudd!!!";
    string seen = "";
    outputs_seen = "";
    scripted = 1'b1;
    foreach (script[index]) begin
      @(negedge clk);
      dec = script[index];
      en = 1'b1;
      refresh = requested && !done;
      @(posedge clk);
      #1;
      seen = {seen, up ? "U" : dn ? "D" : upf ? "u" : dnf ? "d" : done ? "!" : "-"};
      outputs_seen = {outputs_seen, $sformatf("%b ", {short_in, up, dn, upf, dnf, done, fail, busy})};
      check(!busy, "BUSY during a calibration");
    end
    refresh = 1'b0;
    $display("scripted%s %s", requested ? ", refresh high" : "", seen);
    check(seen == expected, $sformatf("scripted trace %s, expected %s", seen, expected));
    check(!fail, "FAIL in the scripted case");
    scripted = 1'b0;
    finish_calibration();
  endtask


  // REFRESH WINDOW TRACES
  // One character an edge, taken just after it:
  //   -  every output low
  //   S  SHORT and BUSY
  //   B  BUSY alone
  //   u  BUSY and UPF
  //   d  BUSY and DNF
  //   ?  anything else
  function automatic string window_code();
    case ({short_in, busy, upf, dnf, up, dn})
      6'b000000: return "-";
      6'b110000: return "S";
      6'b010000: return "B";
      6'b011000: return "u";
      6'b010100: return "d";
      default:   return "?";
    endcase
  endfunction

  function automatic string repeated(input string text, input int count);
    string result = "";
    repeat (count) result = {result, text};
    return result;
  endfunction

  // The packet that counted decisions (E2 on) ask for, as a window code.
  function automatic string outcome(input string decisions);
    int downs = 0;
    for (int index = 2; index < refresh_decisions + 2; index++) begin
      if (decisions[index] == "1") downs++;
    end
    if (downs >= refresh_agree) return "d";
    if (refresh_decisions - downs >= refresh_agree) return "u";
    return "B";
  endfunction

  // Each character of requests, decisions and enables is the level that one edge samples.
  // DONE must stay high, and FAIL at failed, until EN is first sampled low.
  task automatic window_case(input string name, input string requests, input string decisions,
                             input string enables, input string expected, input bit failed = 1'b0);
    string seen = "";
    bit    enabled = 1'b1;
    check(decisions.len() == requests.len() && enables.len() == requests.len() && expected.len() == requests.len(),
          $sformatf("%s: patterns of unequal length", name));
    scripted = 1'b1;
    for (int index = 0; index < requests.len(); index++) begin
      @(negedge clk);
      refresh = (requests[index] == "1");
      dec = (decisions[index] == "1");
      en = (enables[index] == "1");
      @(posedge clk);
      #1;
      enabled &= (enables[index] == "1");
      seen = {seen, window_code()};
      if (enabled) begin
        check(done && fail == failed, $sformatf("%s: DONE or FAIL moved at E%0d", name, index));
      end else begin
        check(!done && !fail, $sformatf("%s: DONE or FAIL high with EN low at E%0d", name, index));
      end
    end
    refresh = 1'b0;
    $display("%-28s %s", name, seen);
    check(seen == expected, $sformatf("%s: trace %s, expected %s", name, seen, expected));
  endtask

  // Window cases from a calibration that ended in DONE without FAIL, EN high.
  task automatic window_cases();
    int    edges = refresh_decisions + 4;  // E0 to E(D+3)
    int    minority = refresh_decisions - refresh_agree + 1;
    string held = repeated("1", edges);
    string whole = {repeated("1", refresh_decisions + 2), "00"};
    string shorted = repeated("S", refresh_decisions + 1);
    string decisions;
    string seen;

    // WHOLE WINDOWS
    // The discarded decision at E1 always asks for the other direction.
    decisions = {"11", repeated("0", refresh_decisions), "00"};
    window_case("window, up", whole, decisions, held, {shorted, "u--"});
    decisions = {"00", repeated("1", refresh_decisions), "11"};
    window_case("window, down", whole, decisions, held, {shorted, "d--"});
    decisions = {"00", repeated("0", minority), repeated("1", refresh_agree - 1), "11"};
    window_case("window, split first", whole, decisions, held, {shorted, outcome(decisions), "--"});
    decisions = {"11", repeated("1", refresh_agree - 1), repeated("0", minority), "00"};
    window_case("window, split last", whole, decisions, held, {shorted, outcome(decisions), "--"});

    // CUT SHORT
    // REFRESH first sampled low at Ek, with decisions that would give a down packet.
    decisions = {"00", repeated("1", edges - 2)};
    for (int cut = 1; cut <= refresh_decisions + 1; cut++) begin
      window_case($sformatf("cut at E%0d", cut), {repeated("1", cut), repeated("0", edges - cut)},
                  decisions, held, {repeated("S", cut), "B", repeated("-", edges - cut - 1)});
    end

    // A request at the edge where BUSY falls after a cut opens the next window there.
    window_case("cut at E1, reopened at E2", {"101", repeated("1", refresh_decisions + 1), "00"},
                {"0000", repeated("1", refresh_decisions), "00"}, repeated("1", edges + 2),
                {"SB", shorted, "d--"});

    // PULSE BETWEEN EDGES
    // REFRESH rises after every edge and falls before the next, so no edge samples it high.
    seen = "";
    dec = 1'b1;
    repeat (edges) begin
      @(posedge clk);
      #1 seen = {seen, window_code()};
      #2 refresh = 1'b1;
      #14 refresh = 1'b0;
    end
    $display("%-28s %s", "pulses between edges", seen);
    check(seen == repeated("-", edges), $sformatf("pulses between edges: trace %s", seen));

    // BACK TO BACK
    decisions = {"11", repeated("0", refresh_decisions), "00", repeated("1", refresh_decisions), "00"};
    window_case("back to back", {repeated("1", 2 * refresh_decisions + 4), "00"}, decisions,
                repeated("1", 2 * refresh_decisions + 6), {shorted, "u", shorted, "d--"});

    // EN LOW IN A WINDOW
    // EN sampled low at E2 clears every output at that edge, DONE included.
    window_case("EN low at E2", whole, {"00", repeated("1", edges - 2)},
                {"11", repeated("0", edges - 2)}, {"SS", repeated("-", edges - 2)});
  endtask

  // A window opened from a loop-model calibration and stopped by RST_N at E2. REFRESH
  // stays high through the reset and its release with EN high, so a new calibration
  // runs and the next window opens at the first edge after its DONE.
  task automatic reset_in_window();
    int  cycles = 0;
    bit  failed;
    bit  last_down;
    calibrate(-8.0, 0.2, 0.0, cycles, failed, last_down);
    check(done && !failed, "no DONE before the reset case");

    @(negedge clk) refresh = 1'b1;
    repeat (3) @(posedge clk);
    #1 check(short_in && busy, "no window open before the reset");
    #2 rst_n = 1'b0;
    #1 check({short_in, up, dn, upf, dnf, done, fail, busy} == '0, "RST_N does not clear a window at once");
    repeat (2) begin
      @(posedge clk);
      #1 check({short_in, up, dn, upf, dnf, done, fail, busy} == '0, "outputs not low in reset with REFRESH high");
    end
    #5 rst_n = 1'b1;

    cycles = 0;
    while (!done && cycles < CycleLimit + 10) begin
      @(posedge clk);
      #1;
      cycles++;
      check(!busy, "BUSY before DONE after a reset");
    end
    check(done && !fail, "no DONE after the reset");
    check(!busy, "a window opens at the edge that raises DONE");
    @(posedge clk);
    #1 check(short_in && busy && done, "no window at the first edge after DONE");
    $display("reset in a window: new calibration in %0d cycles, window at the next edge", cycles);

    @(negedge clk) refresh = 1'b0;
    repeat (3) @(posedge clk);
    #1 check(!busy && !short_in, "the window after the reset does not close");
    en <= 1'b0;
    @(posedge clk);
  endtask

  // LOOP WITH REFRESH
  // After a calibration the model's offset steps by +2.5 mV and then to -2.5 mV. Windows
  // every 10 to 25 cycles must bring the residual back within a fine step each time.
  localparam int LoopWindows = 40;

  task automatic refresh_loop(input real offset, input real trim_gain);
    int  cycles;
    bit  failed;
    bit  last_down;
    real steps[2] = '{2.5, -2.5};
    real bound;
    calibrate(offset, trim_gain, 0.0, cycles, failed, last_down);
    check(done && !failed, "no DONE before the refresh loop");
    detecting = 1'b1;

    foreach (steps[index]) begin
      int needed = 0;
      int ups = 0;
      int downs = 0;
      offset_mv = offset + steps[index];
      for (int count = 1; count <= LoopWindows; count++) begin
        int gap = 10 + ($unsigned($random(seed)) % 16);
        @(negedge clk) refresh = 1'b1;
        repeat (refresh_decisions + 2) @(posedge clk);
        #1;
        if (upf) ups++;
        if (dnf) downs++;
        @(negedge clk) refresh = 1'b0;
        repeat (gap - refresh_decisions - 2) @(posedge clk);
        residual_mv = residual_of(vh);
        bound = step_mv(vh, 1'b0) > step_mv(vh, 1'b1) ? step_mv(vh, 1'b0) : step_mv(vh, 1'b1);
        if (needed == 0 && (residual_mv <= bound && residual_mv >= -bound)) needed = count;
      end
      $display("refresh step %+5.2f mV  windows %0d  needed %0d  up %0d  down %0d  residual %6.3f mV  fine step %5.3f mV",
               steps[index], LoopWindows, needed, ups, downs, residual_mv, bound);
      check(needed > 0, $sformatf("refresh never reached a fine step after %+0.2f mV", steps[index]));
      check(residual_mv <= bound + 1e-6 && residual_mv >= -bound - 1e-6,
            $sformatf("refresh residual %0.3f mV beyond a fine step %0.3f mV", residual_mv, bound));
      check(steps[index] > 0.0 ? downs > 0 : ups > 0, "refresh applied no packet in the corrective direction");
      check(done && !fail, "DONE or FAIL moved during refresh");
    end

    detecting = 1'b0;
    en <= 1'b0;
    @(posedge clk);
  endtask

  initial begin
    int    cycles;
    bit    failed;
    bit    last_down;
    int    plain_cycles;
    real   plain_residual;
    string plain_trace;
    string requested_trace;

    refresh_decisions = dut.RefreshDecisions;
    refresh_agree = dut.RefreshAgree;
    $display("refresh_decisions = %0d", refresh_decisions);
    $display("refresh_agree = %0d", refresh_agree);

    // RESET
    repeat (2) @(posedge clk);
    #1;
    check(!short_in && !up && !dn && !done && !fail && !busy, "outputs not low in reset");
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
    scripted_case(1'b0, plain_trace);
    scripted_case(1'b1, requested_trace);
    check(requested_trace == plain_trace, "REFRESH before DONE changes the calibration");

    // REFRESH AT RANDOM UNTIL DONE
    calibrate(-16.4, 0.2, 0.0, plain_cycles, failed, last_down);
    plain_residual = residual_mv;
    finish_calibration();
    noisy_requests = 1'b1;
    calibrate(-16.4, 0.2, 0.0, cycles, failed, last_down);
    noisy_requests = 1'b0;
    refresh <= 1'b0;
    check(cycles == plain_cycles && residual_mv == plain_residual,
          $sformatf("random REFRESH changes the calibration (%0d against %0d cycles)", cycles, plain_cycles));
    finish_calibration();

    // REFRESH WINDOWS
    calibrate(-4.0, 0.2, 0.0, cycles, failed, last_down);
    check(done && !failed, "no DONE before the window cases");
    window_cases();
    scripted = 1'b0;
    en <= 1'b0;
    @(posedge clk);

    // NO BALANCE
    calibrate(60.0, 0.2, 0.0, cycles, failed, last_down);
    check(failed && done, "an offset beyond the range does not end in FAIL");
    check(cycles == 4 + 192 + 1, $sformatf("FAIL after %0d cycles", cycles));
    window_case("after FAIL", {repeated("1", refresh_decisions + 2), "00"}, repeated("1", refresh_decisions + 4),
                repeated("1", refresh_decisions + 4), repeated("-", refresh_decisions + 4), 1'b1);
    scripted = 1'b0;
    finish_calibration();

    // EN LOW
    window_case("EN low", repeated("1", refresh_decisions + 4), repeated("1", refresh_decisions + 4),
                repeated("0", refresh_decisions + 4), repeated("-", refresh_decisions + 4));
    scripted = 1'b0;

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

    // RESET IN A WINDOW
    @(posedge clk);
    reset_in_window();

    // LOOP WITH REFRESH
    refresh_loop(-4.0, 0.2);
    refresh_loop(12.0, 0.2);

    $display("held_step_margin_mv = %0.4f", held_margin_mv);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
