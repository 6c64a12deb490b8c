#!/usr/bin/env python3
"""Stability of the LNA against its common-mode damping (Rcs, Rcd) and supply bypass (Cbyp, Rbyp), with the wide bench."""

import argparse
import concurrent.futures
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from critra import lna, ngspice, rf  # noqa: E402
from critra.lna import Cap, Res  # noqa: E402

DECK = ROOT / "design" / "lna" / "wide.sp"
RUNS = ROOT / "build" / "damping_study"
LEAD = "Llead VDD VDDL 1n"

# every variant keeps the rest of the sizes file; lead is the supply lead of the wide bench's second run
# The "no bypass" variants leave one 2 um cap_cmim unit (about 4 fF), which bypasses nothing at these
# frequencies, so the netlist keeps its shape.
NO_BYPASS = Cap(2.0, 2.0, 1)
VARIANTS = {
    "as sized": {},
    "Rcd 2 ohm": {"rcd": 2.0},
    "Rcd 10 ohm": {"rcd": 10.0},
    "Rcd 20 ohm": {"rcd": 20.0},
    "Rcs 10 ohm": {"rcs": 10.0},
    "Rcs 30 ohm": {"rcs": 30.0},
    "Rcs 40 ohm": {"rcs": 40.0},
    "Rbyp 1 ohm": {"rbyp": 1.0},
    "Rbyp 2 ohm": {"rbyp": 2.0},
    "Rbyp 10 ohm": {"rbyp": 10.0},
    "Rbyp 20 ohm": {"rbyp": 20.0},
    "half Cbyp": {"cbyp_units": 3},
    "lead 3 nH": {"lead": "3n"},
    "no bypass": {"cbyp": NO_BYPASS},
    "no bypass, Rcd 10 ohm": {"cbyp": NO_BYPASS, "rcd": 10.0},
}

WIDTHS = (10.0, 15.0, 20.0, 30.0, 40.0, 60.0, 80.0, 100.0, 150.0, 200.0)


class StudyError(RuntimeError):
    pass


def resistor(ohms: float) -> Res:
    """The narrowest rppd of WIDTHS that reaches ohms at the kit's least length or more."""
    for width in WIDTHS:
        try:
            return lna.rppd_for(ohms, width)
        except lna.ParameterError:
            continue
    raise StudyError(f"no rppd of {ohms:g} ohm at widths up to {WIDTHS[-1]:g} um")


def design_for(base: lna.Design, change: dict) -> lna.Design:
    values = {}
    for key in ("rcs", "rcd", "rbyp"):
        if key in change:
            values[key] = resistor(change[key])
    if "cbyp" in change:
        values["cbyp"] = change["cbyp"]
    if "cbyp_units" in change:
        values["cbyp"] = dataclasses.replace(base.cbyp, count=change["cbyp_units"])
    return dataclasses.replace(base, **values)


def deck(corner: dict, lead: str) -> str:
    """The wide bench itself with the corner's models and the cell in front, and the lead as asked."""
    text = DECK.read_text()
    if text.count(LEAD) != 1:
        raise StudyError(f"{DECK}: no line '{LEAD}' to set the supply lead on")
    text = text.replace(LEAD, f"Llead VDD VDDL {lead}").replace("$ROOT", str(ROOT))
    title, rest = text.split("\n", 1)
    return f"{title}\n{ngspice.header(corner)}\n.include {ROOT / 'models' / 'inductors.lib'}\n.include lna.spice\n{rest}"


def run(name: str, design: lna.Design, lead: str, corner: dict, runs: Path) -> dict:
    folder = runs / name.replace(" ", "_").replace(",", "") / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lna.spice").write_text(lna.netlist(design))
    try:
        ngspice.run(folder, deck(corner, lead), "wide.sp")
        networks = {run: rf.read_wrdata(folder / f"wide_{run}.data") for run in rf.WIDE_RUNS}
        values, table = rf.wide_figures(networks)
    except (ngspice.SimulationError, rf.RfError) as error:
        raise StudyError(f"{name}, {corner['name']}: {error}") from None

    # common-mode K alone, apart from kcc, whose least sits at 0.5 GHz where the ports are nearly lossless
    kc = {run: table[f"kc_{run}"] for run in rf.WIDE_RUNS}
    worst = min(rf.WIDE_RUNS, key=lambda run: kc[run].min())
    at = int(kc[worst].argmin())

    # gain and match from the ideal-supply run, on the wide bench's 25 MHz grid
    try:
        match = rf.figures(networks["ideal"])
    except rf.RfError as error:
        raise StudyError(f"{name}, {corner['name']}: {error}") from None
    return {**values, "kc_min": float(kc[worst][at]), "kc_min_ghz": float(table["frequency_hz"][at] / 1e9),
            "kc_min_run": worst, "gain": match["sdd21_db"], "s11": match["s11_max_db"]}


def study(names: list[str], runs: Path, workers: int) -> dict[str, dict[str, dict]]:
    base = lna.load()
    corners = ngspice.corners()
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for name in names:
            change = VARIANTS[name]
            design = design_for(base, change)
            for corner in corners:
                jobs[name, corner["name"]] = pool.submit(run, name, design, change.get("lead", "1n"), corner, runs)
    results: dict[str, dict[str, dict]] = {}
    for (name, corner), job in jobs.items():
        results.setdefault(name, {})[corner] = job.result()
    return results


def worst(by_corner: dict[str, dict], key: str) -> tuple[float, str]:
    corner = min(by_corner, key=lambda name: by_corner[name][key])
    return by_corner[corner][key], corner


def report(results: dict[str, dict[str, dict]]) -> str:
    lines = ["variant | Rcs / Rcd / Rbyp (ohm), Cbyp (pF) | k_min | mu_min | kcc_min | Kc least (GHz, run, corner) | "
             "gain slow_hot (dB) | S11 worst (dB)"]
    base = lna.load()
    for name, by_corner in results.items():
        design = design_for(base, VARIANTS[name])
        parts = (f"{design.rcs.value:.1f} / {design.rcd.value:.1f} / {design.rbyp.value:.1f}, "
                 f"{design.cbyp.value * 1e12:.2f}")
        k, _ = worst(by_corner, "k_min")
        mu, _ = worst(by_corner, "mu_min")
        kcc, kcc_corner = worst(by_corner, "kcc_min")
        kc, kc_corner = worst(by_corner, "kc_min")
        kc_row = by_corner[kc_corner]
        s11 = max(entry["s11"] for entry in by_corner.values())
        lines.append(f"{name} | {parts} | {k:.3f} | {mu:.6f} | {kcc:.6f} at {by_corner[kcc_corner]['kcc_min_ghz']:.3f} GHz "
                     f"| {kc:.3f} ({kc_row['kc_min_ghz']:.3f}, {kc_row['kc_min_run']}, {kc_corner}) | "
                     f"{by_corner['slow_hot']['gain']:.2f} | {s11:.2f}")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variants", nargs="*", help=f"variants to run (default all): {', '.join(VARIANTS)}")
    parser.add_argument("--runs", type=Path, default=RUNS, help="run folder")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.variants if name not in VARIANTS]
    if unknown:
        parser.error(f"unknown variant {', '.join(unknown)}; known: {', '.join(VARIANTS)}")
    try:
        print(report(study(arguments.variants or list(VARIANTS), arguments.runs, arguments.workers)))
    except (StudyError, lna.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
