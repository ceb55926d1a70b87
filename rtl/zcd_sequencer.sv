// Offset calibration sequencer that steers the charge-packet trim of the zero-current-detect channel.
module zcd_sequencer #(
  parameter int SettleCycles = 4,   // inputs shorted, no packets
  parameter int DitherCycles = 16,  // packets counted after the first reversal
  parameter int MaxSteps     = 192, // packets before a calibration fails
  parameter int RefreshDecisions = 4,                 // decisions counted in a refresh window
  parameter int RefreshAgree     = RefreshDecisions,  // of them needed for a packet
  parameter int VoteWindows      = 6,                 // refresh-rule windows before DONE
  parameter int HoldCycles       = 2,                 // edges from W0 to the vmid gate's release
  parameter int WakeCycles       = 4                  // edges from W0 to BUSY falling
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic refresh,     // refresh request, synchronous to clk
  input  logic sleep,       // sleep request, synchronous to clk
  input  logic dec,         // held comparator decision, 1 when the input looks positive
  output logic short_in,    // SHORT: input tied to VCAL
  output logic preset,      // vh preset from VU and VL, second shorted cycle
  output logic pump_en,     // pump pulse line enabled
  output logic power_down,  // bias stopped, latch held in reset, IREF path open
  output logic hold_mid,    // trim pair's vmid gate isolated and held
  output logic up,          // coarse packet towards VU
  output logic dn,          // coarse packet towards VL
  output logic upf,         // fine packet towards VU
  output logic dnf,         // fine packet towards VL
  output logic done,
  output logic fail,
  output logic busy         // refresh window, sleep or wake, OUT not valid
);

  localparam int CountBits   = $clog2((MaxSteps > SettleCycles ? MaxSteps : SettleCycles) + 1);
  localparam int WindowBits  = $clog2(DitherCycles + 1);
  localparam int BalanceBits = WindowBits + 1;
  localparam int VoteBits    = $clog2(RefreshDecisions + 1);
  localparam int BallotBits  = (VoteWindows > 1) ? $clog2(VoteWindows) : 1;
  localparam int WakeBits    = $clog2(WakeCycles + 1);

  // The vote windows take their edges out of the steering's step limit, so that DONE still
  // comes within SettleCycles + MaxSteps edges of the first edge that samples EN high.
  localparam int SteerLimit  = MaxSteps - VoteWindows * RefreshDecisions;

  // PARAMETER CHECKS
  // The preset takes the second shorted cycle, and VU recovers in the third before the
  // first packet. The dither window must close before the step limit.
  if (SettleCycles < 3) begin : gen_settle_check
    $error("SettleCycles must be at least 3");
  end
  if (DitherCycles < 2) begin : gen_window_check
    $error("DitherCycles must be at least 2");
  end
  if (VoteWindows < 0) begin : gen_votes_check
    $error("VoteWindows must be at least 0");
  end
  if (SteerLimit <= DitherCycles) begin : gen_limit_check
    $error("MaxSteps less the vote windows' decisions must exceed DitherCycles");
  end

  // Fewer than a majority could let both directions agree in one window.
  if (RefreshDecisions < 1) begin : gen_refresh_check
    $error("RefreshDecisions must be at least 1");
  end
  if (2 * RefreshAgree <= RefreshDecisions || RefreshAgree > RefreshDecisions) begin : gen_agree_check
    $error("RefreshAgree must be a majority of RefreshDecisions and at most all of them");
  end

  // The vmid gate is released before the wake ends, so that its kick has settled when
  // BUSY falls. The edge W0 itself never ends the wake.
  if (HoldCycles < 0) begin : gen_hold_check
    $error("HoldCycles must be at least 0");
  end
  if (WakeCycles < 1 || WakeCycles <= HoldCycles) begin : gen_wake_check
    $error("WakeCycles must be at least 1 and exceed HoldCycles");
  end

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    STEER,
    VOTE,     // calibration's vote windows, inputs shorted
    FINISHED,
    SAMPLE,   // refresh window, inputs shorted
    RELEASE   // refresh window, first evaluation with the inputs released
  } state_t;

  state_t                   state;
  logic [CountBits-1:0]     count;      // settle cycles, then packets applied
  logic                     last_down;  // direction of the last packet
  logic                     dithering;  // first reversal seen
  logic [WindowBits-1:0]    window;     // packets counted since the first reversal
  logic signed [BalanceBits-1:0] balance;  // up packets minus down packets in the window
  logic [VoteBits-1:0]      sampled;    // edges since the window opened
  logic [BallotBits-1:0]    ballot;     // vote windows of the calibration closed
  logic [VoteBits-1:0]      down_votes; // counted refresh decisions asking for a down packet
  logic                     asleep;     // from S0 until W0
  logic [WakeBits-1:0]      wake_left;  // edges after W0 until BUSY falls

  // VOTE OF THIS EDGE
  logic [VoteBits-1:0] votes;
  logic last_vote;
  logic next_vote;
  logic agree_down;
  logic agree_up;

  assign votes      = down_votes + VoteBits'(dec);
  assign last_vote  = (sampled == VoteBits'(RefreshDecisions));
  assign next_vote  = (sampled == VoteBits'(RefreshDecisions - 1));
  assign agree_down = (votes >= VoteBits'(RefreshAgree));
  assign agree_up   = (votes <= VoteBits'(RefreshDecisions - RefreshAgree));

  // DECISION OF THIS EDGE
  logic want_down;
  logic reversal;
  logic window_full;
  logic ends_majority;
  logic fine;

  assign want_down     = dec;
  assign reversal      = (count != 0) && (want_down != last_down);
  assign window_full   = (window == WindowBits'(DitherCycles));
  assign ends_majority = (balance == 0) || (last_down ? (balance < 0) : (balance > 0));
  assign fine          = dithering || reversal;

  // SLEEP AND WAKE
  // S0 is the first edge that samples SLEEP high where it is honoured: after DONE, while EN
  // is low and in a sleep or a wake. W0 is the first edge that samples it low again. The
  // calibration's state holds from S0 until the edge after BUSY falls.
  logic                dormant;
  logic                to_sleep;
  logic [WakeBits-1:0] wake_next;
  logic                sleep_busy;

  assign dormant    = asleep || (wake_left != 0);
  assign to_sleep   = sleep && (dormant || !en || state == FINISHED || state == SAMPLE || state == RELEASE);
  assign wake_next  = to_sleep ? '0 : asleep ? WakeBits'(WakeCycles) : dormant ? wake_left - 1'b1 : '0;
  assign sleep_busy = to_sleep || (wake_next != 0);

  // CLOCK GATE
  // Every flop stops while SLEEP stays high in sleep. SLEEP is synchronous, so it is already
  // low in the low phase before W0 and the gate passes that edge. EN falling in sleep opens
  // the gate for one edge, which clears DONE and FAIL.
  logic clock_enable;
  logic pin_clk;   // pump-output flops, straight from the gate
  logic tree_clk;  // every other flop, through the clock tree

  assign clock_enable = !(asleep && sleep) || (!en && done);

  zcd_clock_gate clock_gate (
    .clk,
    .enable(clock_enable),
    .pin_clk,
    .tree_clk
  );

  // NEXT STATE
  state_t                   state_next;
  logic [CountBits-1:0]     count_next;
  logic                     last_down_next;
  logic                     dithering_next;
  logic [WindowBits-1:0]    window_next;
  logic signed [BalanceBits-1:0] balance_next;
  logic [VoteBits-1:0]      sampled_next;
  logic [BallotBits-1:0]    ballot_next;
  logic [VoteBits-1:0]      down_votes_next;
  logic                     short_next;
  logic                     preset_next;
  logic                     pump_en_next;
  logic                     up_next;
  logic                     dn_next;
  logic                     upf_next;
  logic                     dnf_next;
  logic                     done_next;
  logic                     fail_next;
  logic                     busy_next;

  always_comb begin
    state_next      = state;
    count_next      = count;
    last_down_next  = last_down;
    dithering_next  = dithering;
    window_next     = window;
    balance_next    = balance;
    sampled_next    = sampled;
    ballot_next     = ballot;
    down_votes_next = down_votes;
    short_next      = short_in;
    pump_en_next    = pump_en;
    done_next       = done;
    fail_next       = fail;
    busy_next       = busy;

    // Packets and the preset last one edge unless this edge sets them again, so that
    // each output flop needs no enable and drives its output buffer alone.
    preset_next = 1'b0;
    up_next     = 1'b0;
    dn_next     = 1'b0;
    upf_next    = 1'b0;
    dnf_next    = 1'b0;

    if (!en) begin
      state_next      = IDLE;
      count_next      = '0;
      last_down_next  = 1'b0;
      dithering_next  = 1'b0;
      window_next     = '0;
      balance_next    = '0;
      sampled_next    = '0;
      ballot_next     = '0;
      down_votes_next = '0;
      short_next      = 1'b0;
      pump_en_next    = 1'b0;
      done_next       = 1'b0;
      fail_next       = 1'b0;
      busy_next       = sleep_busy;
    end else if (dormant || to_sleep) begin
      // A refresh window that SLEEP cuts ends with no packet.
      short_next   = 1'b0;
      pump_en_next = 1'b0;
      busy_next    = sleep_busy;
      if (state == SAMPLE || state == RELEASE) state_next = FINISHED;
    end else begin
      case (state)
        IDLE: begin
          state_next   = SETTLE;
          count_next   = CountBits'(1);
          short_next   = 1'b1;
          pump_en_next = 1'b1;
        end

        SETTLE: begin
          preset_next = (count == CountBits'(1));

          // The edge of the first packet ends the last shorted cycle.
          if (count == CountBits'(SettleCycles - 1)) begin
            state_next = STEER;
            count_next = '0;
          end else begin
            count_next = count + 1'b1;
          end
        end

        STEER: begin
          // The run that a reversal ends was made by the last packet. Holding
          // its state keeps the residual within the step of the majority
          // direction, which is the smaller step. From the first reversal on,
          // the packets are fine ones.
          if (dithering && window_full && reversal && ends_majority) begin
            if (VoteWindows > 0) begin
              state_next      = VOTE;
              sampled_next    = VoteBits'(1);
              ballot_next     = '0;
              down_votes_next = '0;
            end else begin
              state_next = FINISHED;
              short_next = 1'b0;
              done_next  = 1'b1;
            end
          end else if (count == CountBits'(SteerLimit)) begin
            state_next = FINISHED;
            short_next = 1'b0;
            done_next  = 1'b1;
            fail_next  = 1'b1;
          end else begin
            up_next        = !fine && !want_down;
            dn_next        = !fine && want_down;
            upf_next       = fine && !want_down;
            dnf_next       = fine && want_down;
            last_down_next = want_down;
            count_next     = count + 1'b1;
            if (fine && !window_full) begin
              dithering_next = 1'b1;
              window_next    = window + 1'b1;
              balance_next   = want_down ? balance - 1'b1 : balance + 1'b1;
            end
          end
        end

        // Refresh windows without the discarded evaluation. The last one's packet
        // comes with DONE.
        VOTE: begin
          if (last_vote) begin
            upf_next        = agree_up;
            dnf_next        = agree_down;
            sampled_next    = VoteBits'(1);
            down_votes_next = '0;
            ballot_next     = ballot + 1'b1;
            if (ballot == BallotBits'(VoteWindows - 1)) begin
              state_next = FINISHED;
              short_next = 1'b0;
              done_next  = 1'b1;
            end
          end else begin
            sampled_next    = sampled + 1'b1;
            down_votes_next = votes;
          end
        end

        // A request at the edge where busy falls opens the next window at once.
        FINISHED, RELEASE: begin
          pump_en_next = 1'b0;
          if (refresh && !fail) begin
            state_next      = SAMPLE;
            sampled_next    = '0;
            down_votes_next = '0;
            short_next      = 1'b1;
            busy_next       = 1'b1;
          end else begin
            state_next = FINISHED;
            busy_next  = 1'b0;
          end
        end

        // The decision sampled at the first edge after SHORT rises is not counted,
        // because the input switch and the preamplifier are still settling.
        SAMPLE: begin
          pump_en_next = refresh && (next_vote || last_vote);
          if (!refresh) begin
            state_next = RELEASE;
            short_next = 1'b0;
          end else if (last_vote) begin
            state_next = RELEASE;
            short_next = 1'b0;
            upf_next   = agree_up;
            dnf_next   = agree_down;
          end else begin
            sampled_next = sampled + 1'b1;
            if (sampled != 0) down_votes_next = votes;
          end
        end

        default: begin
          pump_en_next = 1'b0;
        end
      endcase
    end
  end

  // STATE FLOPS
  always_ff @(posedge tree_clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      count      <= '0;
      last_down  <= 1'b0;
      dithering  <= 1'b0;
      window     <= '0;
      balance    <= '0;
      sampled    <= '0;
      ballot     <= '0;
      down_votes <= '0;
      asleep     <= 1'b0;
      wake_left  <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
      busy       <= 1'b0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      last_down  <= last_down_next;
      dithering  <= dithering_next;
      window     <= window_next;
      balance    <= balance_next;
      sampled    <= sampled_next;
      ballot     <= ballot_next;
      down_votes <= down_votes_next;
      asleep     <= to_sleep;
      wake_left  <= wake_next;
      done       <= done_next;
      fail       <= fail_next;
      busy       <= busy_next;
    end
  end

  // PUMP-OUTPUT FLOPS
  // These are timed from the CLK pin against the pump's budget, so they take the gate's
  // own clock and no tree. POWER_DOWN copies asleep in a flop of its own for that reason.
  always_ff @(posedge pin_clk or negedge rst_n) begin
    if (!rst_n) begin
      short_in   <= 1'b0;
      preset     <= 1'b0;
      pump_en    <= 1'b0;
      power_down <= 1'b0;
      hold_mid   <= 1'b0;
      up         <= 1'b0;
      dn         <= 1'b0;
      upf        <= 1'b0;
      dnf        <= 1'b0;
    end else begin
      short_in   <= short_next;
      preset     <= preset_next;
      pump_en    <= pump_en_next;
      power_down <= to_sleep;
      hold_mid   <= to_sleep || (wake_next > WakeBits'(WakeCycles - HoldCycles));
      up         <= up_next;
      dn         <= dn_next;
      upf        <= upf_next;
      dnf        <= dnf_next;
    end
  end

endmodule
