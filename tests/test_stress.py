import pytest

from measure import stress
from measure.waveform import MeasurementError

TABLE = """
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x1.xp.msky130_fd_pr m.x1.xn.msky130_fd_pr
      model x1.xp:pshort_model.32 x1.xn:nshort_model.40
        vgs                  1.68                   0.3
        vds           8.91967e-07                  1.98
        vbs          -6.38505e-08          -4.04768e-08
     device m.x2.xn.msky130_fd_pr
      model x2.xn:nshort_model.40
        vgs                  0.7
        vds                  0.9
        vbs                 -1.2
"""


def test_worst_pair_over_every_device():
    devices = stress.read_show_tables(TABLE.splitlines())
    assert len(devices) == 3
    name, pair, value = stress.worst_device(devices)
    assert (name, pair) == ("m.x2.xn.msky130_fd_pr", "db")
    assert value == pytest.approx(2.1)


def test_worst_does_not_depend_on_order():
    devices = stress.read_show_tables(TABLE.splitlines())
    reversed_devices = dict(reversed(list(devices.items())))
    assert stress.worst_device(devices) == stress.worst_device(reversed_devices)


def test_derived_pairs():
    pairs = stress.terminal_voltages({"vgs": 1.0, "vds": 1.5, "vbs": -0.4})
    assert pairs["gd"] == pytest.approx(-0.5)
    assert pairs["gb"] == pytest.approx(1.4)
    assert pairs["db"] == pytest.approx(1.9)


def test_short_row_fails():
    broken = TABLE.replace("        vds                  0.9\n", "        vds\n")
    with pytest.raises(MeasurementError):
        stress.read_show_tables(broken.splitlines())


def test_missing_quantity_fails():
    broken = TABLE.replace("        vbs                 -1.2\n", "")
    with pytest.raises(MeasurementError):
        stress.read_show_tables(broken.splitlines())


def test_no_table_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        stress.read_show_tables(["Note: nothing here"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main([]) == 1
    (tmp_path / "run.log").write_text("garbled\n")
    assert stress.main([]) == 1
