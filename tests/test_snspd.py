# ---------------------------------------------------------------------------
# test_snspd.py   bench nanowire against its stated behaviour
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "snspd_shunt.spice"
MODEL = ROOT / "bench" / "snspd.spice"


def run_case(tmp_path, rshunt, shunt_on, ion, ioff):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASE, tmp_path / "case.spice")
    shutil.copy(MODEL, tmp_path / "snspd.spice")
    (tmp_path / "params.spice").write_text(
        f".param rshunt={rshunt} shunt_on={shunt_on} ion={ion} ioff={ioff}\n")
    done = subprocess.run(["ngspice", "-b", "case.spice"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for name in ("h_shunt", "h_end", "wire_end"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", done.stdout, re.MULTILINE)
        assert match, f"{name} missing from the ngspice output"
        figures[name] = float(match.group(1))
    return figures


def test_load_alone_latches(tmp_path):
    figures = run_case(tmp_path, rshunt=1e9, shunt_on=0, ion=10e-6, ioff=10e-6)
    assert figures["h_end"] > 0.5
    assert figures["wire_end"] == pytest.approx(6.67e-6, rel=0.05)


@pytest.mark.parametrize("rshunt, heals", [(40, True), (160, False), (500, False)])
def test_shunt_with_bias(tmp_path, rshunt, heals):
    figures = run_case(tmp_path, rshunt=rshunt, shunt_on=1, ion=10e-6, ioff=10e-6)
    assert (figures["h_shunt"] < 0.01) == heals


@pytest.mark.parametrize("rshunt", [40, 160, 500])
def test_shunt_without_bias_heals(tmp_path, rshunt):
    figures = run_case(tmp_path, rshunt=rshunt, shunt_on=1, ion=10e-6, ioff=0)
    assert figures["h_shunt"] < 0.01
    assert figures["h_end"] < 0.01
    assert figures["wire_end"] == pytest.approx(10e-6, rel=0.05)


def test_negative_trigger_holds_the_wire_superconducting(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(ROOT / "tests" / "cases" / "snspd_calm.spice", tmp_path / "case.spice")
    shutil.copy(MODEL, tmp_path / "snspd.spice")
    done = subprocess.run(["ngspice", "-b", "case.spice"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for name in ("h_latched", "h_end", "wire_end", "h_calm", "h_held"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", done.stdout, re.MULTILINE)
        assert match, f"{name} missing from the ngspice output"
        figures[name] = float(match.group(1))
    assert figures["h_latched"] > 0.5
    assert figures["h_end"] < 0.01
    assert figures["wire_end"] == pytest.approx(10e-6, rel=0.05)
    assert figures["h_calm"] < 0.01
    assert figures["h_held"] > 0.99
