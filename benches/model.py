#!/usr/bin/env python3
"""Parameters of the real-number model at one corner, from its blocks on transistors, and the model's figures."""
import cmath
import math
import os
import re
import resource
import string
import subprocess
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, os.path.join(BENCHES, "post"))
from operating import (CHIP_CURRENT, OUTPUT_CURRENT, check_window, need, printed_values,  # noqa: E402
                       reference_window, run_conditions)
from waves import (CARRIER_HZ, MeasurementError, _integral, _span, _window, column, dbm, in_window,  # noqa: E402
                   operating_point_fell_back, read_table)
import startup  # noqa: E402

TEMPLATES = os.path.join(BENCHES, "model")
BOARD = os.path.join(BENCHES, "board.sp")
PATH = os.path.join(ROOT, "spice", "incaster_path.spice")
SOURCES = [os.path.join(ROOT, "rtl", "incaster_ctrl.sv"), os.path.join(ROOT, "model", "incaster_model.sv"),
           os.path.join(BENCHES, "model_tb.sv")]

SUPPLY_ENDS = (1.62, 1.98)
CODES = range(9)
STATED_INPUT_V = 0.3
TONE_DBM = -9.0
TONE_TOLERANCE_DB = 0.01
TONE_TRIES = 8
SPACING_HZ = 1e6
SETTLED_DB = 1.0

# reference outputs, the vga with the reference, and the core's bias without the output device
REFERENCE_OUTPUTS = ("ib_vga_ua", "ib_bal_ua", "ib_out_ua")
VGA_CURRENT_MA = 1.6
BLOCK_LOW, BLOCK_HIGH = 0.6, 1.5

# the core's bias with the reference follows the reference like the chip's current without the output
# device, and the balun's offset sink adds to it where the lvt threshold is low (ff_hot)
CORE_BIAS_CURRENT = CHIP_CURRENT._replace(typical=2.03)

# drive staircase of the core, as fractions of the stated drive
LEVELS = (0.1, 0.3, 0.5, 0.7, 0.85, 1.0, 1.2, 1.4, 1.7, 2.0)
STATED_LEVEL = LEVELS.index(1.0)
FIRST_CYCLES = 8
LEVEL_CYCLES = 5
MEASURED_CYCLES = 2
LEVEL_EDGE_S = 0.5e-9
TAIL_S = 50e-12
CORE_STEP = "25p"

# PA_EN edge with the carrier on
EDGE_S = 2e-9
SETTLE_STOP = "220n"
SETTLE_STEP = "50p"
STEADY_CYCLES = 10

# whole chain, power over its last cycles
CHAIN_CYCLES = 10

# the model's 1 dB point lies this many time constants after its enable
CORE_TAU_PER_SETTLE = math.log(1 / (1 - 10 ** (-SETTLED_DB / 20)))
BIAS_TAU_PER_SETTLE = math.log(1 / startup.BAND)


# measurements

def complex_fundamental(time, values, stop, cycles, frequency=CARRIER_HZ):
    """Complex envelope of the component at frequency over whole cycles ending at stop.

    A sine of amplitude a gives -ja, so the ratio of two such values is gain and phase.
    """
    start = stop - cycles / frequency
    _window(time, start, stop)
    omega = 2 * math.pi * frequency
    first, last = _span(time, start, stop)
    time, values = time[first:last], values[first:last]
    cosine = [value * math.cos(omega * moment) for moment, value in zip(time, values)]
    sine = [value * math.sin(omega * moment) for moment, value in zip(time, values)]
    span = stop - start
    return complex(2 * _integral(time, cosine, start, stop) / span, -2 * _integral(time, sine, start, stop) / span)


def staircase(levels, drive):
    """Envelope of the core's drive as pwl pairs, and the end time of each level."""
    period = 1 / CARRIER_HZ
    points = [(0.0, levels[0] * drive)]
    ends = []
    moment = FIRST_CYCLES * period
    for level, previous in zip(levels[1:], levels):
        ends.append(moment)
        points.append((moment, previous * drive))
        points.append((moment + LEVEL_EDGE_S, level * drive))
        moment += LEVEL_CYCLES * period
    ends.append(moment)
    return points, ends


def level_points(table, ends, output_name="v(ant)"):
    """(drive, output amplitude, phase) of each level, over its last cycles."""
    time = column(table, "time")
    drive = column(table, "drive")
    output = column(table, output_name)
    points = []
    reference = None
    for end in ends:
        into = complex_fundamental(time, drive, end, MEASURED_CYCLES)
        out = complex_fundamental(time, output, end, MEASURED_CYCLES)
        if abs(into) == 0 or abs(out) == 0:
            raise MeasurementError(f"no drive or no output in the level ending at {end * 1e9:.2f} ns")
        ratio = out / into
        phase = cmath.phase(ratio)
        if reference is not None:
            # unwrapped against the level below
            phase = reference + cmath.phase(ratio / cmath.rect(1, reference))
        reference = phase
        points.append((abs(into), abs(out), phase))
    return points


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    scale = max(abs(value) for row in matrix for value in row)
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda index: abs(rows[index][pivot]))
        if abs(rows[best][pivot]) <= 1e-12 * scale:
            raise MeasurementError("the fit is singular: too few distinct drive levels")
        rows[pivot], rows[best] = rows[best], rows[pivot]
        for index in range(pivot + 1, size):
            factor = rows[index][pivot] / rows[pivot][pivot]
            rows[index] = [value - factor * lead for value, lead in zip(rows[index], rows[pivot])]
    result = [0.0] * size
    for index in reversed(range(size)):
        known = sum(rows[index][column] * result[column] for column in range(index + 1, size))
        result[index] = (rows[index][size] - known) / rows[index][index]
    return result


def fit_powers(drives, values, powers):
    """Least-squares coefficients of sum(c * drive ** power) over the given powers."""
    if len(drives) != len(values) or len(drives) < len(powers):
        raise MeasurementError(f"{len(drives)} points cannot fit {len(powers)} coefficients")
    basis = [[drive ** power for power in powers] for drive in drives]
    matrix = [[sum(row[i] * row[j] for row in basis) for j in range(len(powers))] for i in range(len(powers))]
    vector = [sum(row[i] * value for row, value in zip(basis, values)) for i in range(len(powers))]
    return solve(matrix, vector)


def polynomial(coefficients, powers, drive):
    return sum(coefficient * drive ** power for coefficient, power in zip(coefficients, powers))


def thevenin(impedance_re, impedance_im, frequency=CARRIER_HZ):
    """Resistance and capacitance a side, in parallel, from the differential output impedance."""
    impedance = complex(impedance_re, impedance_im)
    if impedance == 0:
        raise MeasurementError("the vga's output impedance is zero")
    admittance = 2 / impedance
    if admittance.real <= 0 or admittance.imag < 0:
        raise MeasurementError(f"the vga's output impedance {impedance:.4g} ohm is no resistor and capacitor")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def settle_time(time, output, edge, expected, band_db=SETTLED_DB, frequency=CARRIER_HZ):
    """End of the last whole cycle after the edge whose amplitude lies outside band_db of expected.

    The cycles are counted from the edge. The run must end with STEADY_CYCLES cycles inside the band.
    """
    if expected <= 0:
        raise MeasurementError("the expected amplitude is not positive")
    period = 1 / frequency
    count = int((time[-1] - edge) / period + 1e-9)
    if count <= STEADY_CYCLES:
        raise MeasurementError("the run ends too soon after the edge")
    low, high = expected * 10 ** (-band_db / 20), expected * 10 ** (band_db / 20)
    last_outside = None
    for index in range(count):
        stop = edge + (index + 1) * period
        amplitude = abs(complex_fundamental(time, output, stop, 1, frequency))
        if not low <= amplitude <= high:
            last_outside = index
    if last_outside is None:
        raise MeasurementError("the output is inside the band from the edge on")
    if last_outside >= count - STEADY_CYCLES:
        return None
    return (last_outside + 1) * period


def component(table, frequency):
    """Complex amplitude of the output envelope at an offset frequency, over the whole record.

    The record must hold whole periods of the frequency, so that the other components vanish.
    """
    time = column(table, "time")
    in_phase = column(table, "out_i")
    quadrature = column(table, "out_q")
    count = len(time)
    step = (time[-1] - time[0]) / (count - 1)
    if any(abs(later - earlier - step) > 1e-3 * step for earlier, later in zip(time, time[1:])):
        raise MeasurementError("the model's record is not evenly sampled")
    periods = count * step * frequency
    if abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"the record holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    total = 0j
    for moment, real, imaginary in zip(time, in_phase, quadrature):
        total += complex(real, imaginary) * cmath.exp(-2j * math.pi * frequency * moment)
    return total / count


def two_tone(table, spacing=SPACING_HZ):
    """Tone powers and third-order products of the model's output, and the worse product in dBc."""
    half = spacing / 2
    lower, upper = abs(component(table, -half)), abs(component(table, half))
    lower_product, upper_product = abs(component(table, -3 * half)), abs(component(table, 3 * half))
    largest = max(abs(complex(real, imaginary)) for real, imaginary in
                  zip(column(table, "out_i"), column(table, "out_q")))
    if min(lower, upper) <= 1e-6 * largest:
        raise MeasurementError("the model gives no tone")
    floor = 1e-12 * max(lower, upper)
    result = {
        "tone_lower_dbm": dbm(lower),
        "tone_upper_dbm": dbm(upper),
        "im3_lower_dbc": 20 * math.log10(max(lower_product, floor) / lower),
        "im3_upper_dbc": 20 * math.log10(max(upper_product, floor) / upper),
    }
    result["tone_dbm"] = 10 * math.log10((10 ** (result["tone_lower_dbm"] / 10) + 10 ** (result["tone_upper_dbm"] / 10)) / 2)
    result["im3_dbc"] = max(result["im3_lower_dbc"], result["im3_upper_dbc"])
    return result


def carrier_amplitude(table, spread=1e-6):
    """Amplitude of a steady model output, which must not move over the record."""
    magnitudes = [abs(complex(real, imaginary)) for real, imaginary in
                  zip(column(table, "out_i"), column(table, "out_q"))]
    level = sum(magnitudes) / len(magnitudes)
    if level <= 0:
        raise MeasurementError("the model gives no output")
    if max(magnitudes) - min(magnitudes) > spread * level:
        raise MeasurementError("the model's output still moves over the record")
    return level


def pout_error(model_dbm, chain_dbm):
    return abs(model_dbm - chain_dbm)


# parameter file

def gain_names(prefix):
    return [f"{prefix}_{code}" for code in CODES]


def parameter_lines(corner, parameters):
    lines = [f"# incaster_model parameters at {corner}, from the blocks on transistors, every cell extracted"]
    for name, value in parameters.items():
        lines.append(f"{name} {value:.9g}")
    return "\n".join(lines) + "\n"


def compression(points):
    """Relative third- and fifth-order terms of the vga's output against its input amplitude.

    The fit is made on the gain of each level, so that the small levels, which set the two-tone
    products, weigh as much as the large ones.
    """
    drives = [point[0] for point in points]
    if min(drives) <= 0:
        raise MeasurementError("a level of the vga's drive is not positive")
    linear, cubic, quintic = fit_powers(drives, [point[1] / point[0] for point in points], (0, 2, 4))
    if linear <= 0:
        raise MeasurementError("the vga's fitted gain is not positive")
    return cubic / linear, quintic / linear


def model_parameters(low, high, vga, amam, ampm, drive_max, bias_tau, core_tau):
    parameters = {"vdd_low": SUPPLY_ENDS[0], "vdd_high": SUPPLY_ENDS[1]}
    for code in CODES:
        parameters[f"gain_low_db_{code}"] = low[code]
    for code in CODES:
        parameters[f"gain_high_db_{code}"] = high[code]
    parameters.update(vga_k2=vga[0], vga_k4=vga[1], vga_input_max=vga[2])
    parameters.update(amam_c1=amam[0], amam_c3=amam[1], amam_c5=amam[2], amam_drive_max=drive_max,
                      ampm_c0=ampm[0], ampm_c2=ampm[1], ampm_c4=ampm[2], bias_tau=bias_tau, core_tau=core_tau)
    return parameters


# runs

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def write_deck(folder, template, name, header, netlist, values, path=False):
    """The template with the kit header, the cells, the board and its values put in."""
    try:
        with open(os.path.join(TEMPLATES, template)) as handle:
            title, rest = handle.read().split("\n", 1)
    except OSError as error:
        raise MeasurementError(f"cannot read {template}: {error.strerror}") from error
    try:
        rest = string.Template(rest).substitute(values)
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{template}: no value for {error}") from None
    includes = [header, netlist, BOARD] + ([PATH] if path else [])
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(title + "\n" + "".join(f".include {include}\n" for include in includes) + rest)
    return deck


def simulate(folder, deck):
    log = deck[:-3] + ".log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder, stdout=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{os.path.basename(deck)}: {seconds:.1f} s of CPU", file=sys.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}, see {log}")
    with open(log, errors="replace") as handle:
        text = handle.read()
    if re.search(r"(?im)^\s*error\b", text):
        raise MeasurementError(f"ngspice reported an error, see {log}")
    return log


def reference_problems(values, log, where, conditions):
    problems = []
    if operating_point_fell_back(log):
        problems.append(f"{where}: the operating point converged only by the transient fallback")
    for name in REFERENCE_OUTPUTS:
        in_window(f"{where}: {name}", need(values, name), *reference_window(name, conditions), problems)
    return problems


def vga_run(folder, header, netlist, supply, conditions, problems):
    deck = write_deck(folder, "vga.sp", f"vga_{supply:g}", header, netlist, {"supply": f"{supply:g}"})
    log = simulate(folder, deck)
    values = printed_values(log)
    problems.extend(reference_problems(values, log, f"vga at {supply:g} V", conditions._replace(vdd=supply)))
    in_window(f"vga at {supply:g} V: supply current (mA)", need(values, "vga_ma"), BLOCK_LOW * VGA_CURRENT_MA,
              BLOCK_HIGH * VGA_CURRENT_MA, problems)
    return {
        "gain_db": [need(values, f"gain_code{code}_db") for code in CODES],
        "level_v": need(values, "level_v"),
        "zout": (need(values, "zout_re"), need(values, "zout_im")),
    }


def vga_drive_run(folder, header, netlist, problems):
    points, ends = staircase(LEVELS, STATED_INPUT_V)
    values = {"envelope": " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points), "step": CORE_STEP,
              "stop": f"{ends[-1] + TAIL_S:.9g}", "table": "vga_drive.txt"}
    log = simulate(folder, write_deck(folder, "vga_drive.sp", "vga_drive", header, netlist, values))
    if operating_point_fell_back(log):
        problems.append("vga drive: the operating point converged only by the transient fallback")
    return level_points(read_table(os.path.join(folder, "vga_drive.txt")), ends, "output")


def core_run(folder, header, netlist, source, drive, conditions, problems):
    points, ends = staircase(LEVELS, drive)
    values = dict(source, envelope=" ".join(f"{moment:.6g} {level:.6g}" for moment, level in points),
                  pa_en="0 {vdd} 1 {vdd}", step=CORE_STEP, stop=f"{ends[-1] + TAIL_S:.9g}", table="core.txt")
    log = simulate(folder, write_deck(folder, "core.sp", "core", header, netlist, values))
    values = printed_values(log)
    problems.extend(reference_problems(values, log, "core", conditions))
    check_window("core: output device current (mA)", need(values, "iout_ma"), OUTPUT_CURRENT, conditions, problems)
    check_window("core: bias current (mA)", need(values, "ibias_ma"), CORE_BIAS_CURRENT, conditions, problems)
    return level_points(read_table(os.path.join(folder, "core.txt")), ends)


def settle_run(folder, header, netlist, source, drive, expected, conditions, problems):
    values = dict(source, envelope=f"0 {drive:.6g} 1 {drive:.6g}",
                  pa_en=f"0 0 {EDGE_S:.6g} 0 {EDGE_S + 200e-12:.6g} {{vdd}}", step=SETTLE_STEP, stop=SETTLE_STOP,
                  table="settle.txt")
    log = simulate(folder, write_deck(folder, "core.sp", "settle", header, netlist, values))
    problems.extend(reference_problems(printed_values(log), log, "core settling", conditions))
    table = read_table(os.path.join(folder, "settle.txt"))
    time = column(table, "time")
    edge = startup.enable_edge(time, column(table, "enable"), column(table, "supply"))
    settled = settle_time(time, column(table, "v(ant)"), edge, expected)
    if settled is None:
        problems.append("core settling: the output is not within 1 dB of its steady amplitude by the end of the run")
    return settled


def bias_run(folder, header, netlist, conditions, problems):
    log = simulate(folder, write_deck(folder, "bias.sp", "bias", header, netlist, {}, path=True))
    if operating_point_fell_back(log):
        problems.append("bias: the operating point converged only by the transient fallback")
    own = []
    result = startup.figures(read_table(os.path.join(folder, "startup.txt")), conditions, own)
    problems.extend(f"bias: {problem}" for problem in own)
    return result.get("settle_ns")


def chain_run(folder, header, netlist, conditions, problems):
    log = simulate(folder, write_deck(folder, "chain.sp", "chain", header, netlist, {}, path=True))
    if operating_point_fell_back(log):
        problems.append("chain: the operating point converged only by the transient fallback")
    values = printed_values(log)
    check_window("chain: output device current (mA)", need(values, "iout_ma"), OUTPUT_CURRENT, conditions, problems)
    check_window("chain: chip current (mA)", need(values, "ichip_ma"), CHIP_CURRENT, conditions, problems)
    table = read_table(os.path.join(folder, "chain.txt"))
    time = column(table, "time")
    stop = time[-1]
    return dbm(abs(complex_fundamental(time, column(table, "v(ant)"), stop, CHAIN_CYCLES)))


class OutOfReach(MeasurementError):
    pass


class Model:
    """The model in Icarus, compiled once against one parameter file."""

    def __init__(self, folder, parameters, supply):
        self.folder = folder
        self.supply = supply
        self.program = os.path.join(folder, "model_tb.vvp")
        done = subprocess.run(["iverilog", "-g2012", "-o", self.program, f'-DPARAMETER_FILE="{parameters}"']
                              + SOURCES, cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasurementError(f"iverilog failed: {done.stderr.strip()}")

    def run(self, name, **drive):
        record = os.path.join(self.folder, f"{name}.txt")
        arguments = [f"+{key}={value:.9g}" for key, value in drive.items()]
        done = subprocess.run(["vvp", "-n", self.program, f"+vdd={self.supply:g}", f"+out={record}"] + arguments,
                              cwd=self.folder, capture_output=True, text=True)
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(done.stdout + done.stderr)
        if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
            raise MeasurementError(f"the model's run {name} failed, see {name}.log")
        return read_table(record)


def tone_search(model, first_guess):
    """Two-tone result with each tone at TONE_DBM, found by scaling the input."""
    tone = first_guess
    best = -math.inf
    for attempt in range(TONE_TRIES):
        result = two_tone(model.run(f"two_tone_{attempt}", tone=tone))
        miss = result["tone_dbm"] - TONE_DBM
        if abs(miss) <= TONE_TOLERANCE_DB:
            result["tone_input_v"] = tone
            return result
        best = max(best, result["tone_dbm"])
        tone *= 10 ** (-miss / 20)
    raise OutOfReach(f"no input gives {TONE_DBM} dBm a tone within {TONE_TRIES} runs; the most was {best:.2f} dBm")


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    conditions = run_conditions()
    supply = conditions.vdd
    problems = []

    # vga at both supply ends, and at the corner's own supply, which the core sees
    vga = {end: vga_run(folder, header, netlist, end, conditions, problems) for end in SUPPLY_ENDS}
    if not any(abs(supply - end) < 1e-6 for end in SUPPLY_ENDS):
        vga[supply] = vga_run(folder, header, netlist, supply, conditions, problems)
    own = next(result for end, result in vga.items() if abs(end - supply) < 1e-6)
    resistance, capacitance = thevenin(*own["zout"])
    source = {"level": f"{own['level_v']:.6g}", "resistance": f"{resistance:.6g}", "capacitance": f"{capacitance:.6g}"}
    drive = STATED_INPUT_V * 10 ** (own["gain_db"][8] / 20)

    # vga's own compression at code 8 and the run's supply
    vga_points = vga_drive_run(folder, header, netlist, problems)
    vga_terms = compression(vga_points)

    # core and match
    points = core_run(folder, header, netlist, source, drive, conditions, problems)
    drives = [point[0] for point in points]
    amam = fit_powers(drives, [point[1] for point in points], (1, 3, 5))
    ampm = fit_powers(drives, [point[2] for point in points], (0, 2, 4))
    expected = points[STATED_LEVEL][1]
    settled = settle_run(folder, header, netlist, source, drive, expected, conditions, problems)
    settle_ns = bias_run(folder, header, netlist, conditions, problems)
    pout_chain = chain_run(folder, header, netlist, conditions, problems)

    if problems:
        for problem in problems:
            print(f"withheld: {problem}")
        return 0

    parameters = model_parameters(vga[SUPPLY_ENDS[0]]["gain_db"], vga[SUPPLY_ENDS[1]]["gain_db"],
                                  vga_terms + (max(point[0] for point in vga_points),), amam, ampm,
                                  max(drives), settle_ns * 1e-9 / BIAS_TAU_PER_SETTLE, settled / CORE_TAU_PER_SETTLE)
    parameter_file = os.path.join(folder, f"incaster_{corner}.params")
    with open(parameter_file, "w") as handle:
        handle.write(parameter_lines(corner, parameters))

    # the model at the stated input, then with two tones
    model = Model(folder, parameter_file, supply)
    pout_model = dbm(carrier_amplitude(model.run("carrier", carrier=STATED_INPUT_V)))

    # the model at each level of the core's sweep, kept for the datasheet's curves
    gain8 = 10 ** (own["gain_db"][8] / 20)
    sweep = []
    for index, (level, amplitude, phase) in enumerate(points):
        modelled = carrier_amplitude(model.run(f"sweep_{index}", carrier=level / gain8))
        sweep.append((level / gain8, level, amplitude, phase, modelled))
    with open(os.path.join(folder, "sweep.txt"), "w") as handle:
        handle.write("input_v drive_v core_v core_phase_rad model_v\n")
        for row in sweep:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    target = math.sqrt(2 * 50 * 1e-3 * 10 ** (TONE_DBM / 10))
    # a model that cannot reach the tone power gives no im3, but its other figures still stand
    try:
        tones = tone_search(model, target / (amam[0] * 10 ** (own["gain_db"][8] / 20)))
    except OutOfReach as error:
        print(f"withheld: im3_dbc, because {error}")
        tones = {}

    fitted = [polynomial(amam, (1, 3, 5), point[0]) for point in points]
    result = {name: tones[name] for name in ("im3_dbc", "tone_dbm", "tone_input_v") if name in tones}
    result.update({
        "pout_model_dbm": pout_model,
        "pout_chain_dbm": pout_chain,
        "pout_error_db": pout_error(pout_model, pout_chain),
        "vga_gain8_db": own["gain_db"][8],
        "core_gain_db": 20 * math.log10(amam[0]),
        "compression_db": 20 * math.log10(points[STATED_LEVEL][1] / (amam[0] * drive)),
        "vga_compression_db": 20 * math.log10(1 + vga_terms[0] * STATED_INPUT_V ** 2 + vga_terms[1] * STATED_INPUT_V ** 4),
        "fit_error_db": max(abs(20 * math.log10(value / point[1])) for value, point in zip(fitted, points)),
        "ampm_rad": points[-1][2] - points[0][2],
        "bias_settle_ns": settle_ns,
        "core_settle_ns": settled * 1e9,
    })
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(2)
