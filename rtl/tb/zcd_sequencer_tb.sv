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
  logic sleep = 1'b0;
  logic short_in, preset, pump_en, power_down, hold_mid, up, dn, upf, dnf, done, fail, busy;
  bit   scripted = 1'b0;   // dec comes from the script, not the loop model
  bit   detecting = 1'b0;  // decisions random unless the inputs were already shorted a cycle
  bit   noisy_requests = 1'b0;  // refresh toggles at random until DONE
  bit   noisy_sleeps = 1'b0;    // sleep toggles at random until DONE
  bit   was_shorted = 1'b0;
  int   seed = 1;
  int   sleep_seed = 7;  // own stream, so the other cases draw as they did without it

  real vh;
  real offset_mv;
  real gt;
  real residual_mv;
  int  failures = 0;
  int  checks = 0;
  real held_margin_mv = 1.0e9;  // least of the smaller step less the held residual

  int refresh_decisions;  // read from the DUT at time 0
  int refresh_agree;
  int vote_windows;
  int settle_cycles;
  int max_steps;
  int hold_cycles;
  int wake_cycles;

  zcd_sequencer dut (
    .clk, .rst_n, .en, .refresh, .sleep, .dec, .short_in, .preset, .pump_en, .power_down, .hold_mid,
    .up, .dn, .upf, .dnf, .done, .fail, .busy
  );

  logic [11:0] outputs;
  assign outputs = {short_in, preset, pump_en, power_down, hold_mid, up, dn, upf, dnf, done, fail, busy};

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
    if (noisy_sleeps) sleep <= !done && 1'($random(sleep_seed));
    was_shorted = short_in;
  end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  function automatic bit packet();
    return up || dn || upf || dnf;
  endfunction

  // SLEEP REFERENCE
  // power_down, hold_mid and the BUSY of a sleep as the levels sampled at each edge set them.
  // SLEEP is honoured after DONE, while EN is low and in a sleep or a wake, and with EN high
  // DONE is high exactly in the states after it.
  bit asleep_expected = 1'b0;
  int since_wake = -1;       // edges since W0 while waking, -1 otherwise
  int gated_edges = 0;       // rising edges of the pump-output flops' clock
  int tree_edges = 0;        // rising edges of the other flops' clock
  int blocked_edges = 0;     // CLK edges that the clock gate held back

  always @(posedge dut.pin_clk) gated_edges++;
  always @(posedge dut.tree_clk) tree_edges++;

  always @(negedge rst_n) begin
    asleep_expected = 1'b0;
    since_wake = -1;
  end

  function automatic bit dormant_expected();
    return asleep_expected || since_wake >= 0;
  endfunction

  // OUTPUT RULES AT EVERY EDGE
  // The pump's clock must pass the whole high phase of a packet's cycle, so PUMP_EN is
  // registered high at the edge before the packet as well.
  bit pump_before = 1'b0;
  always @(posedge clk) begin
    bit sampled_sleep;
    bit sampled_en;
    bit done_before;
    bit blocked;
    int edges_before;
    int tree_before;
    sampled_sleep = sleep;
    sampled_en = en;
    done_before = done;
    blocked = 1'b0;
    edges_before = gated_edges;
    tree_before = tree_edges;
    if (rst_n) begin
      blocked = asleep_expected && sampled_sleep && (sampled_en || !done_before);
      if (sampled_sleep && (dormant_expected() || !sampled_en || done_before)) begin
        asleep_expected = 1'b1;
        since_wake = -1;
      end else if (asleep_expected) begin
        asleep_expected = 1'b0;
        since_wake = 0;
      end else if (since_wake >= 0) begin
        since_wake++;
        if (since_wake == wake_cycles) since_wake = -1;
      end
    end
    #1;
    if (blocked) blocked_edges++;
    check(blocked == (gated_edges == edges_before) && blocked == (tree_edges == tree_before),
          $sformatf("the sequencer's clocks %s at %0t", blocked ? "toggle in sleep" : "stopped", $time));
    check(power_down == asleep_expected, $sformatf("POWER_DOWN %b at %0t", power_down, $time));
    check(hold_mid == (asleep_expected || (since_wake >= 0 && since_wake < hold_cycles)),
          $sformatf("HOLD_MID %b at %0t", hold_mid, $time));
    check(busy || !dormant_expected(), $sformatf("BUSY low in a sleep or a wake at %0t", $time));
    check(!dormant_expected() || !(short_in || preset || pump_en || packet()),
          $sformatf("SHORT, PRESET, PUMP_EN or a packet in a sleep or a wake at %0t", $time));
    check(int'(up) + int'(dn) + int'(upf) + int'(dnf) <= 1, $sformatf("two packets at %0t", $time));
    check(!(busy && (up || dn)), $sformatf("a coarse packet in a refresh window at %0t", $time));
    check(!busy || (done && !fail) || dormant_expected(), $sformatf("BUSY without DONE or with FAIL at %0t", $time));
    check(!packet() || (pump_en && pump_before), $sformatf("a packet without PUMP_EN at %0t", $time));
    check(!preset || (short_in && !packet() && !done && !busy), $sformatf("PRESET out of the shorted cycles at %0t", $time));
    check(!fail || done, $sformatf("FAIL without DONE at %0t", $time));
    pump_before = pump_en;
  end

  // STATE AT THE FIRST VOTE
  // Set by calibrate at X, the first edge after the packets began that applies none, where
  // the dither rule ends the steering. vote_start is X counted as cycles are.
  int  vote_start;
  real vote_volts;
  real vote_residual_mv;
  bit  vote_last_down;

  // One calibration from vh = start_volts; returns the cycles from EN to DONE, E_en being
  // the first. PRESET, PUMP_EN, the vote windows and DONE are checked at every edge.
  task automatic calibrate(input real offset, input real trim_gain, input real start_volts,
                           output int cycles, output bit failed, output bit last_down);
    bit steering = 1'b0;
    bit window_end;
    int limit = settle_cycles + max_steps + 1;
    vh = start_volts;
    offset_mv = offset;
    gt = trim_gain;
    cycles = 0;
    last_down = 1'b0;
    vote_start = 0;
    @(posedge clk);
    en <= 1'b1;
    while (!done && cycles < CycleLimit + 10) begin
      @(posedge clk);
      #1;
      cycles++;
      check(preset == (cycles == 2), $sformatf("PRESET %b at edge %0d of a calibration", preset, cycles));
      check(pump_en, $sformatf("PUMP_EN low at edge %0d of a calibration", cycles));
      check(short_in || done, $sformatf("SHORT low at edge %0d of a calibration", cycles));
      check(!busy, "BUSY during a calibration");

      // A packet without SHORT only comes with DONE, from the last vote window.
      check(!packet() || short_in || (done && !fail && vote_windows > 0 && !up && !dn),
            "a packet while the inputs are not shorted");

      if (steering && vote_start == 0 && !packet() && !fail) begin
        vote_start = cycles;
        vote_volts = vh;
        vote_residual_mv = residual_of(vh);
        vote_last_down = last_down;
      end

      // Vote packets come only at the last edge of a window, in the direction that every
      // decision of the deterministic loop asks for.
      if (vote_start > 0 && cycles > vote_start) begin
        window_end = ((cycles - vote_start) % refresh_decisions == 0);
        check(!(up || dn), "a coarse packet in a vote window");
        check(window_end || !packet(), $sformatf("a vote packet at X + %0d", cycles - vote_start));
        if (window_end) begin
          check(residual_of(vh) > 0.0 ? dnf : upf,
                $sformatf("vote window at X + %0d applies no packet or the wrong one", cycles - vote_start));
        end
      end

      if (up || dn || upf || dnf) steering = 1'b1;
      if (up || upf) last_down = 1'b0;
      if (dn || dnf) last_down = 1'b1;
    end
    failed = fail;
    residual_mv = residual_of(vh);

    check(cycles <= limit, $sformatf("DONE at edge %0d, beyond SettleCycles + MaxSteps", cycles));
    if (done && !fail) begin
      check(vote_start > 0, "DONE without an edge free of packets before it");
      check(cycles == vote_start + vote_windows * refresh_decisions,
            $sformatf("DONE at X + %0d, expected X + %0d", cycles - vote_start, vote_windows * refresh_decisions));
      check(!short_in, "SHORT high at the edge that raises DONE");
    end
  endtask

  task automatic finish_calibration();
    repeat (3) begin
      @(posedge clk);
      #1;
      check(!packet() && !short_in && !preset && done, "outputs move after DONE");
      check(!pump_en, "PUMP_EN high after DONE with no window");
    end
    en <= 1'b0;
    @(posedge clk);
    #1;
    check(outputs == '0, "EN low does not clear every output");
  endtask

  // The calibration ends on fine packets, so the held state is within a fine step.
  function automatic real step_mv(real trim_volts, bit down);
    return 1000.0 * gt * (down ? (trim_volts - VoltsLow) : (VoltsUp - trim_volts)) * FineShare;
  endfunction

  real margin_mv;  // held step less the residual where the dither ends

  task automatic converging(input real offset, input real trim_gain, input bit exact_small_step,
                            input real start_volts = 0.0);
    int  cycles;
    bit  failed;
    bit  last_down;
    real up_step;
    real down_step;
    real bound;
    real residual;
    calibrate(offset, trim_gain, start_volts, cycles, failed, last_down);
    up_step = step_mv(vote_volts, 1'b0);
    down_step = step_mv(vote_volts, 1'b1);
    $display("offset %7.2f mV  Gt %4.2f  cycles %3d  fail %0d  residual %6.3f mV  at votes %6.3f mV  steps up %5.3f down %5.3f",
             offset, trim_gain, cycles, failed, residual_mv, vote_residual_mv, up_step, down_step);
    check(!failed, $sformatf("FAIL at offset %0.2f mV", offset));
    check(cycles <= CycleLimit, $sformatf("%0d cycles at offset %0.2f mV", cycles, offset));

    // The dither rule holds the state left by the last packet, which crossed the balance point.
    bound = vote_last_down ? down_step : up_step;
    if (exact_small_step) bound = (up_step < down_step) ? up_step : down_step;
    residual = vote_residual_mv;
    check(residual <= bound + 1e-6 && residual >= -bound - 1e-6,
          $sformatf("residual %0.3f mV at the votes beyond the held step %0.3f mV", residual, bound));
    margin_mv = bound - (residual < 0.0 ? -residual : residual);
    if (exact_small_step && margin_mv < held_margin_mv) held_margin_mv = margin_mv;

    // The votes leave the state within a fine step of balance.
    up_step = step_mv(vh, 1'b0);
    down_step = step_mv(vh, 1'b1);
    bound = (up_step > down_step) ? up_step : down_step;
    check(residual_mv <= bound + 1e-6 && residual_mv >= -bound - 1e-6,
          $sformatf("residual %0.3f mV after the votes beyond a fine step %0.3f mV", residual_mv, bound));
    finish_calibration();
  endtask

  // SCRIPTED DECISIONS
  // Three up packets, then a window of 10 down and 6 up fine packets that ends on an up
  // run. The first reversal after the window ends the minority run, so its packet is
  // applied, and the next one marks X, where the vote windows start. Each window takes
  // its decisions from one letter of ballots: d all down, u all up, s split.
  localparam string Steering = "0001101101101101100110";
  localparam string SteeringPackets = "UUUdduddudduddudduudd";

  function automatic string repeated(input string text, input int count);
    string result = "";
    repeat (count) result = {result, text};
    return result;
  endfunction

  // The packet that counted decisions ask for: d, u or - for none.
  function automatic string verdict(input string counted);
    int downs = 0;
    for (int index = 0; index < counted.len(); index++) begin
      if (counted[index] == "1") downs++;
    end
    if (downs >= refresh_agree) return "d";
    if (counted.len() - downs >= refresh_agree) return "u";
    return "-";
  endfunction

  function automatic string ballot_decisions(input byte letter);
    int    minority = refresh_decisions - refresh_agree + 1;
    string split;
    if (letter == "d") return repeated("1", refresh_decisions);
    if (letter == "u") return repeated("0", refresh_decisions);
    split = repeated("0", minority);
    return {split, repeated("1", refresh_decisions - minority)};
  endfunction

  // K ballots that cycle through down, split and up and end on a down window
  function automatic string ballot_plan(input bit last_split);
    string plan = "";
    for (int index = 0; index < vote_windows; index++) begin
      if (index == vote_windows - 1) plan = {plan, last_split ? "s" : "d"};
      else if (index % 3 == 0) plan = {plan, "d"};
      else if (index % 3 == 1) plan = {plan, "s"};
      else plan = {plan, "u"};
    end
    return plan;
  endfunction

  function automatic string level(input bit value);
    return value ? "|" : ".";
  endfunction

  function automatic string packet_code();
    return up ? "U" : dn ? "D" : upf ? "u" : dnf ? "d" : "-";
  endfunction

  // Every output at one edge, from short down to busy, as in the cosim vector
  function automatic string record(input bit [11:0] value);
    return $sformatf("%b ", value);
  endfunction

  // Edge of the first vote, counted from E_en = 0
  function automatic int scripted_x();
    return settle_cycles + Steering.len() - 1;
  endfunction

  // The script's records at every edge. With abort_at >= 0 every output is low from
  // that edge on: EN is sampled low there, or RST_N falls in the cycle before it.
  // With requested set, REFRESH is high at every edge up to the one that raises DONE, and
  // with sleepy set, SLEEP.
  task automatic scripted_case(input string name, input string ballots, input bit requested,
                               input bit sleepy, input int abort_at, input bit by_reset,
                               output string seen);
    int    x = scripted_x();
    int    ending = x + vote_windows * refresh_decisions;
    string decisions = {repeated("1", settle_cycles), Steering};
    string packets = {repeated("-", settle_cycles), SteeringPackets, "-"};
    string expected = "";
    string packets_seen = "";
    string pump_seen = "";
    check(ballots.len() == vote_windows, $sformatf("%s: %0d ballots for %0d windows", name, ballots.len(), vote_windows));

    for (int index = 0; index < ballots.len(); index++) begin
      string counted;
      string packet;
      counted = ballot_decisions(ballots[index]);
      packet = verdict(counted);
      decisions = {decisions, counted};
      packets = {packets, repeated("-", refresh_decisions - 1), packet};
    end
    decisions = {decisions, "00"};
    packets = {packets, "--"};

    for (int index = 0; index < decisions.len(); index++) begin
      bit [11:0] value = '0;
      if (abort_at < 0 || index < abort_at) begin
        value[11] = index < ending;
        value[10] = index == 1;
        value[9] = index <= ending;
        value[6] = packets[index] == "U";
        value[5] = packets[index] == "D";
        value[4] = packets[index] == "u";
        value[3] = packets[index] == "d";
        value[2] = index >= ending;
      end
      expected = {expected, record(value)};
    end

    seen = "";
    scripted = 1'b1;
    for (int index = 0; index < decisions.len(); index++) begin
      @(negedge clk);
      dec = (decisions[index] == "1");
      en = abort_at < 0 || index < abort_at;
      refresh = requested && !done;
      sleep = sleepy && !done;
      @(posedge clk);
      #1;
      seen = {seen, record(outputs)};
      packets_seen = {packets_seen, packet_code()};
      pump_seen = {pump_seen, level(pump_en)};

      // Reset falls mid-cycle and rises again after the edge it spans.
      if (by_reset && index == abort_at - 1) begin
        #2 rst_n = 1'b0;
        #1 check(outputs == '0, $sformatf("%s: RST_N does not clear the outputs at once", name));
      end
      if (by_reset && index == abort_at) #3 rst_n = 1'b1;
    end
    refresh = 1'b0;
    sleep = 1'b0;
    scripted = 1'b0;
    $display("%-28s %s", name, packets_seen);
    $display("%-28s %s", "  PUMP_EN", pump_seen);
    check(seen == expected, $sformatf("%s: records\n  %s\nexpected\n  %s", name, seen, expected));
    if (abort_at < 0) begin
      finish_calibration();
    end else begin
      en = 1'b0;
      @(posedge clk);
    end
  endtask

  // EN low and RST_N at an edge of every state of the script
  task automatic aborted_cases(input string ballots);
    int x = scripted_x();
    int ending = x + vote_windows * refresh_decisions;
    int edges[$] = '{1, 2, 3, settle_cycles, settle_cycles + 10, x, x + 1, x + refresh_decisions - 1,
                     x + refresh_decisions, x + refresh_decisions + 1, ending - 1, ending};
    string seen;
    foreach (edges[index]) begin
      if (edges[index] >= 1 && edges[index] <= ending) begin
        scripted_case($sformatf("EN low at edge %0d", edges[index]), ballots, 1'b1, 1'b0, edges[index], 1'b0, seen);
        scripted_case($sformatf("RST_N before edge %0d", edges[index]), ballots, 1'b1, 1'b0, edges[index], 1'b1, seen);
      end
    end
  endtask

  // REFRESH WINDOW AND SLEEP TRACES
  // One character an edge, taken just after it:
  //   -  every output low
  //   S  SHORT and BUSY
  //   B  BUSY alone
  //   u  BUSY and UPF
  //   d  BUSY and DNF
  //   Z  POWER_DOWN, HOLD_MID and BUSY
  //   H  HOLD_MID and BUSY
  //   C  SHORT alone, a calibration's shorted cycle
  //   P  SHORT and PRESET
  //   ?  anything else
  // PUMP_EN has a trace of its own, | high and . low.
  function automatic string window_code();
    case ({short_in, busy, upf, dnf, up, dn, preset, power_down, hold_mid})
      9'b000000000: return "-";
      9'b110000000: return "S";
      9'b010000000: return "B";
      9'b011000000: return "u";
      9'b010100000: return "d";
      9'b010000011: return "Z";
      9'b010000001: return "H";
      9'b100000000: return "C";
      9'b100000100: return "P";
      default:      return "?";
    endcase
  endfunction

  // The packet that counted decisions (E2 on) ask for, as a window code.
  function automatic string outcome(input string decisions);
    string packet = verdict(decisions.substr(2, refresh_decisions + 1));
    if (packet == "-") return "B";
    return packet;
  endfunction

  // Each character of requests, decisions and enables is the level that one edge samples.
  // DONE must stay high, and FAIL at failed, until EN is first sampled low.
  task automatic window_case(input string name, input string requests, input string decisions,
                             input string enables, input string expected, input string pumped,
                             input bit failed = 1'b0);
    string seen = "";
    string pump_seen = "";
    bit    enabled = 1'b1;
    check(decisions.len() == requests.len() && enables.len() == requests.len() && expected.len() == requests.len()
          && pumped.len() == requests.len(), $sformatf("%s: patterns of unequal length", name));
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
      pump_seen = {pump_seen, level(pump_en)};
      if (enabled) begin
        check(done && fail == failed, $sformatf("%s: DONE or FAIL moved at E%0d", name, index));
      end else begin
        check(!done && !fail, $sformatf("%s: DONE or FAIL high with EN low at E%0d", name, index));
      end
    end
    refresh = 1'b0;
    $display("%-28s %s  %s", name, seen, pump_seen);
    check(seen == expected, $sformatf("%s: trace %s, expected %s", name, seen, expected));
    check(pump_seen == pumped, $sformatf("%s: PUMP_EN %s, expected %s", name, pump_seen, pumped));
  endtask

  // Window cases from a calibration that ended in DONE without FAIL, EN high.
  task automatic window_cases();
    int    edges = refresh_decisions + 4;  // E0 to E(D+3)
    int    minority = refresh_decisions - refresh_agree + 1;
    string held = repeated("1", edges);
    string whole = {repeated("1", refresh_decisions + 2), "00"};
    string shorted = repeated("S", refresh_decisions + 1);
    string resting = repeated(".", edges);
    string pumped = {repeated(".", refresh_decisions), "||", ".."};  // E(D) and the packet edge
    string decisions;
    string seen;

    // WHOLE WINDOWS
    // The discarded decision at E1 always asks for the other direction.
    decisions = {"11", repeated("0", refresh_decisions), "00"};
    window_case("window, up", whole, decisions, held, {shorted, "u--"}, pumped);
    decisions = {"00", repeated("1", refresh_decisions), "11"};
    window_case("window, down", whole, decisions, held, {shorted, "d--"}, pumped);
    decisions = {"00", repeated("0", minority), repeated("1", refresh_agree - 1), "11"};
    window_case("window, split first", whole, decisions, held, {shorted, outcome(decisions), "--"}, pumped);
    decisions = {"11", repeated("1", refresh_agree - 1), repeated("0", minority), "00"};
    window_case("window, split last", whole, decisions, held, {shorted, outcome(decisions), "--"}, pumped);

    // CUT SHORT
    // REFRESH first sampled low at Ek, with decisions that would give a down packet. Only
    // a cut at the packet edge finds PUMP_EN high, from E(D), and takes it low there.
    decisions = {"00", repeated("1", edges - 2)};
    for (int cut = 1; cut <= refresh_decisions + 1; cut++) begin
      string pump_cut = resting;
      if (cut > refresh_decisions) pump_cut = {repeated(".", refresh_decisions), "|", repeated(".", edges - refresh_decisions - 1)};
      window_case($sformatf("cut at E%0d", cut), {repeated("1", cut), repeated("0", edges - cut)},
                  decisions, held, {repeated("S", cut), "B", repeated("-", edges - cut - 1)}, pump_cut);
    end

    // A request at the edge where BUSY falls after a cut opens the next window there.
    window_case("cut at E1, reopened at E2", {"101", repeated("1", refresh_decisions + 1), "00"},
                {"0000", repeated("1", refresh_decisions), "00"}, repeated("1", edges + 2),
                {"SB", shorted, "d--"}, {"..", pumped});

    // PULSE BETWEEN EDGES
    // REFRESH rises after every edge and falls before the next, so no edge samples it high.
    seen = "";
    dec = 1'b1;
    repeat (edges) begin
      @(posedge clk);
      #1 seen = {seen, window_code()};
      check(!pump_en, "PUMP_EN high with REFRESH only between edges");
      #2 refresh = 1'b1;
      #14 refresh = 1'b0;
    end
    $display("%-28s %s", "pulses between edges", seen);
    check(seen == repeated("-", edges), $sformatf("pulses between edges: trace %s", seen));

    // BACK TO BACK
    decisions = {"11", repeated("0", refresh_decisions), "00", repeated("1", refresh_decisions), "00"};
    window_case("back to back", {repeated("1", 2 * refresh_decisions + 4), "00"}, decisions,
                repeated("1", 2 * refresh_decisions + 6), {shorted, "u", shorted, "d--"},
                {repeated(".", refresh_decisions), "||", pumped});

    // EN LOW IN A WINDOW
    // EN sampled low at E2 clears every output at that edge, DONE included.
    window_case("EN low at E2", whole, {"00", repeated("1", edges - 2)},
                {"11", repeated("0", edges - 2)}, {"SS", repeated("-", edges - 2)},
                {".", level(refresh_decisions == 1), repeated(".", edges - 2)});
  endtask

  // SLEEP TRACES
  // Each character of sleeps, requests, decisions and enables is the level that one edge
  // samples. DONE must stay high, and FAIL at failed, until EN is first sampled low when the
  // case starts calibrated, and both stay low otherwise. The gate trace shows each edge of
  // the sequencer's own clock, | passed and . held back.
  task automatic sleep_case(input string name, input string sleeps, input string requests,
                            input string decisions, input string enables, input string expected,
                            input string pumped, input string gated, input bit calibrated,
                            input bit failed = 1'b0);
    string seen = "";
    string pump_seen = "";
    string gate_seen = "";
    bit    enabled = calibrated;
    int    edges_before;
    check(requests.len() == sleeps.len() && decisions.len() == sleeps.len() && enables.len() == sleeps.len()
          && expected.len() == sleeps.len() && pumped.len() == sleeps.len() && gated.len() == sleeps.len(),
          $sformatf("%s: patterns of unequal length", name));
    scripted = 1'b1;
    for (int index = 0; index < sleeps.len(); index++) begin
      @(negedge clk);
      sleep = (sleeps[index] == "1");
      refresh = (requests[index] == "1");
      dec = (decisions[index] == "1");
      en = (enables[index] == "1");
      edges_before = gated_edges;
      @(posedge clk);
      #1;
      enabled &= (enables[index] == "1");
      seen = {seen, window_code()};
      pump_seen = {pump_seen, level(pump_en)};
      gate_seen = {gate_seen, level(gated_edges != edges_before)};
      if (enabled) begin
        check(done && fail == failed, $sformatf("%s: DONE or FAIL moved at edge %0d", name, index));
      end else begin
        check(!done && !fail, $sformatf("%s: DONE or FAIL high at edge %0d", name, index));
      end
    end
    sleep = 1'b0;
    refresh = 1'b0;
    $display("%-28s %s  %s  %s", name, seen, pump_seen, gate_seen);
    check(seen == expected, $sformatf("%s: trace %s, expected %s", name, seen, expected));
    check(pump_seen == pumped, $sformatf("%s: PUMP_EN %s, expected %s", name, pump_seen, pumped));
    check(gate_seen == gated, $sformatf("%s: gated clock %s, expected %s", name, gate_seen, gated));
  endtask

  // Codes from W0 up to the edge before BUSY falls
  function automatic string woken();
    return {repeated("H", hold_cycles), repeated("B", wake_cycles - hold_cycles)};
  endfunction

  // Sleep cases from a calibration that ended in DONE without FAIL, EN high. The last two
  // take EN low, which clears DONE.
  task automatic sleep_cases();
    int    length;
    int    open_at;
    string pumped;
    string quiet;

    // AFTER DONE
    // S0 at edge 1, three edges asleep, W0 at edge 4. Only S0 and W0 of the sleep's edges
    // reach the sequencer's flops.
    length = wake_cycles + 6;
    sleep_case("sleep after DONE", {"0111", repeated("0", wake_cycles + 2)}, repeated("0", length),
               repeated("0", length), repeated("1", length), {"-ZZZ", woken(), "--"}, repeated(".", length),
               {"||..", repeated("|", wake_cycles + 2)}, 1'b1);

    // REFRESH THROUGH A SLEEP
    // REFRESH is high from S0 on. The window opens at the edge after BUSY falls, so BUSY is
    // low at exactly one edge in between.
    open_at = wake_cycles + 4;
    length = open_at + refresh_decisions + 3;
    pumped = {repeated(".", open_at + refresh_decisions), "||."};
    sleep_case("REFRESH through a sleep", {"111", repeated("0", length - 3)},
               {repeated("1", open_at + refresh_decisions + 2), "0"}, repeated("1", length), repeated("1", length),
               {"ZZZ", woken(), "-", repeated("S", refresh_decisions + 1), "d-"}, pumped,
               {"|..", repeated("|", length - 3)}, 1'b1);

    // SLEEP IN A WINDOW
    // A window opens at E0 with decisions that ask for a down packet, and SLEEP is first
    // sampled high at Ek together with REFRESH, two edges long. E0 opens no window, E1 to
    // E(D+1) end the window with no packet, and at E(D+2) the packet has already come.
    for (int cut = 0; cut <= refresh_decisions + 2; cut++) begin
      string trace;
      length = cut + wake_cycles + 3;
      pumped = "";
      for (int index = 0; index < length; index++) begin
        if ((index == refresh_decisions && cut > refresh_decisions)
            || (index == refresh_decisions + 1 && cut > refresh_decisions + 1)) pumped = {pumped, "|"};
        else pumped = {pumped, "."};
      end
      if (cut > refresh_decisions + 1) trace = {repeated("S", refresh_decisions + 1), "d"};
      else trace = repeated("S", cut);
      sleep_case($sformatf("sleep at E%0d", cut), {repeated("0", cut), "11", repeated("0", wake_cycles + 1)},
                 {repeated("1", cut + 1), repeated("0", wake_cycles + 2)}, repeated("1", length),
                 repeated("1", length), {trace, "ZZ", woken(), "-"}, pumped,
                 {repeated("|", cut + 1), ".", repeated("|", wake_cycles + 1)}, 1'b1);
    end

    // SLEEP AGAIN IN THE WAKE
    // Two edges asleep, W0 at edge 2, SLEEP again at W0 + j for two edges, then a whole wake.
    for (int again = 1; again <= wake_cycles; again++) begin
      length = again + wake_cycles + 5;
      quiet = woken();
      sleep_case($sformatf("sleep again at W0 + %0d", again),
                 {"11", repeated("0", again), "11", repeated("0", wake_cycles + 1)}, repeated("0", length),
                 repeated("0", length), repeated("1", length), {"ZZ", quiet.substr(0, again - 1), "ZZ", woken(), "-"},
                 repeated(".", length), {"|.", repeated("|", again), "|.", repeated("|", wake_cycles + 1)}, 1'b1);
    end

    // EN LOW IN A WAKE
    // DONE falls at W0 + 1, and the wake runs on.
    length = wake_cycles + 4;
    sleep_case("EN low at W0 + 1", {"11", repeated("0", wake_cycles + 2)}, repeated("0", length),
               repeated("0", length), {"111", repeated("0", wake_cycles + 1)}, {"ZZ", woken(), "--"},
               repeated(".", length), {"|.", repeated("|", wake_cycles + 2)}, 1'b1);
  endtask

  // EN LOW IN A SLEEP
  // The gate passes the one edge that samples EN low with DONE high, which clears DONE, and
  // the sleep runs on.
  task automatic en_low_in_sleep();
    int length = wake_cycles + 7;
    sleep_case("EN low in a sleep", {"11111", repeated("0", wake_cycles + 2)}, repeated("0", length),
               repeated("0", length), {"11", repeated("0", length - 2)}, {"ZZZZZ", woken(), "--"},
               repeated(".", length), {"|.|..", repeated("|", wake_cycles + 2)}, 1'b1);
  endtask

  // Sleep cases with EN low, no calibration finished. EN rising in the sleep starts a
  // calibration at the edge after BUSY falls, and SLEEP sampled high there is ignored.
  task automatic sleep_cases_en_low();
    int length = wake_cycles + 6;
    sleep_case("sleep with EN low", {"0111", repeated("0", wake_cycles + 2)}, repeated("1", length),
               repeated("0", length), repeated("0", length), {"-ZZZ", woken(), "--"}, repeated(".", length),
               {"||..", repeated("|", wake_cycles + 2)}, 1'b0);
    sleep_case("EN rises in a sleep", {"111", repeated("0", wake_cycles + 1), "10"}, repeated("0", length),
               repeated("0", length), {"00", repeated("1", length - 2)}, {"ZZZ", woken(), "-CP"},
               {repeated(".", wake_cycles + 4), "||"}, {"|..", repeated("|", wake_cycles + 3)}, 1'b0);
    scripted = 1'b0;
    en = 1'b0;
    @(posedge clk);
  endtask

  // RESET IN A SLEEP
  // RST_N clears every output at once and wakes the sequencer. It is released with EN and
  // SLEEP high, and the calibration starts at the next edge.
  task automatic reset_in_sleep();
    int  cycles;
    bit  failed;
    bit  last_down;
    calibrate(-4.0, 0.2, 0.0, cycles, failed, last_down);
    check(done && !failed, "no DONE before the sleep reset case");
    @(negedge clk) sleep = 1'b1;
    repeat (3) @(posedge clk);
    #1 check(power_down && hold_mid && busy && done, "not asleep before the reset");
    #2 rst_n = 1'b0;
    #1 check(outputs == '0, "RST_N does not clear a sleep at once");
    repeat (2) begin
      @(posedge clk);
      #1 check(outputs == '0, "outputs not low in reset with SLEEP high");
    end
    #5 rst_n = 1'b1;
    @(posedge clk);
    #1 check(short_in && pump_en && !busy && !power_down && !hold_mid, "no calibration after a reset in a sleep");
    $display("reset in a sleep: calibration starts with SLEEP high");
    @(negedge clk) sleep = 1'b0;
    en <= 1'b0;
    @(posedge clk);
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
    #1 check(outputs == '0, "RST_N does not clear a window at once");
    repeat (2) begin
      @(posedge clk);
      #1 check(outputs == '0, "outputs not low in reset with REFRESH high");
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
    string trace;

    refresh_decisions = dut.RefreshDecisions;
    refresh_agree = dut.RefreshAgree;
    vote_windows = dut.VoteWindows;
    settle_cycles = dut.SettleCycles;
    max_steps = dut.MaxSteps;
    hold_cycles = dut.HoldCycles;
    wake_cycles = dut.WakeCycles;
    $display("refresh_decisions = %0d", refresh_decisions);
    $display("refresh_agree = %0d", refresh_agree);
    $display("vote_windows = %0d", vote_windows);
    $display("hold_cycles = %0d", hold_cycles);
    $display("wake_cycles = %0d", wake_cycles);

    // RESET
    repeat (2) @(posedge clk);
    #1;
    check(outputs == '0, "outputs not low in reset");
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
    scripted_case("scripted", ballot_plan(1'b0), 1'b0, 1'b0, -1, 1'b0, plain_trace);
    scripted_case("scripted, refresh high", ballot_plan(1'b0), 1'b1, 1'b0, -1, 1'b0, requested_trace);
    check(requested_trace == plain_trace, "REFRESH before DONE changes the calibration");
    scripted_case("scripted, sleep high", ballot_plan(1'b0), 1'b0, 1'b1, -1, 1'b0, trace);
    check(trace == plain_trace, "SLEEP before DONE changes the calibration");
    if (vote_windows > 0) scripted_case("scripted, last vote split", ballot_plan(1'b1), 1'b0, 1'b0, -1, 1'b0, trace);

    // EN LOW AND RESET IN EVERY STATE
    aborted_cases(ballot_plan(1'b0));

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

    // SLEEP AT RANDOM UNTIL DONE
    noisy_sleeps = 1'b1;
    calibrate(-16.4, 0.2, 0.0, cycles, failed, last_down);
    noisy_sleeps = 1'b0;
    sleep <= 1'b0;
    check(cycles == plain_cycles && residual_mv == plain_residual,
          $sformatf("random SLEEP changes the calibration (%0d against %0d cycles)", cycles, plain_cycles));
    finish_calibration();

    // REFRESH WINDOWS
    calibrate(-4.0, 0.2, 0.0, cycles, failed, last_down);
    check(done && !failed, "no DONE before the window cases");
    window_cases();
    scripted = 1'b0;
    en <= 1'b0;
    @(posedge clk);

    // SLEEP
    calibrate(-4.0, 0.2, 0.0, cycles, failed, last_down);
    check(done && !failed, "no DONE before the sleep cases");
    sleep_cases();
    scripted = 1'b0;
    en <= 1'b0;
    @(posedge clk);
    calibrate(-4.0, 0.2, 0.0, cycles, failed, last_down);
    check(done && !failed, "no DONE before EN falls in a sleep");
    en_low_in_sleep();
    scripted = 1'b0;
    en <= 1'b0;
    @(posedge clk);

    // NO BALANCE
    calibrate(60.0, 0.2, 0.0, cycles, failed, last_down);
    check(failed && done, "an offset beyond the range does not end in FAIL");
    check(cycles == settle_cycles + max_steps - vote_windows * refresh_decisions + 1,
          $sformatf("FAIL after %0d cycles", cycles));
    window_case("after FAIL", {repeated("1", refresh_decisions + 2), "00"}, repeated("1", refresh_decisions + 4),
                repeated("1", refresh_decisions + 4), repeated("-", refresh_decisions + 4),
                repeated(".", refresh_decisions + 4), 1'b1);
    sleep_case("sleep after FAIL", {"0111", repeated("0", wake_cycles + 2)}, repeated("1", wake_cycles + 6),
               repeated("1", wake_cycles + 6), repeated("1", wake_cycles + 6), {"-ZZZ", woken(), "--"},
               repeated(".", wake_cycles + 6), {"||..", repeated("|", wake_cycles + 2)}, 1'b1, 1'b1);
    scripted = 1'b0;
    finish_calibration();

    // EN LOW
    window_case("EN low", repeated("1", refresh_decisions + 4), repeated("1", refresh_decisions + 4),
                repeated("0", refresh_decisions + 4), repeated("-", refresh_decisions + 4),
                repeated(".", refresh_decisions + 4));
    sleep_cases_en_low();
    scripted = 1'b0;

    // ABORT
    vh = 0.0;
    offset_mv = -10.0;
    en <= 1'b1;
    repeat (30) @(posedge clk);
    en <= 1'b0;
    @(posedge clk);
    #1;
    check(outputs == '0, "EN low does not abort");

    // ASYNCHRONOUS RESET
    en <= 1'b1;
    repeat (10) @(posedge clk);
    #3 rst_n <= 1'b0;
    #1;
    check(outputs == '0, "reset does not clear the outputs at once");
    en <= 1'b0;
    rst_n <= 1'b1;

    // RESET IN A WINDOW
    @(posedge clk);
    reset_in_window();

    // RESET IN A SLEEP
    reset_in_sleep();

    // LOOP WITH REFRESH
    refresh_loop(-4.0, 0.2);
    refresh_loop(12.0, 0.2);

    check(blocked_edges > 0, "the clock gate never held an edge back");
    $display("gated_clock_blocked_edges = %0d", blocked_edges);
    $display("held_step_margin_mv = %0.4f", held_margin_mv);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
