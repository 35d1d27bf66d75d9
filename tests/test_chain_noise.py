import math

import numpy as np
import pytest

from measure import chain_noise
from measure.waveform import MeasurementError, write_columns

CORE_NETLIST = """\
.subckt venmix_mixer_core RFP RFN LOP LON IFP IFN CG VBP VDD VSS
X0 VDD VBP xp VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X1 xp CG RFP VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.58 ps=4.58 w=2 l=0.15
X2 IFP LOP xp VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X3 IFN LON xp VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X4 IFN LOP xn VSS
+ sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X5 IFP LON xn VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
.ends venmix_mixer_core
.subckt venmix_lobuf LOINP LOINN LOP LON IB VDD VSS
xinp LON LOP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
.ends venmix_lobuf
"""
FET = "msky130_fd_pr__nfet_01v8"


def front_run(frequency=(2.4e9, 2.45e9, 2.5e9), source=1.0, lna=0.5, pair=0.25, quad=9.0):
    """Noise powers at the quad's input, given as squares of the densities."""
    count = len(frequency)
    powers = {
        "onoise_r.xrf.rsrc": source,
        f"onoise.m.xdut.xlna.xm1.{FET}": lna,
        f"onoise.m.xdut.xcorei.x1.{FET}": pair,
        f"onoise.m.xdut.xcorei.x2.{FET}": quad / 4,
        f"onoise.m.xdut.xcorei.x3.{FET}": quad / 4,
        f"onoise.m.xdut.xcorei.x4.{FET}": quad / 4,
        f"onoise.m.xdut.xcorei.x5.{FET}": quad / 4,
        f"onoise.m.xdut.xcoreq.x2.{FET}": quad / 8,
        f"onoise.m.xdut.xcoreq.x3.{FET}": quad / 8,
        f"onoise.m.xdut.xcoreq.x4.{FET}": quad / 8,
        f"onoise.m.xdut.xcoreq.x5.{FET}": quad / 8,
    }
    vectors = {name: np.sqrt(np.broadcast_to(np.asarray(value, dtype=float), (count,))) for name, value in powers.items()}
    vectors["frequency"] = np.asarray(frequency, dtype=float)
    return with_total(vectors)


def with_total(vectors):
    generators = [value for name, value in vectors.items() if name not in ("frequency", "onoise_spectrum")]
    return dict(vectors, onoise_spectrum=np.sqrt(sum(value ** 2 for value in generators)))


def back_run(load=3.0, buffer=1.0, quad=100.0, external=50.0):
    powers = {
        "onoise_r.xdut.xloadi.xrlp.rbody": load,
        f"onoise.m.xdut.xifbufi.xfp.{FET}": buffer,
        f"onoise.m.xdut.xcorei.x2.{FET}": quad,
        "onoise_r.xdut.xloadq.xrlp.rbody": 7 * load,
        f"onoise.m.xdut.xifbufq.xfp.{FET}": 7 * buffer,
        "onoise_r.xif.rload": external,
    }
    vectors = {name: np.array([math.sqrt(value)]) for name, value in powers.items()}
    vectors["frequency"] = np.array([20e6])
    return with_total(vectors)


def gates():
    return chain_noise.core_gates(CORE_NETLIST.splitlines())


def test_core_gates_follow_the_subcircuit():
    found = gates()
    assert found == {"x0": "vbp", "x1": "cg", "x2": "lop", "x3": "lon", "x4": "lop", "x5": "lon"}


def test_known_chain_estimate():
    # At 290 K: F = 1 + 0.5 + 0.25 + (3 + 1) / 2^2, the quad and the IF load left out
    result = chain_noise.chain_noise_figures(front_run(), back_run(), gates(), 2.0, 16.85)
    assert np.allclose(result["front_db"], 10 * math.log10(1.75), atol=1e-9)
    assert np.allclose(result["chain_db"], 10 * math.log10(2.75), atol=1e-9)


def test_mixer_gain_refers_power_by_its_square():
    low = chain_noise.chain_noise_figures(front_run(), back_run(), gates(), 2.0, 16.85)["chain_db"]
    high = chain_noise.chain_noise_figures(front_run(), back_run(), gates(), 4.0, 16.85)["chain_db"]
    assert np.allclose(low, 10 * math.log10(2.75))
    assert np.allclose(high, 10 * math.log10(2.0))


def test_warm_source_is_referred_to_290_kelvin():
    # The simulated source holds 1 at 85 C, so its 290 K part is 290 / 358.15
    result = chain_noise.chain_noise_figures(front_run(), back_run(), gates(), 2.0, 85)
    source = 290 / 358.15
    assert np.allclose(result["chain_db"], 10 * math.log10((source + 1.75) / source), atol=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_worst_frequency_in_either_order(tmp_path, order):
    frequency = (2.4e9, 2.45e9, 2.5e9)
    lna = np.array([0.2, 0.5, 0.9])[order]
    folder = write_bench_folder(tmp_path, front_run(frequency, lna=lna))
    figures = chain_noise.figures(str(folder), 16.85)
    worst = int(np.argmax(lna))
    assert figures["nf_chain_estimate_hz"] == pytest.approx(frequency[worst])
    assert figures["nf_chain_estimate_db"] == pytest.approx(10 * math.log10(1.25 + lna[worst] + 4 / 2 ** 2), abs=1e-6)


@pytest.mark.parametrize("core", ["xcorei", "xcoreq"])
def test_missing_switch_generator_fails(core):
    front = front_run()
    del front[f"onoise.m.xdut.{core}.x5.{FET}"]
    front = with_total(front)
    with pytest.raises(MeasurementError):
        chain_noise.chain_noise_figures(front, back_run(), gates(), 2.0, 16.85)


def test_core_without_lo_gated_devices_fails():
    netlist = CORE_NETLIST.replace(" LOP ", " lo_x ").replace(" LON ", " lo_y ")
    with pytest.raises(MeasurementError):
        chain_noise.chain_noise_figures(front_run(), back_run(), chain_noise.core_gates(netlist.splitlines()), 2.0, 16.85)
    with pytest.raises(MeasurementError):
        chain_noise.core_gates(["* no core here", ".subckt other A B", ".ends"])


def test_back_end_without_the_if_buffer_fails():
    back = back_run()
    del back[f"onoise.m.xdut.xifbufi.xfp.{FET}"]
    back = with_total(back)
    with pytest.raises(MeasurementError):
        chain_noise.chain_noise_figures(front_run(), back, gates(), 2.0, 16.85)


def raw_text(vectors):
    names = ["frequency"] + [name for name in vectors if name != "frequency"]
    count = len(vectors["frequency"])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        for index, name in enumerate(names):
            prefix = f" {point}" if index == 0 else ""
            lines.append(f"{prefix}\t{float(vectors[name][point]):.12e}")
    return "\n".join(lines) + "\n"


def write_bench_folder(folder, front=None, back=None, gain_hz=2.45e9, chain_gain=4.0, quad_input=2.0):
    (folder / "chain_noise_front.raw").write_text(raw_text(front if front is not None else front_run()))
    (folder / "chain_noise_back.raw").write_text(raw_text(back if back is not None else back_run()))
    write_columns(str(folder / "chain_noise_gain.txt"),
                  {"frequency": [2.4e9, gain_hz, 2.5e9], "mixer_input": [2.5, 3.0, 3.5],
                   "quad_input": [1.5, quad_input, 2.5]})
    time = np.linspace(50e-9, 150e-9, 20001)
    emf = 6.32e-3
    write_columns(str(folder / "chain_wave.txt"), {
        "time": time,
        "vif_i": chain_gain * emf / 2 * np.cos(2 * np.pi * 20e6 * time),
        "vif_q": 0.5 * chain_gain * emf / 2 * np.sin(2 * np.pi * 20e6 * time),
        "vemf": emf * np.sin(2 * np.pi * 2.45e9 * time),
        "vsupply": np.full_like(time, 1.8),
        "isupply": np.full_like(time, 10e-3),
    })
    (folder / "cells.spice").write_text(CORE_NETLIST)
    return folder


def test_bench_folder_gives_the_known_figures(tmp_path):
    # A chain gain of 4 over a quad-input gain of 2 refers the IF noise by 2
    figures = chain_noise.figures(str(write_bench_folder(tmp_path)), 16.85)
    assert figures["nf_chain_estimate_db"] == pytest.approx(10 * math.log10(2.75), abs=1e-6)
    assert figures["nf_front_estimate_db"] == pytest.approx(10 * math.log10(1.75), abs=1e-6)
    assert figures["chain_gain_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-3)
    assert figures["mixer_gain_db"] == pytest.approx(20 * math.log10(4.0 / 3.0), abs=1e-3)
    sweep = (tmp_path / "chain_noise_sweep.txt").read_text().split()
    assert sweep[:3] == ["frequency", "nf_front_estimate_db", "nf_chain_estimate_db"]


@pytest.mark.parametrize("missing", ["chain_noise_front.raw", "chain_noise_back.raw", "chain_noise_gain.txt",
                                     "chain_wave.txt", "cells.spice"])
def test_missing_input_fails(tmp_path, monkeypatch, missing):
    (write_bench_folder(tmp_path) / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain_noise.main(["--temperature", "27"]) == 1


def test_garbled_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_bench_folder(tmp_path)
    (tmp_path / "chain_noise_gain.txt").write_text("frequency mixer_input quad_input\n2.4e9 3.0 2.0\n2.45e9 3.0\n")
    assert chain_noise.main(["--temperature", "27"]) == 1
    write_bench_folder(tmp_path, gain_hz=2.46e9)
    assert chain_noise.main(["--temperature", "27"]) == 1
    write_bench_folder(tmp_path, back=dict(back_run(), frequency=np.array([10e6])))
    assert chain_noise.main(["--temperature", "27"]) == 1
    write_bench_folder(tmp_path)
    assert chain_noise.main(["--temperature", "27"]) == 0


def test_main_fails_without_a_temperature(tmp_path, monkeypatch):
    write_bench_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert chain_noise.main([]) == 1
