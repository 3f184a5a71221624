import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fogs import linearity, model  # noqa: E402
from stimulus import EDGE_NS, PERIOD_NS, pwl  # noqa: E402

STIMULUS = ROOT / "benches/spectrum_stimulus.spice"
WAVEFORM = "spectrum_waveform.txt"
CYCLES = 13
SAMPLES = 256
WARMUP = 2
LEAD = model.LEAD

# D moves 1.5 ns before the rise that registers it and the reset is released with the
# first move of D, as in the testbenches of the top cell
DATA_OFFSET_NS = -1.5
RESET_RELEASE_NS = 3.5
SPAN_TOLERANCE = 0.1


class BenchError(RuntimeError):
    pass


def record(cycles=CYCLES, samples=SAMPLES):
    return linearity.sine_codes(cycles, samples)


def periods(codes, lead=LEAD):
    """Codes of every period after the warm-up: the last lead codes of the record, then the record."""
    codes = np.asarray(codes)
    return np.concatenate((codes[codes.size - lead:], codes)).astype(int)


def stimulus_text(codes, cycles):
    sequence = [0] * WARMUP + list(periods(codes))
    lines = ["* written by benches/spectrum.py for the spectrum testbench, do not edit",
             f"* record samples={len(codes)} cycles={cycles}", "",
             f".param period={PERIOD_NS:g}n warmup={WARMUP} codes={len(sequence) - WARMUP}",
             f".param tstop={len(sequence) * PERIOD_NS + PERIOD_NS / 2 + EDGE_NS:g}n", "",
             f"vclk clk_source 0 pulse(0 {{dvdd}} 0 {EDGE_NS:g}n {EDGE_NS:g}n {PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)",
             "rclk clk_source CLK 50",
             f"vrst_n rst_n_source 0 pwl(0 {{dvdd*0}} {RESET_RELEASE_NS:g}n {{dvdd*0}} "
             f"{RESET_RELEASE_NS + EDGE_NS:g}n {{dvdd*1}})",
             "rrst_n rst_n_source RST_N 50",
             "vpd pd_source 0 pwl(0 {dvdd*0})", "rpd pd_source PD 50",
             "vformat format_source 0 pwl(0 {dvdd*0})", "rformat format_source FORMAT 50"]
    for bit in range(8):
        values = [(code >> bit) & 1 for code in sequence]
        lines.append(f"vd{bit} d{bit}_source 0 pwl({pwl(values, DATA_OFFSET_NS)})")
        lines.append(f"rd{bit} d{bit}_source D{bit} 50")
    lines += ["", ".control", "compose codes values " + " ".join(str(code) for code in sequence[WARMUP:]),
              f"let period = {PERIOD_NS * 1e-9:g}", f"let warmup = {WARMUP}", ".endc"]
    return "\n".join(lines) + "\n"


def read_waveform(path):
    try:
        with open(path) as handle:
            names = [name.lower() for name in handle.readline().split()]
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if names != ["time", "v(clk)", "i(vsensep)", "i(vsensen)"] or data.shape[1] != 4 or data.shape[0] < 100:
        raise BenchError(f"{path} does not hold time, v(clk), i(vsensep) and i(vsensen)")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    return data[:, 0], data[:, 1], data[:, 2] - data[:, 3]


def circuit_bins(times, clock, difference, dvdd, samples, bins=model.BINS):
    """Differential output averaged over each bin of every record period, from the CLK falls at the pin."""
    falls = []
    for _ in range(WARMUP + LEAD + samples):
        falls.append(model.crossing(times, clock, dvdd / 2, falls[-1] + 1e-12 if falls else 0.0, rising=False))
    first = WARMUP + LEAD
    period = PERIOD_NS * 1e-9
    if falls[-1] + period > times[-1]:
        raise BenchError(f"the transient ends at {times[-1] * 1e9:.3f} ns, inside the last period of the record")
    table = np.empty((samples, bins))
    for sample in range(samples):
        start = falls[first + sample]
        for index in range(bins):
            low, high = start + index * period / bins, start + (index + 1) * period / bins
            table[sample, index] = model.integral(times, difference, low, high) / (high - low)
    return table


def check_span(table, codes):
    """Fails when the settled span of the record is negative or off 8 mA by more than 10 %."""
    slope = np.polyfit(np.asarray(codes, dtype=float), table[:, -1], 1)[0]
    span = slope * 255
    if not abs(span - 8e-3) < SPAN_TOLERANCE * 8e-3:
        raise BenchError(f"the record spans {span * 1e3:.4g} mA, not 8 mA within 10 %")
    return span


def record_of(path):
    """Samples and cycles of the record that a stimulus or bins file was written for."""
    try:
        match = re.search(r"(?m)^[*#] record samples=(\d+) cycles=(\d+)$", Path(path).read_text())
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not match:
        raise BenchError(f"{path} does not say which record it holds")
    return int(match[1]), int(match[2])


def figures():
    folder = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    samples, cycles = record_of(STIMULUS)
    codes = record(cycles, samples)
    times, clock, difference = read_waveform(folder / WAVEFORM)
    table = circuit_bins(times, clock, difference, dvdd, codes.size)
    np.savetxt(folder / "circuit_bins.txt", table, header=f"record samples={samples} cycles={cycles}")
    print(f"span_ma = {check_span(table, codes) * 1e3:.5g}")
    print(f"circuit_sfdr_dbc = {model.sfdr_dbc(table, cycles=cycles):.4g}")


def spectrum_db(table, cycles):
    spectrum = np.abs(np.fft.rfft(np.asarray(table).ravel()))
    return 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[cycles])


def excess_against(circuit, ours, cycles):
    """Largest spur of the model less the transistors, against the transistors' carrier."""
    difference = np.abs(np.fft.rfft((np.asarray(ours) - np.asarray(circuit)).ravel()))
    carrier = np.abs(np.fft.rfft(np.asarray(circuit).ravel()))[cycles]
    limit = int(model.SPUR_LIMIT_HZ * np.asarray(circuit).shape[0] * PERIOD_NS * 1e-9)
    spur = np.delete(difference[1:limit + 1], cycles - 1).max()
    return float(20 * np.log10(spur / carrier)) if spur > 0 else float("-inf")


def plot(circuit, ours, cycles, path, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    duration = np.asarray(circuit).shape[0] * PERIOD_NS * 1e-9
    limit = int(model.SPUR_LIMIT_HZ * duration)
    frequency = np.arange(limit + 1) / duration / 1e6
    figure, axis = plot.subplots(figsize=(6.4, 3.2))
    axis.plot(frequency[1:], spectrum_db(circuit, cycles)[1:limit + 1], linewidth=0.9, marker="o", markersize=2,
              label=f"transistors, SFDR {model.sfdr_dbc(circuit, cycles=cycles):.1f} dBc")
    axis.plot(frequency[1:], spectrum_db(ours, cycles)[1:limit + 1], linewidth=0.9, marker="x", markersize=2,
              label=f"model, SFDR {model.sfdr_dbc(ours, cycles=cycles):.1f} dBc")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-110, 5)
    axis.set_title(note, fontsize=8)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plot.close(figure)


def compare(circuit_folder, parameters, png, work):
    path = Path(circuit_folder) / "circuit_bins.txt"
    samples, cycles = record_of(path)
    codes = record(cycles, samples)
    try:
        circuit = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"cannot read the circuit's bins: {error}") from None
    if circuit.shape != (codes.size, model.BINS) or not np.all(np.isfinite(circuit)):
        raise BenchError(f"the circuit's bins hold {circuit.shape}, not {codes.size} rows of {model.BINS}")
    ours = model.run(parameters, codes, work).bins
    circuit_sfdr = model.sfdr_dbc(circuit, cycles=cycles)
    model_sfdr = model.sfdr_dbc(ours, cycles=cycles)
    print(f"circuit_sfdr_dbc = {circuit_sfdr:.4g}")
    print(f"model_sfdr_dbc = {model_sfdr:.4g}")
    print(f"difference_db = {model_sfdr - circuit_sfdr:.3g}")
    print(f"excess_against_circuit_dbc = {excess_against(circuit, ours, cycles):.4g}")
    plot(circuit, ours, cycles, png, f"{cycles} cycles in {samples} samples at 200 MS/s, typical corner, "
                                     "differential output averaged over 16 bins a period")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sine record through the whole circuit and the model")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("stimulus", help="write the stimulus of the spectrum testbench")
    write.add_argument("--samples", type=int, default=SAMPLES)
    write.add_argument("--cycles", type=int, default=CYCLES)
    write.add_argument("--out", default=str(STIMULUS))
    commands.add_parser("figures", help="the circuit's bins and SFDR, after the deck, in the run folder")
    both = commands.add_parser("compare", help="the model on the same record, both SFDR figures and the plot")
    both.add_argument("--circuit", required=True, help="run folder of the spectrum testbench")
    both.add_argument("--parameters", required=True, help="model_parameters.txt of a linearity run")
    both.add_argument("--plot", default=str(ROOT / "doc/plots/model_spectrum.png"))
    both.add_argument("--work", default=str(ROOT / "build/spectrum/model"))
    arguments = parser.parse_args(argv)

    if arguments.command == "stimulus":
        Path(arguments.out).write_text(stimulus_text(record(arguments.cycles, arguments.samples), arguments.cycles))
    elif arguments.command == "figures":
        figures()
    else:
        compare(arguments.circuit, arguments.parameters, arguments.plot, arguments.work)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, ValueError) as error:
        print(f"{Path(__file__).name} failed: {error}", file=sys.stderr)
        sys.exit(1)
