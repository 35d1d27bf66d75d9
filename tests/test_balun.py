import csv
import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from balun import balun, coil, design, geometry, modes, netlist, spice, stack, touchstone, xfmr
from balun.circuit import Circuit

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "balun_secondary_wrong_end.patch"

# The reference measures its baluns between 50 ohm ports.
TABLE_PORT = 50.0

# ngspice and the script solve the same netlist, which carries six significant digits
# of every value. The kit's res_high_po adds a temperature coefficient and small plate
# capacitances that the script leaves out, and these moved S by about 0.001 dB and
# 0.01 degrees, so 0.05 dB and 0.5 degrees still catch any element out of place.
AGREE_DB = 0.05
AGREE_DEG = 0.5


@pytest.fixture(scope="module")
def chosen():
    return design.build(**design.CHOSEN)


def table_one():
    with open(FIXTURES / "table1_silicon.csv") as handle:
        rows = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(rows))


def three_port(s21, s31, s11=0.0):
    s = np.zeros((3, 3), dtype=complex)
    s[0, 0] = s11
    s[1, 0] = s[0, 1] = s21
    s[2, 0] = s[0, 2] = s31
    return s


# REFERENCE TABLE

def test_table_one_loss_within_half_db():
    rows = table_one()
    assert len(rows) == 12
    misses = []
    for row in rows:
        s = modes.marchand_sparameters(float(row["zoe_ohm"]), float(row["zoo_ohm"]),
                                       float(row["qoe"]), float(row["qoo"]), TABLE_PORT)
        il_error = float(modes.insertion_loss_db(s)) - float(row["il_db"])
        rl_error = float(modes.return_loss_db(s)) - float(row["rl_db"])
        if abs(il_error) > 0.5 or abs(rl_error) > 0.5:
            misses.append((row["width_um"], row["spacing_um"], il_error, rl_error))
    for width, spacing, il_error, rl_error in misses:
        print("Table I miss at (%s, %s) um: IL off by %+.2f dB, RL off by %+.2f dB"
              % (width, spacing, il_error, rl_error))
    print("Table I hits: %d of 12" % (12 - len(misses)))
    assert 12 - len(misses) >= 9


# BALANCE

@pytest.mark.parametrize("zoe,zoo", [(141.0, 47.0), (300.0, 40.0), (90.0, 60.0)])
def test_equations_balance_with_infinite_q(zoe, zoo):
    s = modes.marchand_sparameters(zoe, zoo, math.inf, math.inf, 100.0)
    assert abs(s[1, 0]) == pytest.approx(abs(s[2, 0]), rel=1e-12)
    assert abs(modes.phase_imbalance_deg(s)) < 1e-9
    power = abs(s[0, 0]) ** 2 + abs(s[1, 0]) ** 2 + abs(s[2, 0]) ** 2
    assert power == pytest.approx(1.0, abs=1e-12)


def test_lumped_balun_balances_without_loss():
    ideal = balun.tune_mims(xfmr.IdealPair(6.1e-9, 0.5))
    s = balun.balun_sparameters(ideal, np.linspace(1.5e9, 3.5e9, 21))
    assert np.max(np.abs(modes.amplitude_imbalance_db(s))) < 1e-9
    assert np.max(np.abs(modes.phase_imbalance_deg(s))) < 1e-9


def test_swapping_outputs_flips_phase_imbalance(chosen):
    design_point, _ = chosen
    frequencies = [2.2e9, 2.45e9, 2.7e9]
    straight = balun_circuit_s(design_point, ["in", "outp", "outn"], frequencies)
    swapped = balun_circuit_s(design_point, ["in", "outn", "outp"], frequencies)
    before = modes.phase_imbalance_deg(straight)
    after = modes.phase_imbalance_deg(swapped)
    assert np.all(np.abs(before) > 0.01)
    assert after == pytest.approx(-before, rel=1e-9)
    assert modes.amplitude_imbalance_db(swapped) == pytest.approx(-modes.amplitude_imbalance_db(straight))


def balun_circuit_s(design_point, ports, frequencies):
    return balun.balun_circuit(design_point).sparameters(ports, frequencies, 100.0)


# MODE Q FROM THE LOSS SPLIT
# A single lumped section holds the line's loss in one element whose reactance is the
# mode impedance, so its extracted Q is pi/4 of the coil's mode Q.

def _section_with_split(series_share):
    section = xfmr.solve_pair(6.5e-9, 65e-6, width=12e-6, turns=1.5)
    omega = 2 * math.pi * stack.F0
    for model in (section.primary, section.secondary):
        total = 1 / (stack.Q_TARGET * omega * model.inductance)
        model.rdc = max(series_share * omega * model.inductance / stack.Q_TARGET, 1e-6) * 0.5
        model.rexcess = max(series_share * omega * model.inductance / stack.Q_TARGET - model.rdc, 1e-6)
        model.lmain = model.inductance - coil.ladder_impedance(model.rexcess, stack.F0).imag / omega
        conductance = (1 - series_share) * total
        model.rsub = coil.rsub_for_conductance(model.cpo, model.csub, conductance) if conductance > 0 else 1e-6
        assert xfmr.line_q(model) == pytest.approx(stack.Q_TARGET, rel=1e-3)
    return section


def test_mode_q_with_series_loss_alone():
    section = _section_with_split(1.0)
    m = balun.section_modes(balun.tune_mims(section), stack.F0)
    assert m["qe"] == pytest.approx(math.pi / 4 * 8 * (1 + section.k), rel=0.03)
    assert m["qo"] == pytest.approx(math.pi / 4 * 8 * (1 - section.k), rel=0.03)


def test_mode_q_with_substrate_loss_alone():
    section = _section_with_split(0.0)
    m = balun.section_modes(balun.tune_mims(section), stack.F0)
    assert m["qe"] == pytest.approx(math.pi / 4 * 8 / (1 + section.k), rel=0.03)
    assert m["qo"] == pytest.approx(math.pi / 4 * 8 / (1 - section.k), rel=0.03)


# CHOSEN DESIGN

def test_chosen_design_holds_cmrr_over_mim_and_termination(chosen):
    design_point, _ = chosen
    sweep = balun.cmrr_sweep(design_point)
    assert len(sweep) == 9
    worst = min(sweep, key=sweep.get)
    print("least CMRR %.2f dB at MIM factor %.2f and %.0f ohm" % (sweep[worst], *worst))
    assert sweep[worst] >= 23.0


def test_chosen_design_figures(chosen):
    design_point, _ = chosen
    f0 = balun.figures(design_point)
    assert f0["il_db"] <= 3.5 + 1e-3
    assert f0["thetae"] == pytest.approx(90.0, abs=0.1)
    assert f0["thetao"] == pytest.approx(90.0, abs=0.1)
    assert 0.45 <= design_point.xfmr.k <= 0.55
    for winding in (design_point.xfmr.primary, design_point.xfmr.secondary):
        assert xfmr.line_q(winding) == pytest.approx(8.0, rel=1e-6)


def test_generated_netlists_are_current(chosen, tmp_path):
    design_point, sizes = chosen
    assert design.stale_netlists(design_point, sizes, tmp_path) == []
    for name in design.GENERATED:
        assert (tmp_path / "netlist" / name).read_text().startswith("* Generated by balun/design.py")


# EACH WINDING ITS OWN

def netlist_inductors(text):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in ("lpri", "lsec"):
            values[fields[0]] = float(fields[3])
    assert set(values) == {"lpri", "lsec"}, text
    return values


def test_bifilar_windings_are_alike():
    first, second = xfmr.pair_segments(900e-6, 16e-6, 20e-6, 1.5, "bifilar")
    assert geometry.total_length(first) == pytest.approx(geometry.total_length(second), rel=1e-12)
    l1 = geometry.coil_inductance(first, stack.WINDING_SIDEWALL)
    l2 = geometry.coil_inductance(second, stack.WINDING_SIDEWALL)
    assert l1 == pytest.approx(l2, rel=1e-9)
    for a in first:
        for b in second:
            assert not (a.axis == b.axis and abs(a.start[1 - a.axis] - b.start[1 - b.axis]) < 16e-6)


def test_underpass_crossings_known_answer():
    # A 1.5-turn bifilar arm ends on the right of the centre, two tracks from the edge.
    first, second = xfmr.pair_segments(900e-6, 16e-6, 20e-6, 1.5, "bifilar")
    assert xfmr.underpass_crossings(first, first + second) == 2
    assert xfmr.underpass_crossings(second, first + second) == 2
    first, second = xfmr.pair_segments(900e-6, 16e-6, 20e-6, 2.5, "bifilar")
    assert xfmr.underpass_crossings(first, first + second) == 4


def test_generated_netlist_carries_each_winding(chosen):
    design_point, _ = chosen
    section = design_point.xfmr
    first, second = xfmr.pair_segments(section.outer, section.width, section.spacing, section.turns, section.layout)
    committed = netlist_inductors((ROOT / "netlist" / "venmix_xfmr.spice").read_text())
    omega = 2 * math.pi * stack.F0
    for name, winding, segments in (("lpri", section.primary, first), ("lsec", section.secondary, second)):
        ladder = coil.ladder_impedance(winding.rexcess, stack.F0).imag / omega
        assert committed[name] + ladder == pytest.approx(
            geometry.coil_inductance(segments, stack.WINDING_SIDEWALL), rel=1e-5)


@pytest.mark.parametrize("swap", [False, True])
def test_unlike_windings_stay_unlike_in_the_netlist(swap):
    section = xfmr.design_pair(1125.73e-6, 65e-6, width=12e-6, turns=1.5, layout="offset", swap=swap)
    outer, inner = xfmr.pair_segments(1125.73e-6, 12e-6, 65e-6, 1.5, "offset")
    l_outer = geometry.coil_inductance(outer, stack.WINDING_SIDEWALL)
    l_inner = geometry.coil_inductance(inner, stack.WINDING_SIDEWALL)
    assert l_outer / l_inner > 1.15
    text = netlist.xfmr_subcircuit(section)
    values = netlist_inductors(text)
    omega = 2 * math.pi * stack.F0
    expected = (l_inner, l_outer) if swap else (l_outer, l_inner)
    for name, winding, inductance in zip(("lpri", "lsec"), (section.primary, section.secondary), expected):
        ladder = coil.ladder_impedance(winding.rexcess, stack.F0).imag / omega
        assert values[name] + ladder == pytest.approx(inductance, rel=1e-5)
    assert ("the inner winding" in text.split("* S1")[0]) == swap


def test_offset_pair_misses_the_design_point():
    # The offset pair at the first design point, with each winding's own values, under
    # the MIMs and equaliser that its averaged model was tuned to.
    for swap in (False, True):
        section = xfmr.design_pair(1125.73e-6, 65e-6, width=12e-6, turns=1.5, layout="offset", swap=swap)
        averaged_tuning = balun.BalunDesign(section, 157.0e-15, 396.5e-15, 24.1)
        least = min(balun.cmrr_sweep(averaged_tuning).values())
        print("offset pair, %s winding primary: least CMRR %.1f dB" % ("inner" if swap else "outer", least))
        assert least < 23.0


# NGSPICE AGAINST THE SCRIPT

def test_ngspice_balun_matches_script(chosen, tmp_path):
    design_point, _ = chosen
    frequencies, s = spice.simulate_balun(ROOT / "netlist", tmp_path, (2.2e9, 2.7e9, 51))
    path = touchstone.write_network(tmp_path / "balun.s3p", frequencies, s, 100.0)
    network = touchstone.read_network(path, ports=3)
    index = int(np.argmin(np.abs(network.f - stack.F0)))
    assert network.f[index] == pytest.approx(stack.F0)
    simulated = network.s[index]
    predicted = balun.balun_sparameters(design_point, [stack.F0])[0]
    for i, j in ((0, 0), (1, 0), (2, 0), (1, 1), (2, 1)):
        assert 20 * np.log10(abs(simulated[i, j]) / abs(predicted[i, j])) == pytest.approx(0, abs=AGREE_DB)
        assert np.degrees(np.angle(simulated[i, j] / predicted[i, j])) == pytest.approx(0, abs=AGREE_DEG)
    measured = modes.band_figures(network)
    assert measured["il_db"] == pytest.approx(balun.figures(design_point)["il_db"], abs=AGREE_DB)


def test_planted_fault_drops_cmrr(tmp_path):
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "netlist", copy / "netlist")
    subprocess.run([patch, "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    assert (copy / "netlist" / "venmix_balun.spice").read_text() != (ROOT / "netlist" / "venmix_balun.spice").read_text()
    frequencies, s = spice.simulate_balun(copy / "netlist", tmp_path / "run", (2.2e9, 2.7e9, 51))
    faulty = float(np.min(modes.cmrr_db(s)))
    print("CMRR with one secondary grounded at the wrong end: %.1f dB" % faulty)
    assert faulty < 10.0
    assert FAULT.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_coil_q_in_ngspice(tmp_path):
    deck = tmp_path / "coil.sp"
    deck.write_text("\n".join([
        "VENMIX coil Q check",
        '.include "%s"' % (ROOT / "netlist" / "venmix_coil.spice"),
        "vac a 0 dc 0 ac 1",
        "xcoil a 0 0 venmix_coil ind=2.2n",
        ".control",
        "set num_threads=1",
        "ac lin 1 2.45e9 2.45e9",
        "let z = -1 / i(vac)",
        "let q = imag(z) / real(z)",
        "print q",
        ".endc",
        ".end", ""]))
    result = subprocess.run([spice.find_ngspice(), "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.strip().startswith("q =")]
    assert len(values) == 1, result.stdout
    assert float(values[0]) == pytest.approx(8.0, rel=0.01)


# TOUCHSTONE READER

@pytest.mark.parametrize("name", ["garbled.s3p", "truncated.s3p"])
def test_garbled_touchstone_fails(name):
    with pytest.raises(touchstone.TouchstoneError, match="not a readable Touchstone file"):
        touchstone.read_network(CASES / name, ports=3)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        touchstone.read_network(tmp_path / "absent.s3p")


def test_touchstone_port_count_is_checked(tmp_path):
    path = touchstone.write_network(tmp_path / "two.s2p", [2.45e9], np.zeros((1, 2, 2)), 100.0)
    with pytest.raises(touchstone.TouchstoneError, match="2 ports, expected 3"):
        touchstone.read_network(path, ports=3)


# MEASUREMENT KNOWN ANSWERS

def test_insertion_loss_known_answer():
    assert modes.insertion_loss_db(three_port(0.5, -0.5)) == pytest.approx(3.0103, abs=1e-4)
    assert modes.insertion_loss_db(three_port(0.25, -0.25)) == pytest.approx(9.0309, abs=1e-4)


def test_return_loss_known_answer():
    assert modes.return_loss_db(three_port(0.5, -0.5, 0.1)) == pytest.approx(20.0, abs=1e-9)
    assert modes.return_loss_db(three_port(0.5, -0.5, -0.05j)) == pytest.approx(26.0206, abs=1e-4)


def test_cmrr_known_answer_and_sign():
    assert modes.cmrr_db(three_port(0.6, -0.4)) == pytest.approx(13.9794, abs=1e-4)
    assert modes.cmrr_db(three_port(0.6, 0.4)) == pytest.approx(-13.9794, abs=1e-4)


def test_imbalance_known_answer_and_sign():
    s = three_port(0.6, -0.4 * np.exp(1j * math.radians(10)))
    assert modes.amplitude_imbalance_db(s) == pytest.approx(3.5218, abs=1e-4)
    assert modes.phase_imbalance_deg(s) == pytest.approx(-10.0, abs=1e-9)
    swapped = three_port(-0.4 * np.exp(1j * math.radians(10)), 0.6)
    assert modes.phase_imbalance_deg(swapped) == pytest.approx(10.0, abs=1e-9)
    assert modes.amplitude_imbalance_db(swapped) == pytest.approx(-3.5218, abs=1e-4)


def test_line_q_known_answer():
    # Quarter-wave matched line with alpha l = pi / (4 Q)
    for q in (4.0, 8.0):
        s11, s21 = modes.mode_sparameters(100.0, q, 100.0)
        assert modes.line_q(s11, s21) == pytest.approx(q, rel=1e-9)
    s11, s21 = modes.mode_sparameters(150.0, 5.0, 100.0)
    assert modes.line_q(s11, s21) == pytest.approx(5.0, rel=1e-9)


def test_band_figures_known_answer(tmp_path):
    frequencies = np.linspace(2.2e9, 2.7e9, 11)
    s = np.stack([three_port(0.6, -0.4 + 0.01 * n, 0.1) for n in range(11)])
    network = touchstone.read_network(touchstone.write_network(tmp_path / "k.s3p", frequencies, s, 100.0), 3)
    measured = modes.band_figures(network)
    assert measured["cmrr_min_db"] == pytest.approx(20 * math.log10(0.9 / 0.3), abs=1e-6)
    assert measured["il_db"] == pytest.approx(float(modes.insertion_loss_db(s[5])), abs=1e-6)
    assert measured["rl_db"] == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("function", [modes.insertion_loss_db, modes.return_loss_db, modes.cmrr_db,
                                      modes.amplitude_imbalance_db, modes.phase_imbalance_deg])
def test_measurements_reject_garbled_input(function):
    with pytest.raises(ValueError):
        function(np.zeros((2, 2)))
    bad = three_port(0.5, -0.5)
    bad[1, 0] = np.nan
    with pytest.raises(ValueError):
        function(bad)


def test_line_q_rejects_garbled_input():
    with pytest.raises(ValueError):
        modes.line_q(np.nan, 0.5j)
    with pytest.raises(ValueError):
        modes.line_q(0.1, 0.0)


def test_band_figures_reject_a_sweep_without_the_band(tmp_path):
    s = np.stack([three_port(0.6, -0.4)] * 3)
    path = touchstone.write_network(tmp_path / "low.s3p", [1.0e9, 1.1e9, 1.2e9], s, 100.0)
    with pytest.raises(ValueError, match="no points"):
        modes.band_figures(touchstone.read_network(path, 3))


# GEOMETRY AND CIRCUIT KNOWN ANSWERS

def test_greenhouse_self_inductance_known_answer():
    # 1 mm strip with w + t of 10 um: 2 l (ln(2l/(w+t)) + 0.5 + (w+t)/(3l)) nH, l in cm
    assert geometry.self_inductance(1e-3, 8e-6, 2e-6) == pytest.approx(1.16031e-9, rel=1e-4)


def test_gmd_mutual_matches_aligned_segments():
    a = geometry.Segment((0, 0), (200e-6, 0), 10e-6)
    b = geometry.Segment((0, 25e-6), (200e-6, 25e-6), 10e-6)
    reverse = geometry.Segment((200e-6, 25e-6), (0, 25e-6), 10e-6)
    expected = geometry.mutual_equal(200e-6, geometry.gmd(25e-6, 10e-6))
    assert geometry.mutual_parallel(a, b) == pytest.approx(expected, rel=1e-12)
    assert geometry.mutual_parallel(a, reverse) == pytest.approx(-expected, rel=1e-12)
    # 2 l Q_m with l = 0.02 cm, GMD 24.66 um and Q_m 1.906
    assert expected == pytest.approx(0.07623e-9, rel=1e-3)


def test_dc_resistance_is_the_metal_sheet():
    model = coil.design_coil(1.5e-9)
    assert model.rdc == pytest.approx(stack.WINDING_SHEET * model.length / model.width, rel=1e-9)
    assert model.q(stack.F0) == pytest.approx(8.0, rel=1e-6)
    assert model.q(10e9) < 33


def test_circuit_coupled_inductors_known_answer():
    circuit = Circuit()
    circuit.inductor("l1", "a", "0", 2e-9)
    circuit.inductor("l2", "b", "0", 8e-9)
    circuit.coupling("l1", "l2", 0.5)
    z = circuit.impedance(["a", "b"], [1e9])[0]
    omega = 2 * math.pi * 1e9
    assert z[0, 0] == pytest.approx(1j * omega * 2e-9)
    assert z[0, 1] == pytest.approx(1j * omega * 0.5 * math.sqrt(2e-9 * 8e-9))


def test_circuit_matched_load_known_answer():
    circuit = Circuit()
    circuit.resistor("a", "0", 100.0)
    assert abs(circuit.sparameters(["a"], [1e9], 100.0)[0, 0, 0]) < 1e-12
    circuit = Circuit()
    circuit.resistor("a", "0", 300.0)
    assert circuit.sparameters(["a"], [1e9], 100.0)[0, 0, 0] == pytest.approx(0.5)
