import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NAMES = [str(k) for k in range(1, 16)] + ["b0", "b1", "b2", "b3"]


def steering(code):
    unary = code >> 4
    return {name: (code >> int(name[1])) & 1 if name.startswith("b") else int(unary >= int(name))
            for name in NAMES}


def run(tmp_path, held, expected, broken=None):
    lines = ["gate pair check", ".csparam dvdd=1.2"]
    for name, on in steering(held).items():
        gp, gn = (0, 1.2) if on else (1.2, 0)
        if name == broken:
            gp = 0.6
        lines += [f"vgp{name} gp{name} 0 {gp}", f"vgn{name} gn{name} 0 {gn}"]
    lines += [".tran 1n 10n", ".control", "run", "let check_at = vector(2)", "let check_at[0] = 4n",
              "let check_at[1] = 8n", "let check_code = vector(2)"]
    lines += [f"let check_code[{instant}] = {code}" for instant, code in enumerate(expected)]
    lines += ["set expect_codes", "set gp_path = gp", "set gn_path = gn", ".endc",
              f".include {ROOT / 'benches/gate_pairs.spice'}", ".end"]
    deck = tmp_path / "pairs.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert not re.search(r"^\s*Error", log, re.M), log
    return int(re.search(r"gate_faults = (\d+)", log).group(1))


@pytest.mark.parametrize("held, expected, faults", [
    (90, (90, 90), 0),
    (255, (255, 255), 0),
    (0, (0, 0), 0),
    (90, (90, 91), 1),
    (90, (255, 90), 12),
    (90, (90, 0), 7),
    (15, (16, 15), 5),
    (16, (16, 15), 5),
])
def test_pairs_steer_the_expected_code(tmp_path, held, expected, faults):
    assert run(tmp_path, held, expected) == faults


def test_pair_between_rails_fails_both_checks_at_every_instant(tmp_path):
    assert run(tmp_path, 90, (90, 90), broken="b1") == 4
