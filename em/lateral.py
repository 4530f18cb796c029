"""Capacitance per um between parallel TopMetal2 turns, from a 2D finite-difference field solution.

usage: lateral.py W S [TURNS]

The cross-section is the field solver's SG13G2 stack: TopMetal2 3 um thick
with its lower face 11.23 um over the silicon, SiO2 (4.1) up to 1.5 um over
the metal, 0.4 um of passivation (6.6), then air. Above 10 GHz the silicon
is mostly a dielectric (11.9), and ground is taken 200 um under its surface.
Prints the Maxwell capacitance matrix of TURNS strips in aF/um. The grid is
about 0.25 um, so edges fall up to half a step off their drawn place.
"""

import sys

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg

EPS0 = 8.854e-12
STEP = 0.25  # um


def maxwell(width, space, turns, thickness=3.0, height=11.23):
    pitch = width + space
    span = turns * width + (turns - 1) * space
    extent = span + 120
    oxide_top = height + thickness + 1.5
    passivation_top = oxide_top + 0.4
    top, bottom = passivation_top + 60, -200.0
    nx, ny = int(extent / STEP) + 1, int((top - bottom) / STEP) + 1
    grid_x, grid_y = np.meshgrid(np.linspace(-extent / 2, extent / 2, nx), np.linspace(bottom, top, ny), indexing="ij")
    permittivity = np.where(grid_y < 0, 11.9, np.where(grid_y < oxide_top, 4.1,
                                                       np.where(grid_y < passivation_top, 6.6, 1.0)))
    conductor = -np.ones((nx, ny), int)
    for turn in range(turns):
        left = -span / 2 + turn * pitch
        conductor[(grid_x >= left - 1e-9) & (grid_x <= left + width + 1e-9)
                  & (grid_y >= height - 1e-9) & (grid_y <= height + thickness + 1e-9)] = turn

    # UNKNOWNS
    # The outer boundary is held at 0 V.
    fixed = conductor >= 0
    fixed[0, :] = fixed[-1, :] = fixed[:, 0] = fixed[:, -1] = True
    free = ~fixed
    index = -np.ones((nx, ny), int)
    index[free] = np.arange(free.sum())
    count = free.sum()
    face_x = 0.5 * (permittivity[1:, :] + permittivity[:-1, :])
    face_y = 0.5 * (permittivity[:, 1:] + permittivity[:, :-1])
    steps = ((1, 0, face_x), (-1, 0, face_x), (0, 1, face_y), (0, -1, face_y))

    def face(i, j, di, dj, faces):
        return faces[np.minimum(i, i + di), j] if di else faces[i, np.minimum(j, j + dj)]

    diagonal = np.zeros((nx, ny))
    diagonal[1:, :] += face_x
    diagonal[:-1, :] += face_x
    diagonal[:, 1:] += face_y
    diagonal[:, :-1] += face_y
    i, j = np.nonzero(free)
    k = index[i, j]
    rows, columns, values = list(k), list(k), list(diagonal[i, j])
    for di, dj, faces in steps:
        ni, nj = i + di, j + dj
        inside = (ni >= 0) & (ni < nx) & (nj >= 0) & (nj < ny)
        weight = face(i[inside], j[inside], di, dj, faces)
        neighbour = index[ni[inside], nj[inside]]
        known = neighbour >= 0
        rows += list(k[inside][known])
        columns += list(neighbour[known])
        values += list(-weight[known])
    solver = linalg.splu(sparse.csc_matrix((values, (rows, columns)), shape=(count, count)))

    # ONE TURN AT 1 V, THE REST AT 0 V
    matrix = np.zeros((turns, turns))
    for driven in range(turns):
        potential = np.zeros((nx, ny))
        potential[conductor == driven] = 1.0
        source = np.zeros(count)
        for di, dj, faces in steps:
            ni, nj = i + di, j + dj
            inside = (ni >= 0) & (ni < nx) & (nj >= 0) & (nj < ny)
            source[k[inside]] += face(i[inside], j[inside], di, dj, faces) * potential[ni[inside], nj[inside]]
        potential[free] = solver.solve(source)
        for turn in range(turns):
            charge = 0.0
            for di, dj, faces in steps:
                ci, cj = np.nonzero(conductor == turn)
                ni, nj = ci + di, cj + dj
                inside = (ni >= 0) & (ni < nx) & (nj >= 0) & (nj < ny)
                ci, cj, ni, nj = ci[inside], cj[inside], ni[inside], nj[inside]
                out = conductor[ni, nj] != turn
                charge += np.sum(face(ci[out], cj[out], di, dj, faces) * (potential[ci[out], cj[out]] - potential[ni[out], nj[out]]))
            matrix[turn, driven] = charge * EPS0 * 1e12
    return matrix


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__.strip().splitlines()[2])
    try:
        width, space = float(argv[1]), float(argv[2])
        turns = int(argv[3]) if len(argv) == 4 else 3
    except ValueError:
        raise SystemExit(__doc__.strip().splitlines()[2]) from None
    if width <= 0 or space <= 0 or turns < 2:
        raise SystemExit("lateral: w and s must be positive and turns at least 2")
    print(np.array2string(maxwell(width, space, turns), precision=1, suppress_small=True))


if __name__ == "__main__":
    main(sys.argv)
