import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import chain
from measure import model_run
from measure.cubic_fit import cubic_ratio
from measure.iip3 import iip3_figures
from measure.waveform import MeasurementError, read_columns, tone_phasor

ROOT = Path(__file__).resolve().parent.parent
CHAIN_DECK = ROOT / "benches" / "chain_cg.sp"
TOP_NETLIST = ROOT / "netlist" / "venmix.spice"
FIXTURES = ROOT / "benches" / "fixtures.spice"
MODEL_DECKS = ROOT / "benches" / "model"

# STIMULUS
RF_HZ = 2.45e9
LO_HZ = 2.43e9
IF_HZ = 20e6
TONES_HZ = (2.46e9, 2.47e9)
TWO_TONE_LO_HZ = 2.44e9
LINEAR_DBM = -40.0
TWO_TONE_DBM = -30.0
SLOPE_DBM = TWO_TONE_DBM - 6.0

# A single tone 10 log10(5) dB above the two-tone level gives a cubic fit whose
# fifth-order share equals that of the two-tone's IM3, so the fit and the
# two-tone see the same curvature.
FIT_DBM = TWO_TONE_DBM + 10.0 * math.log10(5.0)

# The smooth limiter's knee only shapes the LO harmonics, whose products fall
# outside the IF band, because the mixer's gain is normalised to its in-situ a1.
QUAD_SWITCH_V = 0.15

AGREEMENT_DB = 0.05
MODEL_STEP_S = 5e-12
IF_BAND_TOP_HZ = 100e6
SIMULATION_LIMIT_S = 600


class SimulationError(MeasurementError):
    pass


# SIMULATION
def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=SIMULATION_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{folder.name}: ngspice did not finish: {error}") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder.name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise SimulationError(f"{folder.name}: {line.strip()}")
    return log


def printed_figures(log, names):
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"unparsed figure: {line.strip()}") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return figures


def header_lines(header, netlist):
    return [f".include {header}", f".include {netlist}"]


# DECKS
def replace_once(text, old, new):
    if text.count(old) != 1:
        raise MeasurementError(f"expected exactly one '{old.strip()}' in the chain deck")
    return text.replace(old, new)


def chain_deck(header, netlist, pdbm=LINEAR_DBM, two_tone=False):
    """The chain_cg deck itself, with its cells from signoff and block probes added."""
    lines = CHAIN_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include ../netlist/")]
    text = "\n".join([lines[0]] + header_lines(header, netlist) + [f".include {TOP_NETLIST}"] + body) + "\n"
    text = replace_once(text, ".include fixtures.spice", f".include {FIXTURES}")
    text = replace_once(text, ".param pdbm=-40\n", f".param pdbm={pdbm:.4f}\n")
    if two_tone:
        text = replace_once(text, "venmix_rf_source pdbm={pdbm} freq=2.45e9",
                            f"venmix_two_tone_source pdbm={{pdbm}} freq1={TONES_HZ[0]:.6g} freq2={TONES_HZ[1]:.6g}")
        text = replace_once(text, "vpk=0.32 freq=2.43e9", f"vpk=0.32 freq={TWO_TONE_LO_HZ:.6g}")
    probes = [
        "setplot tran1",
        "linearize v(xdut.lna_out) v(xdut.rfp) v(xdut.rfn) v(xdut.ifp) v(xdut.ifn) v(xdut.lop) v(xdut.lon)"
        " v(ifoutp) v(ifoutn) v(xrf.emf)",
        "let vout = v(xdut.lna_out)",
        "let vrfp = v(xdut.rfp)",
        "let vrfn = v(xdut.rfn)",
        "let vcore = v(xdut.ifp) - v(xdut.ifn)",
        "let vlo = v(xdut.lop) - v(xdut.lon)",
        "let vif = v(ifoutp) - v(ifoutn)",
        "let vemf = v(xrf.emf)",
        "wrdata block_wave.txt vout vrfp vrfn vcore vlo vif vemf",
    ]
    return replace_once(text, ".endc\n", "\n".join(probes) + "\n.endc\n")


def venmix_subckt():
    text = TOP_NETLIST.read_text()
    match = re.search(r"^\.subckt venmix .*?^\.ends venmix\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"no venmix subcircuit in {TOP_NETLIST}")
    return match.group(0)


def probed_subckt():
    """The top level with zero-volt probes into the core's RF inputs and an IF injection."""
    text = venmix_subckt()
    text = replace_once(text, ".subckt venmix RFIN LOINP LOINN IFOUTP IFOUTN VDD VSS",
                        ".subckt venmix_probed RFIN LOINP LOINN IFOUTP IFOUTN VDD VSS if_ac=0")
    text = replace_once(text, "xcore rfp rfn ", "xcore rfp_core rfn_core ")
    text = replace_once(text, ".ends venmix", "\n".join([
        "vprobe_p rfp rfp_core 0",
        "vprobe_n rfn rfn_core 0",
        "iinject_p VSS ifp dc 0 ac {if_ac}",
        "iinject_n VSS ifn dc 0 ac {if_ac} 180",
        ".ends venmix_probed"]))
    return text + "\n"


def terminated_subckt(terminations):
    """The top level with the core replaced by the common-gate input's linear admittance."""
    text = venmix_subckt()
    text = replace_once(text, ".subckt venmix RFIN", ".subckt venmix_terminated RFIN")
    core = re.search(r"^xcore .*$", text, re.MULTILINE)
    if not core:
        raise MeasurementError("no core instance in the top level")
    lines = []
    for side, (resistance, capacitance) in terminations.items():
        lines.append(f"rterm_{side} rf{side} VSS {resistance:.6g}")
        if capacitance > 0:
            lines.append(f"cterm_{side} rf{side} VSS {capacitance:.6g}")
    text = text.replace(core.group(0), "\n".join(lines))
    text = replace_once(text, ".ends venmix", ".ends venmix_terminated")
    return text + "\n"


def model_deck(name, header, netlist, extra, pdbm=None):
    lines = (MODEL_DECKS / name).read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include ")]
    includes = header_lines(header, netlist) + [f".include {TOP_NETLIST}", f".include {FIXTURES}"]
    text = "\n".join([lines[0]] + includes + extra.splitlines() + body) + "\n"
    if pdbm is not None:
        text = replace_once(text, ".param pdbm=-40\n", f".param pdbm={pdbm:.4f}\n")
    return text


# RECORDS
def block_phasors(folder, rf_hz=RF_HZ, if_hz=IF_HZ, lo_hz=LO_HZ):
    columns = read_columns(folder / "block_wave.txt")
    for name in ("time", "vout", "vrfp", "vrfn", "vcore", "vlo", "vif", "vemf"):
        if name not in columns:
            raise MeasurementError(f"{folder.name}: column {name} is missing")
    time_s = columns["time"]
    return {
        "available": tone_phasor(time_s, columns["vemf"], rf_hz) / 2.0,
        "out": tone_phasor(time_s, columns["vout"], rf_hz),
        "rfp": tone_phasor(time_s, columns["vrfp"], rf_hz),
        "rfn": tone_phasor(time_s, columns["vrfn"], rf_hz),
        "core": tone_phasor(time_s, columns["vcore"], if_hz),
        "if": tone_phasor(time_s, columns["vif"], if_hz),
        "lo": tone_phasor(time_s, columns["vlo"], lo_hz),
    }


def if_response(folder):
    columns = read_columns(folder / "if_response.txt")
    for name in ("frequency", "load", "output"):
        if name not in columns:
            raise MeasurementError(f"{folder.name}: column {name} is missing")
    frequency = columns["frequency"]
    if frequency[0] > 1.01e6 or frequency[-1] < 0.99e9:
        raise MeasurementError("the IF response does not span 1 MHz to 1 GHz")
    load = columns["load"] / columns["load"][0]
    output = columns["output"] / columns["output"][0]
    return frequency, load, output


def at_frequency(frequency, values, target):
    return float(np.interp(math.log10(target), np.log10(frequency), values))


def single_pole_hz(frequency, response, fit_hz):
    """The one pole that matches the response's fall at the top of the IF band."""
    level = at_frequency(frequency, response, fit_hz)
    if not 0.0 < level < 1.0:
        raise MeasurementError(f"the IF response at {fit_hz:.3g} Hz is {level:.4g} of its low-frequency value")
    return fit_hz / math.sqrt(1.0 / level ** 2 - 1.0)


def pole_response(pole_hz, frequency):
    return 1.0 / math.sqrt(1.0 + (frequency / pole_hz) ** 2)


def two_tone_iip3(columns):
    """IIP3 of a transistor two-tone record, each tone at its own available amplitude."""
    for name in ("time", "vif", "vemf"):
        if name not in columns:
            raise MeasurementError(f"two-tone record has no column {name}")
    tones = [abs(tone_phasor(columns["time"], columns["vemf"], frequency)) / 2.0 for frequency in TONES_HZ]
    if_hz = [frequency - TWO_TONE_LO_HZ for frequency in TONES_HZ]
    return iip3_figures(columns, if_hz[0], if_hz[1], tones[0], tones[1])


def im3_dbv(columns, side):
    if_hz = [frequency - TWO_TONE_LO_HZ for frequency in TONES_HZ]
    product_hz = abs(2 * if_hz[0] - if_hz[1]) if side == "lower" else abs(2 * if_hz[1] - if_hz[0])
    amplitude = abs(tone_phasor(columns["time"], columns["vif"], product_hz))
    if not amplitude > 0:
        raise MeasurementError(f"no IM3 at {product_hz:g} Hz")
    return 20.0 * math.log10(amplitude)


# CHARACTERISATION
def characterise(work, header, netlist):
    """Transistor runs at this corner, and the model parameters that they give."""
    # IN-SITU CHAIN, LINEAR AND AT THE FIT LEVEL
    linear_dir = work / "chain_linear"
    run_ngspice(linear_dir, chain_deck(header, netlist))
    reference = chain.chain_figures(read_columns(linear_dir / "chain_wave.txt"), RF_HZ, IF_HZ)
    linear = block_phasors(linear_dir)
    cg_transistor = 20.0 * math.log10(abs(linear["if"]) / abs(linear["available"]))
    if abs(cg_transistor - reference["cg_db"]) > AGREEMENT_DB:
        raise MeasurementError(f"block record gives {cg_transistor:.3f} dB, the chain_cg record "
                               f"{reference['cg_db']:.3f} dB")
    fit_dir = work / "chain_fit"
    run_ngspice(fit_dir, chain_deck(header, netlist, pdbm=FIT_DBM))
    strong = block_phasors(fit_dir)

    # BALUN GAINS AND COMMON-GATE INPUT, LO AT DC BALANCE
    balun_dir = work / "balun_ac"
    names = ["frequency_hz"] + [f"{kind}_{side}_{part}" for kind in ("gain", "admittance")
                                for side in ("p", "n") for part in ("re", "im")]
    ac = printed_figures(run_ngspice(balun_dir, model_deck("balun_ac.sp", header, netlist, probed_subckt())), names)
    if abs(ac["frequency_hz"] - RF_HZ) > 1.0:
        raise MeasurementError(f"balun AC point at {ac['frequency_hz']:.6g} Hz, not {RF_HZ:.6g}")
    gain = {side: complex(ac[f"gain_{side}_re"], ac[f"gain_{side}_im"]) for side in ("p", "n")}
    admittance = {side: complex(ac[f"admittance_{side}_re"], ac[f"admittance_{side}_im"]) for side in ("p", "n")}
    for side, value in admittance.items():
        if value.real <= 0:
            raise MeasurementError(f"common-gate input {side} has no positive conductance: {value:.4g} S")

    # LNA ON LINEAR TERMINATIONS
    omega = 2.0 * math.pi * RF_HZ
    terminations = {side: (1.0 / value.real, max(value.imag / omega, 0.0)) for side, value in admittance.items()}
    terminated = terminated_subckt(terminations)
    lna = {}
    for label, level in (("linear", LINEAR_DBM), ("fit", FIT_DBM)):
        folder = work / f"lna_{label}"
        run_ngspice(folder, model_deck("lna_terminated.sp", header, netlist, terminated, pdbm=level))
        columns = read_columns(folder / "lna_wave.txt")
        for name in ("time", "vout", "vemf"):
            if name not in columns:
                raise MeasurementError(f"{folder.name}: column {name} is missing")
        lna[label] = (tone_phasor(columns["time"], columns["vemf"], RF_HZ) / 2.0,
                      tone_phasor(columns["time"], columns["vout"], RF_HZ))

    # IF RESPONSE
    if_dir = work / "if_ac"
    run_ngspice(if_dir, model_deck("if_ac.sp", header, netlist, probed_subckt()))
    frequency, load_response, output_response = if_response(if_dir)
    pole_hz = single_pole_hz(frequency, output_response, IF_BAND_TOP_HZ)
    buffer_droop = at_frequency(frequency, output_response / load_response, IF_HZ)

    # GAINS
    mixer_input = linear["rfp"] - linear["rfn"]
    lna_a1 = abs(linear["out"]) / abs(linear["available"])
    ifbuf_a1 = abs(linear["if"]) / abs(linear["core"]) / buffer_droop
    mixer_a1 = abs(linear["core"]) / abs(mixer_input) * buffer_droop / pole_response(pole_hz, IF_HZ)

    # CUBIC TERMS
    # The LNA's comes from the terminated runs, so that the common-gate pair's
    # distortion current, which returns through the balun, is not booked twice.
    chain_ratio = cubic_ratio(linear["available"], linear["if"], strong["available"], strong["if"])
    ifbuf_ratio = cubic_ratio(linear["core"], linear["if"], strong["core"], strong["if"])
    lna_ratio = cubic_ratio(lna["linear"][0], lna["linear"][1], lna["fit"][0], lna["fit"][1])
    mixer_gain_in = abs(mixer_input) / abs(linear["available"])
    ifbuf_gain_in = abs(linear["core"]) / abs(linear["available"])
    mixer_ratio = (chain_ratio - lna_ratio - ifbuf_ratio * ifbuf_gain_in ** 2) / mixer_gain_in ** 2

    # TRANSISTOR TWO-TONE
    # A second level below the stated one shows by the IM3 slope that the
    # stated level still lies in the cubic region.
    records = {}
    for label, level in (("two_tone", TWO_TONE_DBM), ("two_tone_slope", SLOPE_DBM)):
        folder = work / label
        run_ngspice(folder, chain_deck(header, netlist, pdbm=level, two_tone=True))
        records[label] = read_columns(folder / "block_wave.txt")
    transistor = two_tone_iip3(records["two_tone"])
    side = "lower" if transistor["iip3_lower_dbm"] <= transistor["iip3_upper_dbm"] else "upper"
    slope = (im3_dbv(records["two_tone"], side) - im3_dbv(records["two_tone_slope"], side)) / (TWO_TONE_DBM - SLOPE_DBM)

    parameters = {
        "lna_a1": lna_a1,
        "lna_a3": lna_ratio * lna_a1,
        "balun_p_mag": abs(gain["p"]),
        "balun_p_deg": math.degrees(np.angle(gain["p"])),
        "balun_n_mag": abs(gain["n"]),
        "balun_n_deg": math.degrees(np.angle(gain["n"])),
        "mixer_a1": mixer_a1,
        "mixer_a3": mixer_ratio * mixer_a1,
        "mixer_if_pole_hz": pole_hz,
        "lo_amplitude_v": abs(linear["lo"]),
        "lo_switch_v": QUAD_SWITCH_V,
        "ifbuf_a1": ifbuf_a1,
        "ifbuf_a3": ifbuf_ratio * ifbuf_a1,
    }
    figures = {
        "cg_transistor_db": cg_transistor,
        "cg_chain_record_db": reference["cg_db"],
        "iip3_transistor_dbm": transistor["iip3_dbm"],
        "iip3_transistor_lower_dbm": transistor["iip3_lower_dbm"],
        "iip3_transistor_upper_dbm": transistor["iip3_upper_dbm"],
        "im3_slope": slope,
        "chain_cubic_per_v2": chain_ratio,
        "lna_cubic_per_v2": lna_ratio,
        "mixer_cubic_per_v2": mixer_ratio,
        "ifbuf_cubic_per_v2": ifbuf_ratio,
        "balun_in_situ_db": 20.0 * math.log10(abs(mixer_input) / abs(linear["out"])),
        "balun_ac_db": 20.0 * math.log10(abs(gain["p"] - gain["n"])),
        "cg_input_ohm_p": terminations["p"][0],
        "cg_input_ohm_n": terminations["n"][0],
    }
    return parameters, figures


def main(argv=None):
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        parameters, figures = characterise(work, header, netlist)
        parameter_file = work / "model_parameters.txt"
        model_run.write_parameters(parameter_file, parameters)
        image = model_run.compile_model(work / "model")
        model = model_run.model_figures(image, str(parameter_file), str(work / "model"), MODEL_STEP_S, TWO_TONE_DBM)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures["two_tone_dbm"] = TWO_TONE_DBM
    figures["cg_model_db"] = model["cg_model_db"]
    figures["cg_error_db"] = abs(model["cg_model_db"] - figures["cg_transistor_db"])
    figures["iip3_dbm"] = model["iip3_dbm"]
    figures["iip3_error_db"] = abs(model["iip3_dbm"] - figures["iip3_transistor_dbm"])
    for name, value in {**figures, **parameters}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
