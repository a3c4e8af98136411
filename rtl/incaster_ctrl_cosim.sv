`timescale 1ns / 1ps

// scalar ports in a fixed order, because d_cosim maps its node lists onto the ports in declaration order
module incaster_ctrl_cosim (
  input  wire CLK,
  input  wire EN,
  input  wire GAIN0,
  input  wire GAIN1,
  input  wire GAIN2,
  input  wire GAIN3,
  output wire BIAS_EN,
  output wire VGA_EN,
  output wire PA_EN,
  output wire READY,
  output wire T1,
  output wire T2,
  output wire T3,
  output wire T4,
  output wire T5,
  output wire T6,
  output wire T7,
  output wire T8
);

  incaster_ctrl ctrl (
    .CLK(CLK),
    .EN(EN),
    .GAIN0(GAIN0),
    .GAIN1(GAIN1),
    .GAIN2(GAIN2),
    .GAIN3(GAIN3),
    .BIAS_EN(BIAS_EN),
    .VGA_EN(VGA_EN),
    .PA_EN(PA_EN),
    .READY(READY),
    .T({T8, T7, T6, T5, T4, T3, T2, T1})
  );

endmodule
