import math
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from fogs import linearity

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model/fogs_dac.sv"
ENCODER = ROOT / "rtl/fogs_encoder.sv"

ELEMENTS = [f"T{k}" for k in range(1, 16)] + [f"B{bit}" for bit in range(4)]
WEIGHTS = {**{f"T{k}": 16 for k in range(1, 16)}, "B0": 1, "B1": 2, "B2": 4, "B3": 8}
LOAD_OHMS = 75.0
PERIOD_PS = 5000
BINS = 16
RAMP_PER_EDGE = 1.25
SINE_CYCLES = 205
SINE_SAMPLES = 4096
SPUR_LIMIT_HZ = 100e6
LEAD = 2
WARM = 2
TIMEOUT_S = 600


class ModelError(RuntimeError):
    pass


def cell_models():
    """The kit's Verilog models of its standard cells, for the clock gate that the encoder instantiates."""
    if not os.environ.get("PDK_ROOT"):
        raise ModelError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    paths = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in paths:
        if not path.is_file():
            raise ModelError(f"no cell models at {path}")
    return paths


class Element(NamedTuple):
    name: str
    current: float
    conductance: float
    delay: float
    edge: float
    glitch: float = 0.0


class Run(NamedTuple):
    settled: np.ndarray
    bins: np.ndarray


def _check(elements):
    names = [element.name for element in elements]
    if names != ELEMENTS:
        raise ModelError(f"elements must be {' '.join(ELEMENTS)} in that order, not {' '.join(names)}")
    for element in elements:
        values = element[1:]
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{element.name}: a value is not finite")
        if element.delay < 0 or element.edge < 0:
            raise ModelError(f"{element.name}: negative delay or edge")
        if element.delay < element.edge * RAMP_PER_EDGE / 2:
            raise ModelError(f"{element.name}: delay {element.delay:g} s is below 0.625 of the edge {element.edge:g} s")


def write_parameters(path, elements, notes=()):
    _check(elements)
    lines = [f"# {note}" for note in notes] + ["# name current_a conductance_s delay_s edge_s glitch_c"]
    lines += [f"{e.name} {e.current:.16e} {e.conductance:.16e} {e.delay:.16e} {e.edge:.16e} {e.glitch:.16e}"
              for e in elements]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    elements = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 6:
            raise ModelError(f"{path}:{number}: expected NAME current_a conductance_s delay_s edge_s glitch_c: '{line}'")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable number in '{line}'") from None
        elements.append(Element(fields[0], *values))
    if len(elements) != len(ELEMENTS):
        raise ModelError(f"{path}: {len(elements)} elements, not {len(ELEMENTS)}")
    _check(elements)
    return elements


def conductances(first, second, step_volts, load_ohms=LOAD_OHMS):
    """Output conductance of each element from its IOUTP current at two load offsets.

    The output sits at load_ohms * first, then at step_volts + load_ohms * second.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    return (first - second) / (step_volts + load_ohms * (second - first))


def fit_currents(steps, conductance, load_ohms=LOAD_OHMS):
    """Element currents at 0 V whose settled differential steps from code 0 equal the measured ones.

    Element k alone gives D_k = I_k c_k - (S - I_k) n_k and no element gives -S z,
    with c_k = 1/(1 + R G_k), n_k = 1/(1 + R (G - G_k)), z = 1/(1 + R G) and S the
    sum of all currents. D_k + S z = steps[k] is linear in the currents.
    """
    steps = np.asarray(steps, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if steps.shape != conductance.shape or steps.ndim != 1:
        raise ModelError("steps and conductances disagree")
    total = conductance.sum()
    alone = 1.0 / (1.0 + load_ohms * conductance)
    others = 1.0 / (1.0 + load_ohms * (total - conductance))
    none = 1.0 / (1.0 + load_ohms * total)
    matrix = np.tile(-(others - none)[:, None], (1, steps.size))
    matrix[np.diag_indices(steps.size)] = alone + none
    return np.linalg.solve(matrix, steps)


def settled_difference(states, elements, load_ohms=LOAD_OHMS):
    """DC differential output current for rows of element states, as the model computes it."""
    states = np.asarray(states, dtype=float)
    current = np.array([element.current for element in elements])
    conductance = np.array([element.conductance for element in elements])
    source = states @ current
    on = states @ conductance
    positive = source / (1.0 + load_ohms * on)
    negative = (current.sum() - source) / (1.0 + load_ohms * (conductance.sum() - on))
    return positive - negative


def _bench(total, lead):
    formats = " ".join(["%.17e"] * BINS)
    averages = ", ".join(f"average[{b}]" for b in range(BINS))
    return f"""`timescale 1ps/1fs

module fogs_model_bench;
    localparam int  TOTAL = {total};
    localparam int  LEAD = {lead};
    localparam int  WARM = {WARM};
    localparam int  BINS = {BINS};
    localparam real PERIOD = {PERIOD_PS:.1f};

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic [7:0] code = 8'd0;
    logic [7:0] codes [TOTAL];
    wire real ioutp, ioutn, voutp, voutn;
    real vp, vn, qp, qn, charge, settled;
    real average [BINS];

    fogs_dac #(.REFRESH_PS(0.0)) dut (
        .CLK(clk), .RST_N(reset_n), .PD(1'b0), .FORMAT(1'b0), .D(code),
        .IOUTP(ioutp), .IOUTN(ioutn), .VOUTP(voutp), .VOUTN(voutn)
    );

    always #(PERIOD / 2) clk = ~clk;

    // a code set at a fall is registered at the next rise and latched at the fall after it.
    // The record starts after WARM periods of code 0, so every encoder register has been
    // clocked and holds a known value before the first code arrives.
    initial begin
        $readmemh("codes.hex", codes);
        #(PERIOD / 5) reset_n = 1'b1;
        repeat (WARM) @(negedge clk);
        for (int n = 0; n < TOTAL; n++) begin
            code = codes[n];
            @(negedge clk);
        end
    end

    // charge into the loads at every bin boundary, from the fall that latches each code
    initial begin
        repeat (WARM + 1) @(negedge clk);
        dut.core.load_state($realtime, vp, vn, qp, qn);
        charge = qp - qn;
        for (int n = 0; n < TOTAL; n++) begin
            for (int b = 0; b < BINS; b++) begin
                #(PERIOD / BINS);
                dut.core.load_state($realtime, vp, vn, qp, qn);
                average[b] = (qp - qn - charge) / (PERIOD / BINS * 1e-12);
                charge = qp - qn;
                if (b == 0)
                    settled = dut.core.settled_difference();
            end
            if (n >= LEAD)
                $display("code %0d %.17e {formats}", n - LEAD, settled,
                         {averages});
        end
        $finish;
    end
endmodule
"""


def run(parameters, codes, folder, lead=LEAD):
    """Settled differential current of each code, and its output averaged over each bin.

    The codes are preceded by the last lead codes, so a periodic record starts settled.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise ModelError("codes must be a one-dimensional integer sequence")
    if codes.min() < 0 or codes.max() > 255:
        raise ModelError("codes must lie in 0 .. 255")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sequence = np.concatenate((np.take(codes, np.arange(-lead, 0), mode="wrap"), codes))
    (folder / "codes.hex").write_text("".join(f"{code:02x}\n" for code in sequence))
    (folder / "model_bench.sv").write_text(_bench(sequence.size, lead))

    libraries = [option for path in cell_models() for option in ("-l", str(path))]
    compile_log = _call(["iverilog", "-g2012", "-o", "model.vvp", str(ENCODER), str(MODEL), "model_bench.sv", *libraries],
                        folder)
    (folder / "iverilog.log").write_text(compile_log)
    log = _call(["vvp", "-n", "model.vvp", f"+parameters={Path(parameters).resolve()}"], folder)
    (folder / "model.log").write_text(log)
    if re.search(r"^(ERROR|FATAL|WARNING)", log, re.M):
        raise ModelError(f"the model reported a problem in {folder}/model.log: "
                         + next(line for line in log.splitlines() if re.match(r"(ERROR|FATAL|WARNING)", line)))

    return parse_log(log, codes.size, folder / "model.log")


def _wave_bench(total, step_ps):
    return f"""`timescale 1ps/1fs

module fogs_model_wave;
    localparam int  TOTAL = {total};
    localparam int  WARM = {WARM};
    localparam real PERIOD = {PERIOD_PS:.1f};
    localparam real STEP = {step_ps:.6f};

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic [7:0] code = 8'd0;
    logic [7:0] codes [TOTAL];
    wire real ioutp, ioutn, voutp, voutn;
    real vp, vn, qp, qn;

    fogs_dac #(.REFRESH_PS(0.0)) dut (
        .CLK(clk), .RST_N(reset_n), .PD(1'b0), .FORMAT(1'b0), .D(code),
        .IOUTP(ioutp), .IOUTN(ioutn), .VOUTP(voutp), .VOUTN(voutn)
    );

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        $readmemh("codes.hex", codes);
        #(PERIOD / 5) reset_n = 1'b1;
        repeat (WARM) @(negedge clk);
        for (int n = 0; n < TOTAL; n++) begin
            code = codes[n];
            @(negedge clk);
        end
    end

    // differential load voltage on a fixed grid from the fall that latches the first code
    initial begin
        real start;
        repeat (WARM + 1) @(negedge clk);
        start = $realtime;
        for (int i = 0; i <= int'(TOTAL * PERIOD / STEP); i++) begin
            #(start + i * STEP - $realtime);
            dut.core.load_state($realtime, vp, vn, qp, qn);
            $display("wave %.6f %.17e", $realtime, vp - vn);
        end
        $finish;
    end
endmodule
"""


def waveform(parameters, codes, folder, step_ps=1.0):
    """Differential load voltage on a grid of step_ps, and the CLK fall that latches each code.

    Times are in seconds from the start of the simulation.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise ModelError("codes must be a one-dimensional integer sequence")
    if codes.min() < 0 or codes.max() > 255:
        raise ModelError("codes must lie in 0 .. 255")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "codes.hex").write_text("".join(f"{code:02x}\n" for code in codes))
    (folder / "model_wave.sv").write_text(_wave_bench(codes.size, step_ps))
    libraries = [option for path in cell_models() for option in ("-l", str(path))]
    compile_log = _call(["iverilog", "-g2012", "-o", "model.vvp", str(ENCODER), str(MODEL), "model_wave.sv", *libraries],
                        folder)
    (folder / "iverilog.log").write_text(compile_log)
    log = _call(["vvp", "-n", "model.vvp", f"+parameters={Path(parameters).resolve()}"], folder)
    (folder / "model.log").write_text(log)
    problems = [line for line in log.splitlines() if re.match(r"(ERROR|FATAL|WARNING)", line)]
    if problems:
        raise ModelError(f"the model reported a problem in {folder}/model.log: {problems[0]}")
    times, values = parse_wave(log, codes.size * PERIOD_PS / step_ps + 1, folder / "model.log")
    falls = (WARM + 1 + np.arange(codes.size)) * PERIOD_PS * 1e-12
    return times, values, falls


def parse_wave(log, count, where="the model log"):
    """Times in seconds and values from the lines 'wave T_PS VALUE'."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["wave"]:
            continue
        try:
            if len(fields) != 3:
                raise ValueError
            row = [float(fields[1]) * 1e-12, float(fields[2])]
            if not all(math.isfinite(value) for value in row):
                raise ValueError
        except ValueError:
            raise ModelError(f"unreadable line in {where}: '{line}'") from None
        rows.append(row)
    if len(rows) != int(round(count)):
        raise ModelError(f"the model printed {len(rows)} samples of {int(round(count))}, see {where}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ModelError(f"the samples in {where} are not in time order")
    return table[:, 0], table[:, 1]


def parse_log(log, count, where="the model log"):
    """Settled current and bin averages of each code from the lines 'code N settled bin0 .. bin15'."""
    rows = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["code"]:
            continue
        try:
            if len(fields) != 3 + BINS:
                raise ValueError
            values = [float(field) for field in fields[2:]]
            if not all(math.isfinite(value) for value in values):
                raise ValueError
            rows[int(fields[1])] = values
        except ValueError:
            raise ModelError(f"unreadable line in {where}: '{line}'") from None
    if sorted(rows) != list(range(count)):
        raise ModelError(f"the model printed {len(rows)} codes of {count}, see {where}")
    table = np.array([rows[n] for n in range(count)])
    return Run(table[:, 0], table[:, 1:])


def _call(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{command[0]} took more than {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    if done.returncode:
        last = [line for line in log.splitlines() if line.strip()][-3:]
        raise ModelError(f"{command[0]} failed with exit code {done.returncode}: {' | '.join(last)}")
    return log


def inl_error_lsb(codes, model, transistors):
    """Largest code-by-code distance between two INL curves, each against its own endpoint line."""
    model_inl, _ = linearity.inl_dnl(codes, model, count=256)
    transistor_inl, _ = linearity.inl_dnl(codes, transistors, count=256)
    return float(np.max(np.abs(model_inl - transistor_inl)))


def sfdr_dbc(bins, cycles=SINE_CYCLES, limit_hz=SPUR_LIMIT_HZ, period_ps=PERIOD_PS):
    """Carrier against the largest spur from the first bin above DC up to limit_hz.

    bins holds one row of bin averages for every sample of a coherent record.
    """
    bins = np.asarray(bins, dtype=float)
    if bins.ndim != 2:
        raise ModelError("bins must hold one row for every sample")
    record = bins.ravel()
    duration_s = bins.shape[0] * period_ps * 1e-12
    limit_bin = int(math.floor(limit_hz * duration_s + 1e-9))
    try:
        return linearity.sfdr_dbc(record, cycles, min(limit_bin, record.size // 2))
    except ValueError as error:
        raise ModelError(f"no spectrum: {error}") from None


def crossing(times, values, level, after, rising=None):
    """First time after `after` at which values pass level, linearly interpolated."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    later = times > after
    t = np.concatenate(([after], times[later]))
    v = np.concatenate(([np.interp(after, times, values)], values[later])) - level
    up = (v[:-1] < 0) & (v[1:] >= 0)
    down = (v[:-1] > 0) & (v[1:] <= 0)
    hits = np.flatnonzero(up if rising is True else down if rising is False else up | down)
    if not hits.size:
        raise ModelError(f"no crossing of {level:g} after {after:g}")
    index = hits[0]
    return float(t[index] + (t[index + 1] - t[index]) * v[index] / (v[index] - v[index + 1]))


def edge_10_90(times, values, start, stop):
    """10 to 90 % time of the step between the values at start and at stop."""
    first = float(np.interp(start, times, values))
    last = float(np.interp(stop, times, values))
    rising = last > first
    low = crossing(times, values, first + 0.1 * (last - first), start, rising)
    high = crossing(times, values, first + 0.9 * (last - first), start, rising)
    return high - low


def window_mean(times, values, start, stop):
    grid = np.linspace(start, stop, 51)
    return float(np.mean(np.interp(grid, times, values)))


def integral(times, values, start, stop):
    """Trapezoidal integral of a sampled waveform from start to stop."""
    inside = (times > start) & (times < stop)
    t = np.concatenate(([start], times[inside], [stop]))
    v = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def last_crossing(times, values, level, start, stop):
    """Last time between start and stop at which values pass level, linearly interpolated."""
    inside = (times > start) & (times < stop)
    t = np.concatenate(([start], times[inside], [stop]))
    v = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)])) - level
    hits = np.flatnonzero(((v[:-1] < 0) & (v[1:] >= 0)) | ((v[:-1] > 0) & (v[1:] <= 0)))
    if not hits.size:
        raise ModelError(f"no crossing of {level:g} between {start:g} and {stop:g}")
    index = hits[-1]
    return float(t[index] + (t[index + 1] - t[index]) * v[index] / (v[index] - v[index + 1]))


def settling_time(times, values, fall, end, lsb, window=0.5e-9):
    """From the fall to the instant at which the output enters 0.5 LSB of its final value for good.

    The final value is the mean over the last window before end.
    """
    if not lsb > 0:
        raise ModelError(f"the LSB is {lsb:g}, it must be positive")
    final = window_mean(times, values, end - window, end)
    inside = (times > fall) & (times <= end)
    t, v = times[inside], values[inside] - final
    outside = np.flatnonzero(np.abs(v) > 0.5 * lsb)
    if not outside.size:
        return 0.0
    index = outside[-1]
    if index + 1 >= t.size:
        raise ModelError(f"the output is still outside 0.5 LSB at {end:g}")
    edge = 0.5 * lsb * np.sign(v[index])
    return float(t[index] + (t[index + 1] - t[index]) * (v[index] - edge) / (v[index] - v[index + 1]) - fall)


def glitch_area(times, values, fall, end, window=0.5e-9):
    """Net area between the output and an ideal step at its last 50 % crossing, from fall to end.

    The levels are the means over the window before the fall and the last window before end.
    """
    before = window_mean(times, values, fall - window, fall)
    after = window_mean(times, values, end - window, end)
    crossing = last_crossing(times, values, (before + after) / 2, fall, end)
    return integral(times, values, fall, end) - before * (crossing - fall) - after * (end - crossing)


def _directions(name, values):
    if not isinstance(values, dict) or set(values) != {"up", "down"}:
        raise ModelError(f"{name} needs exactly the directions up and down, not {values!r}")
    numbers = {}
    for direction, value in values.items():
        try:
            numbers[direction] = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"{name} {direction} is not a number: {value!r}") from None
        if not math.isfinite(numbers[direction]):
            raise ModelError(f"{name} {direction} is {value}")
    return numbers


def settling_error_pct(model_settling, transistor_settling):
    """Worst of both directions of 100 |model - transistors| / transistors."""
    ours = _directions("model settling", model_settling)
    theirs = _directions("transistor settling", transistor_settling)
    for direction, value in theirs.items():
        if not value > 0:
            raise ModelError(f"transistor settling {direction} is {value:g}, it must be positive")
    return max(100 * abs(ours[direction] - theirs[direction]) / theirs[direction] for direction in theirs)


def glitch_error(model_area, transistor_area):
    """Worst of both directions of |model area - transistor area|."""
    ours = _directions("model glitch", model_area)
    theirs = _directions("transistor glitch", transistor_area)
    return max(abs(ours[direction] - theirs[direction]) for direction in theirs)


def excess_dbc(bins, codes, settled, cycles=SINE_CYCLES, limit_hz=SPUR_LIMIT_HZ, period_ps=PERIOD_PS):
    """Largest spur of the output less the ideal quantised record, against the output's carrier.

    The ideal record is the least-squares line of the settled currents against the codes,
    held over every bin of its period. The carrier's own bin is left out, so a gain or a
    delay common to every element does not count.
    """
    bins = np.asarray(bins, dtype=float)
    codes = np.asarray(codes, dtype=float)
    settled = np.asarray(settled, dtype=float)
    if bins.ndim != 2 or codes.shape != (bins.shape[0],) or settled.shape != codes.shape:
        raise ModelError("bins need one row, and codes and settled currents one entry, for every sample")
    if not (np.all(np.isfinite(bins)) and np.all(np.isfinite(settled))):
        raise ModelError("the record holds a value that is not finite")
    slope, offset = np.polyfit(codes, settled, 1)
    ideal = np.repeat((offset + slope * codes)[:, None], bins.shape[1], axis=1)
    difference = np.abs(np.fft.rfft((bins - ideal).ravel()))
    carrier = np.abs(np.fft.rfft(bins.ravel()))[cycles]
    limit_bin = int(math.floor(limit_hz * bins.shape[0] * period_ps * 1e-12 + 1e-9))
    if not 0 < cycles <= limit_bin < difference.size or not carrier > 0:
        raise ModelError(f"no carrier at bin {cycles} below bin {limit_bin}")
    spur = np.delete(difference[1:limit_bin + 1], cycles - 1).max()
    return float(20 * np.log10(spur / carrier)) if spur > 0 else float("-inf")
