"""The generator of the p-well to deep n-well junction model (spice/junctions.py)."""
import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_diodes.spice"


def load():
    spec = importlib.util.spec_from_file_location("junctions", ROOT / "spice" / "junctions.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_kit_model_rescaled():
    junctions = load()
    block = junctions.rescale(junctions.extract(KIT.read_text()))
    assert block.split()[:2] == [".subckt", "ps_diode_pw2dn"]
    assert "sky130_fd_pr__model__parasitic__diode_pw2dn" not in block
    assert "diodeint" not in block
    assert "+ rs = {(900*1e-12)*1e12}" in block
    assert "+ ik = {(2.08e-009/1e-12)*1e-12}" in block
    # Capacitance and saturation current are the kit's, unchanged.
    assert "+ cj = {sw_pw_dnw_cj*1e-12}" in block
    assert "+ js = 1.4693e-017" in block


def test_missing_resistance_stops():
    junctions = load()
    block = junctions.extract(KIT.read_text())
    without_rs = "\n".join(line for line in block.splitlines() if not line.lstrip("+ ").startswith("rs "))
    with pytest.raises(SystemExit):
        junctions.rescale(without_rs)


def test_missing_model_stops():
    junctions = load()
    with pytest.raises(SystemExit):
        junctions.extract("* no diode here\n")
