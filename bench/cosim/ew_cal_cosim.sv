// d_cosim wrapper: one input vector and one output vector, as the Icarus bridge wants.
// The bridge maps the first port of an A-device list to the vector's most significant bit.
`timescale 1ns / 1ps

module ew_cal_cosim (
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

  assign dout = {trim, cal, cal_done, waiting, trim2, cal2, cal2_done, pa_tap};

endmodule
