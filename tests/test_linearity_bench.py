import importlib.util
import subprocess
from pathlib import Path

import pytest

from fogs import linearity, sequence

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("linearity_bench", ROOT / "benches/linearity.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def draw(name):
    elements = bench.parse_elements((CASES / f"linearity_slow_{name}_elements.txt").read_text())
    codes, values = linearity.read_sweep(CASES / f"linearity_slow_{name}_sweep.txt")
    return elements, dict(zip(codes, values))


def test_one_draw_passes_the_self_check():
    elements, sweep = draw("nominal")
    assert bench.same_draw_error(elements, sweep) < bench.SELF_CHECK


def test_two_draws_are_refused():
    elements, _ = draw("sample1")
    _, sweep = draw("nominal")
    assert bench.same_draw_error(elements, sweep) > bench.SELF_CHECK
    elements, _ = draw("nominal")
    _, sweep = draw("sample1")
    assert bench.same_draw_error(elements, sweep) > bench.SELF_CHECK


def test_short_element_list_is_refused():
    text = (CASES / "linearity_slow_nominal_elements.txt").read_text()
    with pytest.raises(bench.BenchError):
        bench.parse_elements(text[: len(text) // 2])


def test_missing_probe_is_refused():
    with pytest.raises(bench.BenchError):
        bench.parse_probe("probe before\npositive = 1e-4\n")


def states(order, tmp_path):
    """Each element's steering condition over all codes, as ngspice evaluates it."""
    levels = {element: level for level, element in sequence.rowcol_permutation(4).items()}
    lines = ["element conditions", "vcode code 0 0", "vsolo solo 0 0", f"vorder order 0 {order}"]
    for index, element in enumerate(bench.ELEMENTS):
        lines += [f"b{index} e{index} 0 v={bench.element_condition(element, levels)}", f"r{index} e{index} 0 1"]
    lines += [".control", "dc vcode 0 255 1", "wrdata states.txt " + " ".join(f"v(e{index})" for index in range(len(bench.ELEMENTS))),
              ".endc", ".end"]
    (tmp_path / "states.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "states.sp"], cwd=tmp_path, capture_output=True, check=True)
    rows = [line.split() for line in (tmp_path / "states.txt").read_text().splitlines()]
    return [[round(float(value)) for value in row[1::2]] for row in rows], levels


def test_optimized_order_steers_by_thermometer_level(tmp_path):
    found, _ = states(0, tmp_path)
    for code, row in enumerate(found):
        expected = [int(code >> 4 >= level) for level in range(1, 16)] + [(code >> bit) & 1 for bit in range(4)]
        assert row == expected, code


def test_rowcol_order_permutes_the_unary_elements(tmp_path):
    found, levels = states(1, tmp_path)
    for code, row in enumerate(found):
        expected = [int(code >> 4 >= levels[level]) for level in range(1, 16)] + [(code >> bit) & 1 for bit in range(4)]
        assert row == expected, code
