// Behavioural model of the zero-current-detect channel for the chip's digital verification.
`timescale 1ns / 1ps
module zcd_channel #(
  parameter real ResidualMv       = 0.005,  // residual offset after calibration, no mismatch, tt
  parameter real DelayRiseNs      = 1.21,   // clock-to-output delay at 2 mV overdrive, rising OUT, tt
  parameter real DelayFallNs      = 1.32,   // clock-to-output delay at 2 mV overdrive, falling OUT, tt
  parameter int  CyclesToDone     = 47,     // cycles from EN to DONE, no mismatch, tt
  parameter real TrimAboveMv      = 29.8,   // largest offset calibrated out, above the trip point, slow
  parameter real TrimBelowMv      = 29.4,   // largest offset calibrated out, below the trip point, slow
  parameter real FineStepMv       = 0.23,   // 2.5 mV over the 11 fine packets after the +2.5 mV step, tt
  parameter real UntrimmedTripMv  = -0.10,  // untrimmed trip point, no mismatch, tt
  parameter real SequencerDelayNs = 1.20,   // sequencer outputs at the pump, from CLK rising, tt
  parameter int  SettleCycles     = 4,      // shorted cycles before the first packet
  parameter int  MaxSteps         = 192,    // packets and vote decisions before a calibration fails
  parameter int  VoteWindows      = 6,      // vote windows before DONE, their decisions out of MaxSteps
  parameter int  RefreshDecisions = 4,      // decisions counted in a refresh window, all must agree
  parameter int  WakeCycles       = 4       // edges from the first that samples SLEEP low to BUSY falling
) (
  input  real  inp,
  input  real  inn,
  input  real  vcal,
  input  logic clk,
  input  logic iref,
  input  logic vu,
  input  logic vl,
  input  logic rst_n,
  input  logic en,
  input  logic refresh,
  input  logic sleep,
  output logic out,
  output logic done,
  output logic fail,
  output logic busy,
  input  logic vdd,
  input  logic vss
);

  // The edge after the last packet raises DONE and FAIL together. The vote windows' decisions
  // come out of the step limit.
  localparam int FailCycles = SettleCycles + MaxSteps - VoteWindows * RefreshDecisions + 1;

  // POWER
  // Supplies and references are plain logic, so that a digital netlist can tie them to its
  // supply nets. The model only checks that each is present.
  logic powered;
  assign powered = (vdd === 1'b1) && (vss === 1'b0) && (iref === 1'b1) && (vu === 1'b1) && (vl === 1'b1);

  typedef enum {IDLE, CALIBRATE, FINISHED, SAMPLE, RELEASE} state_t;

  state_t state;
  int     cycles;         // edges since EN was seen high
  int     sampled;        // edges since the refresh window opened
  int     votes_up;       // counted decisions with VCAL above the trip point
  int     votes_down;     // counted decisions with VCAL below it
  logic   short_in;       // SHORT: preamplifier input tied to VCAL
  logic   trimmed;        // Ch holds a finished calibration
  logic   done_state;
  logic   fail_state;
  logic   busy_state;
  logic   asleep;         // bias and latch stopped, Ch holding
  int     wake_left;      // edges until BUSY falls after the wake's first edge
  real    trip_mv;        // held trip point, INP - INN

  int     toward;         // +1 or -1 when VCAL lies clearly above or below the trip point
  logic   latched;        // latch decision at OUT, before the BUSY mask

  function automatic real millivolts(input real volts);
    return 1000.0 * volts;
  endfunction

  // The calibration ends with the trip point at VCAL plus the residual, if the offset fits.
  function automatic bit within_trim(input real target_mv);
    real offset_mv;
    offset_mv = target_mv - UntrimmedTripMv;
    return (offset_mv <= TrimAboveMv) && (offset_mv >= -TrimBelowMv);
  endfunction

  function automatic real clamp_to_trim(input real target_mv);
    if (target_mv > UntrimmedTripMv + TrimAboveMv) return UntrimmedTripMv + TrimAboveMv;
    if (target_mv < UntrimmedTripMv - TrimBelowMv) return UntrimmedTripMv - TrimBelowMv;
    return target_mv;
  endfunction

  // SLEEP AND WAKE
  // SLEEP is honoured after DONE, while EN is low and in a sleep or a wake. The sequencer's
  // state holds from the first edge that samples it high until the edge after BUSY falls.
  logic dormant;
  logic to_sleep;
  int   wake_next;

  assign dormant   = asleep || wake_left != 0;
  assign to_sleep  = (sleep === 1'b1) && (dormant || en !== 1'b1 || state == FINISHED || state == SAMPLE || state == RELEASE);
  assign wake_next = to_sleep ? 0 : asleep ? WakeCycles : dormant ? wake_left - 1 : 0;

  // SEQUENCER
  always @(posedge clk or negedge rst_n or negedge powered) begin
    if (!powered || !rst_n) begin
      state      <= IDLE;
      cycles     <= 0;
      sampled    <= 0;
      votes_up   <= 0;
      votes_down <= 0;
      short_in   <= 1'b0;
      done_state <= 1'b0;
      fail_state <= 1'b0;
      busy_state <= 1'b0;
      asleep     <= 1'b0;
      wake_left  <= 0;
      if (!powered) trimmed <= 1'b0;
    end else if (!en) begin
      state      <= IDLE;
      cycles     <= 0;
      sampled    <= 0;
      votes_up   <= 0;
      votes_down <= 0;
      short_in   <= 1'b0;
      done_state <= 1'b0;
      fail_state <= 1'b0;
      busy_state <= to_sleep || wake_next != 0;
      asleep     <= to_sleep;
      wake_left  <= wake_next;
    end else if (dormant || to_sleep) begin
      // A refresh window that SLEEP cuts ends with no packet.
      short_in   <= 1'b0;
      busy_state <= to_sleep || wake_next != 0;
      asleep     <= to_sleep;
      wake_left  <= wake_next;
      if (state == SAMPLE || state == RELEASE) state <= FINISHED;
    end else begin
      case (state)
        IDLE: begin
          state    <= CALIBRATE;
          cycles   <= 1;
          short_in <= 1'b1;
          trimmed  <= 1'b0;
        end

        CALIBRATE: begin
          cycles <= cycles + 1;
          if (cycles == CyclesToDone - 1 && within_trim(millivolts(vcal - inn))) begin
            state      <= FINISHED;
            short_in   <= 1'b0;
            done_state <= 1'b1;
            trimmed    <= 1'b1;
            trip_mv    <= millivolts(vcal - inn) + ResidualMv;
          end else if (cycles == FailCycles - 1) begin
            state      <= FINISHED;
            short_in   <= 1'b0;
            done_state <= 1'b1;
            fail_state <= 1'b1;
          end
        end

        // A request at the edge where BUSY falls opens the next window at once.
        FINISHED, RELEASE: begin
          if (refresh === 1'b1 && !fail_state) begin
            state      <= SAMPLE;
            sampled    <= 0;
            votes_up   <= 0;
            votes_down <= 0;
            short_in   <= 1'b1;
            busy_state <= 1'b1;
          end else begin
            state      <= FINISHED;
            busy_state <= 1'b0;
          end
        end

        // The decision read at the first edge after SHORT rises is not counted.
        SAMPLE: begin
          if (refresh !== 1'b1) begin
            state    <= RELEASE;
            short_in <= 1'b0;
          end else if (sampled == RefreshDecisions) begin
            state    <= RELEASE;
            short_in <= 1'b0;
            if (votes_up + (toward > 0) == RefreshDecisions)
              trip_mv <= clamp_to_trim(trip_mv + FineStepMv);
            else if (votes_down + (toward < 0) == RefreshDecisions)
              trip_mv <= clamp_to_trim(trip_mv - FineStepMv);
          end else begin
            sampled <= sampled + 1;
            if (sampled != 0) begin
              votes_up   <= votes_up + (toward > 0);
              votes_down <= votes_down + (toward < 0);
            end
          end
        end
      endcase
    end
  end

  // LATCH
  // The model has no noise, so a shorted evaluation within half a fine step of balance
  // counts as neither direction. A packet there would leave the trip point no nearer VCAL,
  // and the channel's own noise splits such a window.
  always @(negedge clk) begin
    if (trimmed !== 1'b1 || short_in !== 1'b0)
      latched <= #(DelayRiseNs) 1'bx;
    else if (millivolts(inp - inn) > trip_mv)
      latched <= #(DelayRiseNs) 1'b1;
    else
      latched <= #(DelayFallNs) 1'b0;

    if (millivolts(vcal - inn) - trip_mv > FineStepMv / 2.0)
      toward <= 1;
    else if (millivolts(vcal - inn) - trip_mv < -FineStepMv / 2.0)
      toward <= -1;
    else
      toward <= 0;
  end

  // PINS
  assign #(SequencerDelayNs) done = powered ? done_state : 1'bx;
  assign #(SequencerDelayNs) fail = powered ? fail_state : 1'bx;
  assign #(SequencerDelayNs) busy = powered ? busy_state : 1'bx;
  assign out = (busy === 1'b0) ? latched : 1'bx;

endmodule
