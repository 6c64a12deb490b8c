"""critra command line: draw a primitive and write its GDS and SPICE views."""

import argparse
import sys
import tomllib
from pathlib import Path

from . import sizes
from .capreplica import CapReplica
from .core import LnaCore
from .diffpair import DiffPair
from .guardring import GuardRing
from .mosfet import Mosfet
from .primitive import ParameterError
from .ringed import Ringed
from .tech import TechError
from .viastack import ViaStack


def ringed(primitive, ring: str | None, label: str):
    if ring:
        return Ringed(inner=primitive, kind=ring, label=label)
    return dataclass_with_label(primitive, label)


def dataclass_with_label(primitive, label: str):
    import dataclasses

    return dataclasses.replace(primitive, label=label) if label else primitive


# One builder per kind, from a dict of parameters as the command line or a cell file gives them

def build_mosfet(values: dict):
    device = Mosfet(device=values.get("device", "sg13_lv_nmos"), w=float(values["w"]), l=float(values.get("l", 0.13)),
                    nf=int(values.get("nf", 1)))
    return ringed(device, values.get("ring"), values.get("name", ""))


def build_diffpair(values: dict):
    return DiffPair(device=values.get("device", "sg13_lv_nmos"), w=float(values["w"]), l=float(values.get("l", 0.13)),
                    nf=int(values["nf"]), pattern=str(values.get("pattern", "ABBA")), dummies=int(values.get("dummies", 0)),
                    ring=values.get("ring") or "", common_source=bool(values.get("common_source", False)),
                    label=values.get("name", ""))


def build_capreplica(values: dict):
    like = sizes.device(values["like"], values.get("sizes"))
    replica = CapReplica(like=like, fingers=int(values["fingers"]))
    return ringed(replica, values.get("ring"), values.get("name", ""))


def build_guardring(values: dict):
    if "around" in values:
        inner = build(values["around"])
        return Ringed(inner=inner, kind=values.get("ring", "ptap"), width=float(values.get("width", 0.5)),
                      gap=float(values.get("gap", 0.5)), label=values.get("name", ""))
    box = values.get("box")
    if box is None:
        raise ParameterError("box: a bare guard ring needs the box it encloses, x1,y1,x2,y2 in um")
    return GuardRing(around=tuple(box), kind=values.get("ring", "ptap"), width=float(values.get("width", 0.5)),
                     gap=float(values.get("gap", 0.5)), label=values.get("name", ""))


def build_core(values: dict):
    core = LnaCore.from_sizes(values.get("sizes"))
    return dataclass_with_label(core, values.get("name", "lna_core"))


def build_viastack(values: dict):
    return ViaStack(bottom=values.get("bottom", "Metal1"), top=values.get("top", "Metal2"), width=float(values["width"]),
                    height=float(values["height"]), label=values.get("name", ""))


BUILDERS = {"viastack": build_viastack, "mosfet": build_mosfet, "diffpair": build_diffpair, "capreplica": build_capreplica,
            "guardring": build_guardring, "core": build_core}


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
        sub.add_argument("-o", "--output", required=True, help="folder for NAME.gds and NAME.spice")
        sub.add_argument("--name", default="", help="cell name (default: one made from the parameters)")

    def device(sub):
        sub.add_argument("--dev", dest="device", default="sg13_lv_nmos", help="kit device (sg13_lv_nmos, sg13_lv_pmos)")
        sub.add_argument("--w", type=float, required=True, help="width of one finger, um")
        sub.add_argument("--l", type=float, default=0.13, help="gate length, um")
        sub.add_argument("--nf", type=int, required=True, help="fingers (of each device, for a pair)")

    sub = kinds.add_parser("mosfet", help="multi-finger transistor")
    device(sub)
    sub.add_argument("--ring", help="enclose it in a ptap or ntap ring, its bulk on the ring")
    common(sub)

    sub = kinds.add_parser("diffpair", help="common-centroid pair with dummies")
    device(sub)
    sub.add_argument("--pattern", default="ABBA", help="order of the units, equal counts of A and B")
    sub.add_argument("--dummies", type=int, default=0, help="dummy fingers at each end")
    sub.add_argument("--ring", default="", help="ptap or ntap ring around the pair")
    sub.add_argument("--common-source", action="store_true", help="one source track for both devices")
    common(sub)

    sub = kinds.add_parser("capreplica", help="replica capacitor of a transistor in the sizes file")
    sub.add_argument("--like", required=True, help="transistor of the sizes file, such as M1")
    sub.add_argument("--fingers", type=int, required=True, help="finger count of the replica")
    sub.add_argument("--sizes", help="sizes file (default design/lna/sizes.toml)")
    sub.add_argument("--ring", help="enclose it in a ptap or ntap ring")
    common(sub)

    sub = kinds.add_parser("guardring", help="closed ptap or ntap ring")
    sub.add_argument("--kind", dest="ring", default="ptap", help="ptap or ntap")
    sub.add_argument("--box", type=box_argument, required=True, help="box it encloses, x1,y1,x2,y2 in um")
    sub.add_argument("--width", type=float, default=0.5, help="ring width, um")
    sub.add_argument("--gap", type=float, default=0.5, help="space from the box to the ring, um")
    common(sub)

    sub = kinds.add_parser("viastack", help="metals from bottom to top joined by full cut arrays")
    sub.add_argument("--bottom", default="Metal1", help="lowest layer (Activ, GatPoly, Metal1 .. TopMetal2)")
    sub.add_argument("--top", default="Metal2", help="highest metal")
    sub.add_argument("--width", type=float, required=True, help="width of the stack, um")
    sub.add_argument("--height", type=float, required=True, help="height of the stack, um")
    common(sub)

    sub = kinds.add_parser("core", help="the LNA core cell from the sizes file")
    sub.add_argument("--sizes", help="sizes file (default design/lna/sizes.toml)")
    common(sub)

    files = commands.add_parser("build", help="draw every cell file (cells/*.toml) and check its read-back")
    files.add_argument("files", nargs="+", help="cell parameter files")
    files.add_argument("-o", "--output", required=True, help="folder for the views")
    return top


def write_checked(primitive, output: str) -> tuple[Path, Path]:
    """Write both views, then read the GDS back and hold it to the parameters."""
    from . import checks, readback

    gds, netlist = primitive.write(output)
    try:
        cell = readback.read_gds(gds)
        checks.check(primitive, cell)
    except Exception:
        gds.unlink(missing_ok=True)
        netlist.unlink(missing_ok=True)
        raise
    return gds, netlist


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "build":
            loaded = []
            for path in arguments.files:
                try:
                    with open(path, "rb") as handle:
                        values = tomllib.load(handle)
                except (OSError, tomllib.TOMLDecodeError) as error:
                    raise ParameterError(f"cell file {path}: {error}") from None
                loaded.append((path, build(values)))
            for path, primitive in loaded:
                primitive.check()
            for path, primitive in loaded:
                gds, netlist = write_checked(primitive, arguments.output)
                print(f"{path}: {gds} {netlist}")
            return 0
        values = {key: value for key, value in vars(arguments).items() if value is not None}
        primitive = build(values)
        gds, netlist = write_checked(primitive, arguments.output)
        print(f"{gds}\n{netlist}")
        return 0
    except (ParameterError, TechError, ValueError) as error:
        print(f"critra: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
