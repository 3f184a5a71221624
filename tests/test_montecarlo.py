import importlib.util
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("montecarlo", ROOT / "benches/montecarlo.py")
montecarlo = importlib.util.module_from_spec(spec)
spec.loader.exec_module(montecarlo)

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))


def sampled(corner, inl, dnl):
    lines = []
    for sample, value in enumerate(inl, start=1):
        lines.append(f"inl,{corner} sample {sample},{value},LSB,schematic")
    for sample, value in enumerate(dnl, start=1):
        lines.append(f"dnl,{corner} sample {sample},{value},LSB,schematic")
    return lines


def run(folder, samples):
    return subprocess.run([sys.executable, str(ROOT / "benches/montecarlo.py"), str(folder), "--corners", "typical",
                           "--samples", str(samples), "--command", "signoff sim"], capture_output=True, text=True)


def test_limits_are_the_locked_rows():
    assert montecarlo.read_limits() == {"inl": 0.7, "dnl": 0.5}


def test_statistics_per_corner_and_row(tmp_path):
    inl, dnl = [0.1, 0.3, 0.2], [0.05, 0.15, 0.1]
    write_values(tmp_path, sampled("typical", inl, dnl) + ["inl_gradient,typical,0.05,LSB,schematic"])
    values = montecarlo.read_values(tmp_path / "spec" / "values.csv")
    summary = {item["row"]: item for item in montecarlo.summarise(values, ["typical"], 3, {"inl": 0.7, "dnl": 0.5})}
    assert summary["inl"]["worst"] == 0.3
    assert summary["inl"]["mean"] == statistics.fmean(inl)
    assert summary["dnl"]["sigma"] == statistics.stdev(dnl)
    assert summary["inl"]["missing"] == [] and summary["inl"]["over"] == []


def test_clean_run_passes_and_keeps_every_seed(tmp_path):
    write_values(tmp_path, sampled("typical", [0.1, 0.2], [0.1, 0.2]))
    result = run(tmp_path, 2)
    assert result.returncode == 0, result.stderr
    seeds = (tmp_path / "seeds.csv").read_text().splitlines()
    assert seeds == ["corner,sample,inl_lsb,dnl_lsb", "typical,1,0.1,0.1", "typical,2,0.2,0.2"]


def test_missing_seed_fails(tmp_path):
    write_values(tmp_path, sampled("typical", [0.1, 0.2], [0.1]))
    result = run(tmp_path, 2)
    assert result.returncode == 1
    assert "dnl at typical: no value for seeds 2" in result.stderr


def test_seed_over_the_limit_fails(tmp_path):
    write_values(tmp_path, sampled("typical", [0.1, 0.75], [0.1, 0.2]))
    result = run(tmp_path, 2)
    assert result.returncode == 1
    assert "inl at typical: over 0.7 LSB at seeds 2" in result.stderr


def test_missing_values_file_fails(tmp_path):
    assert run(tmp_path, 2).returncode == 1
