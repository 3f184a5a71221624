"""Unit current-source sizing from the area equation and the kit's matching data.

The area equation is that of Starzyk and Mohn, "Cost-Oriented Design of a
14-bit Current Steering DAC Macrocell", section 2, used without its factor of
one half because the kit's coefficients are single-device figures.
"""

import argparse
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

FULL_SCALE = 4e-3
CODES = 255
UNIT_CURRENT = FULL_SCALE / CODES
OVERDRIVE = 0.6
SIGMA_UNIT = 0.007
GRID_UM = 0.01
SOURCE_VOLTS = 3.3
DRAIN_VOLTS = 1.5


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")


def mismatch_coefficients(device="sg13g2_hv_pmos", models=None):
    """A_VT in V um and A_beta in um, read from the kit's mismatch library."""
    text = (Path(models or kit_models()) / "sg13g2_moshv_mismatch.lib").read_text()

    def value(name):
        found = re.search(rf"^\.param\s+{device}_{name}_mm\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not found:
            raise ValueError(f"{device}_{name}_mm is not in the kit's mismatch library")
        return float(found[1])

    return value("delvto"), value("factuo")


def unit_area(a_vt, a_beta, overdrive=OVERDRIVE, sigma=SIGMA_UNIT):
    """Gate area in um^2 for a unit of relative current deviation sigma."""
    return (a_beta ** 2 + 4 * a_vt ** 2 / overdrive ** 2) / sigma ** 2


def snap(value):
    return round(value / GRID_UM) * GRID_UM


def simulate_sweep(width, length, models=None):
    """Drain current of one sg13_hv_pmos against source-gate voltage, typical corner, 27 C."""
    models = Path(models or kit_models())
    osdi = sorted(models.parent.joinpath("osdi").glob("*.osdi"))
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
        Path(folder, "unit.sp").write_text(f"""unit source sweep
.lib {models}/cornerMOShv.lib mos_tt
.temp 27
vs s 0 {SOURCE_VOLTS}
vg g 0 {SOURCE_VOLTS - 1}
vd d 0 {DRAIN_VOLTS}
xunit d g s s sg13_hv_pmos w={width}u l={length}u ng=1
.control
dc vg {SOURCE_VOLTS - 0.3} {SOURCE_VOLTS - 2.0} -0.01
let vsg = {SOURCE_VOLTS} - v(g)
let id = i(vd)
wrdata sweep.txt vsg id
.endc
.end
""")
        done = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, capture_output=True, text=True, env=os.environ | {"SPICE_USERINIT_DIR": folder})
        table = Path(folder, "sweep.txt")
        if done.returncode or not table.exists():
            raise RuntimeError(f"ngspice failed on the unit sweep:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        rows = [line.split() for line in table.read_text().splitlines() if line.strip()]
    vsg = [float(row[1]) for row in rows]
    current = [abs(float(row[3])) for row in rows]
    return vsg, current


def threshold_and_overdrive(vsg, current, target):
    """Threshold by the steepest tangent of sqrt(I), and the overdrive at which I equals target."""
    root = [math.sqrt(value) for value in current]
    slopes = [(root[n + 1] - root[n]) / (vsg[n + 1] - vsg[n]) for n in range(len(vsg) - 1)]
    steepest = max(range(len(slopes)), key=slopes.__getitem__)
    threshold = vsg[steepest] - root[steepest] / slopes[steepest]
    for n in range(len(vsg) - 1):
        if current[n] <= target <= current[n + 1]:
            at = vsg[n] + (target - current[n]) * (vsg[n + 1] - vsg[n]) / (current[n + 1] - current[n])
            return threshold, at - threshold
    raise ValueError("the unit current lies outside the simulated sweep")


def size_unit(models=None):
    a_vt, a_beta = mismatch_coefficients(models=models)
    area = unit_area(a_vt, a_beta)

    # aspect by iteration on the square law
    ratio = 3.0
    for _ in range(6):
        width, length = snap(math.sqrt(area * ratio)), snap(math.sqrt(area / ratio))
        threshold, overdrive = threshold_and_overdrive(*simulate_sweep(width, length, models), UNIT_CURRENT)
        if abs(overdrive - OVERDRIVE) < 0.005:
            break
        ratio *= (overdrive / OVERDRIVE) ** 2
    return {"a_vt_v_um": a_vt, "a_beta_um": a_beta, "area_um2": area, "width_um": width, "length_um": length,
            "threshold_v": threshold, "overdrive_v": overdrive, "unit_current_ua": UNIT_CURRENT * 1e6}


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    unit = size_unit()
    print(f"a_vt_mv_um = {unit['a_vt_v_um'] * 1e3:.2f}")
    print(f"a_beta_pct_um = {unit['a_beta_um'] * 1e2:.2f}")
    print(f"unit_area_um2 = {unit['area_um2']:.3f}")
    print(f"unit_width_um = {unit['width_um']:.2f}")
    print(f"unit_length_um = {unit['length_um']:.2f}")
    print(f"unit_area_drawn_um2 = {unit['width_um'] * unit['length_um']:.3f}")
    print(f"threshold_v = {unit['threshold_v']:.3f}")
    print(f"overdrive_v = {unit['overdrive_v']:.3f}")
    print(f"unit_current_ua = {unit['unit_current_ua']:.3f}")


if __name__ == "__main__":
    main()
