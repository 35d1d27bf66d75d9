import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from measure import cascade, model_run
from measure.chain import quadrature_figures
from measure.cubic_fit import cubic_ratio
from measure.iip3 import iip3_figures
from measure.lo import path_phasors, phase_error
from measure.waveform import MeasurementError, read_columns, tone_phasor

ROOT = Path(__file__).resolve().parent.parent
CHAIN_DECK = ROOT / "benches" / "chain_cg.sp"
TOP_NETLIST = ROOT / "netlist" / "venmix.spice"
FIXTURES = ROOT / "benches" / "fixtures.spice"
MODEL_DECKS = ROOT / "benches" / "model"
LO_DECK = ROOT / "benches" / "lo.sp"
TOP_PORTS = "RFIN LOINP LOINN IFOUTIP IFOUTIN IFOUTQP IFOUTQN BIAS_EN RF_EN LOW_GAIN VDD VSS"
CORES = ("xcorei", "xcoreq")
SIDES = ("p", "n")

# PATHS
# Record columns and parameter names of each path. The I path keeps the single-path names.
PATHS = {"i": "", "q": "_q"}

# STIMULUS
RF_HZ = 2.45e9
LO_HZ = 2.43e9
IF_HZ = 20e6
TONES_HZ = (2.46e9, 2.47e9)
TWO_TONE_LO_HZ = 2.44e9
LINEAR_DBM = -40.0
TWO_TONE_DBM = -30.0
SLOPE_DBM = TWO_TONE_DBM - 6.0

# LOW GAIN
# The low-gain IIP3 lies near 0 dBm, so its two-tone runs 10 dB higher, with the
# fit level kept the same step above it.
LOW_TWO_TONE_DBM = -20.0

# A single tone 10 log10(5) dB above the two-tone level gives a cubic fit whose
# fifth-order share equals that of the two-tone's IM3, so the fit and the
# two-tone see the same curvature.
FIT_DBM = TWO_TONE_DBM + 10.0 * math.log10(5.0)
LOW_FIT_DBM = LOW_TWO_TONE_DBM + 10.0 * math.log10(5.0)

# The smooth limiter's knee only shapes the LO harmonics, whose products fall
# outside the IF band, because the mixer's gain is normalised to its measured a1.
QUAD_SWITCH_V = 0.15

# Where the balun's output impedance is capacitive, the source's DC path is a choke
# across its parallel R and C, and the C is raised to cancel the choke at the carrier.
CHOKE_H = 100e-9
DRIVE_TOLERANCE_DB = 1.0

MODEL_STEP_S = 5e-12
IF_BAND_TOP_HZ = 100e6

# Independent simulations run side by side, one ngspice thread each. Six covers the
# two-tone levels, the chain reference and the first block runs at once.
PARALLEL_RUNS = 6


class SimulationError(MeasurementError):
    pass


# SIMULATION
def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    # No time limit of its own: the bench's time-out in the configuration bounds every run,
    # and a whole run under load took longer than a fixed 600 s for one two-tone level.
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"{folder.name}: ngspice did not start: {error}") from error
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
        raise MeasurementError(f"expected exactly one '{old.strip()}' in the deck")
    return text.replace(old, new)


def low_gain(text):
    """The deck with the enables at their low-gain levels."""
    return replace_once(text, " venmix_enables\n", " venmix_enables low_gain=1\n")


def chain_deck(header, netlist, pdbm=LINEAR_DBM, two_tone=False, low=False):
    """The chain_cg deck itself, with its cells from signoff and only the stimulus and gain changed."""
    lines = CHAIN_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include ../netlist/")]
    text = "\n".join([lines[0]] + header_lines(header, netlist) + [f".include {TOP_NETLIST}"] + body) + "\n"
    text = replace_once(text, ".include fixtures.spice", f".include {FIXTURES}")
    text = replace_once(text, ".param pdbm=-40\n", f".param pdbm={pdbm:.4f}\n")
    if two_tone:
        text = replace_once(text, "venmix_rf_source pdbm={pdbm} freq=2.45e9",
                            f"venmix_two_tone_source pdbm={{pdbm}} freq1={TONES_HZ[0]:.6g} freq2={TONES_HZ[1]:.6g}")
        text = replace_once(text, "vpk=0.32 freq=2.43e9", f"vpk=0.32 freq={TWO_TONE_LO_HZ:.6g}")
    return low_gain(text) if low else text


def venmix_subckt():
    text = TOP_NETLIST.read_text()
    match = re.search(r"^\.subckt venmix .*?^\.ends venmix\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"no venmix subcircuit in {TOP_NETLIST}")
    return match.group(0)


def edited_top(name, remove=(), rename=(), add=(), parameters=""):
    """A copy of the top level under a new name, with instances removed or rewired and lines added."""
    text = venmix_subckt()
    text = replace_once(text, f".subckt venmix {TOP_PORTS}\n", f".subckt {name} {TOP_PORTS}{parameters}\n")
    for instance in remove:
        lines = re.findall(rf"^{instance} .*\n", text, re.MULTILINE)
        if len(lines) != 1:
            raise MeasurementError(f"expected exactly one instance {instance} in the top level")
        text = text.replace(lines[0], "")
    for old, new in rename:
        text = replace_once(text, old, new)
    text = replace_once(text, ".ends venmix", "\n".join(list(add) + [f".ends {name}"]))
    return text + "\n"


def probed_subckt():
    """Both cores behind one pair of zero-volt probes, and a current injection into each path's load."""
    return edited_top("venmix_probed", parameters=" if_ac=0",
                      rename=[(f"{core} rfp rfn ", f"{core} rfp_core rfn_core ") for core in CORES],
                      add=["vprobe_p rfp rfp_core 0",
                           "vprobe_n rfn rfn_core 0",
                           "iinject_p VSS ifpi dc 0 ac {if_ac}",
                           "iinject_n VSS ifni dc 0 ac {if_ac} 180",
                           "iinject_qp VSS ifpq dc 0 ac {if_ac}",
                           "iinject_qn VSS ifnq dc 0 ac {if_ac} 180"])


def terminated_subckt(terminations):
    """The top level with both cores replaced by their common-gate input as linear R and C."""
    lines = []
    for side, (resistance, capacitance) in terminations.items():
        lines.append(f"rterm_{side} rf{side} VSS {resistance:.6g}")
        if capacitance > 0:
            lines.append(f"cterm_{side} rf{side} VSS {capacitance:.6g}")
    return edited_top("venmix_terminated", remove=CORES, add=lines)


def unloaded_subckt():
    """The top level with both cores removed and a differential test current at the balun outputs."""
    return edited_top("venmix_unloaded", remove=CORES,
                      add=["itest_p VSS rfp dc 0 ac 1", "itest_n VSS rfn dc 0 ac 1 180"])


def source_elements(impedance, resistance_dc, omega):
    """R, L and C of one side of the source: resistance_dc in series with a parallel R and L
    (or R, C and a choke) that together give impedance at omega."""
    rest = complex(impedance) - resistance_dc
    if not rest.real > 0:
        raise MeasurementError(f"source impedance {impedance:.4g} ohm has no resistance above its DC "
                               f"{resistance_dc:.4g} ohm")
    admittance = 1.0 / rest
    elements = {"r_dc": resistance_dc, "r_parallel": 1.0 / admittance.real}
    if admittance.imag < 0:
        elements["l_parallel"] = -1.0 / (omega * admittance.imag)
    else:
        elements["l_parallel"] = CHOKE_H
        elements["c_parallel"] = (admittance.imag + 1.0 / (omega * CHOKE_H)) / omega
    return elements


def source_impedance(elements, omega):
    branch = 1.0 / elements["r_parallel"] + 1.0 / (1j * omega * elements["l_parallel"])
    branch += 1j * omega * elements.get("c_parallel", 0.0)
    return elements["r_dc"] + 1.0 / branch


def driven_subckt(sources):
    """The top level with the balun replaced by an ideal differential source behind its output impedance.

    The output impedance was taken with the wire estimates at RFP and RFN in place,
    so they leave with the balun.
    """
    lines = ["vdrive_p ep VSS dc 0 sin(0 {emf/2} %.6g 0 0 0)" % RF_HZ,
             "vdrive_n en VSS dc 0 sin(0 {emf/2} %.6g 0 0 180)" % RF_HZ]
    for side, elements in sources.items():
        lines += [f"rdc_{side} rf{side} s{side} {elements['r_dc']:.6g}",
                  f"rpar_{side} s{side} e{side} {elements['r_parallel']:.6g}",
                  f"lpar_{side} s{side} e{side} {elements['l_parallel']:.6g}"]
        if "c_parallel" in elements:
            lines.append(f"cpar_{side} s{side} e{side} {elements['c_parallel']:.6g}")
    return edited_top("venmix_driven", remove=["xbalun", "cw_rfp", "cw_rfn"], add=lines, parameters=" emf=0")


def model_deck(name, header, netlist, extra, parameter=None, low=False):
    lines = (MODEL_DECKS / name).read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include ")]
    includes = header_lines(header, netlist) + [f".include {TOP_NETLIST}", f".include {FIXTURES}"]
    text = "\n".join([lines[0]] + includes + extra.splitlines() + body) + "\n"
    if parameter is not None:
        key, value = parameter
        text, count = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value:.6g}", text, flags=re.MULTILINE)
        if count != 1:
            raise MeasurementError(f"expected exactly one .param {key} in {name}")
    return low_gain(text) if low else text


# RECORDS
def wave(folder, name, columns):
    record = read_columns(folder / name)
    for column in ("time",) + tuple(columns):
        if column not in record:
            raise MeasurementError(f"{folder.name}: column {column} is missing")
    return record


def chain_record(folder, path="i"):
    """One path of a chain_cg record, as time, vif and vemf."""
    record = wave(folder, "chain_wave.txt", (f"vif_{path}", "vemf"))
    return {"time": record["time"], "vif": record[f"vif_{path}"], "vemf": record["vemf"]}


def chain_gain_db(record, rf_hz=RF_HZ, if_hz=IF_HZ):
    available = abs(tone_phasor(record["time"], record["vemf"], rf_hz)) / 2.0
    output = abs(tone_phasor(record["time"], record["vif"], if_hz))
    if not (available > 0 and output > 0):
        raise MeasurementError("the chain record holds no tone")
    return 20.0 * math.log10(output / available)


def mixer_phasors(folder, rf_hz=RF_HZ, if_hz=IF_HZ, lo_hz=LO_HZ):
    """Source and core input phasors, and each path's core output, IF output and LO."""
    per_path = [f"{name}{suffix}" for suffix in PATHS.values() for name in ("vcore", "vlo", "vif")]
    record = wave(folder, "mixer_wave.txt", ["vemf", "vrf"] + per_path)
    time_s = record["time"]
    phasors = {
        "emf": tone_phasor(time_s, record["vemf"], rf_hz),
        "rf": tone_phasor(time_s, record["vrf"], rf_hz),
    }
    for suffix in PATHS.values():
        phasors[f"core{suffix}"] = tone_phasor(time_s, record[f"vcore{suffix}"], if_hz)
        phasors[f"if{suffix}"] = tone_phasor(time_s, record[f"vif{suffix}"], if_hz)
        phasors[f"lo{suffix}"] = tone_phasor(time_s, record[f"vlo{suffix}"], lo_hz)
    return phasors


def lna_phasors(folder, rf_hz=RF_HZ):
    record = wave(folder, "lna_wave.txt", ("vout", "vemf"))
    return (tone_phasor(record["time"], record["vemf"], rf_hz) / 2.0,
            tone_phasor(record["time"], record["vout"], rf_hz))


def if_response(folder):
    """Frequency, and each path's load and output response to the current injected into its load."""
    columns = read_columns(folder / "if_response.txt")
    for name in ["frequency"] + [f"{kind}{suffix}" for suffix in PATHS.values() for kind in ("load", "output")]:
        if name not in columns:
            raise MeasurementError(f"{folder.name}: column {name} is missing")
    frequency = columns["frequency"]
    if frequency[0] > 1.01e6 or frequency[-1] < 0.99e9:
        raise MeasurementError("the IF response does not span 1 MHz to 1 GHz")
    responses = {path: (columns[f"load{suffix}"], columns[f"output{suffix}"]) for path, suffix in PATHS.items()}
    return frequency, responses


def lo_phase_deg(folder, lo_hz=LO_HZ):
    """I/Q LO phase error at the quad gates from the LO bench's record."""
    record = wave(folder, "lo_wave.txt", ("v(xdut.lopi)", "v(xdut.loni)", "v(xdut.lopq)", "v(xdut.lonq)"))
    phasors, _ = path_phasors(record, lo_hz)
    return phase_error(phasors)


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


# PARAMETERS
def balun_figures(log):
    names = ["frequency_hz"] + [f"{kind}_{side}_{part}" for kind in ("gain", "admittance")
                                for side in ("p", "n") for part in ("re", "im")]
    ac = printed_figures(log, names)
    if abs(ac["frequency_hz"] - RF_HZ) > 1.0:
        raise MeasurementError(f"balun AC point at {ac['frequency_hz']:.6g} Hz, not {RF_HZ:.6g}")
    gain = {side: complex(ac[f"gain_{side}_re"], ac[f"gain_{side}_im"]) for side in SIDES}
    admittance = {side: complex(ac[f"admittance_{side}_re"], ac[f"admittance_{side}_im"]) for side in SIDES}
    for side, value in admittance.items():
        if value.real <= 0:
            raise MeasurementError(f"common-gate input {side} has no positive conductance: {value:.4g} S")
    return gain, admittance


def output_impedance(log):
    names = ["frequency_hz"] + [f"dc_{side}_re" for side in SIDES] + [f"z_{side}_{part}" for side in SIDES
                                                                     for part in ("re", "im")]
    ac = printed_figures(log, names)
    if abs(ac["frequency_hz"] - RF_HZ) > 1.0:
        raise MeasurementError(f"output impedance point at {ac['frequency_hz']:.6g} Hz, not {RF_HZ:.6g}")
    impedance = {side: complex(ac[f"z_{side}_re"], ac[f"z_{side}_im"]) for side in SIDES}
    resistance = {side: ac[f"dc_{side}_re"] for side in SIDES}
    for side in SIDES:
        if not resistance[side] > 0:
            raise MeasurementError(f"balun output {side} has no DC path: {resistance[side]:.4g} ohm")
    return impedance, resistance


def target_linear(lna, balun):
    return model_run.available_amplitude(LINEAR_DBM) * abs(lna["linear"][1]) / abs(lna["linear"][0]) * balun


def drive_emf(target_v, impedance, admittance):
    """Differential EMF that puts target_v across the cores' inputs, from the linear divider of each side."""
    divider = np.mean([abs(1.0 + impedance[side] * admittance[side]) for side in SIDES])
    return target_v * divider


def lna_parameters(lna):
    """a1 and a3 of the LNA from its linear and fit phasors, and its a3/a1."""
    lna_a1 = abs(lna["linear"][1]) / abs(lna["linear"][0])
    lna_ratio = cubic_ratio(*lna["linear"], *lna["fit"])
    return {"lna_a1": lna_a1, "lna_a3": lna_ratio * lna_a1}, lna_ratio


def path_parameters(frequency, load, output, mixer, suffix):
    """One path's mixer, IF pole and IF buffer from its own columns of the block records."""
    pole_hz = single_pole_hz(frequency, output / output[0], IF_BAND_TOP_HZ)
    ifbuf_a1 = output[0] / load[0]
    buffer_droop = at_frequency(frequency, output / load, IF_HZ) / ifbuf_a1

    linear, fit = mixer["linear"], mixer["fit"]
    divider = linear["rf"] / linear["emf"]
    core_linear, core_fit = linear[f"core{suffix}"], fit[f"core{suffix}"]
    mixer_a1 = abs(core_linear) / abs(linear["rf"]) * buffer_droop / pole_response(pole_hz, IF_HZ)
    mixer_ratio = cubic_ratio(linear["rf"], core_linear, fit["emf"] * divider, core_fit)
    ifbuf_ratio = cubic_ratio(core_linear, linear[f"if{suffix}"], core_fit, fit[f"if{suffix}"])
    name = "mixer_q" if suffix else "mixer"
    lo = "lo_q" if suffix else "lo"
    buffer = "ifbuf_q" if suffix else "ifbuf"
    parameters = {
        f"{name}_a1": mixer_a1,
        f"{name}_a3": mixer_ratio * mixer_a1,
        f"{name}_if_pole_hz": pole_hz,
        f"{lo}_amplitude_v": abs(linear[f"lo{suffix}"]),
        f"{buffer}_a1": ifbuf_a1,
        f"{buffer}_a3": ifbuf_ratio * ifbuf_a1,
    }
    figures = {f"mixer_cubic_per_v2{suffix}": mixer_ratio, f"ifbuf_cubic_per_v2{suffix}": ifbuf_ratio}
    return parameters, figures


def conversion_phase_deg(phasors, suffix):
    """A core's IF phase against its RF input and its own LO, which the IF takes negated."""
    return math.degrees(np.angle(phasors[f"core{suffix}"] * phasors[f"lo{suffix}"] / phasors["rf"]))


def block_parameters(gain, lna, frequency, responses, mixer, lo_phase):
    """Model parameters from the block records alone.

    lna and mixer map "linear" and "fit" to their phasors, and responses maps each
    path to its IF load and output. The mixer's input is referred to the source EMF
    through its small-signal divider, so the common-gate input's own distortion,
    which flows back into the source impedance, is booked in the mixer's cubic term.
    """
    parameters, lna_ratio = lna_parameters(lna)
    parameters |= {
        "balun_p_mag": abs(gain["p"]),
        "balun_p_deg": math.degrees(np.angle(gain["p"])),
        "balun_n_mag": abs(gain["n"]),
        "balun_n_deg": math.degrees(np.angle(gain["n"])),
        "lo_switch_v": QUAD_SWITCH_V,
        "lo_phase_deg": lo_phase,
    }

    # The Q core's conversion phase against its own LO differs from the I core's where
    # their LO waveforms differ, so it is kept beside the LO phase error.
    difference = conversion_phase_deg(mixer["linear"], PATHS["q"]) - conversion_phase_deg(mixer["linear"], PATHS["i"])
    parameters["mixer_q_phase_deg"] = (difference + 180.0) % 360.0 - 180.0
    figures = {"lna_cubic_per_v2": lna_ratio}
    for path, suffix in PATHS.items():
        values, path_figures = path_parameters(frequency, *responses[path], mixer, suffix)
        parameters |= values
        figures |= path_figures
    figures |= {
        "chain_cubic_per_v2": chain_cubic(parameters),
        "balun_ac_db": 20.0 * math.log10(abs(gain["p"] - gain["n"])),
        "mixer_input_v": abs(mixer["linear"]["rf"]),
    }
    return parameters, figures


def chain_cubic(parameters):
    """a3/a1 of the whole model chain from the available source voltage, at a low IF."""
    linear, cubic = cascade.front_end(parameters)
    front = abs(linear * cascade.if_pole(parameters, IF_HZ))
    return cubic / linear + parameters["ifbuf_a3"] / parameters["ifbuf_a1"] * front ** 2


# CHARACTERISATION
@contextmanager
def runner(pool=None):
    """A pool for side-by-side simulations, or the one that the caller already holds."""
    if pool is not None:
        yield pool
        return
    with ThreadPoolExecutor(max_workers=max(1, min(PARALLEL_RUNS, os.cpu_count() or 1))) as own:
        try:
            yield own
        except BaseException:
            own.shutdown(wait=True, cancel_futures=True)
            raise


def lna_run(folder, deck):
    run_ngspice(folder, deck)
    return lna_phasors(folder)


def lna_runs(pool, work, header, netlist, terminated, levels, low=False):
    """Futures of the LNA's phasors on the linear terminations at the linear and fit levels."""
    runs = {}
    for label, level in zip(("linear", "fit"), levels):
        folder = work / f"lna{'_low' if low else ''}_{label}"
        deck = model_deck("lna_terminated.sp", header, netlist, terminated, ("pdbm", level), low)
        runs[label] = pool.submit(lna_run, folder, deck)
    return runs


def results(futures):
    return {label: future.result() for label, future in futures.items()}


def if_run(folder, deck):
    run_ngspice(folder, deck)
    return if_response(folder)


def lo_run(folder, deck):
    run_ngspice(folder, deck)
    return lo_phase_deg(folder)


def mixer_run(folder, deck):
    run_ngspice(folder, deck)
    return mixer_phasors(folder)


def characterise(work, header, netlist, pool=None):
    """Block runs at this corner and the model parameters that they give, in high gain and in low gain.
    No chain run is read."""
    with runner(pool) as pool:
        # BLOCKS THAT NEED NOTHING ELSE
        balun_ac = pool.submit(run_ngspice, work / "balun_ac", model_deck("balun_ac.sp", header, netlist,
                                                                          probed_subckt()))
        balun_zout = pool.submit(run_ngspice, work / "balun_zout", model_deck("balun_zout.sp", header, netlist,
                                                                              unloaded_subckt()))
        if_ac = pool.submit(if_run, work / "if_ac", model_deck("if_ac.sp", header, netlist, probed_subckt()))
        lo = pool.submit(lo_run, work / "lo", model_deck(LO_DECK, header, netlist, ""))

        # LNA ON LINEAR TERMINATIONS
        # The terminations are the common-gate input that the balun's AC run gives.
        gain, admittance = balun_figures(balun_ac.result())
        omega = 2.0 * math.pi * RF_HZ
        terminations = {side: (1.0 / value.real, max(value.imag / omega, 0.0)) for side, value in admittance.items()}
        terminated = terminated_subckt(terminations)
        lna_futures = lna_runs(pool, work, header, netlist, terminated, (LINEAR_DBM, FIT_DBM))
        lna_low_futures = lna_runs(pool, work, header, netlist, terminated, (LINEAR_DBM, LOW_FIT_DBM), low=True)

        # MIXER FROM THE IDEAL SOURCE
        # The drive puts the input that the LNA and balun parameters predict across the cores,
        # from behind the balun's output impedance with the cores removed.
        impedance, resistance = output_impedance(balun_zout.result())
        sources = {side: source_elements(impedance[side], resistance[side], omega) for side in SIDES}
        lna = results(lna_futures)
        balun = abs(gain["p"] - gain["n"])
        driven = driven_subckt(sources)
        mixer_futures = {}
        for label, level in (("linear", LINEAR_DBM), ("fit", FIT_DBM)):
            target = model_run.available_amplitude(level) * abs(lna[label][1]) / abs(lna[label][0]) * balun
            emf = drive_emf(target, impedance, admittance)
            deck = model_deck("mixer_driven.sp", header, netlist, driven, ("emf", emf))
            mixer_futures[label] = pool.submit(mixer_run, work / f"mixer_{label}", deck)

        frequency, responses = if_ac.result()
        lo_phase = lo.result()
        lna_low = results(lna_low_futures)
        mixer = results(mixer_futures)

    miss_db = 20.0 * math.log10(abs(mixer["linear"]["rf"]) / target_linear(lna, balun))
    if abs(miss_db) > DRIVE_TOLERANCE_DB:
        raise MeasurementError(f"the mixer drive missed its target by {miss_db:.2f} dB")

    parameters, figures = block_parameters(gain, lna, frequency, responses, mixer, lo_phase)
    low, low_ratio = lna_parameters(lna_low)
    low_parameters = parameters | low
    figures |= {"lna_low_cubic_per_v2": low_ratio, "chain_low_cubic_per_v2": chain_cubic(low_parameters)}
    figures |= {f"cg_input_ohm_{side}": terminations[side][0] for side in SIDES}
    figures |= {f"balun_source_ohm_{side}": impedance[side].real for side in SIDES}
    figures |= {f"balun_source_dc_ohm_{side}": resistance[side] for side in SIDES}
    return parameters, low_parameters, figures


# REFERENCE
def chain_run(folder, deck):
    run_ngspice(folder, deck)
    return folder


def reference_gain_runs(pool, work, header, netlist, low=False):
    """The future of the one chain_cg run that is the reference and gives no parameter."""
    folder = work / ("chain_low_linear" if low else "chain_linear")
    return pool.submit(chain_run, folder, chain_deck(header, netlist, low=low))


def reference_gain_figures(folder):
    """Each path's conversion gain and the image rejection from the reference chain run."""
    records = {path: chain_record(folder, path) for path in PATHS}
    reference = {f"cg_transistor{suffix}_db": chain_gain_db(records[path]) for path, suffix in PATHS.items()}
    phasors = [tone_phasor(records[path]["time"], records[path]["vif"], IF_HZ) for path in PATHS]
    reference["irr_transistor_db"] = quadrature_figures(*phasors)["irr_db"]
    return reference


def reference_gain(work, header, netlist, low=False, pool=None):
    with runner(pool) as pool:
        folder = reference_gain_runs(pool, work, header, netlist, low).result()
    return reference_gain_figures(folder)


TWO_TONE_LEVELS = (("two_tone", TWO_TONE_DBM), ("two_tone_slope", SLOPE_DBM))


def reference_two_tone_runs(pool, work, header, netlist):
    """Futures of the transistor two-tone at the stated level and 6 dB below it."""
    return {label: pool.submit(chain_run, work / label, chain_deck(header, netlist, pdbm=level, two_tone=True))
            for label, level in TWO_TONE_LEVELS}


def reference_two_tone_figures(folders):
    """Transistor IIP3 at the stated level, and the IM3 slope from a level 6 dB below it."""
    records = {label: chain_record(folder) for label, folder in folders.items()}
    transistor = two_tone_iip3(records["two_tone"])
    side = "lower" if transistor["iip3_lower_dbm"] <= transistor["iip3_upper_dbm"] else "upper"
    slope = (im3_dbv(records["two_tone"], side) - im3_dbv(records["two_tone_slope"], side)) / (TWO_TONE_DBM - SLOPE_DBM)
    return {
        "iip3_transistor_dbm": transistor["iip3_dbm"],
        "iip3_transistor_lower_dbm": transistor["iip3_lower_dbm"],
        "iip3_transistor_upper_dbm": transistor["iip3_upper_dbm"],
        "im3_slope": slope,
    }


def reference_two_tone(work, header, netlist, pool=None):
    with runner(pool) as pool:
        folders = results(reference_two_tone_runs(pool, work, header, netlist))
    return reference_two_tone_figures(folders)


def gain_error_db(model, reference):
    """The worse path's gain error, because each path's gain is judged."""
    return max(abs(model[f"cg_model{suffix}_db"] - reference[f"cg_transistor{suffix}_db"])
               for suffix in PATHS.values())


def agreement(model, reference):
    """The model against the transistors."""
    return {
        "cg_model_db": model["cg_model_db"],
        "cg_model_q_db": model["cg_model_q_db"],
        "cg_error_db": gain_error_db(model, reference),
        "iip3_dbm": model["iip3_dbm"],
        "iip3_error_db": abs(model["iip3_dbm"] - reference["iip3_transistor_dbm"]),
        "irr_model_db": model["irr_model_db"],
        "irr_error_db": abs(model["irr_model_db"] - reference["irr_transistor_db"]),
    }


def low_gain_agreement(model, reference):
    return {
        "cg_low_model_db": model["cg_model_db"],
        "cg_low_model_q_db": model["cg_model_q_db"],
        "cg_low_transistor_db": reference["cg_transistor_db"],
        "cg_low_transistor_q_db": reference["cg_transistor_q_db"],
        "cg_low_error_db": gain_error_db(model, reference),
        "iip3_low_dbm": model["iip3_dbm"],
        "iip3_low_lower_dbm": model["iip3_lower_dbm"],
        "iip3_low_upper_dbm": model["iip3_upper_dbm"],
    }


def high_gain_figures(work, image, parameters, references):
    """The model in high gain against the chain's gain, image rejection and two-tone."""
    parameter_file = work / "model_parameters.txt"
    model_run.write_parameters(parameter_file, parameters)
    model = model_run.model_figures(image, str(parameter_file), str(work / "model"), MODEL_STEP_S, TWO_TONE_DBM)
    reference = reference_gain_figures(references["gain"].result())
    reference |= reference_two_tone_figures(results(references["two_tone"]))
    return {"two_tone_dbm": TWO_TONE_DBM, **reference, **agreement(model, reference)}


def low_gain_figures(work, image, low_parameters, references):
    """The model in low gain against the chain in low gain."""
    (work / "model_low").mkdir(exist_ok=True)
    low_file = work / "model_parameters_low.txt"
    model_run.write_parameters(low_file, low_parameters)
    low_model = model_run.model_figures(image, str(low_file), str(work / "model_low"), MODEL_STEP_S,
                                        LOW_TWO_TONE_DBM)
    low_reference = reference_gain_figures(references["gain"].result())
    return {"low_two_tone_dbm": LOW_TWO_TONE_DBM, **low_gain_agreement(low_model, low_reference)}


# The two gains are two benches, so that a fault on a high-gain row reruns only the
# high-gain references. Both characterise every block, because the low-gain parameters
# are the high-gain ones with the LNA's own low-gain terms.
def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_bench")
    parser.add_argument("--low-gain", action="store_true", help="judge the model in low gain instead of high gain")
    args = parser.parse_args(argv)
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        with runner() as pool:
            # The reference chain runs are the longest, so they start first.
            references = {"gain": reference_gain_runs(pool, work, header, netlist, low=args.low_gain)}
            if not args.low_gain:
                references["two_tone"] = reference_two_tone_runs(pool, work, header, netlist)
            image = pool.submit(model_run.compile_model, work / "model")
            parameters, low_parameters, figures = characterise(work, header, netlist, pool)
            if args.low_gain:
                figures = low_gain_figures(work, image.result(), low_parameters, references) | figures
            else:
                figures = high_gain_figures(work, image.result(), parameters, references) | figures
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    low_lna = {f"lna_low_{name[4:]}": low_parameters[name] for name in ("lna_a1", "lna_a3")}
    for name, value in {**figures, **parameters, **low_lna}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
