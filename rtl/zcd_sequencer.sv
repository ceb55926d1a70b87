// Offset calibration sequencer that steers the charge-packet trim of the zero-current-detect channel.
module zcd_sequencer #(
  parameter int SettleCycles = 4,   // inputs shorted, no packets
  parameter int DitherCycles = 16,  // packets counted after the first reversal
  parameter int MaxSteps     = 192, // packets before a calibration fails
  parameter int RefreshDecisions = 4,                 // decisions counted in a refresh window
  parameter int RefreshAgree     = RefreshDecisions,  // of them needed for a packet
  parameter int VoteWindows      = 6                  // refresh-rule windows before DONE
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic refresh,   // refresh request, synchronous to clk
  input  logic dec,       // held comparator decision, 1 when the input looks positive
  output logic short_in,  // SHORT: input tied to VCAL
  output logic preset,    // vh preset from VU and VL, second shorted cycle
  output logic pump_en,   // pump pulse line enabled
  output logic up,        // coarse packet towards VU
  output logic dn,        // coarse packet towards VL
  output logic upf,       // fine packet towards VU
  output logic dnf,       // fine packet towards VL
  output logic done,
  output logic fail,
  output logic busy       // refresh window open, OUT not valid
);

  localparam int CountBits   = $clog2((MaxSteps > SettleCycles ? MaxSteps : SettleCycles) + 1);
  localparam int WindowBits  = $clog2(DitherCycles + 1);
  localparam int BalanceBits = WindowBits + 1;
  localparam int VoteBits    = $clog2(RefreshDecisions + 1);
  localparam int BallotBits  = (VoteWindows > 1) ? $clog2(VoteWindows) : 1;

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

  always_ff @(posedge clk or negedge rst_n) begin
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
      short_in   <= 1'b0;
      preset     <= 1'b0;
      pump_en    <= 1'b0;
      up         <= 1'b0;
      dn         <= 1'b0;
      upf        <= 1'b0;
      dnf        <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      busy       <= 1'b0;
    end else if (!en) begin
      state      <= IDLE;
      count      <= '0;
      last_down  <= 1'b0;
      dithering  <= 1'b0;
      window     <= '0;
      balance    <= '0;
      sampled    <= '0;
      ballot     <= '0;
      down_votes <= '0;
      short_in   <= 1'b0;
      preset     <= 1'b0;
      pump_en    <= 1'b0;
      up         <= 1'b0;
      dn         <= 1'b0;
      upf        <= 1'b0;
      dnf        <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      busy       <= 1'b0;
    end else begin
      // Packets and the preset last one edge unless this edge sets them again, so that
      // each output flop needs no enable and drives its output buffer alone.
      preset <= 1'b0;
      up     <= 1'b0;
      dn     <= 1'b0;
      upf    <= 1'b0;
      dnf    <= 1'b0;

      case (state)
        IDLE: begin
          state    <= SETTLE;
          count    <= CountBits'(1);
          short_in <= 1'b1;
          pump_en  <= 1'b1;
        end

        SETTLE: begin
          preset <= (count == CountBits'(1));

          // The edge of the first packet ends the last shorted cycle.
          if (count == CountBits'(SettleCycles - 1)) begin
            state <= STEER;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        STEER: begin
          // The run that a reversal ends was made by the last packet. Holding
          // its state keeps the residual within the step of the majority
          // direction, which is the smaller step. From the first reversal on,
          // the packets are fine ones.
          if (dithering && window_full && reversal && ends_majority) begin
            if (VoteWindows > 0) begin
              state      <= VOTE;
              sampled    <= VoteBits'(1);
              ballot     <= '0;
              down_votes <= '0;
            end else begin
              state    <= FINISHED;
              short_in <= 1'b0;
              done     <= 1'b1;
            end
          end else if (count == CountBits'(SteerLimit)) begin
            state    <= FINISHED;
            short_in <= 1'b0;
            done     <= 1'b1;
            fail     <= 1'b1;
          end else begin
            up        <= !fine && !want_down;
            dn        <= !fine && want_down;
            upf       <= fine && !want_down;
            dnf       <= fine && want_down;
            last_down <= want_down;
            count     <= count + 1'b1;
            if (fine && !window_full) begin
              dithering <= 1'b1;
              window    <= window + 1'b1;
              balance   <= want_down ? balance - 1'b1 : balance + 1'b1;
            end
          end
        end

        // Refresh windows without the discarded evaluation. The last one's packet
        // comes with DONE.
        VOTE: begin
          if (last_vote) begin
            upf        <= agree_up;
            dnf        <= agree_down;
            sampled    <= VoteBits'(1);
            down_votes <= '0;
            ballot     <= ballot + 1'b1;
            if (ballot == BallotBits'(VoteWindows - 1)) begin
              state    <= FINISHED;
              short_in <= 1'b0;
              done     <= 1'b1;
            end
          end else begin
            sampled    <= sampled + 1'b1;
            down_votes <= votes;
          end
        end

        // A request at the edge where busy falls opens the next window at once.
        FINISHED, RELEASE: begin
          pump_en <= 1'b0;
          if (refresh && !fail) begin
            state      <= SAMPLE;
            sampled    <= '0;
            down_votes <= '0;
            short_in   <= 1'b1;
            busy       <= 1'b1;
          end else begin
            state <= FINISHED;
            busy  <= 1'b0;
          end
        end

        // The decision sampled at the first edge after SHORT rises is not counted,
        // because the input switch and the preamplifier are still settling.
        SAMPLE: begin
          pump_en <= refresh && (next_vote || last_vote);
          if (!refresh) begin
            state    <= RELEASE;
            short_in <= 1'b0;
          end else if (last_vote) begin
            state    <= RELEASE;
            short_in <= 1'b0;
            upf      <= agree_up;
            dnf      <= agree_down;
          end else begin
            sampled <= sampled + 1'b1;
            if (sampled != 0) down_votes <= votes;
          end
        end

        default: begin
          pump_en <= 1'b0;
        end
      endcase
    end
  end

endmodule
