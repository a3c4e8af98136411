`timescale 1ns / 1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model_range.params"
`endif

module model_range_tb;

  real        vdd = 0.0;
  real        in_i = 0.3;
  real        in_q = 0.0;
  real        out_i, out_q;
  logic       clk = 1'b0;
  logic       en = 1'bx;
  logic       ready;
  logic [3:0] gain = 4'd8;

  incaster_model #(.PARAMS(`MODEL_PARAMS)) model (
    .VDD(vdd),
    .CLK(clk),
    .EN(en),
    .GAIN0(gain[0]),
    .GAIN1(gain[1]),
    .GAIN2(gain[2]),
    .GAIN3(gain[3]),
    .READY(ready),
    .IN_I(in_i),
    .IN_Q(in_q),
    .OUT_I(out_i),
    .OUT_Q(out_q)
  );

  always #20.833 clk = ~clk;

  task automatic step(input string name);
    $display("step %s", name);
  endtask

  // supply moved 1 mV every nanosecond
  task automatic ramp(input real target);
    while ($abs(vdd - target) > 0.0005) begin
      vdd += (target > vdd) ? 0.001 : -0.001;
      #1.0;
    end
    vdd = target;
    #1.0;
  endtask

  task automatic set_gain(input int code);
    gain = 4'(code);
    #300.0;
  endtask

  initial begin
    #10 en = 1'b0;

    step("ramp with EN low");
    ramp(1.8);
    #100.0;

    step("wake-up");
    en = 1'b1;
    #1000.0;
    if (ready !== 1'b1) $fatal(1, "READY is not high 1 us after EN");

    step("supply high");
    vdd = 2.5;
    #500.0;
    ramp(2.2);
    #100.0;

    step("supply back");
    vdd = 1.8;
    #200.0;

    step("supply low");
    vdd = 1.5;
    #200.0;
    vdd = 1.55;
    #200.0;

    step("supply back");
    vdd = 1.8;
    #200.0;

    step("input at the end of its range");
    set_gain(0);
    in_i = 0.60003;
    #200.0;

    step("input high");
    in_i = 0.75;
    #200.0;
    in_i = 0.3;
    #200.0;

    step("drive high");
    set_gain(8);
    in_i = 0.55;
    #200.0;
    in_i = 0.3;
    #200.0;

    step("out of range with EN low");
    en = 1'b0;
    #100.0;
    vdd = 2.5;
    in_i = 0.75;
    #500.0;
    in_i = 0.3;
    #100.0;

    step("EN raised at the high supply");
    en = 1'b1;
    #1000.0;

    step("done");
    $finish;
  end

endmodule
