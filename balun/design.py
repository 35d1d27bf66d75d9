import argparse
import concurrent.futures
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
CHOSEN = {"width": 16e-6, "turns": 1.5, "spacing": 20e-6, "inductance": 5.5e-9, "layout": "bifilar"}

WIDTHS = (12e-6, 16e-6, 20e-6)
TURNS = (1.5, 2.0, 2.5)
SPACINGS = np.arange(10e-6, 85e-6, 5e-6)
INDUCTANCES = np.arange(3e-9, 9.01e-9, 0.5e-9)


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


def build(width, turns, spacing, inductance, layout="bifilar", swap=False, requal=None):
    section = xfmr.solve_pair(inductance, spacing, width=width, turns=turns, layout=layout, swap=swap)
    if requal is None:
        requal = choose_equaliser(section)
    ideal = balun.tune_mims(section, requal=requal)
    design, sizes = realise(ideal)
    return design, sizes


def search_row(point):
    """Design-point figures of one section, or None where it cannot be built."""
    width, turns, spacing, inductance = point
    try:
        design, _ = build(width, turns, spacing, inductance)
    except (RuntimeError, ValueError):
        return None
    corners = balun.corner_sweep(design).values()
    row = {"width_um": width * 1e6, "turns": turns, "spacing_um": spacing * 1e6,
           "inductance_nh": inductance * 1e9, "outer_um": design.xfmr.outer * 1e6, "k": design.xfmr.k,
           "requal": design.requal, **balun.figures(design), **band_figures(design),
           "cmrr_min_db": min(c[0] for c in corners), "il_worst_db": max(c[1] for c in corners),
           "rl_worst_db": min(c[2] for c in corners)}
    row["covers"] = (row["il_db"] <= IL_LIMIT + 1e-3 and row["rl_worst_db"] >= RL_LIMIT
                     and row["cmrr_min_db"] >= CMRR_TARGET)
    return row


def search(jobs=1, out=sys.stdout):
    """Smallest bifilar section that holds the design point."""
    points = [(w, t, s, l) for w in WIDTHS for t in TURNS for s in SPACINGS for l in INDUCTANCES]
    if jobs > 1:
        with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
            rows = list(pool.map(search_row, points, chunksize=8))
    else:
        rows = [search_row(point) for point in points]
    rows = [row for row in rows if row is not None]
    for row in sorted(rows, key=lambda r: r["outer_um"]):
        if not row["covers"]:
            continue
        print("w %2.0f um  %.1f turns  s %4.1f um  L %.2f nH  outer %4.0f um  k %.3f  Req %5.1f  IL %.2f "
              "(worst %.2f)  RL worst %.1f  CMRR min %.1f"
              % (row["width_um"], row["turns"], row["spacing_um"], row["inductance_nh"], row["outer_um"],
                 row["k"], row["requal"], row["il_db"], row["il_worst_db"], row["rl_worst_db"],
                 row["cmrr_min_db"]), file=out)
    for turns in TURNS:
        built = [r for r in rows if r["turns"] == turns]
        if built:
            print("%.1f turns: %d sections built, %d hold the design point, best worst-case RL %.1f dB"
                  % (turns, len(built), sum(r["covers"] for r in built), max(r["rl_worst_db"] for r in built)),
                  file=out)
    print("%d of %d sections built, %d hold the design point"
          % (len(rows), len(points), sum(r["covers"] for r in rows)), file=out)
    covering = [r for r in rows if r["covers"]]
    if not covering:
        raise RuntimeError("no section covers the band")
    return min(covering, key=lambda r: r["outer_um"]), rows


def areas(design, sizes):
    """Drawn areas in um2: the two sections' squares, the twelve MIMs and the equalisers."""
    shunt = sizes["shunt_side"] ** 2
    mutual = sizes["mutual_side"] ** 2
    result = {"coil_area_um2": 2 * design.xfmr.area * 1e12, "mim_area_um2": 8 * shunt + 4 * mutual,
              "equaliser_area_um2": 4 * sizes["equal_w"] * sizes["equal_l"] if design.requal > 0 else 0.0}
    result["balun_area_um2"] = sum(result.values())
    return result


def summary(design, sizes):
    section = design.xfmr
    f0 = balun.figures(design)
    sweep = balun.cmrr_sweep(design)
    worst = min(sweep, key=sweep.get)
    zin = balun.input_impedance(design, stack.F0)
    fault = balun.balun_sparameters(design, np.linspace(BAND[0], BAND[1], 51), wrong_end=True)
    result = {"width_um": section.width * 1e6, "spacing_um": section.spacing * 1e6, "turns": section.turns,
              "outer_um": section.outer * 1e6, "m_nh": section.mutual * 1e9, "k": section.k,
              "cps_ff": section.cps * 1e15}
    for name, winding in (("pri", section.primary), ("sec", section.secondary)):
        result.update({
            name + "_l_nh": winding.inductance * 1e9, name + "_length_um": winding.length * 1e6,
            name + "_rdc_ohm": winding.rdc, name + "_q": xfmr.line_q(winding),
            name + "_loss_scale": winding.scale, name + "_geometric_q": winding.geometric["q"],
            name + "_cpo_ff": winding.cpo * 1e15, name + "_cs_ff": winding.cs * 1e15,
            name + "_crossings": winding.geometric["crossings"],
            name + "_rsub_ohm": winding.rsub, name + "_csub_ff": winding.csub * 1e15})
    result.update({
        "cshunt_ff": design.cshunt * 1e15, "cmutual_ff": design.cmutual * 1e15,
        "requal_ohm": design.requal, **{k: v for k, v in sizes.items()}, **areas(design, sizes),
        "zoe": f0["ze"], "zoo": f0["zo"], "qoe": f0["qe"], "qoo": f0["qo"],
        "il_db": f0["il_db"], "rl_db": f0["rl_db"], "cmrr_db": f0["cmrr_db"],
        "amplitude_db": f0["amplitude_db"], "phase_deg": f0["phase_deg"],
        **band_figures(design),
        "cmrr_min_db": sweep[worst], "cmrr_worst_mim": worst[0], "cmrr_worst_termination": worst[1],
        "zin_real": zin.real, "zin_imag": zin.imag,
        "fault_cmrr_min_db": float(np.min(modes.cmrr_db(fault)))})
    return result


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


def write_geometric_netlists(design, sizes, root):
    """Every coil and winding at its geometry's own loss, with the MIMs and equaliser sized at Q 8."""
    for winding in (design.xfmr.primary, design.xfmr.secondary):
        xfmr.geometric_line_losses(winding)
    q = [xfmr.line_q(winding) for winding in (design.xfmr.primary, design.xfmr.secondary)]
    folder = pathlib.Path(root) / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    fits = netlist.fit_coil_family(geometric=True)
    (folder / "venmix_coil.spice").write_text(netlist.coil_subcircuit(fits, "the geometry's own loss"))
    (folder / "venmix_xfmr.spice").write_text(
        netlist.xfmr_subcircuit(design.xfmr, "line Q %.2f and %.2f from the geometry" % tuple(q)))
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
    parser.add_argument("--search", action="store_true", help="rerun the section search first")
    parser.add_argument("--jobs", type=int, default=1, help="processes for the search")
    parser.add_argument("--coil", type=float, action="append", default=[], metavar="NH",
                        help="print venmix_coil values for this inductance in nH")
    parser.add_argument("--root", default=str(ROOT), help="project root to write netlist/ under")
    parser.add_argument("--no-write", action="store_true")
    parser.add_argument("--check", action="store_true",
                        help="fail if the committed netlists differ from what the script writes")
    parser.add_argument("--json", action="store_true", help="print the figures as JSON")
    parser.add_argument("--geometric-q", action="store_true",
                        help="write the netlists under --root with every coil at its geometry's own loss")
    args = parser.parse_args(argv)

    for value in args.coil:
        print(json.dumps(coil_values(value * 1e-9), indent=1))
    if args.coil and args.no_write:
        return 0

    chosen = dict(CHOSEN)
    if args.search:
        best, _ = search(args.jobs)
        chosen.update(width=best["width_um"] * 1e-6, turns=best["turns"], spacing=best["spacing_um"] * 1e-6,
                      inductance=best["inductance_nh"] * 1e-9)
        print("chosen: %.0f um wide, %.1f turns, spacing %.1f um, inductance %.2f nH"
              % (best["width_um"], best["turns"], best["spacing_um"], best["inductance_nh"]))

    design, sizes = build(**chosen)
    figures = summary(design, sizes)
    if args.check:
        with tempfile.TemporaryDirectory() as folder:
            stale = stale_netlists(design, sizes, folder, args.root)
        if stale:
            print("stale generated netlists: " + " ".join(stale), file=sys.stderr)
            return 1
    elif args.geometric_q:
        if pathlib.Path(args.root).resolve() == pathlib.Path(ROOT).resolve():
            print("--geometric-q writes a record's netlists, so it needs a --root outside the project",
                  file=sys.stderr)
            return 1
        write_geometric_netlists(design, sizes, args.root)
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
