#!/usr/bin/env python3
"""Currents, gm and power of the LNA's bias and input pair at the locked corners, and the reference's start-up."""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from critra import bias as biasing  # noqa: E402
from critra import ngspice, tech  # noqa: E402
from critra.primitive import ParameterError  # noqa: E402

LIMITS = ROOT / "signoff" / "lna.limits.toml"
RUNS = ROOT / "build" / "bias_study"

# the core around M1 as the study deck stands it in
TAP_OHMS = 20.0          # Rcs, degeneration tap to VSS, rppd
DRAIN_TAP_OHMS = 30.0    # Rcd, drain tap to VDD, rppd
HALF_OHMS = 1.0          # DC resistance of each spiral half
TAP_WIDTH = 20.0         # um of rppd for Rcs and Rcd
FINGER_L = 0.13

# start-up check
START_CORNER = {"name": "slow_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "typ"}
RAMP = 1e-6              # s for VDD to rise from zero
LENGTH = 5e-6            # s of transient in all
HELD = 2.5e-6            # s from which to the end the currents must stay on the .op
CURRENT_MATCH = 0.01     # relative, per side and supply
VBIAS_MATCH = 2e-3       # V, at the end
RUNNING_FLOOR = 0.5e-3   # A per side, below which the .op is not the running state
WAVE = "wave.txt"

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")


class StudyError(RuntimeError):
    pass


def corners(path: Path = LIMITS) -> list[dict]:
    try:
        return ngspice.corners(path)
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None


def header(corner: dict, title: str) -> str:
    # the study's decks hold no capacitor, so no cap section is loaded
    return f"{title} at {corner['name']}\n{ngspice.header(corner, ('mos', 'res'))}\n"


def pair(m1_fingers: int, finger_w: float) -> list[str]:
    """M1a and M1b one RF-form finger each, with the spirals' halves as plain resistors and the taps as rppd."""
    kit = biasing.rppd()
    lines = []
    for side in "ab":
        for finger in range(m1_fingers):
            lines.append(f"XM1{side}{finger} d{side} g{side} s{side} VSS sg13_lv_nmos w={finger_w:.6g}u "
                         f"l={FINGER_L:g}u ng=1 m=1 rfmode=1 pre_layout=0")
    lines += [
        f"Rsa sa stap {HALF_OHMS:g}",
        f"Rsb sb stap {HALF_OHMS:g}",
        biasing.resistor("XRcs", "stap", "VSS", TAP_WIDTH, kit.length(TAP_OHMS, TAP_WIDTH)),
        "Vprobe_a dtap dtap_a 0",
        "Vprobe_b dtap dtap_b 0",
        f"Rda dtap_a da {HALF_OHMS:g}",
        f"Rdb dtap_b db {HALF_OHMS:g}",
        biasing.resistor("XRcd", "VDD", "dtap", TAP_WIDTH, kit.length(DRAIN_TAP_OHMS, TAP_WIDTH)),
    ]
    return lines


def nodes(block: list[str]) -> set[str]:
    found = set()
    for line in block:
        fields = line.split()
        for field in fields[1:]:
            if "=" in field or field in MODELS:
                break
            found.add(field)
    return found


def instances(block: list[str]) -> dict[str, str]:
    """Instance name (lower case) to the kit device it is, for the transistors of a block."""
    found = {}
    for line in block:
        fields = line.split()
        kind = next((field for field in fields if field in MODELS[:2]), None)
        if kind:
            found[fields[0].lower()] = kind
    return found


# the current of each branch of the reference, as the sum over these transistors
BRANCHES = {
    "reference": ("xmbp4",),
    "sense": ("xmbn1",),
    "amp": ("xmbn2",),
    "output": ("xmbp3",),
    "trim": ("xmbt",),
    "start": ("xmbs1",),
}


def op_deck(corner: dict, block: list[str], m1_fingers: int, finger_w: float,
            branches: dict[str, tuple[str, ...]] = BRANCHES) -> str:
    """One .op of the bias block and the pair; every figure printed as name = value."""
    control = ["op", "let side_a = i(vprobe_a)", "let side_b = i(vprobe_b)", "let gm_a = 0", "let gm_b = 0"]
    for side in "ab":
        for finger in range(m1_fingers):
            control.append(f"let gm_{side} = gm_{side} + @n.xm1{side}{finger}.nsg13_lv_nmos[gm]")
    control += ["let supply = -i(vdd)", "let power = supply * v(vdd)", "let vbias_v = v(vbias)"]
    printed = ["side_a", "side_b", "gm_a", "gm_b", "supply", "power", "vbias_v"]

    devices = instances(block)
    groups = {**branches, "mirror": tuple(name for name in devices if name.startswith("xmbm"))}
    for figure, members in groups.items():
        if members and all(name in devices for name in members):
            control.append(f"let {figure} = 0")
            for name in members:
                control.append(f"let {figure} = {figure} + abs(@n.{name}.n{devices[name]}[ids])")
            printed.append(figure)
    control += [f"print {figure}" for figure in printed]

    return (header(corner, "bias study .op") + "Vdd VDD 0 {vdd}\nVss VSS 0 0\n\n* bias\n" + "\n".join(block)
            + "\n\n* input pair\n" + "\n".join(pair(m1_fingers, finger_w))
            + "\n\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n")


def transient_deck(corner: dict, block: list[str], m1_fingers: int, finger_w: float, zero_state: bool) -> str:
    """VDD ramped from zero, or at its value with every bias node held where no current flows until the run starts."""
    if zero_state:
        supply = "Vdd VDD 0 {vdd}\n"
        # The p gates start at VDD and every other node of the block at VSS, so no device conducts.
        held = sorted(nodes(block) - {"VDD", "VSS"})
        start = ".ic " + " ".join(f"v({node})={corner['vdd'] if node == 'bias_p' else 0}" for node in held) + "\n"
    else:
        supply = f"Vdd VDD 0 pwl(0 0 {RAMP:g} {{vdd}})\n"
        start = ""
    control = [f"tran 2n {LENGTH:g}", "let supply = -i(vdd)", f"wrdata {WAVE} i(vprobe_a) i(vprobe_b) supply v(vbias)",
               "let last = length(time) - 1", "let vbias_v = v(vbias)[last]", "print vbias_v"]
    # A tighter tolerance rather than gear, whose damping could hide a ringing loop. At the default the ramp
    # stopped on a time step too small at the M1 gates.
    return (header(corner, "bias study start-up") + ".options reltol=1e-4\n" + supply + "Vss VSS 0 0\n" + start
            + "\n* bias\n" + "\n".join(block) + "\n\n* input pair\n" + "\n".join(pair(m1_fingers, finger_w))
            + "\n\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n")


def run(folder: Path, text: str, expected: tuple[str, ...]) -> dict[str, float]:
    try:
        figures = ngspice.figures(ngspice.run(folder, text))
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None
    missing = [name for name in expected if name not in figures]
    if missing:
        raise StudyError(f"{folder}: ngspice printed no {', '.join(missing)}")
    return figures


def operating_point(folder: Path, corner: dict, block: list[str], m1_fingers: int, finger_w: float) -> dict:
    return run(folder, op_deck(corner, block, m1_fingers, finger_w),
               ("side_a", "side_b", "gm_a", "gm_b", "supply", "power", "mirror", "vbias_v"))


def currents(bias: biasing.Bias, m1_fingers: int = 20, finger_w: float = 2.5, runs: Path = RUNS,
             block: list[str] | None = None) -> dict[str, dict]:
    """Per locked corner: current and gm per side, the bias block's branch currents, supply current and power."""
    block = block if block is not None else biasing.netlist(bias, m1_fingers, finger_w, FINGER_L, TAP_OHMS, HALF_OHMS)
    return {corner["name"]: operating_point(runs / corner["name"], corner, block, m1_fingers, finger_w)
            for corner in corners()}


def waves(path: Path) -> dict:
    """Time and the side, supply and vbias waveforms that a start-up run wrote."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: {error}") from None
    if data.shape[1] != 8 or len(data) < 2:
        raise StudyError(f"{path}: expected four waveforms over at least two points, got {data.shape[1] / 2:g} "
                         f"over {len(data)}")
    # wrdata writes a time column before every waveform
    return {"time": data[:, 0], "side_a": data[:, 1], "side_b": data[:, 3], "supply": data[:, 5],
            "vbias_v": data[:, 7]}


def transient(folder: Path, corner: dict, block: list[str], m1_fingers: int, finger_w: float,
              zero_state: bool) -> dict:
    run(folder, transient_deck(corner, block, m1_fingers, finger_w, zero_state), ("vbias_v",))
    return waves(folder / WAVE)


@dataclasses.dataclass
class StartUp:
    corner: dict
    op: dict
    ramp: dict
    zero: dict

    def settled(self, run: dict) -> float:
        """The last time at which a side current or the supply current lay more than CURRENT_MATCH off the .op."""
        off = numpy.zeros(len(run["time"]), dtype=bool)
        for name in ("side_a", "side_b", "supply"):
            off |= numpy.abs(run[name] / self.op[name] - 1) > CURRENT_MATCH
        return float(run["time"][numpy.nonzero(off)[0][-1]]) if off.any() else 0.0

    def reached(self, run: dict) -> bool:
        if min(self.op["side_a"], self.op["side_b"]) < RUNNING_FLOOR:
            return False
        return bool(self.settled(run) < HELD and abs(run["vbias_v"][-1] - self.op["vbias_v"]) <= VBIAS_MATCH)

    @property
    def passed(self) -> bool:
        # a zero-state run that began with current flowing proves nothing
        from_zero = bool(self.zero["supply"][0] <= CURRENT_MATCH * self.op["supply"])
        return from_zero and self.reached(self.ramp) and self.reached(self.zero)


def start_up(block: list[str], m1_fingers: int = 20, finger_w: float = 2.5, runs: Path = RUNS,
             corner: dict = START_CORNER) -> StartUp:
    """The .op at the corner (ss, -40 C and 1.08 V unless given), and two transients that must settle on it."""
    folder = runs / "start" / corner["name"]
    return StartUp(corner=corner, op=operating_point(folder / "op", corner, block, m1_fingers, finger_w),
                   ramp=transient(folder / "ramp", corner, block, m1_fingers, finger_w, False),
                   zero=transient(folder / "zero", corner, block, m1_fingers, finger_w, True))


# schemes to compare with, each at the same current per side at tt

# a beta multiplier with its devices near weak inversion, the lowest spread found for that scheme
CONSTANT_GM = {"w": 10.0, "l": 1.0, "fingers": 4, "ratio": 8, "out_fingers": 15}


def output_stage(bias: biasing.Bias, m1_fingers: int, finger_w: float) -> list[str]:
    return [line for line in biasing.netlist(bias, m1_fingers, finger_w, FINGER_L, TAP_OHMS, HALF_OHMS)
            if line.split()[0].startswith(("XMbm", "XRbm", "XRfa", "XRfb"))]


def start_path(bias: biasing.Bias, m1_fingers: int, finger_w: float) -> list[str]:
    return [line for line in biasing.netlist(bias, m1_fingers, finger_w, FINGER_L, TAP_OHMS, HALF_OHMS)
            if line.split()[0].startswith("XMbs")]


def resistor_fed(bias: biasing.Bias, m1_fingers: int, finger_w: float, length: float) -> list[str]:
    """The same mirror device and feed resistors, with one rppd from VDD in place of the reference."""
    return [biasing.resistor("XRbref", "VDD", "vbias", bias.mirror_r_w, length)] + output_stage(bias, m1_fingers, finger_w)


def constant_gm(bias: biasing.Bias, m1_fingers: int, finger_w: float, length: float) -> list[str]:
    """A beta multiplier with the same p mirror, start-up path, mirror device and feed resistors."""
    sizes = CONSTANT_GM
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    return [
        biasing.transistor("XMbn1", "bias_ref", "bias_ref", "VSS", nmos, sizes["w"], sizes["l"], sizes["fingers"]),
        biasing.transistor("XMbn2", "bias_p", "bias_ref", "bias_r", nmos, sizes["w"], sizes["l"],
                           sizes["fingers"] * sizes["ratio"]),
        biasing.resistor("XRbr", "bias_r", "VSS", bias.ref_r_w, length),
        biasing.transistor("XMbp4", "bias_ref", "bias_p", "VDD", pmos, bias.load_w, bias.load_l, bias.load_fingers),
        biasing.transistor("XMbp2", "bias_p", "bias_p", "VDD", pmos, bias.load_w, bias.load_l, bias.load_fingers),
        biasing.transistor("XMbp3", "vbias", "bias_p", "VDD", pmos, bias.load_w, bias.load_l, sizes["out_fingers"]),
    ] + start_path(bias, m1_fingers, finger_w) + output_stage(bias, m1_fingers, finger_w)


def untrimmed(bias: biasing.Bias, m1_fingers: int, finger_w: float, length: float) -> list[str]:
    """The chosen reference without the supply trim."""
    block = biasing.netlist(dataclasses.replace(bias, ref_r_l=length), m1_fingers, finger_w, FINGER_L, TAP_OHMS,
                            HALF_OHMS)
    return [line for line in block if not line.startswith("XMbt ")]


def side(figures: dict) -> float:
    return (figures["side_a"] + figures["side_b"]) / 2


def supply(figures: dict) -> float:
    return figures["supply"]


def matched(build, corner_name: str, figure, target: float, folder: Path, m1_fingers: int, finger_w: float) -> float:
    """The resistor length at which figure(.op of build(length)) at the corner is target; it must fall as length grows."""
    corner = next(corner for corner in corners() if corner["name"] == corner_name)
    shortest, longest = biasing.rppd().min_l, 1000.0
    low, high = shortest, longest
    for step in range(40):
        middle = (low * high) ** 0.5
        if figure(operating_point(folder / str(step), corner, build(middle), m1_fingers, finger_w)) > target:
            low = middle
        else:
            high = middle
        if high / low < 1.0005:
            break
    # a bound that never moved means the target lies beyond it
    if low == shortest or high == longest:
        raise StudyError(f"{folder}: no resistor length between {shortest:g} and {longest:g} um meets "
                         f"{target:.4g} at {corner_name}")
    return (low * high) ** 0.5


def table(results: dict[str, dict]) -> str:
    columns = [("corner", 10), ("side a mA", 9), ("side b mA", 9), ("gm mS", 6), ("ref uA", 6), ("mirror uA", 9),
               ("trim uA", 7), ("start uA", 8), ("bias uA", 7), ("supply mA", 9), ("power mW", 8), ("vbias V", 7)]
    rule = " ".join("=" * width for _, width in columns)
    lines = [rule, " ".join(name.ljust(width) for name, width in columns).rstrip(), rule]
    for name, figures in results.items():
        def micro(figure, digits=1):
            return f"{figures[figure] * 1e6:.{digits}f}" if figure in figures else "-"

        gm = (figures["gm_a"] + figures["gm_b"]) / 2
        block = figures["supply"] - figures["side_a"] - figures["side_b"]
        cells = [name, f"{figures['side_a'] * 1e3:.3f}", f"{figures['side_b'] * 1e3:.3f}", f"{gm * 1e3:.2f}",
                 micro("reference"), micro("mirror"), micro("trim"), micro("start", 2), f"{block * 1e6:.1f}",
                 f"{figures['supply'] * 1e3:.3f}", f"{figures['power'] * 1e3:.3f}", f"{figures['vbias_v']:.4f}"]
        lines.append(" ".join(cell.ljust(width) for cell, (_, width) in zip(cells, columns)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def summary(label: str, results: dict[str, dict]) -> str:
    """One line: current and gm per side at each corner, the highest power, and the spread of gm."""
    gms = {name: (figures["gm_a"] + figures["gm_b"]) / 2 for name, figures in results.items()}
    highest = max(results, key=lambda name: results[name]["power"])
    cells = "  ".join(f"{name} {side(figures) * 1e3:.3f}/{gms[name] * 1e3:.2f}" for name, figures in results.items())
    return (f"{label:32s} {cells}  highest power {results[highest]['power'] * 1e3:.2f} mW at {highest}, "
            f"gm spread {max(gms.values()) / min(gms.values()):.3f}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", type=Path, help="sizes file (default: design/lna/sizes.toml)")
    parser.add_argument("--fingers", type=int, default=20, help="fingers of M1 per side")
    parser.add_argument("--finger-w", type=float, default=2.5, help="um per finger of M1")
    parser.add_argument("--runs", type=Path, default=RUNS, help="run folder")
    parser.add_argument("--compare", action="store_true",
                        help="also run the untrimmed reference, a constant-gm reference and a resistor-fed mirror, "
                             "each at the same current per side at tt and at the same supply current at fast_hot")
    parser.add_argument("--every-corner", action="store_true",
                        help="run the start-up check at the four locked corners as well")
    args = parser.parse_args(argv)

    try:
        bias = biasing.load(args.sizes)
        block = biasing.netlist(bias, args.fingers, args.finger_w, FINGER_L, TAP_OHMS, HALF_OHMS)
        results = currents(bias, args.fingers, args.finger_w, args.runs, block)
        print(f"M1 {args.fingers} fingers of {args.finger_w:g} um per side")
        print(table(results))
        print()

        checks = [start_up(block, args.fingers, args.finger_w, args.runs)]
        checks += [start_up(block, args.fingers, args.finger_w, args.runs, corner)
                   for corner in (corners() if args.every_corner else [])]
        for check in checks:
            corner = check.corner
            print(f"start-up at {corner['process']}, {corner['temp']} C, {corner['vdd']} V: "
                  f".op {check.op['side_a'] * 1e3:.4f} mA per side, supply {check.op['supply'] * 1e3:.4f} mA, "
                  f"vbias {check.op['vbias_v']:.4f} V")
            for label, found in (("VDD ramp", check.ramp), ("zero state", check.zero)):
                print(f"  {label:10s} from {found['supply'][0] * 1e3:.4f} mA of supply, ends at "
                      f"{found['side_a'][-1] * 1e3:.4f} mA per side, supply {found['supply'][-1] * 1e3:.4f} mA, "
                      f"vbias {found['vbias_v'][-1]:.4f} V, within 1 % from {check.settled(found) * 1e6:.2f} us: "
                      f"{'reached' if check.reached(found) else 'NOT reached'}")
            print(f"  start-up {'passes' if check.passed else 'FAILS'}")

        if args.compare:
            schemes = (("without the trim", untrimmed, "untrimmed"),
                       ("constant-gm reference", constant_gm, "constant_gm"),
                       ("resistor-fed mirror", resistor_fed, "resistor_fed"))
            bases = (("the same current per side at tt", "tt", side),
                     ("the same supply current at fast_hot", "fast_hot", supply))
            for basis, corner_name, figure in bases:
                target = figure(results[corner_name])
                print()
                print(f"at {basis} ({target * 1e3:.3f} mA), current mA / gm mS per side at each corner:")
                print(summary("chosen", results))
                for label, build, folder in schemes:
                    def sized(length, build=build):
                        return build(bias, args.fingers, args.finger_w, length)

                    where = args.runs / folder / corner_name
                    length = matched(sized, corner_name, figure, target, where / "match", args.fingers, args.finger_w)
                    other = currents(bias, args.fingers, args.finger_w, where, sized(length))
                    print(summary(f"{label} ({length:.2f} um)", other))
    except (StudyError, ParameterError, tech.TechError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0 if all(check.passed for check in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
