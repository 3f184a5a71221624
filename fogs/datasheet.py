import argparse
import csv
import re
import tomllib
from pathlib import Path

import numpy as np

from fogs import inl_yield, linearity, model, sizing

CORNERS = ["typical", "slow", "fast"]

# where each testbench's figures come from
SOURCES = {
    "function": "extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim",
    "step": "extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim",
    "fullscale": "extracted array, schematic bias, switches and drivers",
    "glitch": "extracted array, schematic bias, switches and drivers",
    "power": "extracted array, schematic bias, switches and drivers",
    "startup": "extracted array, schematic bias, switches and drivers",
    "settled": "extracted array, schematic bias and switches, AVDD 3.6 V, worst of -40 and 125 C",
    "powerdown": "extracted array, schematic bias, switches and drivers, encoder RTL in d_cosim",
    "linearity": "extracted array, schematic bias and switches",
    "array": "extracted array, schematic bias and switches",
    "encoder": "encoder RTL and model in Icarus",
    "flow": "encoder after the stock flow, slow and fast Liberty",
}
# figures whose source says more than their testbench's
FIGURE_SOURCES = {"linearity.model_inl_error_lsb": "model against the extracted array, same draw",
                  "linearity.model_sfdr_dbc": "model, parameters from the extracted array",
                  "linearity.model_settling_error_pct": "model against fogs_core on transistors, extracted array",
                  "linearity.model_glitch_error_pvs": "model against fogs_core on transistors, extracted array",
                  "powerdown.wake_up_us": SOURCES["powerdown"] + ", after ten periods of power-down"}


class DatasheetError(RuntimeError):
    pass


def load_rows(config):
    """Every row of a configuration and the files it includes, in file order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += load_rows(config.parent.parent / data["include"])
    for spec in data.get("spec", []):
        rows.append({"config": config.stem.removesuffix(".limits"), **spec})
    return rows


def read_values(path):
    """row -> corner -> list of values, samples included."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: row {record['row']} at {record['where']} has no number: {record['value']!r}") from None
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def worst(row, found):
    """The value that binds the row: the largest against a max, the smallest against a min."""
    if "min" in row and "max" not in row:
        return min(found)
    return max(found, key=abs) if "max" not in row and "min" not in row else max(found)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return "printed"


def source_of(figure):
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    bench = figure.split(".")[0]
    if bench not in SOURCES:
        raise DatasheetError(f"no source is known for the figure {figure}")
    return SOURCES[bench]


def table_rows(rows, values):
    """(row name, figure, limit, typical, slow, fast, source) of every row, as text."""
    for row in rows:
        found = values.get(row["name"], {})
        cells = ["" if corner not in row.get("corners", CORNERS) else
                 f"{worst(row, found[corner]):.4g}" if corner in found else "not run" for corner in CORNERS]
        samples = f", worst of {row['samples']} seeds" if row.get("samples") else ""
        yield (row["name"] + (" (stretch)" if row.get("stretch") else ""), row["figure"] + samples,
               limit_text(row), *cells, source_of(row["figure"]))


def results_table(rows, values):
    """The rows as an rst list-table, one column a corner."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 14 22 12 9 9 9 25", ""]
    for fields in [("Row", "Figure", "Limit", "Typical", "Slow", "Fast", "Source"), *table_rows(rows, values)]:
        lines += [f"   * - {fields[0]}"] + [f"     - {field}" for field in fields[1:]]
    return lines


def markdown_table(rows, values):
    """The same rows as a markdown table, for the README."""
    lines = ["| Row | Figure | Limit | Typical | Slow | Fast | Source |", "|---|---|---|---|---|---|---|"]
    return lines + [f"| {' | '.join(fields)} |" for fields in table_rows(rows, values)]


def printed_figure(log, name):
    """The one value that a testbench printed as 'name = number' in its command log."""
    try:
        found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", Path(log).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {log}: {error.strerror}") from None
    if len(found) != 1:
        raise DatasheetError(f"{log} prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise DatasheetError(f"{log}: {name} = {found[0]!r} is no number") from None


def sum_lines(values, flow_log):
    """The power and power-down rows with the routed encoder's own figures added."""
    encoder_power = printed_figure(flow_log, "encoder_power_mw")
    encoder_powerdown = printed_figure(flow_log, "encoder_powerdown_ua")
    power = max(values["power"]["typical"])
    powerdown = max(value for corner in CORNERS for value in values["powerdown_current"][corner])
    return ["", f"The rows power and powerdown_current count the transistor-level blocks, because the encoder is RTL "
                f"in the co-simulation. With the routed encoder's own figures from report_power (the larger of its slow "
                f"and fast Liberty corners) the macrocell draws {power + encoder_power:.4g} mW at typical "
                f"({power:.4g} mW and {encoder_power:.3g} mW) and {powerdown + encoder_powerdown:.4g} uA in power-down "
                f"({powerdown:.4g} uA at the worst corner and {encoder_powerdown:.3g} uA)."]


def binding_seed(values, row, lowest=False, corner=None):
    """(corner, sample) of the largest figure of a row with samples, or of the smallest when lowest."""
    found = []
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            match = re.fullmatch(r"(\w+) sample (\d+)", record["where"])
            if record["row"] == row and match and corner in (None, match[1]):
                found.append((float(record["value"]), match[1], int(match[2])))
    if not found:
        raise DatasheetError(f"{values} holds no sample of the row {row}")
    value, corner, sample = (min if lowest else max)(found)
    return corner, sample


def plot_inl_dnl(sweep, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    codes, currents = linearity.read_sweep(sweep)
    inl, dnl = linearity.inl_dnl(codes, currents, count=256)
    figure, (top, bottom) = plot.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.step(codes, inl, where="mid", linewidth=0.8)
    top.set_ylabel("INL (LSB)")
    top.set_title(title, fontsize=9)
    bottom.step(codes[1:], dnl, where="mid", linewidth=0.8, color="tab:red")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
        axis.set_xlim(0, 255)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plot.close(figure)


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    return plot


def read_echo(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", Path(log).read_text())
    if len(found) != 1:
        raise DatasheetError(f"{log}: {len(found)} lines '{name} = ...', not one")
    return float(found[0])


def plot_step(folder, png):
    """Differential output around both latching edges of the full-scale step."""
    plot = _pyplot()
    log = Path(folder) / "run.log"
    table = np.loadtxt(Path(folder) / "step_waveform.txt")
    if table.ndim != 2 or table.shape[1] < 2:
        raise DatasheetError(f"{folder}/step_waveform.txt holds no time and current columns")
    times, current = table[:, 0], table[:, 1] * 1e3
    lsb = (current.max() - current.min()) / 255
    figure, axes = plot.subplots(1, 2, figsize=(6.4, 2.8), sharey=True)
    for axis, name, title in zip(axes, ("edge_up_ns", "edge_down_ns"), ("0 to 255", "255 to 0")):
        edge = read_echo(log, name)
        shown = (times * 1e9 > edge - 0.5) & (times * 1e9 < edge + 4.5)
        final = current[shown][-1]
        axis.plot(times[shown] * 1e9 - edge, current[shown], linewidth=0.9)
        axis.axhspan(final - 0.5 * lsb, final + 0.5 * lsb, color="tab:green", alpha=0.3, linewidth=0)
        axis.axvline(4.0, color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time after the latching CLK fall (ns)")
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("differential output (mA)")
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plot.close(figure)


def plot_spectrum(model_log, png, title):
    plot = _pyplot()
    record = model.parse_log(Path(model_log).read_text(), model.SINE_SAMPLES, model_log)
    bins = record.bins.ravel()
    spectrum = np.abs(np.fft.rfft(bins)) / bins.size
    duration = model.SINE_SAMPLES * model.PERIOD_PS * 1e-12
    frequency = np.arange(spectrum.size) / duration
    carrier = spectrum[model.SINE_CYCLES]
    shown = (frequency > 0) & (frequency <= model.SPUR_LIMIT_HZ)
    level = 20 * np.log10(np.maximum(spectrum[shown], 1e-30) / carrier)
    sfdr = model.sfdr_dbc(record.bins)
    figure, axis = plot.subplots(figsize=(6.4, 3.0))
    axis.plot(frequency[shown] / 1e6, level, linewidth=0.6)
    axis.axhline(-sfdr, color="tab:red", linewidth=0.8, linestyle="--", label=f"SFDR {sfdr:.1f} dBc")
    axis.axhline(-50, color="tab:gray", linewidth=0.8, linestyle=":", label="limit 50 dBc")
    axis.set_ylim(-140, 5)
    axis.set_xlim(0, model.SPUR_LIMIT_HZ / 1e6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plot.close(figure)
    return sfdr


def plot_yield(curve, chosen_area, png, reference_note):
    plot = _pyplot()
    areas = [point[0] for point in curve]
    figure, axis = plot.subplots(figsize=(6.4, 3.2))
    for column, label in ((2, "INL at most 0.7 LSB"), (3, "DNL at most 0.5 LSB"), (4, "both")):
        axis.semilogx(areas, [100 * point[column] for point in curve], marker="o", markersize=3, linewidth=0.9,
                      label=label)
    axis.axvline(chosen_area, color="tab:red", linewidth=0.8, linestyle="--", label=f"chosen unit, {chosen_area:.2f} um2")
    axis.set_xlabel("unit current-source gate area (um2)")
    axis.set_ylabel("yield (%)")
    axis.set_ylim(-2, 102)
    axis.grid(linewidth=0.3, which="both")
    axis.legend(fontsize=8, loc="lower right")
    axis.text(0.35, 0.5, reference_note, transform=axis.transAxes, fontsize=7, va="top",
              bbox={"facecolor": "white", "edgecolor": "0.7", "linewidth": 0.5})
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plot.close(figure)


CHOSEN_AREA_UM2 = 3.88 * 1.27
AREAS_UM2 = [0.05, 0.07, 0.1, 0.15, 0.2, 0.3, 0.5, 0.75, 1.0, 2.0, CHOSEN_AREA_UM2, 10.0]
REFERENCE_NOTE = ("Starzyk and Mohn, section 4 (14-bit DAC):\n"
                  "99.8 % INL yield needs sigma(I)/I = 0.12 %, but the good-die\n"
                  "yield (INL yield times die yield) peaks near 0.2 %")
CROSS_CHECK_DRAWS = 4
MONTECARLO_SEEDS = 64
JOINT_TARGET = 0.999
JOINT_DRAWS = 10000
JOINT_SEED = 100


def yield_figures(parameters, draws, folder):
    """The yield curve on the elements of one run, and the model in Icarus on the first draws of the chosen unit."""
    elements = model.read_parameters(parameters)
    a_vt, a_beta = sizing.mismatch_coefficients()
    curve = inl_yield.yield_curve(elements, AREAS_UM2, draws, a_vt, a_beta)
    sigma = inl_yield.unit_sigma(CHOSEN_AREA_UM2, a_vt, a_beta)
    seed = 1 + AREAS_UM2.index(CHOSEN_AREA_UM2)
    chosen = inl_yield.inl_draws(elements, sigma, draws, seed)
    joint_area = inl_yield.area_for_joint_yield(elements, JOINT_TARGET, JOINT_DRAWS, a_vt, a_beta, JOINT_SEED)

    # the same draws through the model in Icarus
    generator = np.random.default_rng(seed)
    worst_difference = 0.0
    for index in range(CROSS_CHECK_DRAWS):
        currents = inl_yield.draw_currents(elements, sigma, generator)
        path = Path(folder) / f"draw_{index + 1}.txt"
        model.write_parameters(path, [element._replace(current=current) for element, current in zip(elements, currents)])
        ramp = model.run(path, np.arange(256), Path(folder) / f"draw_{index + 1}")
        inl, _ = linearity.inl_dnl(np.arange(256), ramp.settled, count=256)
        worst_difference = max(worst_difference, abs(float(np.max(np.abs(inl))) - chosen[index]))
    return curve, chosen, worst_difference, joint_area


def yield_lines(curve, chosen, difference, joint_area, draws, source):
    lines = [".. generated by fogs/datasheet.py (make datasheet) from the linearity runs of a signoff run, do not edit", "",
             f"Element currents and conductances from {source}. {draws} draws a unit area, fixed seeds.", "",
             RULE, "Unit area (um2)    sigma(I)/I (%)    INL yield  DNL yield  Joint yield  Worst INL (LSB)  Worst DNL (LSB)",
             RULE]
    for area, sigma, inl_fraction, dnl_fraction, joint_fraction, worst_inl, worst_dnl in curve:
        lines.append(f"{area:<17.3g}  {100 * sigma:<16.3g}  {100 * inl_fraction:<7.1f} %  {100 * dnl_fraction:<7.1f} %  "
                     f"{100 * joint_fraction:<9.1f} %  {worst_inl:<15.3f}  {worst_dnl:.3f}")
    lines.append(RULE)
    first = chosen[:MONTECARLO_SEEDS]
    lines += ["", f"At the chosen unit the first {MONTECARLO_SEEDS} draws give INL {first.mean():.3f} LSB on average, "
              f"standard deviation {first.std(ddof=1):.4f} LSB, worst {first.max():.3f} LSB. "
              f"The first {CROSS_CHECK_DRAWS} draws run through the model in Icarus give the same INL "
              f"within {difference:.1e} LSB.",
              "", f"{100 * JOINT_TARGET:g} % of {JOINT_DRAWS} draws (seed {JOINT_SEED}) meet both the INL and the DNL limit "
              f"from a unit area of {joint_area:.3g} um2, {CHOSEN_AREA_UM2 / joint_area:.1f} times smaller than the chosen unit."]
    return lines


RULE = "=================  ================  =========  =========  ===========  ===============  ==============="


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots and tables from the last signoff run")
    parser.add_argument("--run", default="build/signoff", help="signoff's output folder of the run")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--results", default="doc/datasheet_results.inc")
    parser.add_argument("--yield-table", default="doc/datasheet_yield.inc")
    parser.add_argument("--draws", type=int, default=400)
    parser.add_argument("--work", default="build/datasheet")
    parser.add_argument("--markdown", action="store_true", help="also print the results table in markdown")
    arguments = parser.parse_args(argv)

    run = Path(arguments.run)
    spec, array_spec = run / "fogs/spec", run / "fogs_array/spec"
    plots, work = Path(arguments.plots), Path(arguments.work)
    plots.mkdir(parents=True, exist_ok=True)
    work.mkdir(parents=True, exist_ok=True)
    for needed in (spec / "values.csv", array_spec / "values.csv"):
        if not needed.exists():
            raise DatasheetError(f"{needed} is missing; run make test or signoff run first")

    rows = load_rows("signoff/fogs.toml") + load_rows("signoff/fogs_array.toml")
    values = read_values(spec / "values.csv") | read_values(array_spec / "values.csv")
    header = [".. generated by fogs/datasheet.py (make datasheet) from the values of a signoff run, do not edit", ""]
    sums = sum_lines(values, spec / "flow/typical/command.log")
    Path(arguments.results).write_text("\n".join(header + results_table(rows, values) + sums) + "\n")
    if arguments.markdown:
        print("\n".join(markdown_table(rows, values)))

    corner, sample = binding_seed(spec / "values.csv", "inl")
    plot_inl_dnl(spec / f"linearity/{corner}_sample_{sample}/sweep_optimized.txt", plots / "inl_dnl.png",
                 f"INL and DNL, worst seed of the inl row ({corner}, seed {sample}), extracted array, gradient applied")
    print(f"inl_dnl.png: {corner} seed {sample}")

    plot_step(spec / "step/typical", plots / "step.png")
    print("step.png: step testbench at typical")

    corner, sample = binding_seed(spec / "values.csv", "sfdr", lowest=True, corner="slow")
    sfdr = plot_spectrum(spec / f"linearity/slow_sample_{sample}/model_sine/model.log", plots / "spectrum.png",
                         f"model at slow, seed {sample}, 205 cycles in 4096 samples at 200 MS/s")
    print(f"spectrum.png: slow seed {sample}, sfdr {sfdr:.2f} dBc")

    parameters = spec / "linearity/typical/model_parameters.txt"
    curve, chosen, difference, joint_area = yield_figures(parameters, arguments.draws, work)
    plot_yield(curve, CHOSEN_AREA_UM2, plots / "inl_yield.png", REFERENCE_NOTE)
    source = "the model parameters of the linearity testbench at typical without mismatch (extracted array, gradient applied)"
    Path(arguments.yield_table).write_text("\n".join(yield_lines(curve, chosen, difference, joint_area, arguments.draws, source)) + "\n")
    print(f"inl_yield.png: {len(curve)} areas, {arguments.draws} draws each, Icarus against the static equation {difference:.1e} LSB")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, model.ModelError, ValueError, OSError) as error:
        print(f"datasheet: {error}")
        raise SystemExit(1)
