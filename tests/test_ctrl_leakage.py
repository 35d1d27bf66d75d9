import os
import shutil

import pytest

from measure import ctrl_leakage
from measure.waveform import MeasurementError

CASE = os.path.join(os.path.dirname(__file__), "cases", "ctrl_leakage.lib")
USED = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"}


def edited(tmp_path, old, new):
    with open(CASE) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return str(path)


def test_largest_state_or_cell_value():
    leakage = ctrl_leakage.read_liberty(CASE, USED)
    assert leakage["sky130_fd_sc_hd__inv_1"] == pytest.approx(5e-12)
    assert leakage["sky130_fd_sc_hd__buf_1"] == pytest.approx(4e-12)


def test_sum_in_microamps():
    leakage = ctrl_leakage.read_liberty(CASE, USED)
    counts = {"sky130_fd_sc_hd__inv_1": 3, "sky130_fd_sc_hd__buf_1": 2}
    assert ctrl_leakage.leakage_sum_ua(counts, leakage, 1.8) == pytest.approx((3 * 5e-12 + 2 * 4e-12) / 1.8 * 1e6)


def test_power_unit_scales(tmp_path):
    path = edited(tmp_path, '"1nW"', '"1pW"')
    assert ctrl_leakage.read_liberty(path, USED)["sky130_fd_sc_hd__inv_1"] == pytest.approx(5e-15)


def test_cell_missing_from_liberty_fails():
    leakage = ctrl_leakage.read_liberty(CASE, USED)
    with pytest.raises(MeasurementError):
        ctrl_leakage.leakage_sum_ua({"sky130_fd_sc_hd__nand2_1": 1}, leakage, 1.8)


def test_cell_without_leakage_fails():
    with pytest.raises(MeasurementError):
        ctrl_leakage.read_liberty(CASE, USED | {"sky130_fd_sc_hd__fill_1"})


@pytest.mark.parametrize("old, new", [
    ("value : 0.0050000000;", "value : 0.00500x;"),
    ("cell_leakage_power : 0.0040000000;", "cell_leakage_power : ;"),
    ('    leakage_power_unit : "1nW";\n', ""),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nJ";'),
    ("        area : 0.4600000000;\n    }\n}\n", "        area : 0.4600000000;\n    }\n"),
    ('        area : 0.4600000000;', '        area : 0.46; }'),
])
def test_garbled_liberty_fails(tmp_path, old, new):
    with pytest.raises(MeasurementError):
        ctrl_leakage.read_liberty(edited(tmp_path, old, new), USED)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ctrl_leakage.leakage_ua(str(tmp_path / "none.lib"), 1.8, folder=str(tmp_path))


def test_failed_synthesis_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module venmix_ctrl (input logic A; endmodule\n")
    monkeypatch.setattr(ctrl_leakage, "RTL", str(broken))
    library = os.path.join(ctrl_leakage.LIBRARIES, ctrl_leakage.CORNERS[0][1])
    with pytest.raises(MeasurementError):
        ctrl_leakage.leakage_ua(library, 1.8, folder=str(tmp_path / "synth"))


def test_netlist_counts(tmp_path):
    netlist = tmp_path / "final.v"
    netlist.write_text("module m (A, Y);\n sky130_fd_sc_hd__inv_1 _1_ (.A(A), .Y(n));\n"
                       " sky130_fd_sc_hd__inv_1 _2_ (.A(n), .Y(Y));\nendmodule\n")
    assert ctrl_leakage.netlist_counts(str(netlist)) == {"sky130_fd_sc_hd__inv_1": 2}


def test_synthesised_logic_at_typical(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    library = os.path.join(ctrl_leakage.LIBRARIES, ctrl_leakage.CORNERS[0][1])
    value = ctrl_leakage.leakage_ua(library, 1.8, folder=str(tmp_path))
    assert 1e-5 < value < 1e-2
