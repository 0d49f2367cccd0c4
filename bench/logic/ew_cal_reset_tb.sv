// Reset test of ew_cal: X or Z bits on every output from reset on
//
// We count 200 ns after POR_N falls and after every clock edge, late enough for a gate netlist
// with unit cell delays. Every input is unknown at power-up, and CMP, CMP2, PA_EN and PA_SEL stay unknown
// while POR_N holds the logic, so any register that POR_N does not reach shows up as an X here, in the
// RTL and in the routed netlist alike. From each release on the inputs are known, because a real
// comparator or pin sits at one level or the other, and a gate netlist carries an unknown input into
// its state registers where the RTL would not.

`timescale 1ns / 1ps

module ew_cal_reset_tb;

  localparam real HALF_PERIOD = 500.0;
  localparam real SAMPLE_DELAY = 200.0;

  // ew_hold releases RESET_N through a filter of about 1.5 us
  localparam real RESET_FILTER = 1500.0;

  // the part's codes, for the comparator models
  localparam logic [4:0] PART_CODE = 5'd21;
  localparam logic [4:0] PART_CODE2 = 5'd6;

  logic clk = 1'b0;
  logic por_n = 1'bx;
  logic inputs_known = 1'b0;
  logic sag = 1'b0;
  logic pa_en_pin = 1'b1;
  logic [2:0] pa_sel_pin = 3'd5;
  logic cmp, cmp2, pa_en, reset_n;
  logic [2:0] pa_sel;
  logic [4:0] trim, trim2;
  logic cal, cal_done, waiting, cal2, cal2_done;
  logic [7:0] pa_tap;

  int unknown = 0;
  int samples = 0;

  ew_cal dut (
      .CLK(clk),
      .POR_N(por_n),
      .CMP(cmp),
      .RESET_N(reset_n),
      .PA_EN(pa_en),
      .CMP2(cmp2),
      .PA_SEL(pa_sel),
      .TRIM(trim),
      .CAL(cal),
      .CAL_DONE(cal_done),
      .WAIT(waiting),
      .TRIM2(trim2),
      .CAL2(cal2),
      .CAL2_DONE(cal2_done),
      .PA_TAP(pa_tap)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // Pins
  assign pa_en = inputs_known ? pa_en_pin : 1'bx;
  assign pa_sel = inputs_known ? pa_sel_pin : 3'bxxx;

  // Comparators
  // high above the trip, and during a search while the code is at or below the part's
  always_comb begin
    if (!inputs_known) cmp = 1'bx;
    else if (cal) cmp = (trim <= PART_CODE);
    else cmp = 1'b1;

    if (!inputs_known) cmp2 = 1'bx;
    else if (!pa_en) cmp2 = 1'b0;
    else if (cal2) cmp2 = (trim2 <= PART_CODE2);
    else cmp2 = 1'b1;
  end

  // ew_hold's RESET_N
  wire hold_released = (por_n === 1'b1) && (cal_done === 1'b1) && (cmp === 1'b1) && !sag;
  assign #(RESET_FILTER, 0) reset_n = hold_released;

  task automatic count_unknown();
    logic [22:0] outputs;
    outputs = {trim, cal, cal_done, waiting, trim2, cal2, cal2_done, pa_tap};
    for (int i = 0; i < 23; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    samples++;
  endtask

  // both edges of each cycle
  task automatic cycles(int number);
    repeat (2 * number) begin
      @(clk);
      #(SAMPLE_DELAY) count_unknown();
    end
  endtask

  // reset just after a clock edge with the inputs unknown, so the first count comes before the next edge,
  // then release with them known
  task automatic reset_and_run(int reset_cycles, int run_cycles);
    @(clk);
    #50 inputs_known = 1'b0;
    por_n = 1'b0;
    #(SAMPLE_DELAY) count_unknown();
    cycles(reset_cycles);
    #50 por_n = 1'b1;
    inputs_known = 1'b1;
    cycles(run_cycles);
  endtask

  initial begin
    // power-up: POR_N unknown, then both calibrations with PA_EN high
    #2300;
    reset_and_run(8, 90);

    // a two-bit PA_SEL change whose bits land on different edges
    pa_sel_pin = 3'd3;
    cycles(6);
    #150 pa_sel_pin[2] = 1'b1;
    #500 pa_sel_pin[1:0] = 2'b00;
    cycles(6);

    // PA_EN off and on, then a RESET_N fall in the second search
    pa_en_pin = 1'b0;
    cycles(5);
    pa_en_pin = 1'b1;
    cycles(25);
    sag = 1'b1;
    cycles(3);
    sag = 1'b0;
    cycles(50);

    // reset in the second search, reset in the first, and a last pair of calibrations
    pa_en_pin = 1'b0;
    cycles(3);
    pa_en_pin = 1'b1;
    cycles(20);
    reset_and_run(4, 15);
    reset_and_run(4, 90);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
