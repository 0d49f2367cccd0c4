// Reset test of ew_cal: X or Z bits on TRIM, CAL, CAL_DONE and WAIT from reset on
//
// We count at the moment POR_N falls and after every clock edge. CMP is unknown through each reset and
// for six cycles after each release, while the logic waits. There it can only decide whether the search
// starts, and since the RTL reads CMP in if conditions alone, which Icarus takes as false when unknown,
// the logic keeps waiting and every output stays known. An X counted here comes from the logic itself,
// such as an output register left out of the reset.
//
// CMP is known from the first search on. A search decision on an unknown CMP could legitimately leave a
// TRIM bit unknown, because a real comparator sits at one level or the other and either bit would be
// right, so such a bit would say nothing about the reset.

`timescale 1ns / 1ps

module ew_cal_reset_tb;

  localparam real HALF_PERIOD = 500.0;
  localparam int UNKNOWN_CYCLES = 6;

  // the part's code, for the comparator model once CMP is known
  localparam logic [4:0] PART_CODE = 5'd21;

  logic clk = 1'b0;
  logic por_n;
  logic cmp_known = 1'b0;
  logic cmp;
  logic [4:0] trim;
  logic cal, cal_done, waiting;

  int unknown = 0;
  int samples = 0;

  ew_cal dut (
      .CLK(clk),
      .POR_N(por_n),
      .CMP(cmp),
      .TRIM(trim),
      .CAL(cal),
      .CAL_DONE(cal_done),
      .WAIT(waiting)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // comparator: high on the falling tap, and during the search while the code is at or below the part's
  always_comb begin
    if (!cmp_known) cmp = 1'bx;
    else if (cal) cmp = (trim <= PART_CODE);
    else cmp = 1'b1;
  end

  task automatic count_unknown();
    logic [7:0] outputs;
    outputs = {trim, cal, cal_done, waiting};
    for (int i = 0; i < 8; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    samples++;
  endtask

  // both edges of each cycle
  task automatic cycles(int number);
    repeat (2 * number) begin
      @(clk);
      #1 count_unknown();
    end
  endtask

  // reset between clock edges with CMP unknown, release, wait with CMP unknown, then a known CMP
  task automatic reset_and_run(int reset_cycles, int run_cycles);
    #200 cmp_known = 1'b0;
    por_n = 1'b0;
    #1 count_unknown();
    cycles(reset_cycles);
    #200 por_n = 1'b1;
    cycles(UNKNOWN_CYCLES);
    cmp_known = 1'b1;
    cycles(run_cycles);
  endtask

  initial begin
    // power-up: POR_N and CMP unknown until POR_N asserts, then a whole calibration
    reset_and_run(8, 45);

    // reset after calibration, reset in the middle of the next search, and a last calibration
    reset_and_run(4, 15);
    reset_and_run(4, 45);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
