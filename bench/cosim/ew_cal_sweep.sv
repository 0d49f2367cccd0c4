// Testbench wrapper for d_cosim: the product logic, with overrides taken over at fixed times.
// From ZERO_START_NS to ZERO_STOP_NS the trim is forced to 01111, the code of zero correction once CAL
// has dropped, and from UNTRIM_START_NS to UNTRIM_STOP_NS to the reset code 10000. From SWEEP_START_NS
// CAL is forced high, so both preamp inputs sit on VREF, and the trim steps through every code from 0
// to 31, STEP_CYCLES clock cycles each, for a static sweep on the same circuit that calibrated.
// SWEEP2_START_NS does the same for the second core with CAL2 and TRIM2.
`timescale 1ns / 1ps

module ew_cal_sweep #(
    parameter longint ZERO_START_NS   = 64'd1_000_000_000,
    parameter longint ZERO_STOP_NS    = 64'd1_000_000_000,
    parameter longint UNTRIM_START_NS = 64'd1_000_000_000,
    parameter longint UNTRIM_STOP_NS  = 64'd1_000_000_000,
    parameter longint SWEEP_START_NS  = 64'd1_000_000_000,
    parameter longint SWEEP2_START_NS = 64'd1_000_000_000,
    parameter int     STEP_CYCLES     = 5
) (
    input  wire [8:0]  din,   // {CLK, POR_N, CMP, RESET_N, PA_EN, CMP2, PA_SEL[2:0]}
    output wire [22:0] dout   // {TRIM[4:0], CAL, CAL_DONE, WAIT, TRIM2[4:0], CAL2, CAL2_DONE, PA_TAP[7:0]}
);

  wire [4:0] trim, trim2;
  wire cal, cal_done, waiting, cal2, cal2_done;
  wire [7:0] pa_tap;

  ew_cal logic_core (
      .CLK(din[8]),
      .POR_N(din[7]),
      .CMP(din[6]),
      .RESET_N(din[5]),
      .PA_EN(din[4]),
      .CMP2(din[3]),
      .PA_SEL(din[2:0]),
      .TRIM(trim),
      .CAL(cal),
      .CAL_DONE(cal_done),
      .WAIT(waiting),
      .TRIM2(trim2),
      .CAL2(cal2),
      .CAL2_DONE(cal2_done),
      .PA_TAP(pa_tap)
  );

  reg sweeping = 1'b0;
  reg zeroed = 1'b0;
  reg untrimmed = 1'b0;
  reg [4:0] sweep_code = 5'd0;
  integer cycles = 0;

  reg sweeping2 = 1'b0;
  reg [4:0] sweep2_code = 5'd0;
  integer cycles2 = 0;

  always @(posedge din[8]) begin
    zeroed <= ($time >= ZERO_START_NS) && ($time < ZERO_STOP_NS);
    untrimmed <= ($time >= UNTRIM_START_NS) && ($time < UNTRIM_STOP_NS);
    if ($time >= SWEEP_START_NS) begin
      if (!sweeping) begin
        sweeping <= 1'b1;
        cycles <= 0;
      end else if (cycles == STEP_CYCLES - 1) begin
        cycles <= 0;
        if (sweep_code != 5'd31) sweep_code <= sweep_code + 5'd1;
      end else begin
        cycles <= cycles + 1;
      end
    end
  end

  // second core
  always @(posedge din[8]) begin
    if ($time >= SWEEP2_START_NS) begin
      if (!sweeping2) begin
        sweeping2 <= 1'b1;
        cycles2 <= 0;
      end else if (cycles2 == STEP_CYCLES - 1) begin
        cycles2 <= 0;
        if (sweep2_code != 5'd31) sweep2_code <= sweep2_code + 5'd1;
      end else begin
        cycles2 <= cycles2 + 1;
      end
    end
  end

  wire [4:0] trim_out = sweeping ? sweep_code : zeroed ? 5'b01111 : untrimmed ? 5'b10000 : trim;
  wire [4:0] trim2_out = sweeping2 ? sweep2_code : trim2;
  assign dout = {trim_out, cal | sweeping, cal_done, waiting, trim2_out, cal2 | sweeping2, cal2_done, pa_tap};

endmodule
