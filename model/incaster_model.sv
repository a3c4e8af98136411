`timescale 1ns / 1ps

// incaster_model: real-number model of the transmit path on the complex envelope, behind the sequencer
// IN_I, IN_Q is the carrier's envelope at INP-INN, in volts peak differential of the 100 ohm source's open-circuit voltage
// OUT_I, OUT_Q is the envelope at the antenna pin, in volts peak across 50 ohm
module incaster_model #(
  parameter string PARAMS = "incaster_tt.params",
  parameter real   STEP_NS = 1.0
) (
  input  real  VDD,
  input  logic CLK,
  input  logic EN,
  input  logic GAIN0,
  input  logic GAIN1,
  input  logic GAIN2,
  input  logic GAIN3,
  output logic READY,
  input  real  IN_I,
  input  real  IN_Q,
  output real  OUT_I,
  output real  OUT_Q
);

  // sequencer
  logic       bias_en;
  logic       vga_en;
  logic       pa_en;
  logic [8:1] thermometer;

  incaster_ctrl ctrl (
    .CLK(CLK),
    .EN(EN),
    .GAIN0(GAIN0),
    .GAIN1(GAIN1),
    .GAIN2(GAIN2),
    .GAIN3(GAIN3),
    .BIAS_EN(bias_en),
    .VGA_EN(vga_en),
    .PA_EN(pa_en),
    .READY(READY),
    .T(thermometer)
  );

  // parameters of one corner
  bit  parameters_read = 1'b0;
  real vdd_low, vdd_high;
  real gain_low_db[0:8];
  real gain_high_db[0:8];
  real vga_k2, vga_k4, vga_input_max;
  real amam_c1, amam_c3, amam_c5, amam_drive_max;
  real ampm_c0, ampm_c2, ampm_c4;
  real bias_tau_ns, core_tau_ns;

  function automatic void set_parameter(string name, real value);
    int code;
    if (name == "vdd_low") vdd_low = value;
    else if (name == "vdd_high") vdd_high = value;
    else if ($sscanf(name, "gain_low_db_%d", code) == 1 && code >= 0 && code <= 8) gain_low_db[code] = value;
    else if ($sscanf(name, "gain_high_db_%d", code) == 1 && code >= 0 && code <= 8) gain_high_db[code] = value;
    else if (name == "vga_k2") vga_k2 = value;
    else if (name == "vga_k4") vga_k4 = value;
    else if (name == "vga_input_max") vga_input_max = value;
    else if (name == "amam_c1") amam_c1 = value;
    else if (name == "amam_c3") amam_c3 = value;
    else if (name == "amam_c5") amam_c5 = value;
    else if (name == "amam_drive_max") amam_drive_max = value;
    else if (name == "ampm_c0") ampm_c0 = value;
    else if (name == "ampm_c2") ampm_c2 = value;
    else if (name == "ampm_c4") ampm_c4 = value;
    else if (name == "bias_tau") bias_tau_ns = value * 1e9;
    else if (name == "core_tau") core_tau_ns = value * 1e9;
    else $fatal(1, "%s: unknown parameter %s", PARAMS, name);
  endfunction

  // every line is a name and a number, and a line starting with # is a comment
  // each name must appear, because a missing gain or time constant would quietly read as zero
  localparam int COUNT = 32;

  initial begin
    int    file;
    int    found;
    string line;
    string name;
    real   value;

    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "cannot open the model's parameters %s", PARAMS);
    found = 0;
    while ($fgets(line, file)) begin
      if (line.len() > 0 && line.substr(0, 0) != "#" && line != "\n") begin
        if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "%s: cannot read '%s'", PARAMS, line);
        set_parameter(name, value);
        found++;
      end
    end
    $fclose(file);
    if (found != COUNT) $fatal(1, "%s holds %0d parameters, not %0d", PARAMS, found, COUNT);
    if (vdd_high <= vdd_low) $fatal(1, "%s: vdd_high is not above vdd_low", PARAMS);
    if (amam_drive_max <= 0.0 || vga_input_max <= 0.0 || bias_tau_ns <= 0.0 || core_tau_ns <= 0.0) $fatal(1, "%s: a range or time constant is not positive", PARAMS);
    parameters_read = 1'b1;
  end

  // gain of the VGA in dB, straight between the two supplies and held beyond them
  function automatic real vga_gain_db(int code, real supply);
    real fraction;
    fraction = (supply - vdd_low) / (vdd_high - vdd_low);
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    return gain_low_db[code] + fraction * (gain_high_db[code] - gain_low_db[code]);
  endfunction

  // compression of the vga's input pair, the same at every code, held beyond the sweep
  function automatic real vga_compression(real level);
    if (level > vga_input_max) level = vga_input_max;
    return 1.0 + vga_k2 * level ** 2 + vga_k4 * level ** 4;
  endfunction

  // core and match: output amplitude and phase against the VGA's open-circuit output amplitude
  // the fitted polynomials hold only up to the top of the sweep, so the output stays there beyond it
  function automatic real amam(real drive);
    if (drive > amam_drive_max) drive = amam_drive_max;
    return amam_c1 * drive + amam_c3 * drive ** 3 + amam_c5 * drive ** 5;
  endfunction

  function automatic real ampm(real drive);
    if (drive > amam_drive_max) drive = amam_drive_max;
    return ampm_c0 + ampm_c2 * drive ** 2 + ampm_c4 * drive ** 4;
  endfunction

  // wake-up: the reference after BIAS_EN, then the output stage after PA_EN, each a single pole
  real bias_since, pa_since;
  real now;

  always @(posedge bias_en) bias_since = $realtime;
  always @(posedge pa_en) pa_since = $realtime;

  always begin
    #(STEP_NS) now = $realtime;
  end

  function automatic real settled(logic enable, real since, real tau_ns);
    if (enable !== 1'b1) return 0.0;
    return 1.0 - $exp(-($realtime - since) / tau_ns);
  endfunction

  // output envelope
  int  code;
  real magnitude, drive, phase, amplitude, turn;

  always @(now or IN_I or IN_Q or VDD or thermometer or bias_en or vga_en or pa_en) begin
    code = $countones(thermometer);
    magnitude = $sqrt(IN_I * IN_I + IN_Q * IN_Q);
    drive = magnitude * vga_compression(magnitude) * 10.0 ** (vga_gain_db(code, VDD) / 20.0);
    turn = (drive > 0.0) ? $atan2(IN_Q, IN_I) : 0.0;
    amplitude = amam(drive) * settled(bias_en, bias_since, bias_tau_ns)
              * settled(vga_en & pa_en, pa_since, core_tau_ns);
    phase = turn + ampm(drive);
    OUT_I = amplitude * $cos(phase);
    OUT_Q = amplitude * $sin(phase);
  end

  // range checks
  // a value within 0.01% of a range end counts as inside, because the ends are measured amplitudes and the
  // bench's own sweep lands a few parts in ten million beyond them
  localparam real MARGIN = 1.0e-4;

  function automatic bit beyond(real value, real low, real high);
    return value < low * (1.0 - MARGIN) || value > high * (1.0 + MARGIN);
  endfunction

  // a supply ramping from 0 V with EN low must not warn, so nothing is checked while the bias is off
  wire checking = parameters_read && bias_en === 1'b1;
  wire vdd_outside = checking && beyond(VDD, vdd_low, vdd_high);
  wire input_outside = checking && beyond(magnitude, 0.0, vga_input_max);
  wire drive_outside = checking && beyond(drive, 0.0, amam_drive_max);

  always @(posedge vdd_outside)
    $warning("VDD = %g V is outside vdd_low to vdd_high (%g to %g V), so the gain is held at the nearer end",
             VDD, vdd_low, vdd_high);

  always @(posedge input_outside)
    $warning("input = %g V is above vga_input_max (%g V), so the VGA's compression is held there",
             magnitude, vga_input_max);

  always @(posedge drive_outside)
    $warning("drive = %g V is above amam_drive_max (%g V), so the output and its phase are held there",
             drive, amam_drive_max);

endmodule
