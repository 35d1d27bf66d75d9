import os
import shutil

import pytest

from measure import ctrl_flow
from measure.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases", "ctrl_flow")
FOLDERS = {
    "6_corner_slack.rpt": "reports",
    "6_finish.rpt": "reports",
    "6_drc_count.rpt": "reports",
    "5_2_route.log": "logs",
    "6_report.log": "logs",
    "6_final.def": "results",
}


@pytest.fixture
def work(tmp_path):
    """A flow run folder laid out as the flow lays it, from the recorded reports."""
    for name, kind in FOLDERS.items():
        folder = tmp_path / kind / "sky130hd" / "venmix_ctrl" / "base"
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(CASES, name), folder / name)
    return tmp_path


def edit(work, name, old, new):
    path = work / FOLDERS[name] / "sky130hd" / "venmix_ctrl" / "base" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_figures(work):
    figures = ctrl_flow.flow_figures(str(work))
    assert figures["setup_slack_ns"] == pytest.approx(0.6747)
    assert figures["hold_slack_ns"] == pytest.approx(0.1669)
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.094)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.6632)
    assert figures["drc_violations"] == 0
    assert figures["antenna_violations"] == 0
    assert figures["cell_count"] == 78
    assert figures["cell_area_um2"] == pytest.approx(937)
    assert figures["die_area_um2"] == pytest.approx(3600)


def test_worst_over_corners(work):
    edit(work, "6_corner_slack.rpt", "fast setup 2.0940", "fast setup 0.5000")
    edit(work, "6_finish.rpt", "worst slack max 0.67", "worst slack max 0.50")
    assert ctrl_flow.flow_figures(str(work))["setup_slack_ns"] == pytest.approx(0.5)


def test_violations_add_up(work):
    edit(work, "5_2_route.log", "Number of violations = 0.", "Number of violations = 2.")
    edit(work, "6_drc_count.rpt", "0", "3")
    assert ctrl_flow.flow_figures(str(work))["drc_violations"] == 5


def test_last_antenna_check_counts(work):
    path = work / "logs" / "sky130hd" / "venmix_ctrl" / "base" / "5_2_route.log"
    path.write_text(path.read_text() + "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n")
    assert ctrl_flow.flow_figures(str(work))["antenna_violations"] == 2


@pytest.mark.parametrize("name, old, new", [
    ("6_corner_slack.rpt", "fast hold 0.1669\n", ""),
    ("6_corner_slack.rpt", "slow setup 0.6747", "slow setup n/a"),
    ("6_corner_slack.rpt", "fast hold 0.1669", "fast hold 0.1669\nfast hold 0.2"),
    ("6_finish.rpt", "worst slack max 0.67", "worst slack max 1.67"),
    ("6_finish.rpt", "worst slack max 0.67", "worst slack"),
    ("5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n", ""),
    ("5_2_route.log", "[INFO ANT-0001] Found 0 pin violations.\n", ""),
    ("6_drc_count.rpt", "0", "zero"),
    ("6_report.log", "Cell type report:", "Cell report:"),
    ("6_report.log", "  Total                                   340    2432.33\n", ""),
    ("6_report.log", "Sequential cell                          17     426.66", "Sequential cell  seventeen"),
    ("6_final.def", "DIEAREA", "AREA"),
])
def test_missing_or_garbled_section_fails(work, name, old, new):
    edit(work, name, old, new)
    with pytest.raises(MeasurementError):
        ctrl_flow.flow_figures(str(work))


@pytest.mark.parametrize("name", list(FOLDERS))
def test_missing_report_fails(work, name):
    os.remove(work / FOLDERS[name] / "sky130hd" / "venmix_ctrl" / "base" / name)
    with pytest.raises(MeasurementError):
        ctrl_flow.flow_figures(str(work))


def test_reports_only_prints_figures(work, capsys):
    assert ctrl_flow.main(["--work", str(work), "--reports-only"]) == 0
    assert "setup_slack_ns = 0.6747" in capsys.readouterr().out


def test_reports_only_fails_on_missing_run(tmp_path, capsys):
    assert ctrl_flow.main(["--work", str(tmp_path / "none"), "--reports-only"]) == 1
