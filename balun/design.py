import argparse
import json
import pathlib
import sys
import tempfile
from dataclasses import replace

import numpy as np
from scipy.optimize import minimize_scalar

from . import balun, coil, modes, netlist, sizing, stack, xfmr

ROOT = pathlib.Path(__file__).resolve().parent.parent
BAND = (2.2e9, 2.7e9)
IL_LIMIT = 3.5  # at 2.45 GHz with 100 ohm ports
RL_LIMIT = 10.0  # over the band, at every MIM factor and termination
CMRR_TARGET = 23.0

# CHOSEN SECTION
# The result of --search, kept here so that a plain run writes the same netlists.
CHOSEN = {"width": xfmr.XFMR_WIDTH, "turns": xfmr.XFMR_TURNS, "spacing": 65e-6, "inductance": 6.5e-9}

SPACINGS = np.arange(40e-6, 85e-6, 5e-6)
INDUCTANCES = np.arange(5e-9, 8.01e-9, 0.25e-9)


def realise(design):
    """Snap MIMs and the equaliser to drawable sizes, and keep what they give."""
    shunt_side, cshunt = sizing.mim_square(design.cshunt)
    mutual_side, cmutual = sizing.mim_square(design.cmutual)
    sizes = {"shunt_side": shunt_side, "mutual_side": mutual_side}
    requal = 0.0
    if design.requal > 0:
        sizes["equal_w"], sizes["equal_l"], requal = sizing.poly_size(design.requal)
    return replace(design, cshunt=cshunt, cmutual=cmutual, requal=requal), sizes


def band_figures(design):
    frequencies = np.linspace(BAND[0], BAND[1], 51)
    s = balun.balun_sparameters(design, frequencies)
    return {"rl_band_db": float(np.min(modes.return_loss_db(s))),
            "il_band_db": float(np.max(modes.insertion_loss_db(s)))}


def choose_equaliser(section):
    """Equaliser resistance that gives the most CMRR over the sweep, IL kept in budget."""

    def merit(r):
        try:
            design = balun.tune_mims(section, requal=r)
        except RuntimeError:
            return 1e3
        worst = min(c[0] for c in balun.corner_sweep(design, points=26).values())
        loss = balun.figures(design)["il_db"]
        return -worst + 100 * max(0.0, loss - IL_LIMIT)

    result = minimize_scalar(merit, bounds=(5.0, 150.0), method="bounded", options={"xatol": 0.5})
    if merit(0.0) <= result.fun:
        return 0.0
    return float(result.x)


def build(width, turns, spacing, inductance, requal=None):
    section = xfmr.solve_pair(inductance, spacing, width=width, turns=turns)
    if requal is None:
        requal = choose_equaliser(section)
    ideal = balun.tune_mims(section, requal=requal)
    design, sizes = realise(ideal)
    return design, sizes


def search(width=CHOSEN["width"], turns=CHOSEN["turns"], out=sys.stdout):
    """Weakest coupling that covers the band with the loss and CMRR targets."""
    rows = []
    for spacing in SPACINGS:
        best = None
        for inductance in INDUCTANCES:
            try:
                section = xfmr.solve_pair(inductance, spacing, width=width, turns=turns)
            except ValueError:
                continue
            try:
                rl = balun.figures(balun.tune_mims(section))["rl_db"]
            except RuntimeError:
                continue
            if best is None or rl > best[1]:
                best = (inductance, rl)
        if best is None:
            continue
        try:
            design, _ = build(width, turns, spacing, best[0])
        except (RuntimeError, ValueError) as error:
            print("s %5.1f um  L %.2f nH  not realisable: %s" % (spacing * 1e6, best[0] * 1e9, error), file=out)
            continue
        corners = balun.corner_sweep(design).values()
        row = {"spacing_um": spacing * 1e6, "inductance_nh": best[0] * 1e9, "k": design.xfmr.k,
               "requal": design.requal, **balun.figures(design), **band_figures(design),
               "cmrr_min_db": min(c[0] for c in corners), "il_worst_db": max(c[1] for c in corners),
               "rl_worst_db": min(c[2] for c in corners)}
        row["covers"] = (row["il_db"] <= IL_LIMIT + 1e-3 and row["rl_worst_db"] >= RL_LIMIT
                         and row["cmrr_min_db"] >= CMRR_TARGET)
        rows.append(row)
        print("s %5.1f um  L %.2f nH  k %.3f  Req %5.1f  IL %.2f (worst %.2f)  RL %.1f (band %.1f, "
              "worst %.1f)  CMRR min %.1f  %s"
              % (row["spacing_um"], row["inductance_nh"], row["k"], row["requal"], row["il_db"],
                 row["il_worst_db"], row["rl_db"], row["rl_band_db"], row["rl_worst_db"], row["cmrr_min_db"],
                 "covers" if row["covers"] else "-"), file=out)
    covering = [r for r in rows if r["covers"]]
    if not covering:
        raise RuntimeError("no section covers the band")
    return min(covering, key=lambda r: r["k"]), rows


def summary(design, sizes):
    section = design.xfmr
    f0 = balun.figures(design)
    sweep = balun.cmrr_sweep(design)
    worst = min(sweep, key=sweep.get)
    zin = balun.input_impedance(design, stack.F0)
    fault = balun.balun_sparameters(design, np.linspace(BAND[0], BAND[1], 51), wrong_end=True)
    return {
        "width_um": section.width * 1e6, "spacing_um": section.spacing * 1e6, "turns": section.turns,
        "outer_um": section.outer * 1e6, "length_um": section.coil.length * 1e6,
        "ls_nh": section.inductance * 1e9, "m_nh": section.mutual * 1e9, "k": section.k,
        "rdc_ohm": section.coil.rdc, "coil_q": xfmr.line_q(section.coil),
        "loss_scale": section.coil.scale, "geometric_q": section.coil.geometric["q"],
        "cpo_ff": section.coil.cpo * 1e15, "cps_ff": section.cps * 1e15, "cs_ff": section.coil.cs * 1e15,
        "rsub_ohm": section.coil.rsub, "csub_ff": section.coil.csub * 1e15,
        "cshunt_ff": design.cshunt * 1e15, "cmutual_ff": design.cmutual * 1e15,
        "requal_ohm": design.requal, **{k: v for k, v in sizes.items()},
        "zoe": f0["ze"], "zoo": f0["zo"], "qoe": f0["qe"], "qoo": f0["qo"],
        "il_db": f0["il_db"], "rl_db": f0["rl_db"], "cmrr_db": f0["cmrr_db"],
        "amplitude_db": f0["amplitude_db"], "phase_deg": f0["phase_deg"],
        **band_figures(design),
        "cmrr_min_db": sweep[worst], "cmrr_worst_mim": worst[0], "cmrr_worst_termination": worst[1],
        "zin_real": zin.real, "zin_imag": zin.imag,
        "fault_cmrr_min_db": float(np.min(modes.cmrr_db(fault))),
    }


GENERATED = ("venmix_coil.spice", "venmix_xfmr.spice", "venmix_balun.spice")
def stale_netlists(design, sizes, folder, root=ROOT):
    """Names of committed netlists that the script no longer writes."""
    write_netlists(design, sizes, folder)
    stale = []
    for name in GENERATED:
        committed = pathlib.Path(root) / "netlist" / name
        written = (pathlib.Path(folder) / "netlist" / name).read_text()
        if not committed.exists() or written != committed.read_text():
            stale.append(name)
    return stale


def write_netlists(design, sizes, root=ROOT):
    folder = pathlib.Path(root) / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "venmix_coil.spice").write_text(netlist.coil_subcircuit(netlist.fit_coil_family()))
    (folder / "venmix_xfmr.spice").write_text(netlist.xfmr_subcircuit(design.xfmr))
    (folder / "venmix_balun.spice").write_text(netlist.balun_subcircuit(design, sizes))


def coil_values(inductance):
    model = coil.design_coil(inductance)
    return {"ind_nh": inductance * 1e9, "outer_um": model.outer * 1e6, "length_um": model.length * 1e6,
            "rdc_ohm": model.rdc, "q_1g": model.q(1e9), "q_2g45": model.q(stack.F0),
            "q_5g": model.q(5e9), "q_10g": model.q(10e9), "cpo_ff": model.cpo * 1e15,
            "loss_scale": model.scale, "geometric_q": model.geometric["q"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balun.design",
                                     description="Size the VENMIX Marchand balun and write its netlists.")
    parser.add_argument("--search", action="store_true", help="rerun the coupling search first")
    parser.add_argument("--coil", type=float, action="append", default=[], metavar="NH",
                        help="print venmix_coil values for this inductance in nH")
    parser.add_argument("--root", default=str(ROOT), help="project root to write netlist/ under")
    parser.add_argument("--no-write", action="store_true")
    parser.add_argument("--check", action="store_true",
                        help="fail if the committed netlists differ from what the script writes")
    parser.add_argument("--json", action="store_true", help="print the figures as JSON")
    args = parser.parse_args(argv)

    for value in args.coil:
        print(json.dumps(coil_values(value * 1e-9), indent=1))
    if args.coil and args.no_write:
        return 0

    chosen = dict(CHOSEN)
    if args.search:
        best, _ = search(chosen["width"], chosen["turns"])
        chosen["spacing"] = best["spacing_um"] * 1e-6
        chosen["inductance"] = best["inductance_nh"] * 1e-9
        print("chosen: spacing %.1f um, inductance %.2f nH" % (best["spacing_um"], best["inductance_nh"]))

    design, sizes = build(**chosen)
    figures = summary(design, sizes)
    if args.check:
        with tempfile.TemporaryDirectory() as folder:
            stale = stale_netlists(design, sizes, folder, args.root)
        if stale:
            print("stale generated netlists: " + " ".join(stale), file=sys.stderr)
            return 1
    elif not args.no_write:
        write_netlists(design, sizes, args.root)
    if args.json:
        print(json.dumps(figures, indent=1))
    else:
        for name, value in figures.items():
            print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
