`timescale 1ns / 1ps

// Icarus 13 cannot pass a string parameter on to an instance, so the path comes in as a macro
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params/incaster_tt.params"
`endif

module logic_tb;

  localparam real PERIOD = 41.667;
  localparam real HALF = PERIOD / 2.0;
  localparam real SETTLE = 10.0;
  localparam real INPUT = 0.3;

  // wake-up cycles counted from the synchronised EN edge
  localparam int BIAS_AT = 0;
  localparam int VGA_AT = 7;
  localparam int PA_AT = 9;
  localparam int READY_AT = 15;
  localparam int SYNC_EDGES = 2;

  logic       clk = 1'b0;
  logic       running = 1'b1;
  logic       en = 1'bx;
  logic [3:0] gain = 4'bx;
  real        vdd = 1.8;
  real        in_i = 0.0;
  real        in_q = 0.0;
  logic       ready;
  real        out_i, out_q;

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

  // clock, held at its level while stopped
  always begin
    #(HALF);
    if (running) clk = !clk;
  end

  int checks = 0;
  int failures = 0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("failed: %s at %0.3f ns", what, $realtime);
    end
  endtask

  function automatic logic [8:1] thermometer(input int code);
    return (code >= 8) ? 8'hff : 8'((1 << code) - 1);
  endfunction

  function automatic real amplitude();
    return $sqrt(out_i * out_i + out_q * out_q);
  endfunction

  function automatic bit all_low();
    return model.ctrl.BIAS_EN === 1'b0 && model.ctrl.VGA_EN === 1'b0 && model.ctrl.PA_EN === 1'b0
        && model.ctrl.READY === 1'b0 && ready === 1'b0 && model.ctrl.T === 8'h00;
  endfunction

  // enables expected at a cycle after sync, negative before it
  task automatic check_enables(input int cycle, input string label);
    string where;
    where = $sformatf("%s, cycle %0d", label, cycle);
    check(model.ctrl.BIAS_EN === (cycle >= BIAS_AT), {where, ": BIAS_EN"});
    check(model.ctrl.VGA_EN === (cycle >= VGA_AT), {where, ": VGA_EN"});
    check(model.ctrl.PA_EN === (cycle >= PA_AT), {where, ": PA_EN"});
    check(model.ctrl.READY === (cycle >= READY_AT), {where, ": READY"});
    check(ready === model.ctrl.READY, {where, ": model READY"});
  endtask

  task automatic next_edge();
    @(posedge clk);
    #(SETTLE);
  endtask

  // EN rises in the high or the low half of the clock
  task automatic raise_enable(input bit in_low_half);
    @(posedge clk);
    #(in_low_half ? HALF + 5.0 : 5.0);
    en = 1'b1;
  endtask

  task automatic lower_enable(input string label);
    en = 1'b0;
    #5.0;
    check(all_low(), {label, ": outputs low without a clock edge"});
    check(amplitude() == 0.0, {label, ": model output off"});
  endtask

  // one whole wake-up, every enable checked at every edge
  task automatic wake_up(input bit in_low_half, input string label);
    raise_enable(in_low_half);
    for (int edge_count = 1; edge_count <= SYNC_EDGES + READY_AT + 3; edge_count++) begin
      next_edge();
      check_enables(edge_count - SYNC_EDGES, label);
    end
  endtask

  task automatic idle(input int edges, input string label);
    for (int index = 0; index < edges; index++) begin
      next_edge();
      check(all_low(), {label, ": outputs stay low"});
    end
  endtask

  // reset: every register unknown, then EN lowered
  int reset_unknowns = 0;

  task automatic count_unknowns(inout logic [11:0] unknown);
    logic [11:0] levels;
    levels = {model.ctrl.BIAS_EN, model.ctrl.VGA_EN, model.ctrl.PA_EN, model.ctrl.READY, model.ctrl.T};
    for (int bit_index = 0; bit_index < 12; bit_index++) begin
      if (levels[bit_index] !== 1'b0 && levels[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
    end
  endtask

  task automatic reset_test();
    logic [11:0] unknown;
    unknown = '0;
    repeat (3) @(posedge clk);
    #5.0;
    en = 1'b0;
    #5.0;
    count_unknowns(unknown);
    repeat (2) next_edge();
    count_unknowns(unknown);
    reset_unknowns = $countones(unknown);
    check(ready === 1'b0, "reset: model READY low");
  endtask

  // output level when READY rises, against its settled level
  real level_at_ready = -1.0;

  always @(posedge ready) level_at_ready = amplitude();

  real ready_level_db = 0.0;

  task automatic settling_test();
    real final_level;
    gain = 4'd8;
    in_i = INPUT;
    idle(4, "settling");
    level_at_ready = -1.0;
    wake_up(1'b1, "settling");
    #2000.0;
    final_level = amplitude();
    check(final_level > 0.0, "settling: model output on");
    check(level_at_ready >= 0.0, "settling: READY rose");
    if (final_level > 0.0 && level_at_ready > 0.0) begin
      ready_level_db = 20.0 * $log10(level_at_ready / final_level);
      check(ready_level_db >= -1.0 && ready_level_db <= 1.0,
            $sformatf("settling: output %0.3f dB from its final level when READY rises", ready_level_db));
    end
    lower_enable("settling");
  endtask

  // every code while enabled, and the model's output follows the thermometer
  task automatic gain_test();
    real level[0:15];
    logic [8:1] previous;
    wake_up(1'b0, "gain");
    for (int code = 0; code < 16; code++) begin
      previous = model.ctrl.T;
      @(posedge clk);
      #5.0;
      gain = 4'(code);
      // two synchroniser stages and the decode register, so the new code shows at the third edge
      for (int edge_count = 1; edge_count <= 5; edge_count++) begin
        next_edge();
        if (edge_count < 3) check(model.ctrl.T === previous, $sformatf("gain %0d, edge %0d: T holds the old code", code, edge_count));
        else check(model.ctrl.T === thermometer(code), $sformatf("gain %0d, edge %0d: T decoded", code, edge_count));
        check(ready === 1'b1 && model.ctrl.PA_EN === 1'b1, $sformatf("gain %0d: enables stay high", code));
      end
      #100.0;
      level[code] = amplitude();
    end
    for (int code = 1; code < 16; code++) begin
      if (code <= 8) check(level[code] > level[code - 1], $sformatf("gain %0d: output above code %0d", code, code - 1));
      else check($abs(level[code] - level[8]) <= 1e-6 * level[8], $sformatf("gain %0d: output as at code 8", code));
    end
    lower_enable("gain");
  endtask

  // EN lowered after every edge of the wake-up, in either half of the clock
  task automatic fall_test();
    string label;
    for (int last = 1; last <= SYNC_EDGES + READY_AT + 3; last++) begin
      for (int half = 0; half < 2; half++) begin
        if (half) label = $sformatf("EN falls after edge %0d in the low half", last);
        else label = $sformatf("EN falls after edge %0d in the high half", last);
        raise_enable(1'b0);
        for (int edge_count = 1; edge_count < last; edge_count++) begin
          next_edge();
          check_enables(edge_count - SYNC_EDGES, label);
        end
        @(posedge clk);
        #(half ? HALF + 5.0 : 5.0);
        lower_enable(label);
        idle(3, label);
      end
    end
  endtask

  // short EN pulses, start after the rising edge and width in ns
  function automatic real pulse_start(input int index);
    case (index)
      0: return 5.0;
      1: return HALF - 10.0;
      2: return HALF + 5.0;
      default: return PERIOD - 10.0;
    endcase
  endfunction

  function automatic real pulse_width(input int index);
    case (index)
      0: return 10.0;
      1: return 20.0;
      2: return 10.0;
      default: return 35.0;
    endcase
  endfunction

  // EN pulses shorter than a clock period must not start the sequence
  task automatic pulse_test();
    for (int index = 0; index < 4; index++) begin
      @(posedge clk);
      #(pulse_start(index));
      en = 1'b1;
      #(pulse_width(index));
      lower_enable($sformatf("pulse %0d", index));
      idle(SYNC_EDGES + READY_AT + 2, $sformatf("pulse %0d", index));
    end
    wake_up(1'b0, "after the pulses");
    lower_enable("after the pulses");
  endtask

  // clock stopped high or low at several steps, the sequence holds with READY low
  task automatic stopped_clock_test();
    int stops[0:3];
    string label;
    stops[0] = 1;
    stops[1] = 4;
    stops[2] = 8;
    stops[3] = 13;
    for (int index = 0; index < 4; index++) begin
      if (index % 2) label = $sformatf("clock stopped low after edge %0d", stops[index]);
      else label = $sformatf("clock stopped high after edge %0d", stops[index]);
      raise_enable(1'b0);
      for (int edge_count = 1; edge_count <= stops[index]; edge_count++) begin
        next_edge();
        check_enables(edge_count - SYNC_EDGES, label);
      end
      if (index % 2) @(negedge clk);
      #1.0;
      running = 1'b0;
      repeat (30) begin
        #100.0;
        check_enables(stops[index] - SYNC_EDGES, label);
      end
      running = 1'b1;
      for (int edge_count = stops[index] + 1; edge_count <= SYNC_EDGES + READY_AT + 2; edge_count++) begin
        next_edge();
        check_enables(edge_count - SYNC_EDGES, {label, ", restarted"});
      end
      lower_enable(label);
      idle(2, label);
    end

    // no clock at all while EN rises
    @(negedge clk);
    #1.0;
    running = 1'b0;
    en = 1'b1;
    repeat (30) begin
      #100.0;
      check(all_low(), "EN raised with no clock");
    end
    running = 1'b1;
    lower_enable("EN raised with no clock");
    idle(2, "EN raised with no clock");
  endtask

  // simulated time bound, a count of nanoseconds rather than a wall-clock limit
  initial begin
    #200000.0;
    $display("logic_tb: simulated time bound reached");
    $fatal(1);
  end

  initial begin
    reset_test();
    gain = 4'd8;
    idle(2, "after reset");
    settling_test();
    idle(2, "after settling");
    gain_test();
    idle(2, "after gain");
    gain = 4'd5;
    wake_up(1'b1, "code 5, EN in the low half");
    lower_enable("code 5");
    fall_test();
    pulse_test();
    stopped_clock_test();
    wake_up(1'b0, "last wake-up");
    lower_enable("last wake-up");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("ready_level_db = %0.4f", ready_level_db);
    $finish;
  end

endmodule
