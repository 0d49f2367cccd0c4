// d_cosim wrapper: one input vector and one output vector, as the Icarus bridge wants.
// The bridge maps the first port of an A-device list to the vector's most significant bit.
`timescale 1ns / 1ps

module ew_cal_cosim (
    input  wire [2:0] din,   // {CLK, POR_N, CMP}
    output wire [7:0] dout   // {TRIM[4:0], CAL, CAL_DONE, WAIT}
);

  wire [4:0] trim;
  wire cal, cal_done, waiting;

  ew_cal logic_core (
      .CLK(din[2]),
      .POR_N(din[1]),
      .CMP(din[0]),
      .TRIM(trim),
      .CAL(cal),
      .CAL_DONE(cal_done),
      .WAIT(waiting)
  );

  assign dout = {trim, cal, cal_done, waiting};

endmodule
