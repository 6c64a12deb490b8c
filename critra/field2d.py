"""Capacitance per um of parallel lines over a ground plane, from a finite-difference Laplace solution.

This is our reference for the fringe shielding in critra.parasitics. Every line is held at 1 V over a
ground plane in a uniform dielectric, and the sides and top of the box are left open (no normal field).
The grid is rectilinear, fine round the lines and coarser outwards, and we take the capacitance from the
energy of the resistor network that the grid makes of the dielectric.
"""

import math

import numpy as np
from scipy import sparse
from scipy.sparse import linalg

from .parasitics import EPS0

# cell growth away from the lines, and the default box in heights of the line top
GROWTH = 1.25
BOX = 20.0


class FieldError(ValueError):
    pass


def _axis(breaks: list[float], step: float, low: float, high: float) -> np.ndarray:
    """Grid lines through every break, at most step apart from the first break to the last and growing beyond."""
    fine = []
    for start, end in zip(breaks, breaks[1:]):
        count = max(1, math.ceil((end - start) / step - 1e-9))
        fine.extend(np.linspace(start, end, count + 1)[:-1])
    fine.append(breaks[-1])

    sides = []
    for edge, limit, sign in ((breaks[0], low, -1), (breaks[-1], high, 1)):
        size, position, side = step, edge, []
        while abs(limit - position) > 1e-9:
            size *= GROWTH
            position = limit if abs(limit - position) < 1.5 * size else position + sign * size
            side.append(position)
        sides.append(side)
    return np.array(sides[0][::-1] + fine + sides[1])


def capacitance(widths, spaces, thickness: float, height: float, permittivity: float, step: float = 0.25,
                box: tuple[float, float] | None = None) -> float:
    """aF/um from all the lines together to the ground plane.

    widths and spaces are in um from left to right, height runs from the ground plane to the bottom of the
    lines, and box is the width and top of the field in um (by default BOX line-top heights clear of the lines).
    """
    widths, spaces = [float(value) for value in widths], [float(value) for value in spaces]
    if not widths:
        raise FieldError("no lines")
    if len(spaces) != len(widths) - 1:
        raise FieldError(f"{len(widths)} widths need {len(widths) - 1} spaces, not {len(spaces)}")
    sizes = {"width": min(widths), "space": min(spaces, default=1.0), "thickness": thickness, "height": height,
             "permittivity": permittivity, "step": step}
    for name, value in sizes.items():
        if not (math.isfinite(value) and value > 0):
            raise FieldError(f"{name} {value}: must be positive")

    # grid
    feature = min(widths + spaces + [thickness, height])
    if step > feature / 4:
        raise FieldError(f"step {step:g} um: too coarse for a {feature:g} um feature, which needs at least "
                         f"4 cells (step at most {feature / 4:g} um)")
    top = height + thickness
    span = sum(widths) + sum(spaces)
    width, ceiling = box if box is not None else (span + 2 * BOX * top, (BOX + 1) * top)
    if width < span + 2 * top or ceiling < 2 * top:
        raise FieldError(f"a box {width:g} um wide and {ceiling:g} um high does not hold lines {span:g} um "
                         f"across and {top:g} um high with a line height of room round them")
    edges = [-span / 2]
    for index, line in enumerate(widths):
        edges.append(edges[-1] + line)
        if index < len(spaces):
            edges.append(edges[-1] + spaces[index])
    x = _axis([-span / 2 - top] + edges + [span / 2 + top], step, -width / 2, width / 2)
    y = _axis([0.0, height, top, 2 * top], step, 0.0, ceiling)

    # nodes held at 1 V and at ground
    fixed = np.full((len(y), len(x)), np.nan)
    fixed[0, :] = 0.0
    rows = (y >= height - 1e-9) & (y <= top + 1e-9)
    for left, right in zip(edges[0::2], edges[1::2]):
        fixed[np.ix_(rows, (x >= left - 1e-9) & (x <= right + 1e-9))] = 1.0

    # links, each the dielectric's conductance across its cell face
    dx, dy = np.diff(x), np.diff(y)
    face_x = np.concatenate([[dx[0] / 2], (dx[:-1] + dx[1:]) / 2, [dx[-1] / 2]])
    face_y = np.concatenate([[dy[0] / 2], (dy[:-1] + dy[1:]) / 2, [dy[-1] / 2]])
    node = np.arange(fixed.size).reshape(fixed.shape)
    first = np.concatenate([node[:, :-1].ravel(), node[:-1, :].ravel()])
    second = np.concatenate([node[:, 1:].ravel(), node[1:, :].ravel()])
    conductance = np.concatenate([(face_y[:, None] / dx[None, :]).ravel(), (face_x[None, :] / dy[:, None]).ravel()])

    # free nodes
    laplacian = sparse.coo_matrix((np.concatenate([-conductance, -conductance, conductance, conductance]),
                                   (np.concatenate([first, second, first, second]),
                                    np.concatenate([second, first, first, second]))),
                                  shape=(fixed.size, fixed.size)).tocsr()
    potential = fixed.ravel()
    free = np.isnan(potential)
    potential[free] = 0.0
    source = -(laplacian[free][:, ~free] @ potential[~free])
    potential[free] = linalg.spsolve(laplacian[free][:, free].tocsc(), source)

    energy = np.sum(conductance * (potential[first] - potential[second]) ** 2)
    return EPS0 * permittivity * energy
