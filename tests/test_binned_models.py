import importlib.util
from pathlib import Path

import pytest

SOURCE = Path(__file__).parent.parent / "gates" / "binned_models.py"
SPEC = importlib.util.spec_from_file_location("binned_models", SOURCE)
binned_models = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(binned_models)

HEADER = """* ff_hot
.param MC_MM_SWITCH=0
.include /kit/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /kit/sky130A/libs.tech/combined/corners/ff.spice
.temp 105
.include "/project/build/models/ps_junctions.spice"
"""


def test_swap_models_puts_the_binned_set_in_place_of_the_continuous_one():
    header = binned_models.swap_models(HEADER, [".include binned.spice"]).splitlines()
    assert header == ["* ff_hot", ".param MC_MM_SWITCH=0", ".include binned.spice", ".temp 105",
                      '.include "/project/build/models/ps_junctions.spice"']


def test_swap_models_needs_a_continuous_set():
    with pytest.raises(SystemExit):
        binned_models.swap_models("* tt\n.temp 27\n", [".include binned.spice"])


def test_binned_lines_name_the_corner_files():
    lines = binned_models.binned_lines("ff", "low", "low")
    assert any(line.endswith("corners/ff.spice") for line in lines)
    assert any(line.endswith("r+c/res_low__cap_low__lin.spice") for line in lines)
    assert any(line.startswith(".subckt sky130_fd_pr__model__parasitic__diode_ps2dn ") for line in lines)
    with pytest.raises(SystemExit):
        binned_models.binned_lines("nokit", "low", "low")


def test_vpp_lines_include_each_capacitor_the_deck_names_once():
    texts = ["xc1 a b 0 sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield m=4",
             "xc2 a b 0 sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield m=2\n"
             "+ c = {sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield__cor}"]
    lines = binned_models.vpp_lines(texts)
    assert len(lines) == 1
    assert lines[0].endswith("sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield.model.spice")
    assert binned_models.vpp_lines(["r1 a b 1k"]) == []
    with pytest.raises(SystemExit):
        binned_models.vpp_lines(["xc a b 0 sky130_fd_pr__cap_vpp_nokit"])


def test_printed_figures_are_read_from_the_log():
    log = "Circuit: gate\nbuf_ua = 4.500000e-03\nTotal elapsed time (seconds) = 1.2\niso_ua = 2.7e-03\n"
    assert binned_models.PRINTED.findall(log) == [("buf_ua", "4.500000e-03"), ("iso_ua", "2.7e-03")]
