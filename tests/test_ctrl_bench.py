import pytest

from doc import ctrl_timing
from measure import ctrl_bench

OUTPUT = """parameters: BIAS_CYCLES 16 RF_CYCLES 32 GAIN_CYCLES 8
en_to_bias_en_cycles = 3
en_to_rf_en_cycles = 19
en_to_ready_cycles = 51
en_to_ready_us = 1.5848
gain_to_ready_cycles = 12
failures = 0
"""

VCD = """$timescale 1ps $end
$scope module venmix_ctrl_tb $end
$var reg 1 ! EN $end
$var reg 1 " GAIN_LOW $end
$var wire 1 # BIAS_EN $end
$var wire 1 $ RF_EN $end
$var wire 1 % LOW_GAIN $end
$var wire 1 & READY $end
$upscope $end
$enddefinitions $end
#1000
$dumpvars
0!
0"
x#
0#
0$
0%
0&
$end
#2000
1!
#3000
1#
#4000
$dumpoff
x!
$end
"""


def test_figures_read():
    figures = ctrl_bench.read_figures(OUTPUT)
    assert figures["en_to_ready_cycles"] == 51
    assert figures["failures"] == 0


@pytest.mark.parametrize("old, new", [
    ("failures = 0\n", ""),
    ("failures = 0\n", "failures = 0\nfailures = 0\n"),
    ("en_to_ready_us = 1.5848\n", "en_to_ready_us = fast\n"),
])
def test_missing_or_repeated_figure_fails(old, new):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.read_figures(OUTPUT.replace(old, new))


def test_vcd_edges(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    edges, end = ctrl_timing.read_vcd(str(path))
    assert edges["EN"] == [(0.0, 0.0), (pytest.approx(1e-9), 1.0)]
    assert edges["BIAS_EN"] == [(0.0, 0.0), (pytest.approx(2e-9), 1.0)]
    assert end == pytest.approx(3e-9)


@pytest.mark.parametrize("old, new", [
    ("0#\n", ""),
    ("$var wire 1 & READY $end\n", ""),
    ("$timescale 1ps $end\n", ""),
])
def test_unknown_or_missing_signal_fails(tmp_path, old, new):
    path = tmp_path / "run.vcd"
    path.write_text(VCD.replace(old, new))
    with pytest.raises(ctrl_timing.VcdError):
        ctrl_timing.read_vcd(str(path))
