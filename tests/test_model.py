import math
import os
import shutil
import subprocess

import pytest

from measure import cascade, model_run
from measure.iip3 import iip3_figures
from measure.waveform import MeasurementError, tone_amplitude

TYPICAL = os.path.join(os.path.dirname(__file__), "cases", "model_typical.txt")
SHORT_WINDOW_S = (0.0, 10e-9)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_run.compile_model(str(tmp_path_factory.mktemp("model")))


def edited(tmp_path, change):
    lines = open(TYPICAL).read().splitlines()
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


# CASCADE
def test_cascade_of_a_lone_cubic():
    parameters = model_run.read_parameters(TYPICAL)
    parameters.update(lna_a3=0.0, ifbuf_a3=0.0, mixer_if_pole_hz=1e15)
    linear, cubic = cascade.front_end(parameters)
    expected = 10 * math.log10((4 / 3) * linear / abs(cubic) / 0.1)
    figures = cascade.cascade_iip3(parameters, 20e6, 30e6)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=1e-9)


# ICARUS RUNS
def test_single_tone_gain(image, tmp_path):
    amplitude = model_run.available_amplitude(-60.0)
    columns = model_run.run_model(image, TYPICAL, str(tmp_path / "gain.txt"), [(2.45e9, amplitude)], 2.43e9)
    gain_db = 20 * math.log10(tone_amplitude(columns["time"], columns["vif"], 20e6) / amplitude)

    p = model_run.read_parameters(TYPICAL)
    balun = abs(p["balun_p_mag"] * complex(math.cos(math.radians(p["balun_p_deg"])), math.sin(math.radians(p["balun_p_deg"])))
                - p["balun_n_mag"] * complex(math.cos(math.radians(p["balun_n_deg"])), math.sin(math.radians(p["balun_n_deg"]))))
    pole = 1 / math.sqrt(1 + (20e6 / p["mixer_if_pole_hz"]) ** 2)
    expected_db = 20 * math.log10(p["lna_a1"] * balun * p["mixer_a1"] * p["ifbuf_a1"] * pole)
    assert gain_db == pytest.approx(expected_db, abs=0.05)


@pytest.mark.parametrize("first_dbm, second_dbm", [(-40.0, -43.0), (-43.0, -40.0)])
def test_two_tone_iip3(image, tmp_path, first_dbm, second_dbm):
    first_v = model_run.available_amplitude(first_dbm)
    second_v = model_run.available_amplitude(second_dbm)
    columns = model_run.run_model(image, TYPICAL, str(tmp_path / "two_tone.txt"),
                                  [(2.46e9, first_v), (2.47e9, second_v)], 2.44e9)
    figures = iip3_figures(columns, 20e6, 30e6, first_v, second_v)

    expected = cascade.cascade_iip3(model_run.read_parameters(TYPICAL), 20e6, 30e6)
    for name in ("iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm"):
        assert figures[name] == pytest.approx(expected[name], abs=0.3)


def test_any_float_format_and_order(image, tmp_path):
    def reorder(lines):
        lines = lines[::-1]
        lines[0] = "ifbuf_a3   -3.0E-1  "
        lines[1] = "ifbuf_a1\t0x1.8a3d70a3d70a4p-1"
        return lines + [""]
    path = edited(tmp_path, reorder)
    assert model_run.read_parameters(path)["ifbuf_a1"] == pytest.approx(0.77, rel=1e-12)
    columns = model_run.run_model(image, path, str(tmp_path / "short.txt"), [(2.45e9, 1e-3)], 2.43e9,
                                  window_s=SHORT_WINDOW_S)
    assert columns["time"].size == 101


BAD_FILES = {
    "missing name": (lambda lines: lines[:-1], "ifbuf_a3"),
    "unknown name": (lambda lines: lines + ["lna_a5 1.0"], "lna_a5"),
    "garbled value": (lambda lines: ["lna_a1 5.2x"] + lines[1:], "5.2x"),
    "no value": (lambda lines: ["lna_a1"] + lines[1:], "name and a value"),
    "extra field": (lambda lines: ["lna_a1 5.2 V"] + lines[1:], "name and a value"),
    "not finite": (lambda lines: ["lna_a1 inf"] + lines[1:], "inf"),
    "given twice": (lambda lines: lines + [lines[0]], "twice"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_parameter_file_fails(image, tmp_path, case):
    change, message = BAD_FILES[case]
    path = edited(tmp_path, change)
    with pytest.raises(MeasurementError, match=message):
        model_run.read_parameters(path)
    with pytest.raises(MeasurementError, match=message):
        model_run.run_model(image, path, str(tmp_path / "record.txt"), [(2.45e9, 1e-3)], 2.43e9,
                            window_s=SHORT_WINDOW_S)
    assert not os.path.exists(tmp_path / "record.txt")


def test_missing_parameter_file_fails(image, tmp_path):
    with pytest.raises(MeasurementError, match="cannot open"):
        model_run.run_model(image, str(tmp_path / "absent.txt"), str(tmp_path / "record.txt"),
                            [(2.45e9, 1e-3)], 2.43e9, window_s=SHORT_WINDOW_S)


def test_step_above_five_ps_fails(image, tmp_path):
    with pytest.raises(MeasurementError, match="step"):
        model_run.run_model(image, TYPICAL, str(tmp_path / "record.txt"), [(2.45e9, 1e-3)], 2.43e9,
                            step_s=10e-12, window_s=SHORT_WINDOW_S)


# DRIVER CHECKS
@pytest.mark.parametrize("body, message", [
    ('$fwrite(f, "time vif\\n0 1\\n1e-10 x\\n2e-10 3\\n");', "could not convert"),
    ('$fwrite(f, "time vif vif_q\\n0 1 1\\n1e-10 2 2\\n2e-10 3 3\\n");', "rows"),
    ("", "no data"),
], ids=["garbled value", "short record", "empty"])
def test_garbled_record_fails(tmp_path, body, message):
    source = tmp_path / "stub.sv"
    source.write_text("module venmix_model_tb; integer f; string path; initial begin"
                      ' if ($value$plusargs("out=%s", path)) begin f = $fopen(path, "w");'
                      f" {body} $fclose(f); end $finish; end endmodule\n")
    stub = str(tmp_path / "stub.vvp")
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    subprocess.run([iverilog, "-g2012", "-o", stub, str(source)], check=True)
    with pytest.raises(MeasurementError, match=message):
        model_run.run_model(stub, TYPICAL, str(tmp_path / "record.txt"), [(2.45e9, 1e-3)], 2.43e9,
                            window_s=SHORT_WINDOW_S)


# Q PATH
def test_lo_phase_error_sets_the_image_rejection(image, tmp_path):
    path = edited(tmp_path, lambda lines: [line if not line.startswith("lo_phase_deg") else "lo_phase_deg 2"
                                           for line in lines])
    figures = model_run.model_figures(image, path, str(tmp_path))
    assert figures["iq_phase_model_deg"] == pytest.approx(2.0, abs=0.05)
    assert figures["irr_model_db"] == pytest.approx(35.2, abs=0.2)
    assert figures["cg_model_q_db"] == pytest.approx(figures["cg_model_db"], abs=0.01)
