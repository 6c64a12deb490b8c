"""critra command line: draw a primitive and write its GDS and SPICE views."""

import argparse
import dataclasses
import sys
import tomllib
from pathlib import Path

from . import sizes
from .capreplica import CapReplica
from .core import LnaCore
from .diffpair import DiffPair
from .itf import ItfError
from .mosfet import Mosfet
from .parasitics import StackError
from .primitive import ParameterError, within
from .ringed import Ringed
from .spiral import Spiral
from .tech import TechError


def ring_kind(values: dict) -> str:
    """The guard ring a cell asks for: ptap, ntap, or none."""
    ring = values.get("ring") or ""
    return "" if ring == "none" else str(ring)


def ringed(primitive, values: dict):
    """A lone device always gets its bulk tie, and the ring it asks for."""
    width = float(values.get("width", 0.5))
    gap = float(values["gap"]) if values.get("gap") is not None else None
    return Ringed(inner=primitive, kind=ring_kind(values), width=width, gap=gap, label=values.get("name", ""))


def dataclass_with_label(primitive, label: str):
    return dataclasses.replace(primitive, label=label) if label else primitive


def no_device(what: str):
    raise ParameterError(f"kind: {what} holds no device, and signoff's lvs fails a cell whose schematic holds no device; "
                         "draw it inside a cell with devices (a guard ring with --ring on mosfet, diffpair or capreplica)")


# One builder per kind, from a dict of parameters as the command line or a cell file gives them

def build_mosfet(values: dict):
    device = Mosfet(device=values.get("device", "sg13_lv_nmos"), w=float(values["w"]), l=float(values.get("l", 0.13)),
                    nf=int(values.get("nf", 1)))
    return ringed(device, values)


def build_diffpair(values: dict):
    return DiffPair(device=values.get("device", "sg13_lv_nmos"), w=float(values["w"]), l=float(values.get("l", 0.13)),
                    nf=int(values["nf"]), pattern=str(values.get("pattern", "ABBA")), dummies=int(values.get("dummies", 0)),
                    ring=ring_kind(values), common_source=bool(values.get("common_source", False)),
                    label=values.get("name", ""))


def build_capreplica(values: dict):
    like = values["like"]
    if isinstance(like, dict):
        like = Mosfet(device=like.get("device", "sg13_lv_nmos"), w=float(like["w"]), l=float(like.get("l", 0.13)))
    else:
        like = sizes.device(like, values.get("sizes"))
    replica = CapReplica(like=like, fingers=int(values["fingers"]))
    return ringed(replica, values)


def build_guardring(values: dict):
    if "around" not in values:
        no_device("a bare guard ring")
    inner = build(values["around"])
    if isinstance(inner, Ringed):
        inner = inner.inner
    if not hasattr(inner, "device_kind"):
        raise ParameterError("around: a guard ring encloses a mosfet or a capreplica")
    within("around", inner.check)
    return ringed(inner, {**values, "ring": values.get("ring", "ptap")})


def build_core(values: dict):
    core = LnaCore.from_sizes(values.get("sizes"))
    if "m1" in values:
        m1 = values["m1"]
        core = dataclasses.replace(core, m1=Mosfet(device=m1.get("device", "sg13_lv_nmos"), w=float(m1["w"]),
                                                   l=float(m1.get("l", 0.13)), nf=int(m1["nf"])))
    for field in ("cn_fingers", "dummies"):
        if field in values:
            core = dataclasses.replace(core, **{field: int(values[field])})
    if "pattern" in values:
        core = dataclasses.replace(core, pattern=str(values["pattern"]))
    return dataclass_with_label(core, values.get("name", "lna_core"))


def build_spiral(values: dict):
    spiral = Spiral(turns=values["turns"], width=values["width"], space=values["space"], od=values["od"],
                    metal=str(values.get("metal", "TopMetal2")), centertap=bool(values.get("centertap", False)),
                    shape=str(values.get("shape", "octagon")), label=values.get("name", ""))
    return spiral


def build_viastack(values: dict):
    no_device("a via stack")


BUILDERS = {"viastack": build_viastack, "mosfet": build_mosfet, "diffpair": build_diffpair, "capreplica": build_capreplica,
            "guardring": build_guardring, "core": build_core, "spiral": build_spiral}


def build(values: dict):
    kind = values.get("kind")
    if kind not in BUILDERS:
        raise ParameterError(f"kind {kind}: one of {', '.join(BUILDERS)}")
    try:
        return BUILDERS[kind](values)
    except KeyError as missing:
        raise ParameterError(f"{missing.args[0]}: a {kind} needs this parameter") from None


def box_argument(text: str) -> list[float]:
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"box {text!r}: give x1,y1,x2,y2 in um") from None
    if len(values) != 4:
        raise argparse.ArgumentTypeError(f"box {text!r}: give x1,y1,x2,y2 in um")
    return values


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="critra", description="Matched RF layout primitives for IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True)

    cell = commands.add_parser("cell", help="draw one primitive: DIR/NAME.gds and DIR/NAME.spice")
    kinds = cell.add_subparsers(dest="kind", required=True)

    def common(sub):
        sub.add_argument("-o", "--output", default=".", help="folder for NAME.gds and NAME.spice (default: the current folder)")
        sub.add_argument("--name", default="", help="cell name (default: one made from the parameters)")

    def device(sub):
        sub.add_argument("--dev", dest="device", default="sg13_lv_nmos", help="kit device (sg13_lv_nmos, sg13_lv_pmos)")
        sub.add_argument("--w", type=float, required=True, help="width of one finger, um")
        sub.add_argument("--l", type=float, default=0.13, help="gate length, um")
        sub.add_argument("--nf", type=int, required=True, help="fingers (of each device, for a pair)")

    sub = kinds.add_parser("mosfet", help="multi-finger transistor")
    device(sub)
    sub.add_argument("--ring", help="guard ring: ptap, ntap or none (default none); the bulk tie is drawn in every case")
    common(sub)

    sub = kinds.add_parser("diffpair", help="common-centroid pair with dummies")
    device(sub)
    sub.add_argument("--pattern", default="ABBA", help="order of the units, equal counts of A and B")
    sub.add_argument("--dummies", type=int, default=0, help="dummy fingers at each end")
    sub.add_argument("--ring", default="", help="guard ring: ptap, ntap or none (default none); the bulk tie is drawn in every case")
    sub.add_argument("--common-source", action="store_true", help="one source track for both devices")
    common(sub)

    sub = kinds.add_parser("capreplica", help="replica capacitor of a transistor in the sizes file")
    sub.add_argument("--like", required=True, help="transistor of the sizes file, such as M1")
    sub.add_argument("--fingers", type=int, required=True, help="finger count of the replica")
    sub.add_argument("--sizes", help="sizes file (default design/lna/sizes.toml)")
    sub.add_argument("--ring", help="guard ring: ptap, ntap or none (default none); the bulk tie is drawn in every case")
    common(sub)

    # a ring or a via stack alone holds no device, so these two are refused with the reason
    sub = kinds.add_parser("guardring", help="refused alone: use --ring on mosfet, diffpair or capreplica")
    sub.add_argument("--kind", dest="ring", default="ptap", help="ptap or ntap")
    sub.add_argument("--box", type=box_argument, help="box it encloses, x1,y1,x2,y2 in um")
    sub.add_argument("--width", type=float, default=0.5, help="ring width, um")
    sub.add_argument("--gap", type=float, default=0.5, help="space from the box to the ring, um")
    common(sub)

    sub = kinds.add_parser("viastack", help="refused alone: a via stack holds no device")
    sub.add_argument("--bottom", default="Metal1", help="lowest layer (Activ, GatPoly, Metal1 .. TopMetal2)")
    sub.add_argument("--top", default="Metal2", help="highest metal")
    sub.add_argument("--width", type=float, help="width of the stack, um")
    sub.add_argument("--height", type=float, help="height of the stack, um")
    common(sub)

    sub = kinds.add_parser("core", help="the LNA core cell from the sizes file")
    sub.add_argument("--sizes", help="sizes file (default design/lna/sizes.toml)")
    common(sub)

    sub = kinds.add_parser("spiral", help="symmetric spiral inductor on TopMetal2, kit device inductor or inductor3")
    sub.add_argument("--turns", type=float, required=True, help="turns of each half, in steps of 0.5 (the winding has twice as many rings)")
    sub.add_argument("--width", type=float, required=True, help="track width, um")
    sub.add_argument("--space", type=float, required=True, help="space between tracks, um")
    sub.add_argument("--od", type=float, required=True, help="outer diameter of the winding, flat to flat, um")
    sub.add_argument("--metal", default="TopMetal2", help="winding metal (TopMetal2, the only one with inductor rules)")
    sub.add_argument("--shape", default="octagon", help="octagon or square")
    sub.add_argument("--centertap", action="store_true", help="draw the centre tap LC (kit device inductor3)")
    common(sub)

    files = commands.add_parser("build", help="draw every cell file (cells/*.toml) and check its read-back")
    files.add_argument("files", nargs="+", help="cell parameter files")
    files.add_argument("-o", "--output", default=".", help="folder for the views (default: the current folder)")

    model = commands.add_parser("model", help="read a spiral back from its GDS and write its pi model as NAME.lib")
    model.add_argument("gds", help="the spiral's GDS")
    model.add_argument("-o", "--output", help="folder for NAME.lib (default: beside the GDS)")
    model.add_argument("--frequency", type=float, default=5.8e9, help="frequency of R, Hz (default 5.8e9)")

    check = commands.add_parser("check", help="read a stored GDS back against a cell file; exit 2 at the first difference")
    check.add_argument("gds", help="the cell's GDS")
    check.add_argument("params", help="its cell file (TOML, as in cells/)")
    return top


def write_checked(primitive, output: str) -> tuple[Path, ...]:
    """Write both views, then read the GDS back and hold it to the parameters.

    A cell that holds a spiral also gets its own extraction, NAME.ext.spice, because Magic extracts no inductor."""
    from . import checks, extract, readback

    gds, netlist = primitive.write(output)
    written = [gds, netlist]
    try:
        cell = readback.read_gds(gds)
        checks.check(primitive, cell)
        if isinstance(primitive, Spiral):
            written.append(extract.write(gds, gds.with_suffix(".ext.spice"), list(primitive.ports), primitive.name))
    except Exception:
        for path in written + [gds.with_suffix(".ext.spice")]:
            path.unlink(missing_ok=True)
        raise
    return tuple(written)


def load_cell_file(path: str):
    try:
        with open(path, "rb") as handle:
            values = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"cell file {path}: {error}") from None
    return build(values)


def check_stored(gds: str, params: str) -> str:
    """Hold a stored GDS to its cell file; raise at the first difference."""
    from . import checks, readback

    primitive = load_cell_file(params)
    primitive.check()
    try:
        cell = readback.read_gds(gds, primitive.name)
    except readback.ReadbackError:
        cell = readback.read_gds(gds)
    checks.check(primitive, cell)
    if cell.name != primitive.name:
        raise readback.ReadbackError(f"{gds}: drawn as {params} asks, but its top cell is {cell.name} and the cell file names {primitive.name}")
    return f"{gds}: matches {params}"


def write_model(gds: str, output: str | None, frequency: float) -> Path:
    """Read the spiral back and write its pi model beside the GDS, or in output."""
    from . import inductance, readback, tech

    cell = readback.read_gds(gds)
    measured = readback.spiral(cell)
    geometry = inductance.Geometry(measured["shape"], int(round(2 * measured["turns"])), measured["width"],
                                   measured["space"] if measured["space"] is not None else tech.rule("TM2_b"),
                                   measured["od"])
    tapped = measured["centertap"]
    model = inductance.pi_model(geometry, frequency, inductance.lead_length(geometry, tapped))
    ground = inductance.collar_capacitance(geometry, tapped)
    name = cell.name
    lines = [f"* {name}: pi model read back from {Path(gds).name} by critra model, R at {frequency / 1e9:g} GHz",
             f"* turns {measured['turns']:g} per half, w {geometry.w:g} um, s {geometry.s:g} um, od {geometry.od:g} um, "
             f"{geometry.shape}; L {model.l * 1e9:.4g} nH, R {model.r:.4g} ohm, Q {model.q:.3g}"]
    if tapped:
        lines += [f".subckt {name} LA LC LB SUB",
                  f"L1 LA n1 {model.l_half:.6g}", f"R1 n1 LC {model.r / 2:.6g}",
                  f"L2 LC n2 {model.l_half:.6g}", f"R2 n2 LB {model.r / 2:.6g}",
                  f"K1 L1 L2 {model.k:.6g}",
                  f"C1 LA SUB {model.c_end / 2:.6g}", f"C2 LC SUB {model.c_end + ground:.6g}",
                  f"C3 LB SUB {model.c_end / 2:.6g}"]
    else:
        lines += [f".subckt {name} LA LB SUB", f"L1 LA n1 {model.l:.6g}", f"R1 n1 LB {model.r:.6g}",
                  f"C1 LA SUB {model.c_end:.6g}", f"C2 LB SUB {model.c_end:.6g}"]
    lines.append(f".ends {name}")
    folder = Path(output) if output else Path(gds).parent
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{Path(gds).stem}.lib"
    target.write_text("\n".join(lines) + "\n")
    return target


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "model":
            print(write_model(arguments.gds, arguments.output, arguments.frequency))
            return 0
        if arguments.command == "check":
            print(check_stored(arguments.gds, arguments.params))
            return 0
        if arguments.command == "build":
            loaded = [(path, load_cell_file(path)) for path in arguments.files]
            for path, primitive in loaded:
                primitive.check()
            for path, primitive in loaded:
                print(f"{path}: {' '.join(str(view) for view in write_checked(primitive, arguments.output))}")
            return 0
        values = {key: value for key, value in vars(arguments).items() if value is not None}
        primitive = build(values)
        print("\n".join(str(view) for view in write_checked(primitive, arguments.output)))
        return 0
    except (ParameterError, TechError, ValueError, StackError, ItfError) as error:
        print(f"critra: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
