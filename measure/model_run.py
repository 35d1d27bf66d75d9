import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from glob import glob

from measure.chain import quadrature_figures
from measure.iip3 import iip3_figures
from measure.post import report
from measure.waveform import MeasurementError, read_columns, tone_amplitude, tone_phasor

MODEL_DIR = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model")
TOP = "venmix_model_tb"
WINDOW_S = (50e-9, 150e-9)
RECORD_STEP_S = 100e-12

PARAMETER_NAMES = (
    "lna_a1", "lna_a3", "balun_p_mag", "balun_p_deg", "balun_n_mag", "balun_n_deg",
    "mixer_a1", "mixer_a3", "mixer_if_pole_hz", "lo_amplitude_v", "lo_switch_v",
    "ifbuf_a1", "ifbuf_a3", "mixer_q_a1", "mixer_q_a3", "mixer_q_if_pole_hz", "mixer_q_phase_deg", "lo_q_amplitude_v",
    "lo_phase_deg", "ifbuf_q_a1", "ifbuf_q_a3",
)

# FIGURE STIMULI
GAIN_RF_HZ = 2.45e9
GAIN_LO_HZ = 2.43e9
GAIN_LEVEL_DBM = -40.0
TWO_TONE_HZ = (2.46e9, 2.47e9)
TWO_TONE_LO_HZ = 2.44e9
TWO_TONE_LEVEL_DBM = -30.0

DECIMAL = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
HEXADECIMAL = re.compile(r"[+-]?0[xX]([0-9a-fA-F]+\.?[0-9a-fA-F]*|\.[0-9a-fA-F]+)([pP][+-]?[0-9]+)?")


def available_amplitude(dbm):
    """Available voltage amplitude of a 50 ohm source that delivers dbm into a match."""
    return math.sqrt(100.0 * 1e-3 * 10.0 ** (dbm / 10.0))


def parse_number(token):
    if DECIMAL.fullmatch(token):
        value = float(token)
    elif HEXADECIMAL.fullmatch(token):
        value = float.fromhex(token)
    else:
        raise MeasurementError(f"'{token}' is not a number")
    if not math.isfinite(value):
        raise MeasurementError(f"'{token}' is not finite")
    return value


def read_parameters(path):
    """Read a model parameter file under the testbench's own rules."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    parameters = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path} line {number}: expected a name and a value")
        name, token = fields
        if name not in PARAMETER_NAMES:
            raise MeasurementError(f"{path} line {number}: unknown parameter {name}")
        if name in parameters:
            raise MeasurementError(f"{path} line {number}: {name} is given twice")
        parameters[name] = parse_number(token)
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return parameters


def write_parameters(path, parameters):
    if set(parameters) != set(PARAMETER_NAMES):
        raise MeasurementError(f"parameters differ from the model's: {sorted(set(parameters) ^ set(PARAMETER_NAMES))}")
    with open(path, "w") as handle:
        for name in PARAMETER_NAMES:
            handle.write(f"{name} {float(parameters[name])!r}\n")


def executable(name):
    path = shutil.which(name)
    if not path:
        raise MeasurementError(f"{name} is not on PATH")
    return path


def compile_model(folder):
    """Compile model/*.sv into folder and return the vvp image."""
    sources = sorted(glob(os.path.join(MODEL_DIR, "*.sv")))
    if not sources:
        raise MeasurementError(f"no model sources in {MODEL_DIR}")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{TOP}.vvp")
    if os.path.exists(image):
        os.remove(image)
    result = subprocess.run([executable("iverilog"), "-g2012", "-s", TOP, "-o", image, *sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(image):
        raise MeasurementError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return image


def run_model(image, parameters, record, tones, lo_hz, step_s=1e-12, window_s=WINDOW_S, record_step_s=RECORD_STEP_S):
    """Run the chain on one or two (frequency, available amplitude) tones and return both paths' IF record."""
    if not 1 <= len(tones) <= 2:
        raise MeasurementError(f"{len(tones)} tones given, the testbench takes one or two")
    decimate = round(record_step_s / step_s)
    if decimate < 1 or abs(decimate * step_s - record_step_s) > 1e-9 * record_step_s:
        raise MeasurementError(f"record step {record_step_s:g} s is not a whole number of {step_s:g} s steps")
    f1, a1 = tones[0]
    f2, a2 = tones[1] if len(tones) == 2 else (f1, 0.0)
    plusargs = {
        "params": parameters, "out": record, "f1": f1, "a1": a1, "f2": f2, "a2": a2, "flo": lo_hz,
        "tstart": window_s[0], "tstop": window_s[1], "step": step_s, "decimate": decimate,
    }
    command = [executable("vvp"), "-n", image]
    command += [f"+{name}={value if isinstance(value, str) else repr(float(value))}" for name, value in plusargs.items()]

    # A record left by an earlier run must never pass for this one's.
    if os.path.exists(record):
        os.remove(record)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"vvp exited with {result.returncode}: {(result.stdout + result.stderr).strip()}")

    columns = read_columns(record)
    if sorted(columns) != ["time", "vif", "vif_q"]:
        raise MeasurementError(f"{record} holds columns {sorted(columns)}, expected time, vif and vif_q")
    time = columns["time"]
    rows = round((window_s[1] - window_s[0]) / record_step_s) + 1
    if time.size != rows or abs(time[0] - window_s[0]) > 1e-3 * record_step_s \
            or abs(time[-1] - window_s[1]) > 1e-3 * record_step_s:
        raise MeasurementError(f"{record} holds {time.size} rows from {time[0]:g} to {time[-1]:g} s, "
                               f"expected {rows} from {window_s[0]:g} to {window_s[1]:g} s")
    return columns


def model_figures(image, parameters, folder, step_s=1e-12, level_dbm=TWO_TONE_LEVEL_DBM):
    """Conversion gain, image rejection and two-tone IIP3 of the model on the datasheet's stimuli."""
    amplitude = available_amplitude(GAIN_LEVEL_DBM)
    gain = run_model(image, parameters, os.path.join(folder, "gain.txt"), [(GAIN_RF_HZ, amplitude)],
                     GAIN_LO_HZ, step_s)
    if_hz = abs(GAIN_RF_HZ - GAIN_LO_HZ)
    if_amplitude = tone_amplitude(gain["time"], gain["vif"], if_hz)
    if_amplitude_q = tone_amplitude(gain["time"], gain["vif_q"], if_hz)
    quadrature = quadrature_figures(tone_phasor(gain["time"], gain["vif"], if_hz),
                                    tone_phasor(gain["time"], gain["vif_q"], if_hz))

    amplitude = available_amplitude(level_dbm)
    two_tone = run_model(image, parameters, os.path.join(folder, "two_tone.txt"),
                         [(frequency, amplitude) for frequency in TWO_TONE_HZ], TWO_TONE_LO_HZ, step_s)
    f1_if, f2_if = (abs(frequency - TWO_TONE_LO_HZ) for frequency in TWO_TONE_HZ)
    linearity = iip3_figures(two_tone, f1_if, f2_if, amplitude, amplitude)
    return {
        "cg_model_db": 20.0 * math.log10(if_amplitude / available_amplitude(GAIN_LEVEL_DBM)),
        "cg_model_q_db": 20.0 * math.log10(if_amplitude_q / available_amplitude(GAIN_LEVEL_DBM)),
        "iq_gain_model_db": quadrature["iq_gain_db"],
        "iq_phase_model_deg": quadrature["iq_phase_deg"],
        "irr_model_db": quadrature["irr_db"],
        "iip3_dbm": linearity["iip3_dbm"],
        "iip3_lower_dbm": linearity["iip3_lower_dbm"],
        "iip3_upper_dbm": linearity["iip3_upper_dbm"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters")
    parser.add_argument("--folder", default=os.path.join("build", "model"))
    parser.add_argument("--step", type=float, default=1e-12)
    parser.add_argument("--level", type=float, default=TWO_TONE_LEVEL_DBM, help="two-tone level a tone (dBm)")
    args = parser.parse_args(argv)
    return report("model", lambda: model_figures(compile_model(args.folder), args.parameters, args.folder,
                                                 args.step, args.level))


if __name__ == "__main__":
    sys.exit(main())
