import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).parent.parent / "benches" / "encoder.py"
spec = importlib.util.spec_from_file_location("encoder_bench", BENCH)
encoder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(encoder)


def test_ideal_parameters(tmp_path):
    path = tmp_path / "parameters.txt"
    encoder.write_ideal_parameters(path)
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [row[0] for row in rows] == [f"T{k}" for k in range(1, 16)] + ["B0", "B1", "B2", "B3"]
    currents = [float(row[1]) for row in rows]
    assert sum(currents) == pytest.approx(4e-3, rel=1e-12)
    assert currents[0] == pytest.approx(16 * 4e-3 / 255, rel=1e-12)
    assert currents[15:] == pytest.approx([4e-3 / 255 * weight for weight in (1, 2, 4, 8)], rel=1e-12)
    assert all(float(row[2]) == 0 for row in rows)


def test_failures_are_counted():
    assert encoder.count_failures("encoder bench: 1570 checks\nfailures = 0\n") == 0
    assert encoder.count_failures("failures = 3\n") == 3


def test_model_errors_add_to_failures():
    output = "ERROR: model/fogs_dac.sv:361: fogs_dac_core: T13 is x at the CLK fall, held at 0\nfailures = 2\n"
    assert encoder.count_failures(output) == 3


@pytest.mark.parametrize("output", ["", "encoder bench: 1570 checks\n", "failures = 0\nfailures = 0\n",
                                    "failures = none\n"])
def test_no_single_failures_line_fails(output):
    with pytest.raises(encoder.BenchError):
        encoder.count_failures(output)


def test_kit_timing_messages_are_counted():
    log = ("/kit/sg13g2_stdcell.v:3213: sorry: ifnone with an edge-sensitive path is not supported.\n" * 3
           + "benches/encoder_tb.sv:12: warning: something else\n")
    assert encoder.compile_messages(log).splitlines() == [
        "benches/encoder_tb.sv:12: warning: something else",
        "iverilog: 3 edge-sensitive ifnone paths of the kit's cell models dropped (timing only)"]
    assert encoder.compile_messages("") == ""
