import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from fogs import linearity, model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
DVDD = 1.2
UNIT = 4e-3 / 255

spec = importlib.util.spec_from_file_location("spectrum_bench", ROOT / "benches/spectrum.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_committed_stimulus_is_the_full_record():
    assert bench.STIMULUS.read_text() == bench.stimulus_text(bench.record(), bench.CYCLES)
    assert bench.record_of(bench.STIMULUS) == (256, 13)


def test_stimulus_follows_the_timing_of_the_encoder_testbenches():
    codes = bench.record(1, 16)
    text = bench.stimulus_text(codes, 1)
    sequence = [0, 0, *codes[-2:], *codes]
    assert f"compose codes values {' '.join(str(code) for code in sequence[2:])}" in text
    assert ".param period=5n warmup=2 codes=18" in text and ".param tstop=102.6n" in text
    assert "vrst_n rst_n_source 0 pwl(0 {dvdd*0} 3.5n {dvdd*0} 3.6n {dvdd*1})" in text
    assert "vpd pd_source 0 pwl(0 {dvdd*0})" in text and "vformat format_source 0 pwl(0 {dvdd*0})" in text
    # D7 moves 1.5 ns before the rise of each period whose code changes its top bit
    d7 = re.search(r"(?m)^vd7 d7_source 0 pwl\((.*)\)$", text)[1]
    moves = [float(time) for time in re.findall(r"(\S+)n \{dvdd\*\d\} \S+n", d7)]
    expected = [5 * period - 1.5 for period in range(1, len(sequence))
                if (sequence[period] >> 7) != (sequence[period - 1] >> 7)]
    assert moves == pytest.approx(expected)


def held_waveform(codes, step=5e-12, lead=2, warmup=2, delay=0.3e-9):
    """Clock at the pin and a differential current that steps to each code's level at its fall plus delay."""
    sequence = [0] * warmup + [*codes[len(codes) - lead:], *codes]
    times = np.arange(0, len(sequence) * 5e-9 + 2.6e-9, step)
    clock = np.full(times.size, DVDD)
    clock[times < 0.05e-9] = 0
    levels = np.full(times.size, -4e-3)
    for period, code in enumerate(sequence):
        fall = period * 5e-9 + 2.55e-9
        clock -= DVDD * np.clip((times - fall + 0.05e-9) / 0.1e-9, 0, 1)
        clock += DVDD * np.clip((times - fall - 2.45e-9) / 0.1e-9, 0, 1)
        levels[times >= fall + delay] = -4e-3 + 2 * UNIT * code
    return times, np.clip(clock, 0, DVDD), levels


def test_bins_of_a_held_record():
    codes = bench.record(1, 16)
    times, clock, difference = held_waveform(codes)
    table = bench.circuit_bins(times, clock, difference, DVDD, codes.size)
    previous = np.roll(codes, 1)
    # the first bin holds 0.3 ns of the old code of its 0.3125 ns and the rest the new one, within
    # the half sample by which the trapezoid moves a step
    share = 0.3 / 0.3125
    step = np.abs(codes - previous) * 2 * UNIT * 2.5e-12 / 0.3125e-9
    expected = -4e-3 + 2 * UNIT * (share * previous + (1 - share) * codes)
    assert np.all(np.abs(table[:, 0] - expected) <= step + 1e-12)
    assert table[:, 1:] == pytest.approx(np.repeat((-4e-3 + 2 * UNIT * codes)[:, None], 15, axis=1), abs=1e-12)
    assert bench.check_span(table, codes) == pytest.approx(8e-3, rel=1e-9)


def test_span_off_by_more_than_10_percent_is_refused():
    codes = bench.record(1, 16)
    times, clock, difference = held_waveform(codes)
    table = bench.circuit_bins(times, clock, difference * 0.85, DVDD, codes.size)
    with pytest.raises(bench.BenchError, match="spans 6.8 mA"):
        bench.check_span(table, codes)


def test_short_transient_is_refused():
    codes = bench.record(1, 16)
    times, clock, difference = held_waveform(codes)
    keep = times < times[-1] - 1e-9
    with pytest.raises(bench.BenchError, match="inside the last period"):
        bench.circuit_bins(times[keep], clock[keep], difference[keep], DVDD, codes.size)


def test_garbled_waveform_is_refused(tmp_path):
    path = tmp_path / bench.WAVEFORM
    path.write_text("time v(CLK) i(vsensep) i(vsensen)\n" + "0 1.2 1e-3 3e-3\n" * 200)
    times, clock, difference = bench.read_waveform(path)
    assert difference == pytest.approx(np.full(200, -2e-3))
    path.write_text("time v(CLK) i(vsensep)\n" + "0 1.2 1e-3\n" * 200)
    with pytest.raises(bench.BenchError, match="does not hold"):
        bench.read_waveform(path)
    path.write_text("time v(CLK) i(vsensep) i(vsensen)\n" + "0 1.2 1e-3 nan\n" * 200)
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.read_waveform(path)
    path.write_text("time v(CLK) i(vsensep) i(vsensen)\n0 1.2 1e-3 3e-3x\n")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_waveform(path)


def test_model_against_itself_gives_the_same_spectrum(tmp_path):
    codes = bench.record(1, 16)
    ours = model.run(CASES / "model_ideal.txt", codes, tmp_path / "model").bins
    folder = tmp_path / "circuit"
    folder.mkdir()
    np.savetxt(folder / "circuit_bins.txt", ours, header="record samples=16 cycles=1")
    bench.compare(folder, CASES / "model_ideal.txt", tmp_path / "plot.png", tmp_path / "again")
    assert (tmp_path / "plot.png").stat().st_size > 1000
    carrier = np.abs(np.fft.rfft(ours.ravel()))[1]
    tone = 1e-6 * np.cos(2 * np.pi * 3 * np.arange(ours.size) / ours.size).reshape(ours.shape)
    expected = 20 * np.log10(1e-6 * ours.size / 2 / carrier)
    assert bench.excess_against(ours, ours + tone, 1) == pytest.approx(expected, abs=1e-6)


def test_bins_without_their_record_are_refused(tmp_path):
    np.savetxt(tmp_path / "circuit_bins.txt", np.zeros((16, 16)))
    with pytest.raises(bench.BenchError, match="does not say which record"):
        bench.compare(tmp_path, CASES / "model_ideal.txt", tmp_path / "plot.png", tmp_path / "model")
    np.savetxt(tmp_path / "circuit_bins.txt", np.zeros((15, 16)), header="record samples=16 cycles=1")
    with pytest.raises(bench.BenchError, match="not 16 rows of 16"):
        bench.compare(tmp_path, CASES / "model_ideal.txt", tmp_path / "plot.png", tmp_path / "model")


def test_record_is_the_sine_of_the_linearity_module():
    assert np.array_equal(bench.record(), linearity.sine_codes(13, 256))
