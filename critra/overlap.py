"""Gate overlap capacitance of the sg13_lv_nmos and a hand estimate of cn_ratio, from the kit's PSP parameters."""

import argparse
import ast
import dataclasses
import math
import operator
import re
import sys
from pathlib import Path

from . import sizes, tech

MODEL = "sg13g2_lv_nmos_psp"
EPS0 = 8.8541878176e-12  # F/m
EPS_SI = 11.8 * EPS0  # PSP's silicon permittivity
CHARGE = 1.6021918e-19  # C
WEN = 1e-6  # PSP's width normalisation of CFRW

# parameters of the overlap and fringe charge
READ = ("toxovo", "epsroxo", "lov", "novo", "cfrw", "wot", "dwq", "wvaro", "swjunasym")


class ModelError(RuntimeError):
    pass


def parameter_library() -> Path:
    return tech.kit_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"


def corner_library() -> Path:
    return tech.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def _text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None


_PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")


def read_model(path: Path, model: str = MODEL) -> dict[str, str]:
    """Every parameter of one .model card, as the text of its value."""
    lines = _text(path).splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.model\s+{re.escape(model)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise ModelError(f"{path}: no .model {model}")

    values = {}
    header = re.sub(rf"^\s*\.model\s+{re.escape(model)}\s+\S+", "", lines[start], flags=re.IGNORECASE)
    body = [(start + 1, header)]
    for number, line in enumerate(lines[start + 1:], start + 2):
        if not line.lstrip().startswith("+"):
            break
        body.append((number, line.lstrip()[1:]))

    # A value that the pattern cannot take leaves text behind, so the line is garbled.
    for number, line in body:
        for name, value in _PAIR.findall(line):
            values[name.lower()] = value.strip("'").strip()
        rest = _PAIR.sub("", line).strip()
        if rest:
            raise ModelError(f"{path} line {number}: cannot read {rest!r} in .model {model}")
    return values


def corner_factors(path: Path, section: str) -> dict[str, float]:
    """The .param values of one .LIB section of the corner library."""
    text = _text(path)
    match = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\s+{re.escape(section)}\s*$",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError(f"{path}: no .LIB {section} section")

    factors = {}
    for line in match.group(1).splitlines():
        found = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if found:
            factors[found.group(1).lower()] = evaluate(found.group(2), {}, f"{path} .param {found.group(1)}")
        elif re.match(r"\s*\.param\b", line, re.IGNORECASE):
            raise ModelError(f"{path}: cannot read {line.strip()!r} in .LIB {section}")
    return factors


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression: str, names: dict[str, float], where: str = "") -> float:
    """A parameter expression of numbers, names, + - * / and parentheses."""
    label = where or repr(expression)

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise ModelError(f"{label}: {node.id} is not known here")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Div) and right == 0:
                raise ModelError(f"{label}: division by zero")
            return _OPERATORS[type(node.op)](left, right)
        raise ModelError(f"{label}: cannot evaluate {expression!r}")

    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise ModelError(f"{label}: cannot parse {expression!r}") from None
    result = value(tree.body)
    if not math.isfinite(result):
        raise ModelError(f"{label}: {expression!r} is not a finite number")
    return result


@dataclasses.dataclass(frozen=True)
class Overlap:
    """The overlap and fringe parameters of the model at one process corner and pre_layout setting."""

    process: str
    pre_layout: int
    expressions: dict
    factors: dict

    def names(self, ng: int = 1) -> dict[str, float]:
        return {**self.factors, "pre_layout": float(self.pre_layout), "ng": float(ng)}

    def value(self, name: str, ng: int = 1) -> float:
        return evaluate(self.expressions[name], self.names(ng), f"{MODEL} {name}")

    @property
    def cox(self) -> float:
        """Overlap oxide capacitance, F/m2."""
        return EPS0 * self.value("epsroxo") / self.value("toxovo")

    @property
    def per_um(self) -> float:
        """Overlap capacitance per um of gate width on one side, unbiased, F/um."""
        return self.cox * self.value("lov") * 1e-6

    def depletion(self, vgd: float) -> float:
        """Overlap capacitance over its oxide value at a gate-to-drain voltage.

        The model puts the overlap's flat band at zero volts. A gate below its
        drain depletes the doped overlap region, which adds a series depletion
        capacitance; above it the region accumulates and the oxide value holds.
        """
        gamma = math.sqrt(2 * CHARGE * self.value("novo") * EPS_SI) / self.cox
        return 1.0 / math.sqrt(1.0 + 4.0 * max(0.0, -vgd) / gamma**2)

    def finger(self, width_um: float, ng: int, vgd: float) -> float:
        """Gate-to-drain capacitance of one finger from overlap and outer fringe, F."""
        width = width_um * 1e-6
        overlap_width = width - 2 * self.value("wot") + self.value("dwq")
        fringe_width = width + self.value("dwq")
        overlap = self.cox * self.value("lov") * overlap_width * self.depletion(vgd)
        fringe = self.value("cfrw", ng) * fringe_width / WEN
        return overlap + fringe

    def inputs(self, ng: int = 1) -> list[tuple[str, str, float]]:
        return [(name, self.expressions[name], self.value(name, ng)) for name in READ]


def load(process: str = "tt", pre_layout: int = 1, parameters: Path | None = None,
         corners: Path | None = None) -> Overlap:
    if pre_layout not in (0, 1):
        raise ModelError(f"pre_layout {pre_layout}: the kit's switch is 0 or 1")
    model = read_model(parameters or parameter_library())
    missing = [name for name in READ if name not in model]
    if missing:
        raise ModelError(f"{parameters or parameter_library()}: .model {MODEL} has no {', '.join(missing)}")
    factors = corner_factors(corners or corner_library(), f"mos_{process}")
    overlap = Overlap(process, pre_layout, {name: model[name] for name in READ}, factors)

    # the estimate covers neither width variation nor a separate drain-side overlap
    for name in ("wvaro", "swjunasym"):
        if overlap.value(name) != 0:
            raise ModelError(f".model {MODEL} {name} = {model[name]}: the hand estimate assumes 0")
    for name in READ:
        overlap.value(name)
    return overlap


@dataclasses.dataclass(frozen=True)
class Estimate:
    cgd: float
    replica: float

    @property
    def ratio(self) -> float:
        return self.replica / self.cgd


def estimate(overlap: Overlap, m1_fingers: int, cn_fingers: int, width_um: float, vgd: float,
             split: bool = False) -> Estimate:
    """Replica gate-to-diffusion capacitance over the Cgd of M1 in saturation.

    The replica sees the overlap and fringe on both sides of every finger. The
    channel part of Cgd in saturation is left out. With split set, every finger
    is its own device (ng=1) as in the extracted netlist.
    """
    for name, fingers in (("m1_fingers", m1_fingers), ("cn_fingers", cn_fingers)):
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise ModelError(f"{name} {fingers}: a whole number of at least 1")
    if not width_um > 0:
        raise ModelError(f"width {width_um} um: must be positive")
    cgd = m1_fingers * overlap.finger(width_um, 1 if split else m1_fingers, vgd)
    replica = 2 * cn_fingers * overlap.finger(width_um, 1 if split else cn_fingers, vgd)
    return Estimate(cgd, replica)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m critra.overlap",
                                     description="hand estimate of cn_ratio from the kit's PSP parameters")
    parser.add_argument("--process", default="tt", help="MOS corner section, mos_PROCESS")
    parser.add_argument("--pre-layout", type=int, default=1, choices=(0, 1))
    parser.add_argument("--vgd", type=float, default=0.547 - 1.2, help="gate-to-drain voltage, V")
    parser.add_argument("--cn-fingers", type=int, help="replica fingers (default: the sizes file)")
    parser.add_argument("--split", action="store_true", help="one device per finger, as extracted")
    parser.add_argument("--parameters", type=Path, help="PSP parameter library")
    parser.add_argument("--corners", type=Path, help="MOS corner library")
    args = parser.parse_args(argv)

    try:
        m1 = sizes.device("M1")
        cn_fingers = args.cn_fingers or int(sizes.load()["CN"]["fingers"])
        overlap = load(args.process, args.pre_layout, args.parameters, args.corners)
        ng = 1 if args.split else m1.nf
        print(f"inputs from .model {MODEL}, mos_{args.process}, pre_layout={args.pre_layout}, ng={ng}:")
        for name, expression, value in overlap.inputs(ng):
            print(f"  {name:10s} = {value:.6g}    ({expression})")
        result = estimate(overlap, m1.nf, cn_fingers, m1.w, args.vgd, args.split)
    except (ModelError, tech.TechError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"overlap oxide    {overlap.cox * 1e3:.4g} fF/um2")
    print(f"overlap per side {overlap.per_um * 1e15:.4g} fF/um unbiased, x{overlap.depletion(args.vgd):.3f} at vgd {args.vgd:+.3f} V")
    print(f"M1 {m1.nf} x {m1.w} um: Cgd {result.cgd * 1e15:.2f} fF")
    print(f"CN {cn_fingers} x {m1.w} um: {result.replica * 1e15:.2f} fF")
    print(f"cn_ratio = {result.ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
