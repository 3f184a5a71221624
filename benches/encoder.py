import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fogs import model  # noqa: E402

SOURCES = [ROOT / "benches/encoder_tb.sv", ROOT / "rtl/fogs_encoder.sv", model.MODEL]
UNIT_AMPS = 4e-3 / 255

# any common switching instant and edge will do; the checks come 4.5 ns after the fall
DELAY_S = 100e-12
EDGE_S = 50e-12
TIMEOUT_S = 600


def write_ideal_parameters(path):
    elements = [model.Element(name, model.WEIGHTS[name] * UNIT_AMPS, 0.0, DELAY_S, EDGE_S) for name in model.ELEMENTS]
    model.write_parameters(path, elements, notes=["ideal elements: binary weights of 4 mA / 255, no output conductance"])


class BenchError(RuntimeError):
    pass


def count_failures(output):
    """The testbench's failure count, plus every X or Z that the model reported at a falling edge."""
    counts = []
    model_errors = 0
    for line in output.splitlines():
        match = re.fullmatch(r"failures = (\d+)", line.strip())
        if match:
            counts.append(int(match[1]))
        elif line.startswith("ERROR"):
            model_errors += 1
    if len(counts) != 1:
        raise BenchError(f"{len(counts)} failures lines from the testbench, not one")
    return counts[0] + model_errors


def compile_messages(log):
    """The compiler's messages, with the kit models' unsupported timing paths counted in one line."""
    kept, dropped = [], 0
    for line in log.splitlines():
        if "sorry: ifnone with an edge-sensitive path is not supported" in line:
            dropped += 1
        else:
            kept.append(line)
    if dropped:
        kept.append(f"iverilog: {dropped} edge-sensitive ifnone paths of the kit's cell models dropped (timing only)")
    return "".join(line + "\n" for line in kept)


def run(folder):
    simulation = folder / "encoder_tb.vvp"
    parameters = folder / "ideal_parameters.txt"
    write_ideal_parameters(parameters)

    # the encoder's clock gate is the kit's own cell, from the kit's Verilog models
    try:
        cells = model.cell_models()
    except model.ModelError as error:
        raise BenchError(str(error)) from None
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(simulation), *map(str, SOURCES + cells)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    sys.stderr.write(compile_messages(compiled.stdout + compiled.stderr))
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed with exit status {compiled.returncode}")

    simulated = subprocess.run(["vvp", "-n", str(simulation), f"+parameters={parameters}"],
                               capture_output=True, text=True, timeout=TIMEOUT_S)
    # the testbench's own count is folded into the one figure below
    shown = [line for line in simulated.stdout.splitlines() if not line.startswith("failures =")]
    sys.stderr.write("\n".join(shown) + "\n" + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed with exit status {simulated.returncode}")
    return count_failures(simulated.stdout)


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            failures = run(Path(folder))
        else:
            with tempfile.TemporaryDirectory(prefix="encoder_bench_") as scratch:
                failures = run(Path(scratch))
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"encoder bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
