import math
import re

import numpy as np
import pytest

from measure import model_bench, model_run
from measure.waveform import MeasurementError, write_columns


def pole_record(pole_hz):
    frequency = np.logspace(6, 9, 61)
    return frequency, 1.0 / np.sqrt(1.0 + (frequency / pole_hz) ** 2)


def test_single_pole_is_recovered():
    frequency, response = pole_record(330e6)
    assert model_bench.single_pole_hz(frequency, response, 100e6) == pytest.approx(330e6, rel=1e-3)
    frequency, response = pole_record(660e6)
    assert model_bench.single_pole_hz(frequency, response, 100e6) == pytest.approx(660e6, rel=1e-3)


def test_flat_or_rising_response_fails():
    frequency = np.logspace(6, 9, 61)
    with pytest.raises(MeasurementError):
        model_bench.single_pole_hz(frequency, np.ones_like(frequency), 100e6)
    with pytest.raises(MeasurementError):
        model_bench.single_pole_hz(frequency, 1.0 + frequency / 1e9, 100e6)


def test_chain_deck_keeps_the_chain_and_changes_only_the_stimulus():
    single = model_bench.chain_deck("header.spice", "cells.spice")
    two_tone = model_bench.chain_deck("header.spice", "cells.spice", pdbm=-30.0, two_tone=True)
    assert ".include header.spice" in single and ".include cells.spice" in single
    assert "tran 5p 150n 50n 5p" in single and "tran 5p 150n 50n 5p" in two_tone
    assert ".param pdbm=-40.0000" in single and "venmix_rf_source pdbm={pdbm} freq=2.45e9" in single
    assert ".param pdbm=-30.0000" in two_tone
    assert "venmix_two_tone_source pdbm={pdbm} freq1=2.46e+09 freq2=2.47e+09" in two_tone
    assert "freq=2.44e+09" in two_tone and "freq=2.43e9" not in two_tone
    assert "../netlist/" not in single


def test_chain_deck_without_its_stimulus_fails(tmp_path, monkeypatch):
    deck = tmp_path / "chain_cg.sp"
    deck.write_text(model_bench.CHAIN_DECK.read_text().replace(".param pdbm=-40\n", ".param pdbm=-35\n"))
    monkeypatch.setattr(model_bench, "CHAIN_DECK", deck)
    with pytest.raises(MeasurementError):
        model_bench.chain_deck("header.spice", "cells.spice")


def test_printed_figures_read_and_miss():
    log = "gain_p_re = 0.25\nnoise\ngain_p_im = -1.5e-1\n"
    assert model_bench.printed_figures(log, ["gain_p_re", "gain_p_im"]) == {"gain_p_re": 0.25, "gain_p_im": -0.15}
    with pytest.raises(MeasurementError):
        model_bench.printed_figures(log, ["gain_p_re", "gain_n_re"])
    with pytest.raises(MeasurementError):
        model_bench.printed_figures("gain_p_re = 0.2x5\n", ["gain_p_re"])


def two_tone_columns(cubic):
    time = np.arange(10001) * 1e-11 + 50e-9
    amplitude = 0.01
    emf = 2 * amplitude * (np.cos(2 * np.pi * 2.46e9 * time) + np.cos(2 * np.pi * 2.47e9 * time))
    x = amplitude * (np.cos(2 * np.pi * 20e6 * time) + np.cos(2 * np.pi * 30e6 * time))
    return {"time": time, "vemf": emf, "vif": 10.0 * (x + cubic * x ** 3)}


def expected_iip3_dbm(cubic, amplitude=0.01):
    # The fundamental of each tone carries the two-tone compression, 1 + (9/4) c A^2.
    squared = (1.0 + 2.25 * cubic * amplitude ** 2) * (4.0 / 3.0) / abs(cubic)
    return 10 * math.log10(squared / 100.0 / 1e-3)


def test_two_tone_iip3_and_slope_levels():
    columns = two_tone_columns(-100.0)
    figures = model_bench.two_tone_iip3(columns)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3_dbm(-100.0), abs=0.01)
    stronger = model_bench.two_tone_iip3(two_tone_columns(-200.0))
    assert stronger["iip3_dbm"] == pytest.approx(expected_iip3_dbm(-200.0), abs=0.01)
    assert figures["iip3_dbm"] - stronger["iip3_dbm"] > 2.5
    low = model_bench.im3_dbv(columns, "lower")
    assert low == pytest.approx(20 * math.log10(10 * 0.75 * 100.0 * 0.01 ** 3), abs=0.01)


def test_two_tone_record_without_the_source_fails():
    columns = two_tone_columns(-100.0)
    del columns["vemf"]
    with pytest.raises(MeasurementError):
        model_bench.two_tone_iip3(columns)


# SOURCE BEHIND THE BALUN'S OUTPUT IMPEDANCE
@pytest.mark.parametrize("impedance", [40 + 30j, 56 - 30j])
def test_source_gives_the_impedance_and_the_dc_path(impedance):
    omega = 2 * math.pi * 2.45e9
    elements = model_bench.source_elements(impedance, 5.35, omega)
    assert model_bench.source_impedance(elements, omega) == pytest.approx(impedance, abs=1e-9)
    assert abs(model_bench.source_impedance(elements, 1.0) - 5.35) < 1e-3


def test_source_without_resistance_fails():
    with pytest.raises(MeasurementError):
        model_bench.source_elements(4 + 30j, 5.35, 2 * math.pi * 2.45e9)


# COPIES OF THE TOP LEVEL
def test_copies_of_the_top_level():
    probed = model_bench.probed_subckt()
    assert probed.count("rfp_core rfn_core") == 2 and "iinject_p VSS ifpi" in probed
    terminated = model_bench.terminated_subckt({"p": (96.0, 1e-13), "n": (97.0, 0.0)})
    assert "xcorei" not in terminated and "xcoreq" not in terminated
    assert "rterm_p rfp VSS 96" in terminated and "cterm_n" not in terminated
    omega = 2 * math.pi * 2.45e9
    sources = {side: model_bench.source_elements(56 - 30j, 5.35, omega) for side in ("p", "n")}
    driven = model_bench.driven_subckt(sources)
    assert "xbalun" not in driven and "cw_rfp" not in driven and driven.count("venmix_mixer_core") == 2


def test_top_level_without_a_core_fails(tmp_path, monkeypatch):
    top = tmp_path / "venmix.spice"
    top.write_text("\n".join(line for line in model_bench.TOP_NETLIST.read_text().splitlines()
                             if not line.startswith("xcoreq")) + "\n")
    monkeypatch.setattr(model_bench, "TOP_NETLIST", top)
    with pytest.raises(MeasurementError):
        model_bench.terminated_subckt({"p": (96.0, 0.0), "n": (96.0, 0.0)})


# PARAMETERS FROM BLOCK RECORDS
POLE_HZ = 300e6


def if_records(pole_hz=POLE_HZ, buffer=0.74):
    frequency = np.logspace(6, 9, 61)
    load = 900.0 / np.sqrt(1.0 + (frequency / pole_hz) ** 2)
    return frequency, load, buffer * load


def compressed(gain, amplitude, ratio):
    return gain * amplitude * (1.0 + 0.75 * ratio * abs(amplitude) ** 2)


def block_records(mixer_gain=4.0, rf_droop=1.0):
    small, large = 0.0032, 0.0224
    lna = {"linear": (small, compressed(3.1, small, -13.0)), "fit": (large, compressed(3.1, large, -13.0))}
    pole = 1.0 / math.sqrt(1.0 + (20e6 / POLE_HZ) ** 2)
    divider = 0.6 * np.exp(0.3j)
    mixer = {}
    for label, emf in (("linear", 0.019), ("fit", 0.133)):
        reference = emf * divider
        core = pole * compressed(mixer_gain, reference, -13.0)
        mixer[label] = {"emf": emf, "rf": reference * (rf_droop if label == "fit" else 1.0), "core": core,
                        "if": compressed(0.74, core, -0.5), "lo": 0.38,
                        "core_q": 0.9 * core, "if_q": compressed(0.74, 0.9 * core, -0.5), "lo_q": 0.37}
    gain = {"p": 0.58j, "n": -0.586j}
    frequency, load, output = if_records()
    return gain, lna, frequency, {"i": (load, output), "q": (load, output)}, mixer, 0.25


def test_block_parameters_have_the_known_values():
    parameters, figures = model_bench.block_parameters(*block_records())
    assert parameters["lna_a1"] == pytest.approx(3.1, rel=1e-3)
    assert figures["lna_cubic_per_v2"] == pytest.approx(-13.0, rel=1e-3)
    assert parameters["mixer_a1"] == pytest.approx(4.0, rel=3e-3)
    assert parameters["mixer_if_pole_hz"] == pytest.approx(POLE_HZ, rel=1e-2)
    assert parameters["ifbuf_a1"] == pytest.approx(0.74, rel=1e-6)
    assert figures["ifbuf_cubic_per_v2"] == pytest.approx(-0.5, rel=1e-3)
    assert figures["mixer_cubic_per_v2"] == pytest.approx(-13.0, rel=1e-3)
    assert parameters["balun_p_deg"] == pytest.approx(90.0) and parameters["balun_n_deg"] == pytest.approx(-90.0)
    assert parameters["mixer_q_a1"] == pytest.approx(0.9 * parameters["mixer_a1"], rel=1e-6)
    assert parameters["lo_q_amplitude_v"] == pytest.approx(0.37) and parameters["lo_phase_deg"] == 0.25


def test_mixer_cubic_is_referred_to_the_source():
    # The fit level's measured input sags, and the cubic term still comes from the source's drive.
    _, figures = model_bench.block_parameters(*block_records(rf_droop=0.9))
    assert figures["mixer_cubic_per_v2"] == pytest.approx(-13.0, rel=1e-3)


# THE WHOLE BENCH ON SYNTHETIC RECORDS
CHAIN_GAIN = 11.5


def grid(start, stop, step=5e-12):
    return np.linspace(start, stop, int(round((stop - start) / step)) + 1)


def deck_value(deck, key):
    return float(re.search(rf"^\.param {key}=(\S+)$", deck, re.MULTILINE).group(1))


def fake_simulator(chain_gain, failing=None, q_phase_deg=0.0):
    """Stands in for ngspice, writing each bench's record from known blocks.

    q_phase_deg turns the transistor chain's Q output off quadrature and leaves every block record alone."""
    def run(folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        name = folder.name
        if name == failing:
            raise model_bench.SimulationError(f"{name}: ngspice exited with 1")
        if name == "balun_ac":
            return ("frequency_hz = 2.45e9\ngain_p_re = 0\ngain_p_im = 0.58\ngain_n_re = 0\ngain_n_im = -0.586\n"
                    "admittance_p_re = 0.0104\nadmittance_p_im = 0.002\nadmittance_n_re = 0.0104\n"
                    "admittance_n_im = 0.002\n")
        if name == "balun_zout":
            return ("frequency_hz = 2.45e9\ndc_p_re = 5.35\ndc_n_re = 5.35\nz_p_re = 56\nz_p_im = -30\n"
                    "z_n_re = 57\nz_n_im = -31\n")
        if name == "if_ac":
            frequency, load, output = if_records()
            write_columns(folder / "if_response.txt", {"frequency": frequency, "load": load, "output": output,
                                                       "load_q": load, "output_q": output})
            return ""
        if name == "lo":
            time = grid(0.0, 8 / 2.43e9, 1 / (80 * 2.43e9))
            phase = 2 * np.pi * 2.43e9 * time
            write_columns(folder / "lo_wave.txt", {
                "time": time, "v(xdut.lopi)": 1.4 + 0.2 * np.cos(phase), "v(xdut.loni)": 1.4 - 0.2 * np.cos(phase),
                "v(xdut.lopq)": 1.4 - 0.2 * np.sin(phase), "v(xdut.lonq)": 1.4 + 0.2 * np.sin(phase)})
            return ""
        if name.startswith("lna_"):
            time = grid(10e-9, 30e-9)
            amplitude = model_run.available_amplitude(deck_value(deck, "pdbm"))
            carrier = np.cos(2 * np.pi * 2.45e9 * time)
            write_columns(folder / "lna_wave.txt", {"time": time, "vout": compressed(3.1, amplitude, -13.0) * carrier,
                                                    "vemf": 2 * amplitude * carrier})
            return ""
        time = grid(50e-9, 150e-9)
        if name.startswith("mixer_"):
            emf = deck_value(deck, "emf")
            u = 0.6 * emf
            core = compressed(4.0, u, -13.0)
            write_columns(folder / "mixer_wave.txt", {
                "time": time, "vemf": emf * np.cos(2 * np.pi * 2.45e9 * time), "vrf": u * np.cos(2 * np.pi * 2.45e9 * time),
                "vcore": core * np.cos(2 * np.pi * 20e6 * time), "vlo": 0.38 * np.cos(2 * np.pi * 2.43e9 * time),
                "vif": compressed(0.74, core, -0.5) * np.cos(2 * np.pi * 20e6 * time),
                "vcore_q": core * np.sin(2 * np.pi * 20e6 * time), "vlo_q": -0.38 * np.sin(2 * np.pi * 2.43e9 * time),
                "vif_q": compressed(0.74, core, -0.5) * np.sin(2 * np.pi * 20e6 * time)})
            return ""
        amplitude = model_run.available_amplitude(deck_value(deck, "pdbm"))
        if name in ("chain_linear", "chain_low_linear"):
            gain = chain_gain if name == "chain_linear" else chain_gain / 10
            vemf = 2 * amplitude * np.cos(2 * np.pi * 2.45e9 * time)
            vif = gain * amplitude * np.cos(2 * np.pi * 20e6 * time)
            vif_q = gain * amplitude * np.sin(2 * np.pi * 20e6 * time + np.radians(q_phase_deg))
        else:
            vemf = 2 * amplitude * (np.cos(2 * np.pi * 2.46e9 * time) + np.cos(2 * np.pi * 2.47e9 * time))
            x = amplitude * (np.cos(2 * np.pi * 20e6 * time) + np.cos(2 * np.pi * 30e6 * time))
            vif = chain_gain * (x - 200.0 * x ** 3)
            vif_q = vif
        write_columns(folder / "chain_wave.txt", {"time": time, "vif_i": vif, "vif_q": vif_q, "vemf": vemf,
                                                  "vsupply": 1.8 + 0 * time, "isupply": 0.011 + 0 * time})
        return ""
    return run


def bench_figures(tmp_path, monkeypatch, capsys, chain_gain, failing=None, q_phase_deg=0.0, argv=()):
    monkeypatch.setattr(model_bench, "run_ngspice", fake_simulator(chain_gain, failing, q_phase_deg))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    status = model_bench.main(list(argv))
    printed = capsys.readouterr().out
    return status, dict((line.split(" = ")[0], float(line.split(" = ")[1])) for line in printed.splitlines())


def test_gain_error_follows_the_reference_and_not_the_parameters(tmp_path, monkeypatch, capsys):
    status, base = bench_figures(tmp_path / "base", monkeypatch, capsys, CHAIN_GAIN)
    assert status == 0
    status, scaled = bench_figures(tmp_path / "scaled", monkeypatch, capsys, CHAIN_GAIN * 10 ** (1 / 20))
    assert status == 0
    assert scaled["cg_transistor_db"] - base["cg_transistor_db"] == pytest.approx(1.0, abs=1e-4)
    assert scaled["cg_model_db"] == base["cg_model_db"]
    assert abs(scaled["cg_error_db"] - base["cg_error_db"]) == pytest.approx(1.0, abs=1e-4)
    for name in model_run.PARAMETER_NAMES:
        assert scaled[name] == base[name]


def test_image_rejection_error_follows_the_reference(tmp_path, monkeypatch, capsys):
    status, base = bench_figures(tmp_path / "base", monkeypatch, capsys, CHAIN_GAIN)
    assert status == 0
    status, skewed = bench_figures(tmp_path / "skewed", monkeypatch, capsys, CHAIN_GAIN, q_phase_deg=2.0)
    assert status == 0
    assert skewed["irr_model_db"] == base["irr_model_db"]
    assert skewed["irr_transistor_db"] == pytest.approx(35.2, abs=0.1)
    assert skewed["irr_error_db"] > base["irr_error_db"] + 10


def test_low_gain_error_follows_its_own_reference(tmp_path, monkeypatch, capsys):
    status, high = bench_figures(tmp_path / "high", monkeypatch, capsys, CHAIN_GAIN)
    assert status == 0 and "cg_low_error_db" not in high
    status, figures = bench_figures(tmp_path / "low", monkeypatch, capsys, CHAIN_GAIN, argv=["--low-gain"])
    assert status == 0 and "cg_error_db" not in figures
    assert high["cg_transistor_db"] - figures["cg_low_transistor_db"] == pytest.approx(20.0, abs=1e-4)
    assert figures["cg_low_error_db"] == pytest.approx(
        abs(figures["cg_low_model_db"] - figures["cg_low_transistor_db"]), abs=1e-4)


def test_failed_simulation_fails_the_bench(tmp_path, monkeypatch, capsys):
    status, _ = bench_figures(tmp_path, monkeypatch, capsys, CHAIN_GAIN, failing="mixer_fit")
    assert status != 0


# GARBLED RECORDS
def test_output_impedance_without_its_dc_point_fails():
    with pytest.raises(MeasurementError):
        model_bench.output_impedance("frequency_hz = 2.45e9\nz_p_re = 56\nz_p_im = -30\nz_n_re = 57\nz_n_im = -31\n")


def test_chain_record_without_the_i_path_fails(tmp_path):
    time = grid(50e-9, 60e-9)
    write_columns(tmp_path / "chain_wave.txt", {"time": time, "vif_q": np.sin(time), "vemf": np.cos(time)})
    with pytest.raises(MeasurementError):
        model_bench.chain_record(tmp_path)


@pytest.mark.parametrize("worse", ["lower", "upper"])
def test_two_tone_reference_takes_the_worse_side(tmp_path, monkeypatch, worse):
    # The worse side's IM3 rises 3 dB/dB and the other side's 2 dB/dB, ten times smaller.
    def run(folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        time = grid(50e-9, 150e-9)
        amplitude = model_run.available_amplitude(deck_value(deck, "pdbm"))
        relative = amplitude / model_run.available_amplitude(-30.0)
        strong, weak = 1e-4 * relative ** 3, 1e-5 * relative ** 2
        lower, upper = (strong, weak) if worse == "lower" else (weak, strong)
        vif = 10 * amplitude * (np.cos(2 * np.pi * 20e6 * time) + np.cos(2 * np.pi * 30e6 * time))
        vif += lower * np.cos(2 * np.pi * 10e6 * time) + upper * np.cos(2 * np.pi * 40e6 * time)
        vemf = 2 * amplitude * (np.cos(2 * np.pi * 2.46e9 * time) + np.cos(2 * np.pi * 2.47e9 * time))
        write_columns(folder / "chain_wave.txt", {"time": time, "vif_i": vif, "vemf": vemf})
        return ""

    monkeypatch.setattr(model_bench, "run_ngspice", run)
    figures = model_bench.reference_two_tone(tmp_path, "header.spice", "cells.spice")
    better = "upper" if worse == "lower" else "lower"
    assert figures["iip3_transistor_dbm"] == figures[f"iip3_transistor_{worse}_dbm"]
    assert figures[f"iip3_transistor_{worse}_dbm"] < figures[f"iip3_transistor_{better}_dbm"] - 5
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
