// Start-up offset calibration for the Eupnea-Watch comparator.
// After POR_N releases we wait, on the falling tap, until the comparator has reported a supply above
// the trip for two synchronised samples. Then both preamp inputs are tied to the reference (CAL) and a
// successive-approximation search sets TRIM from the MSB down, keeping each bit while CMP stays high,
// five clock cycles a bit. CAL then drops, the comparator gets four cycles on the rising tap, and
// CAL_DONE rises with the code held until the next reset.

`timescale 1ns / 1ps

module ew_cal (
    input  logic       CLK,
    input  logic       POR_N,
    input  logic       CMP,
    output logic [4:0] TRIM,
    output logic       CAL,
    output logic       CAL_DONE,
    output logic       WAIT
);

  localparam int BIT_CYCLES = 5;
  localparam int EXIT_CYCLES = 4;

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

endmodule
