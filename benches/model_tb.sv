`timescale 1ns / 1ps

// Icarus passes no parameter on to a string parameter, so the file name comes as a macro
`ifndef PARAMETER_FILE
`define PARAMETER_FILE "incaster.params"
`endif

module model_tb;

  // envelope samples, every nanosecond of the record
  localparam real RECORD_START_NS = 4000.0;
  localparam int  RECORD_COUNT = 2000;
  localparam real SPACING_HZ = 1.0e6;

  real  vdd;
  real  in_i, in_q;
  real  out_i, out_q;
  logic clk = 1'b0;
  logic en;
  logic ready;
  logic [3:0] gain = 4'd8;

  incaster_model #(.PARAMS(`PARAMETER_FILE), .STEP_NS(1.0)) dut (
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

  // 24 MHz clock
  always #20.833 clk = ~clk;

  // drive: one carrier of +carrier volts, or two tones of +tone volts each, 1 MHz apart
  real carrier, tone;
  int  file;
  string out_name;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "no +out");
    if (!$value$plusargs("carrier=%f", carrier)) carrier = 0.0;
    if (!$value$plusargs("tone=%f", tone)) tone = 0.0;
    if (carrier != 0.0 && tone != 0.0) $fatal(1, "+carrier and +tone together");
    in_i = 0.0;
    in_q = 0.0;
  end

  // inputs change on whole nanoseconds and the output is read half a nanosecond later
  always begin
    #1.0;
    in_i = carrier + 2.0 * tone * $cos(3.14159265358979 * SPACING_HZ * $realtime * 1.0e-9);
    in_q = 0.0;
  end

  // EN falls first, because only its edge clears the sequencer in simulation
  initial begin
    #10 en = 1'b0;
    #90 en = 1'b1;
    #1000;
    if (ready !== 1'b1) $fatal(1, "READY is not high 1 us after EN");
    file = $fopen(out_name, "w");
    if (file == 0) $fatal(1, "cannot write %s", out_name);
    $fwrite(file, "time out_i out_q\n");
    #(RECORD_START_NS - $realtime + 0.5);
    repeat (RECORD_COUNT) begin
      $fwrite(file, "%.9e %.12e %.12e\n", ($realtime - 0.5) * 1.0e-9, out_i, out_q);
      #1.0;
    end
    $fclose(file);
    $finish;
  end

endmodule
