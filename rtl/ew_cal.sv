// Start-up offset calibration of both Eupnea-Watch comparators, and the power-amplifier threshold code.
// After POR_N the main search waits on the falling tap until CMP is high on two synchronised samples,
// then ties the preamp inputs to the reference (CAL) and sets TRIM from the MSB down, five cycles a bit,
// keeping a bit while CMP stays high, before four cycles on the rising tap and CAL_DONE.
// The second search does the same on CMP2 and TRIM2 once CAL_DONE, RESET_N and PA_EN are high and the
// second bias has settled, starts over if RESET_N or PA_EN falls before CAL2_DONE, and is cleared while
// PA_EN is low. PA_TAP takes the PA_SEL code once two synchronised samples agree.

`timescale 1ns / 1ps

module ew_cal (
    input  logic       CLK,
    input  logic       POR_N,
    input  logic       CMP,
    input  logic       RESET_N,
    input  logic       PA_EN,
    input  logic       CMP2,
    input  logic [2:0] PA_SEL,
    output logic [4:0] TRIM,
    output logic       CAL,
    output logic       CAL_DONE,
    output logic       WAIT,
    output logic [4:0] TRIM2,
    output logic       CAL2,
    output logic       CAL2_DONE,
    output logic [7:0] PA_TAP
);

  localparam int BIT_CYCLES = 5;
  localparam int EXIT_CYCLES = 4;
  // The second core's local bias lines settle in up to 9.1 us after PA_EN rises (ss_cold), so we wait
  // sixteen cycles of the 1 MHz clock before the second search starts.
  localparam int PA_SETTLE_CYCLES = 16;

  typedef enum logic [1:0] {
    START,
    SEARCH,
    SETTLE,
    DONE
  } state_t;

  state_t state;
  logic cmp_meta, cmp_sync, cmp_seen;
  logic [2:0] bit_index;
  logic [2:0] count;

  // CMP synchroniser
  always_ff @(posedge CLK or negedge POR_N) begin
    if (!POR_N) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= CMP;
      cmp_sync <= cmp_meta;
    end
  end

  // Sequencer
  // A decision reads cmp_sync on the fifth edge after the code change, which the first flop sampled
  // on the third edge, so the comparator gets three full cycles to settle.
  always_ff @(posedge CLK or negedge POR_N) begin
    if (!POR_N) begin
      state     <= START;
      TRIM      <= 5'b10000;
      CAL       <= 1'b0;
      CAL_DONE  <= 1'b0;
      WAIT      <= 1'b1;
      cmp_seen  <= 1'b0;
      bit_index <= 3'd4;
      count     <= 3'd0;
    end else begin
      case (state)
        START: begin
          cmp_seen <= cmp_sync;
          if (cmp_sync && cmp_seen) begin
            state <= SEARCH;
            WAIT  <= 1'b0;
            CAL   <= 1'b1;
            count <= 3'd0;
          end
        end

        SEARCH: begin
          if (count == 3'(BIT_CYCLES - 1)) begin
            count <= 3'd0;
            if (!cmp_sync) TRIM[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state <= SETTLE;
              CAL   <= 1'b0;
            end else begin
              TRIM[bit_index-1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end else begin
            count <= count + 3'd1;
          end
        end

        SETTLE: begin
          if (count == 3'(EXIT_CYCLES - 1)) begin
            state    <= DONE;
            CAL_DONE <= 1'b1;
          end else begin
            count <= count + 3'd1;
          end
        end

        default: ;
      endcase
    end
  end

  // Second channel synchronisers
  logic cmp2_meta, cmp2_sync;
  logic reset_meta, reset_sync;
  logic pa_en_meta, pa_en_sync;

  always_ff @(posedge CLK or negedge POR_N) begin
    if (!POR_N) begin
      cmp2_meta  <= 1'b0;
      cmp2_sync  <= 1'b0;
      reset_meta <= 1'b0;
      reset_sync <= 1'b0;
      pa_en_meta <= 1'b0;
      pa_en_sync <= 1'b0;
    end else begin
      cmp2_meta  <= CMP2;
      cmp2_sync  <= cmp2_meta;
      reset_meta <= RESET_N;
      reset_sync <= reset_meta;
      pa_en_meta <= PA_EN;
      pa_en_sync <= pa_en_meta;
    end
  end

  // Second search
  typedef enum logic [2:0] {
    IDLE2,
    BIAS2,
    SEARCH2,
    SETTLE2,
    DONE2
  } state2_t;

  state2_t state2;
  logic [2:0] bit_index2;
  logic [3:0] count2;

  // The search is dropped whenever PA_EN is low, and before CAL2_DONE also whenever RESET_N is low,
  // because the comparator is only qualified above the rising trip. A finished code outlives RESET_N.
  always_ff @(posedge CLK or negedge POR_N) begin
    if (!POR_N) begin
      state2     <= IDLE2;
      TRIM2      <= 5'b10000;
      CAL2       <= 1'b0;
      CAL2_DONE  <= 1'b0;
      bit_index2 <= 3'd4;
      count2     <= 4'd0;
    end else if (!pa_en_sync || (!reset_sync && state2 != DONE2)) begin
      state2     <= IDLE2;
      TRIM2      <= 5'b10000;
      CAL2       <= 1'b0;
      CAL2_DONE  <= 1'b0;
      bit_index2 <= 3'd4;
      count2     <= 4'd0;
    end else begin
      case (state2)
        IDLE2: begin
          if (CAL_DONE) begin
            state2 <= BIAS2;
            count2 <= 4'd0;
          end
        end

        BIAS2: begin
          if (count2 == 4'(PA_SETTLE_CYCLES - 1)) begin
            state2 <= SEARCH2;
            CAL2   <= 1'b1;
            count2 <= 4'd0;
          end else begin
            count2 <= count2 + 4'd1;
          end
        end

        SEARCH2: begin
          if (count2 == 4'(BIT_CYCLES - 1)) begin
            count2 <= 4'd0;
            if (!cmp2_sync) TRIM2[bit_index2] <= 1'b0;
            if (bit_index2 == 3'd0) begin
              state2 <= SETTLE2;
              CAL2   <= 1'b0;
            end else begin
              TRIM2[bit_index2-1] <= 1'b1;
              bit_index2 <= bit_index2 - 3'd1;
            end
          end else begin
            count2 <= count2 + 4'd1;
          end
        end

        SETTLE2: begin
          if (count2 == 4'(EXIT_CYCLES - 1)) begin
            state2    <= DONE2;
            CAL2_DONE <= 1'b1;
          end else begin
            count2 <= count2 + 4'd1;
          end
        end

        default: ;
      endcase
    end
  end

  // Threshold code
  // A code is taken only when two synchronised samples agree, so bits of one change that land on
  // different edges never decode a third code.
  logic [2:0] sel_meta, sel_sync, sel_last;

  always_ff @(posedge CLK or negedge POR_N) begin
    if (!POR_N) begin
      sel_meta <= 3'd0;
      sel_sync <= 3'd0;
      sel_last <= 3'd0;
      PA_TAP   <= 8'b0000_0001;
    end else begin
      sel_meta <= PA_SEL;
      sel_sync <= sel_meta;
      sel_last <= sel_sync;
      if (sel_sync == sel_last) PA_TAP <= 8'b0000_0001 << sel_sync;
    end
  end

endmodule
