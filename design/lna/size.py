#!/usr/bin/env python3
"""Sizing of the LNA: bias, width sweep with the spiral models, and the sizes file.

For each width we read the core's small-signal figures at its bias, start the spirals and the
match from design equations, then tune the three spirals and the two series capacitors on the
whole cell in ngspice at tt and slow_hot together. The chosen design is written to
design/lna/sizes.toml and its spirals to models/spirals.toml."""

import os

# one thread for numpy's solvers in every worker, as for ngspice
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

import argparse
import concurrent.futures
import functools
import dataclasses
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

# the bias study beside this script, also when size.py is loaded as a module
sys.path.insert(0, str(Path(__file__).resolve().parent))

from critra import bias as biasing  # noqa: E402
from critra import lna, rf, spiralmodel  # noqa: E402
from critra import ngspice as simulator  # noqa: E402
from critra.inductance import Geometry, total_inductance  # noqa: E402
from critra.lna import Design  # noqa: E402
from critra.primitive import ParameterError  # noqa: E402

import bias_study  # noqa: E402

LIMITS = ROOT / "signoff" / "lna.limits.toml"
RUNS = ROOT / "build" / "lna" / "sizing"
SIZES = ROOT / "design" / "lna" / "sizes.toml"
FREQUENCY = 5.8e9
OMEGA = 2 * math.pi * FREQUENCY
FINGER_W = 2.5  # um
LENGTH = 0.13  # um

# the M1 finger count at which the reference's currents are taken for the sweep
REFERENCE_FINGERS = 20

# what the tuning aims at: S11 with room for extraction and mismatch, S22 as the stretch row asks
S11_AIM = -13.0
S22_AIM = -10.0

# spiral families: width and space (um) per role
FAMILY = {"lg": (8.0, 3.0), "ls": (10.0, 3.0), "ld": (8.0, 3.0)}


class SizingError(RuntimeError):
    pass


def corners() -> dict[str, dict]:
    try:
        return {corner["name"]: corner for corner in simulator.corners(LIMITS)}
    except simulator.SimulationError as error:
        raise SizingError(str(error)) from None


def header(corner: dict) -> str:
    return simulator.header(corner)


def ngspice(folder: Path, deck: str, name: str) -> str:
    try:
        return simulator.run(folder, deck, name, log=f"{name}.log")
    except simulator.SimulationError as error:
        raise SizingError(str(error)) from None


def values(output: str) -> dict[str, float]:
    try:
        return simulator.figures(output)
    except simulator.SimulationError as error:
        raise SizingError(str(error)) from None


# Spirals


def spiral_values(role: str, turns: float, od: float) -> dict:
    width, space = FAMILY[role]
    return {"turns": turns, "width": width, "space": space, "od": round(od, 1),
            "centertap": role != "lg", "shape": "octagon"}


def spiral_model(values: dict) -> spiralmodel.Spiral:
    return spiralmodel.from_cell({"kind": "spiral", "metal": "TopMetal2", **values})


@functools.lru_cache(maxsize=256)
def _entry(items: tuple) -> spiralmodel.Spiral:
    return spiral_model(dict(items))


def winding(values: dict) -> float:
    """Current-sheet inductance of the whole winding (H), LA to LB."""
    rings = int(round(2 * values["turns"]))
    return total_inductance(Geometry("octagon", rings, values["width"], values["space"], values["od"]))


def od_for(role: str, turns: float, target: float) -> float:
    """The outer diameter at which the winding's current-sheet inductance is target (H)."""
    low, high = 60.0, 420.0
    if winding(spiral_values(role, turns, high)) < target:
        raise SizingError(f"{role}: {turns} turns cannot reach {target * 1e9:.2f} nH below od {high:g} um")
    for _ in range(60):
        middle = (low + high) / 2
        if winding(spiral_values(role, turns, middle)) < target:
            low = middle
        else:
            high = middle
    return high


def turns_for(role: str, target: float) -> float:
    """The fewest turns that reach target within an od of 260 um, for Q and area."""
    for turns in (1.0, 1.5, 2.0, 2.5, 3.0):
        rings = int(2 * turns)
        if role == "lg" and rings % 2:
            continue
        if winding(spiral_values(role, turns, 260.0)) >= target:
            return turns
    return 3.0


# Benches of the sizing


def library(design: Design) -> str:
    return spiralmodel.library([_entry(tuple(sorted(getattr(design, role).items()))) for role in ("lg", "ls", "ld")])


def bias_lines(current: float) -> str:
    """An ideal reference current into the mirror device, for the sizing only."""
    return f"Iref VDD xdut.vbias dc {current:.6g}"


def includes(extra: list[Path]) -> str:
    return "\n".join(f".include {path}" for path in extra if path.exists())


def sp_deck(corner: dict, bias: str, extra: list[Path], points: int = 9) -> str:
    names = " ".join(f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5))
    return f"""lna sizing, four-port S-parameters
{header(corner)}
.include inductors.lib
.include lna.spice
{includes(extra)}
Xdut inp inn outp outn VDD 0 lna
Vdd VDD 0 dc {{vdd}}
{bias}
V1 inp 0 dc 0 ac 1 portnum 1 z0 50
V2 inn 0 dc 0 ac 1 portnum 2 z0 50
V3 outp 0 dc 0 ac 1 portnum 3 z0 50
V4 outn 0 dc 0 ac 1 portnum 4 z0 50
.control
set num_threads=1
op
let supply = -i(vdd)
print supply
sp lin {points} 5.6e9 6.0e9
wrdata sp.data {names}
.endc
.end
"""


def noise_deck(corner: dict, bias: str, extra: list[Path], noisy_source: bool) -> str:
    """Differential 100 ohm source, noiseless 50 ohm loads; run with and without the source's noise."""
    source = "" if noisy_source else " noisy=0"
    return f"""lna sizing, noise
{header(corner)}
.include inductors.lib
.include lna.spice
{includes(extra)}
Xdut inp inn outp outn VDD 0 lna
Vdd VDD 0 dc {{vdd}}
{bias}
Vs drive 0 dc 0 ac 1
Ep sp 0 drive 0 0.5
En sn 0 drive 0 -0.5
Rp sp inp 50{source}
Rn sn inn 50{source}
Rlp outp 0 50 noisy=0
Rln outn 0 50 noisy=0
.control
set num_threads=1
noise v(outp,outn) Vs lin 5 5.6e9 6.0e9
setplot noise1
let total = onoise_spectrum
wrdata noise.data total
.endc
.end
"""


@dataclasses.dataclass
class Result:
    corner: str
    s11: float
    s21: float
    s12: float
    s22: float
    supply: float
    nf: float | None = None


def simulate_all(design: Design, chosen: list[dict], bias, folder: Path, extra: list[Path],
                 noise: bool = False) -> list[Result]:
    """Every corner at once, one ngspice each; bias(corner) gives the bench's bias lines."""
    text, cell = library(design), lna.netlist(design)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(chosen)) as pool:
        jobs = [pool.submit(simulate, cell, text, corner, bias(corner), folder / corner["name"], extra, noise)
                for corner in chosen]
        return [job.result() for job in jobs]


def simulate(cell: str, text: str, corner: dict, bias: str, folder: Path, extra: list[Path],
             noise: bool = False) -> Result:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inductors.lib").write_text(text)
    (folder / "lna.spice").write_text(cell)
    output = ngspice(folder, sp_deck(corner, bias, extra), "sp.sp")
    supply = values(output).get("supply")
    if supply is None:
        raise SizingError(f"{folder}: no supply current printed")
    try:
        figures = rf.figures(rf.read_wrdata(folder / "sp.data"))
    except rf.RfError as error:
        raise SizingError(str(error)) from None
    result = Result(corner["name"], figures["s11_max_db"], figures["sdd21_db"], figures["s12_max_db"],
                    figures["s22_max_db"], supply)
    if noise:
        result.nf = noise_figure(corner, bias, folder, extra)
    return result


def noise_figure(corner: dict, bias: str, folder: Path, extra: list[Path]) -> float:
    """Worst NF over the band (dB), IEEE, with lna.spice and inductors.lib already in folder.

    ngspice runs the source at the corner's temperature, so we run with and without the source's noise and
    take the source's share back to 290 K. A resistor's own temp= does not do this in ngspice 45: a matched
    pad at 290 K read 5.73 dB instead of 6.02 dB with it."""
    spectra = []
    for noisy in (True, False):
        ngspice(folder, noise_deck(corner, bias, extra, noisy), "noise.sp")
        try:
            data = np.loadtxt(folder / "noise.data", ndmin=2)
        except ValueError as error:
            raise SizingError(f"{folder / 'noise.data'}: {error}") from None
        if data.shape[0] < 1 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
            raise SizingError(f"{folder / 'noise.data'}: not one frequency and one noise column")
        spectra.append(data[:, 1] ** 2)
    total, own = spectra
    source = (total - own) * 290.0 / (corner["temp"] + 273.15)
    if np.any(source <= 0):
        raise SizingError(f"{folder}: the source adds no noise at the output, so NF is undefined")
    return float(np.max(10 * np.log10(1 + own / source)))


# Core small-signal figures


def core_figures(fingers: int, replica: int, corner: dict, current: float, folder: Path) -> dict[str, float]:
    """One side's gate and drain capacitance, Cgd and gm at the bias, from a .op and a 5.8 GHz .ac of the
    pair with its replicas, drains held at VDD less the taps' drop."""
    w, l = FINGER_W, LENGTH
    lines = lna.fingers("M1a", fingers, "da", "ga", "0", w, l) + lna.fingers("M1b", fingers, "db", "gb", "0", w, l)
    lines += lna.fingers("CNa", replica, "db", "ga", "db", w, l) + lna.fingers("CNb", replica, "da", "gb", "da", w, l)
    body = "\n".join(line.replace(" VSS ", " 0 ") for line in lines)
    deck = f"""core small-signal
{header(corner)}
{body}
Vg bias 0 dc 0.6
Lga bias ga 1
Lgb bias gb 1
Cga ga tga 1
Cgb gb tgb 1
Vga tga 0 dc 0 ac 0
Vgb tgb 0 dc 0 ac 0
Ld1 dsup da 1
Ld2 dsup db 1
Cda da tda 1
Cdb db tdb 1
Vda tda 0 dc 0 ac 0
Vdb tdb 0 dc 0 ac 0
Vdd dsup 0 dc {{vdd - 0.09}}
.control
set num_threads=1
let target = {current:.6g}
let low = 0.3
let high = 1.0
repeat 30
  let middle = (low + high) / 2
  alter vg dc = middle
  op
  if -i(vdd) / 2 < target
    let low = middle
  else
    let high = middle
  end
end
alter vg dc = high
op
print -i(vdd)
alter vga ac = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
let cgg = imag(-i(vga)) / {OMEGA:.9g}
let cgd = -imag(-i(vda)) / {OMEGA:.9g}
let gm = real(-i(vda))
print cgg cgd gm
alter vga ac = 0
alter vda ac = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
let cdd = imag(-i(vda)) / {OMEGA:.9g}
print cdd
.endc
.end
"""
    found = values(ngspice(folder, deck, "core.sp"))
    missing = {"cgg", "cgd", "gm", "cdd"} - found.keys()
    if missing:
        raise SizingError(f"{folder}: the core run printed no {', '.join(sorted(missing))}")
    return found


# Design equations


def start(fingers: int, small: dict[str, float], wiring: float) -> dict[str, float]:
    """First values of the spirals and capacitors from the core's small-signal figures."""
    cgate = small["cgg"] + wiring + 60e-15  # the gate spiral's own capacitance, about 60 fF at its gate end
    omega_t = small["gm"] / small["cgg"]
    ls_side = 50.0 / omega_t * ((small["cgg"] + 60e-15) / small["cgg"]) ** 2
    lg = 1 / (OMEGA ** 2 * cgate) - ls_side
    cdrain = small["cdd"] + 80e-15  # the drain spiral's half
    rload = 50.0 * 4  # step the 50 ohm load up four times at the drain
    q = math.sqrt(rload / 50.0 - 1)
    cout = 1 / (OMEGA * 50.0 * q)
    cseries = cout / (1 + 1 / q ** 2)  # the load's shunt view
    ld_side = 1 / (OMEGA ** 2 * (cdrain + cseries))
    return {"lg": max(lg, 1e-9), "ls": 2 * ls_side, "ld": 2 * ld_side, "cin": 2e-12, "cout": cout}


# Tuning


def make_design(fingers: int, vector, turns: dict[str, float], base: dict) -> Design:
    od_g, od_s, od_d, cin_pf, cout_ff = vector
    return Design(finger_w=FINGER_W, l=LENGTH, fingers=fingers, replica_fingers=fingers // 2,
                  lg=spiral_values("lg", turns["lg"], od_g), ls=spiral_values("ls", turns["ls"], od_s),
                  ld=spiral_values("ld", turns["ld"], od_d), cin=lna.cmim_for(cin_pf * 1e-12),
                  cout=lna.cmim_for(cout_ff * 1e-15), cd=None, **base)


def fixed_parts(fingers: int) -> dict:
    """Damping, bypass and bias parts that the tuning leaves alone: first values from the plan."""
    mirror = 2
    ratio = fingers / mirror
    return {"rcs": lna.rppd_for(20.0, 10.0), "rcd": lna.rppd_for(30.0, 10.0), "rfeed": lna.rppd_for(5000.0, 1.0),
            "cbyp": lna.cmim_for(28e-12), "rbyp": lna.rppd_for(5.0, 60.0), "mirror_fingers": mirror,
            "rmirror": lna.rppd_for(2 * ratio * 20.0, 2.0)}


def cost(results: list[Result]) -> float:
    gain = min(result.s21 for result in results)
    s11 = max(result.s11 for result in results)
    s22 = max(result.s22 for result in results)
    return -gain + 2.0 * max(0.0, s11 - S11_AIM) + 0.5 * max(0.0, s22 - S22_AIM)


@functools.lru_cache(maxsize=64)
def od_range(role: str, turns: float) -> tuple[float, float]:
    """The least and greatest od that the drawn spiral of this role and turns accepts."""
    from critra.builders import build_spiral

    def drawn(od: float):
        return build_spiral({"kind": "spiral", "metal": "TopMetal2", **spiral_values(role, turns, od)})

    least = drawn(200.0).least_od()
    low, high = least, 420.0
    for _ in range(30):
        middle = round((low + high) / 2, 1)
        try:
            drawn(middle).check()
            low = middle
        except ParameterError:
            high = middle
    return least, low


def tune(fingers: int, bias, base: dict, folder: Path, extra: list[Path], budget: int,
         start_from: tuple[list[float], dict] | None = None, log=print, names=("tt", "slow_hot")) -> dict:
    """Tune the spirals and series capacitors of one width at the named corners; the best design and its runs.

    The five values (od of Lg, Ls and Ld, Cin in pF, Cout in fF) are tuned together first, then the
    output pair and the input three in turn, because the neutralised stage is nearly unilateral.
    bias(corner) gives the bench's bias lines (empty when the cell carries its own reference)."""
    table = corners()
    chosen = [table[name] for name in names]
    notes = {}
    if start_from is None:
        small = core_figures(fingers, fingers // 2, table["tt"], bias.current("tt"), folder / "core")
        wiring = 11e-15 * fingers * FINGER_W / 50.0
        first = start(fingers, small, wiring)
        turns = {role: turns_for(role, first[role]) for role in ("lg", "ls", "ld")}
        vector0 = [od_for("lg", turns["lg"], first["lg"]), od_for("ls", turns["ls"], first["ls"]),
                   od_for("ld", turns["ld"], first["ld"]), first["cin"] * 1e12, first["cout"] * 1e15]
        notes.update(small=small, start=first)
    else:
        vector0, turns = start_from
    ranges = [od_range(role, turns[role]) for role in ("lg", "ls", "ld")] + [(0.2, 8.0), (20.0, 2000.0)]
    cache: dict[tuple, tuple[float, list[Result], list[float]]] = {}

    def evaluate(vector):
        # values outside what can be drawn are held at the edge and cost their distance from it
        held = [min(max(value, low), high) for value, (low, high) in zip(vector, ranges)]
        outside = sum(abs(value - kept) for value, kept in zip(vector, held))
        key = tuple(round(value, 1) for value in held)
        if key not in cache:
            try:
                design = make_design(fingers, held, turns, base)
                for role in ("lg", "ls", "ld"):
                    design.spiral(role).check()
                results = simulate_all(design, chosen, bias.lines, folder / "tune", extra)
                cache[key] = (cost(results), results, list(held))
            except (ParameterError, SizingError) as error:
                log(f"  {fingers} fingers: {error}")
                cache[key] = (1e3, [], list(held))
        return cache[key][0] + outside

    def best() -> list[float]:
        return min(cache.values(), key=lambda item: item[0])[2] if cache else list(vector0)

    def search(indices: list[int], steps: list[float], count: int) -> None:
        origin = best()

        def partial(values):
            vector = list(origin)
            for index, value in zip(indices, values):
                vector[index] = value
            return evaluate(vector)

        start_values = [origin[index] for index in indices]
        simplex = [start_values] + [[value + (step if row == column else 0.0)
                                     for column, (value, step) in enumerate(zip(start_values, steps))]
                                    for row in range(len(indices))]
        optimize.minimize(partial, start_values, method="Nelder-Mead",
                          options={"initial_simplex": simplex, "maxfev": count, "xatol": 0.2, "fatol": 0.01})

    scale = 0.3 if start_from else 1.0
    search([0, 1, 2, 3, 4], [10 * scale, 10 * scale, 10 * scale, 0.5 * scale, 30 * scale], budget // 2)
    search([2, 4], [4.0, 15.0], budget // 6)
    search([0, 1, 3], [4.0, 4.0, 0.2], budget // 6)
    search([2, 4], [2.0, 8.0], budget // 6)
    value, results, vector = min(cache.values(), key=lambda item: item[0])
    if not results:
        raise SizingError(f"{fingers} fingers: no design in the tuning simulated")
    notes.update(design=make_design(fingers, vector, turns, base), results=results, vector=vector,
                 turns=turns, cost=value, runs=len(cache))
    return notes


# Bias as the benches see it


class IdealBias:
    """The width sweep's bias: an ideal current into a bare mirror device, set per corner to the current per
    side that the cell's reference gives there, so every width is judged at the chosen bias's currents."""

    def __init__(self, currents: dict[str, float], fingers: int, mirror_fingers: int):
        self.currents, self.ratio = currents, fingers / mirror_fingers

    def current(self, corner: str) -> float:
        return self.currents[corner]

    def lines(self, corner: dict) -> str:
        return bias_lines(self.currents[corner["name"]] / self.ratio)


class CellBias:
    """The cell's own reference; its currents per corner come from an .op of the whole cell."""

    def __init__(self, currents: dict[str, float]):
        self.currents = currents

    def current(self, corner: str) -> float:
        return self.currents[corner]

    def lines(self, corner: dict) -> str:
        return ""


# Sweep, choice and the sizes file

WIRING = ROOT / "build" / "lna" / "core_wiring.spice"
COUPLINGS = ROOT / "design" / "lna" / "couplings.spice"
FLOORPLAN = ROOT / "design" / "lna" / "floorplan.toml"
SPIRALS = ROOT / "models" / "spirals.toml"


def core_fingers() -> int:
    """M1's finger count in the sizes file, which the core cell is drawn from."""
    return int(tomllib.loads(SIZES.read_text())["M1"]["nf"])


def quiet(*_):
    pass


def scaled_wiring(fingers: int, extracted_fingers: int, path: Path) -> Path:
    """The extracted core's wiring include scaled to another finger count, for the sweep only.

    Only the core at the sizes file's width is extracted, so the sweep takes its wiring in proportion to
    the finger count. The chosen width is then refined on its own extraction."""
    lines = []
    for line in WIRING.read_text().splitlines():
        found = re.match(r"^(C\S+\s+\S+\s+\S+\s+)([-+0-9.eE]+)f\s*$", line)
        if line.startswith("C") and not found:
            raise SizingError(f"{WIRING}: cannot read the capacitor line {line!r}")
        lines.append(f"{found.group(1)}{float(found.group(2)) * fingers / extracted_fingers:.6g}f" if found else line)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_point(width: float, currents: dict[str, float], budget: int, runs: Path, extracted: int) -> dict:
    """One width of the sweep, tuned at the bias's currents with the core's wiring scaled to it, with NF at
    tt and slow_hot."""
    fingers = 2 * round(width / FINGER_W / 2)
    base = fixed_parts(fingers)
    bias = IdealBias(currents, fingers, base["mirror_fingers"])
    folder = runs / f"w{width:g}"
    extra = [scaled_wiring(fingers, extracted, folder / "core_wiring.spice")]
    notes = tune(fingers, bias, base, folder, extra, budget, log=quiet)
    table = corners()
    notes["results"] = simulate_all(notes["design"], [table["tt"], table["slow_hot"]], bias.lines,
                                    folder / "final", extra, noise=True)
    notes["width"] = width
    return notes


def spiral_figures(values: dict) -> dict:
    """L and Q at 5.8 GHz and the first self-resonance, for the drive the spiral sees in the LNA."""
    model = _entry(tuple(sorted(values.items())))
    network = model.section_network(True)
    impedance = spiralmodel.differential if values["centertap"] else spiralmodel.series
    resonance, figures = spiralmodel.drive(impedance, network, FREQUENCY)
    drive = "differential" if values["centertap"] else "single-ended"
    return {"drive": drive, "srf": resonance, "l": figures[0] if figures else None,
            "q": figures[1] if figures else None}


def describe(values: dict) -> str:
    return (f"{values['turns']:g} turns, w {values['width']:g}, s {values['space']:g}, od {values['od']:g} um"
            + (", tapped" if values["centertap"] else ""))


def print_sweep(points: list[dict]) -> None:
    print("width sweep (current per side as the bias gives it at each corner; tuned at tt and slow_hot)")
    print("  Cgg, Cgd, gm and Cdd of one side at tt from the core's .op and a 5.8 GHz .ac; L at 5.8 GHz as each")
    print("  spiral is driven (Lg single-ended, Ls and Ld differential) and its first self-resonance")
    print(f"{'W um':>6} {'fingers':>7} {'Cgg fF':>6} {'Cgd fF':>6} {'gm mS':>6} {'Cdd fF':>6} "
          f"{'Lg nH':>6} {'Ls nH':>6} {'Ld nH':>6} {'SRF GHz (Lg/Ls/Ld)':>20} {'S21 tt':>7} {'S21 sh':>7} "
          f"{'S11 tt':>7} {'S11 sh':>7} {'NF tt':>6} {'NF sh':>6}")
    for point in points:
        design, (tt, hot), small = point["design"], point["results"], point["small"]
        figures = [spiral_figures(getattr(design, role)) for role in ("lg", "ls", "ld")]
        shown = [f"{item['l'] * 1e9:6.2f}" if item["l"] else "   srf" for item in figures]
        resonances = "/".join(f"{item['srf'] / 1e9:.1f}" if item["srf"] else ">60" for item in figures)
        print(f"{point['width']:>6g} {design.fingers:>7} {small['cgg'] * 1e15:6.1f} {small['cgd'] * 1e15:6.1f} "
              f"{small['gm'] * 1e3:6.2f} {small['cdd'] * 1e15:6.1f} {' '.join(shown)} {resonances:>20} "
              f"{tt.s21:7.2f} {hot.s21:7.2f} {tt.s11:7.2f} {hot.s11:7.2f} {tt.nf:6.2f} {hot.nf:6.2f}")


def choose(points: list[dict]) -> dict:
    """The width with the most gain at slow_hot among those that meet S11 and NF at tt and slow_hot."""
    meeting = [point for point in points
               if all(result.s11 <= -10 and result.nf <= 4.5 for result in point["results"])]
    if not meeting:
        raise SizingError("no width of the sweep meets S11 and NF at tt and slow_hot")
    return max(meeting, key=lambda point: (point["results"][1].s21, -point["width"]))


# power limit and the share of it kept for Monte Carlo and extraction
POWER_MW = 6.0
POWER_MARGIN = 0.10


def print_bias(study: dict[str, dict]) -> None:
    print("bias per corner (the reference with M1 at the sweep's 20 fingers, from design/lna/bias_study.py)")
    print(f"{'corner':>10} {'per side mA':>11} {'gm mS':>6} {'supply mA':>9} {'power mW':>8}")
    for name, figures in study.items():
        print(f"{name:>10} {figures['side_a'] * 1e3:11.3f} {figures['gm_a'] * 1e3:6.2f} "
              f"{figures['supply'] * 1e3:9.3f} {figures['power'] * 1e3:8.3f}")
    table = corners()
    hot = table["fast_hot"]
    allowed = POWER_MW / hot["vdd"] * (1 - POWER_MARGIN)
    found = study["fast_hot"]["supply"] * 1e3
    print(f"fast_hot at {hot['vdd']:g} V allows {POWER_MW / hot['vdd']:.3f} mA; with {POWER_MARGIN:.0%} kept for "
          f"Monte Carlo and extraction, {allowed:.3f} mA. The reference draws {found:.3f} mA there, "
          f"which sets {study['tt']['supply'] * 1e3:.3f} mA at tt, reference branch included.")
    if found > allowed:
        raise SizingError(f"the bias draws {found:.3f} mA at fast_hot, above the {allowed:.3f} mA the margin allows")


def spirals_file(design: Design) -> str:
    lines = ["# Spirals that models/inductors.lib holds besides the spiral cells in cells/, in the keys of a spiral cell",
             "# file (turns per half, width, space, od, centertap, shape), and gap, the distance in um from the outer",
             "# metal to the substrate tie (default 22, as critra draws a spiral cell).",
             "# The LNA's spirals below are written by design/lna/size.py --write.", ""]
    for role, name in (("lg", "lna_lg"), ("ls", "lna_ls"), ("ld", "lna_ld")):
        values = getattr(design, role)
        lines.append("[[spiral]]")
        lines.append(f'name = "{name}"')
        lines.append(lna._table(values))
        lines.append("")
    return "\n".join(lines)


def write_views(design: Design, comment: str) -> None:
    """The sizes file, the spiral list and the model library that follows from it."""
    SIZES.write_text(lna.dump(design, comment))
    SPIRALS.write_text(spirals_file(design))
    library_text = spiralmodel.library(spiralmodel.project_spirals())
    (ROOT / "models" / "inductors.lib").write_text(library_text)


# Ld's circulating current couples straight into both gate spirals, and the mirror image turns that into
# differential feedback: at a 10 um gap (k 0.022) S12 rose from -55 to -19.5 dB at tt. At 200 um k is about 0.003.
DRAIN_CLEARANCE = 200.0


def floorplan_of(design: Design, folder: Path) -> None:
    from critra import floorplan

    cells = {"Lga": design.lg, "Lgb": design.lg, "Ls": design.ls, "Ld": design.ld}
    floorplan.build(cells, folder, FLOORPLAN, COUPLINGS, floorplan.Spacing(drain_clearance=DRAIN_CLEARANCE))


def wiring() -> None:
    done = subprocess.run([sys.executable, str(ROOT / "design" / "lna" / "wiring.py")], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SizingError(f"design/lna/wiring.py failed: {(done.stdout + done.stderr).strip()[-400:]}")


def refine(chosen: dict, bias: "biasing.Bias", runs: Path, budget: int) -> None:
    """The chosen width again, with the cell's own reference, the extracted core's wiring and the couplings."""
    comment = ("LNA sizes, generated by design/lna/size.py --write; edit the script, not this file.\n"
               "M1 and the replicas are drawn finger by finger; [lna] holds the spirals (as spiral cell files),\n"
               "the cap_cmim units and rppd sizes; [bias] holds the reference.")
    design = dataclasses.replace(chosen["design"], bias=bias, mirror_fingers=None, rmirror=None, rfeed=None)
    fingers = design.fingers
    table = corners()

    # first pass of the includes at the sweep's sizes
    write_views(design, comment)
    wiring()
    floorplan_of(design, runs / "floorplan")

    cell_bias = CellBias({})
    extra = [WIRING, COUPLINGS]
    base = {key: getattr(design, key) for key in ("rcs", "rcd", "rfeed", "cbyp", "rbyp", "mirror_fingers", "rmirror",
                                                  "bias")}
    notes = tune(fingers, cell_bias, base, runs, extra, budget, start_from=(chosen["vector"], chosen["turns"]),
                 names=tuple(table))
    design = notes["design"]

    # the couplings follow the tuned spirals
    write_views(design, comment)
    floorplan_of(design, runs / "floorplan")
    results = simulate_all(design, list(table.values()), cell_bias.lines, runs / "verify", extra, noise=True)
    print(f"refined {design.width:g} um per side with the cell's reference, the core's wiring and the couplings:")
    for result in results:
        print(f"  {result.corner:>9}: S21 {result.s21:6.2f} dB, S11 {result.s11:6.2f} dB, S12 {result.s12:6.1f} dB, "
              f"S22 {result.s22:6.2f} dB, NF {result.nf:5.2f} dB, supply {result.supply * 1e3:.3f} mA")
    for role in ("lg", "ls", "ld"):
        values = getattr(design, role)
        figures = spiral_figures(values)
        shown = (f"L {figures['l'] * 1e9:.2f} nH, Q {figures['q']:.1f}" if figures["l"] else "above its resonance")
        resonance = f"{figures['srf'] / 1e9:.2f} GHz" if figures["srf"] else "above 60 GHz"
        print(f"  {role}: {describe(values)}; {figures['drive']} {shown} at 5.8 GHz, first self-resonance {resonance}")
    print(f"  cin {design.cin}, cout {design.cout}")
    print(f"wrote {SIZES.relative_to(ROOT)}, {SPIRALS.relative_to(ROOT)}, models/inductors.lib, "
          f"{FLOORPLAN.relative_to(ROOT)} and {COUPLINGS.relative_to(ROOT)}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--widths", type=float, nargs="+", default=[40, 50, 60, 70, 90, 120])
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--budget", type=int, default=150, help="ngspice evaluations per width")
    parser.add_argument("--jobs", type=int, default=3, help="widths tuned at once, two ngspice runs each")
    parser.add_argument("--write", action="store_true",
                        help="refine the chosen width with the wiring and couplings and write the sizes")
    args = parser.parse_args(argv)

    try:
        bias = biasing.load(SIZES)
        study = bias_study.currents(bias, REFERENCE_FINGERS, FINGER_W, runs=args.runs / "bias")
        print_bias(study)
        currents = {name: figures["side_a"] for name, figures in study.items()}

        # the core as the sizes file holds it now, extracted once for the sweep
        wiring()
        extracted = core_fingers()
        with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(sweep_point, width, currents, args.budget, args.runs, extracted)
                    for width in args.widths]
            points = [job.result() for job in jobs]
        print_sweep(points)
        chosen = choose(points)
        print(f"chosen: {chosen['width']:g} um per side, {chosen['results'][1].s21:.2f} dB at slow_hot in the sweep")
        if args.write:
            refine(chosen, bias, args.runs / "final", args.budget)
    except (SizingError, ParameterError, bias_study.StudyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
