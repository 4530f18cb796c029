"""Admittance between a spiral's ground contact and the silicon under the coil, from a 3D finite-difference solution.

usage: contact.py LENGTH WIDTH

The contact is a rectangle of LENGTH x WIDTH um on the silicon's surface, as
the field solve's ground patch at a spiral's lead ends. The stack is the
field solver's SG13G2 stack: 3.75 um of epitaxial layer at 5 S/m on 180.12
um of substrate at 2 S/m, relative permittivity 11.9 in both, with nothing
conducting under it, and over the silicon 15.73 um of SiO2 (4.1), 0.4 um of
passivation (6.6) and air. Current leaves the contact into the silicon and
is taken up 400 um away on every side, where the silicon under a coil is.
The field of the contact fills the silicon and the oxide over it up to a
boundary 400 um away on every side and above.

Prints the conductance G (uS) into the silicon, the capacitance (fF) into
the silicon alone, and the rest of the capacitance into the whole stack,
which is that of the oxide over the contact. The grid is 0.25 um at the
contact and grows by 1.15 a step; a quarter of the layout is solved, with
both mirror planes through the contact's centre. The metal over the contact
(the leads) is left out.
"""

import os
import sys

# One thread: a threaded BLAS on a busy machine spends its time waiting.
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402
import scipy.sparse as sparse  # noqa: E402
import scipy.sparse.linalg as linalg  # noqa: E402

EPS0 = 8.854e-12
SILICON = 11.9
EPI_DEPTH = 3.75        # um
SILICON_DEPTH = 183.87  # um, epitaxial layer and substrate
EPI, BULK = 5.0, 2.0    # S/m
OXIDE, OXIDE_TOP = 4.1, 15.7303            # SiO2 from the silicon up, um
PASSIVATION, PASSIVATION_TOP = 6.6, 16.1303
FAR = 400.0             # um, sides of the silicon and of the stack
ABOVE = 400.0           # um over the silicon, top of the stack's air
FINE, GROWTH = 0.25, 1.15
ITERATIONS = 20000
TOLERANCE = 1e-9


class ContactError(Exception):
    pass


def graded(fine_until, last, marks=(), fine=FINE, growth=GROWTH):
    """Node positions from 0 to last: fine steps up to fine_until, then growing, with every mark on a node."""
    points = [0.0]
    step = fine
    while points[-1] < last - 1e-9:
        if points[-1] >= fine_until:
            step *= growth
        points.append(min(points[-1] + step, last))
    points = sorted(set(np.round(points + [mark for mark in marks if 0 < mark < last], 6)))
    return np.array(points)


def solve(length, width, material, above=0.0, fine=FINE, growth=GROWTH):
    """Conductance (S) from the contact to the far boundary, for material(z_um) in S/m (or relative permittivity).

    z is the height over the silicon's surface, negative in the silicon. With
    above > 0 the grid goes that far up, and its top is far boundary too.
    """
    x = graded(length / 2 + 2, FAR, [length / 2], fine, growth)
    y = graded(width / 2 + 2, FAR, [width / 2], fine, growth)
    depth = graded(EPI_DEPTH + 2, SILICON_DEPTH, [EPI_DEPTH], fine, growth)
    z = -depth[::-1]
    if above > 0:
        z = np.concatenate([z, graded(OXIDE_TOP + 2, above, [OXIDE_TOP, PASSIVATION_TOP], fine, growth)[1:]])
    surface = int(np.argmin(abs(z)))
    nx, ny, nz = len(x), len(y), len(z)
    index = np.arange(nx * ny * nz).reshape(nx, ny, nz)

    # Cell values between nodes, by the height of each cell's centre.
    cell = np.array([material(height) for height in (z[:-1] + z[1:]) / 2])

    rows, cols, values = [], [], []
    dx, dy, dz = np.diff(x), np.diff(y), np.diff(z)
    # Control-volume widths around each node (half cells on each side).
    wx = np.concatenate(([dx[0] / 2], (dx[:-1] + dx[1:]) / 2, [dx[-1] / 2]))
    wy = np.concatenate(([dy[0] / 2], (dy[:-1] + dy[1:]) / 2, [dy[-1] / 2]))

    def couple(first, second, conductance):
        rows.extend([first, second, first, second])
        cols.extend([first, second, second, first])
        values.extend([conductance, conductance, -conductance, -conductance])

    # Value times area over length in um gives S x um, so the sum is scaled by 1e-6.
    for k in range(nz):
        # lateral links at height z[k]: the node row spans half the cells below and above
        sheet = (cell[k - 1] * dz[k - 1] / 2 if k > 0 else 0.0) + (cell[k] * dz[k] / 2 if k < nz - 1 else 0.0)
        for i in range(nx - 1):
            for j in range(ny):
                couple(index[i, j, k], index[i + 1, j, k], sheet * wy[j] / dx[i])
        for j in range(ny - 1):
            for i in range(nx):
                couple(index[i, j, k], index[i, j + 1, k], sheet * wx[i] / dy[j])
    area = np.outer(wx, wy).ravel()
    for k in range(nz - 1):
        for a, b, c in zip(index[:, :, k].ravel(), index[:, :, k + 1].ravel(), cell[k] * area / dz[k]):
            couple(a, b, c)
    matrix = sparse.csr_matrix((values, (rows, cols)), shape=(index.size, index.size))

    fixed = np.zeros(index.size, bool)
    potential = np.zeros(index.size)
    contact = index[np.ix_(x <= length / 2 + 1e-9, y <= width / 2 + 1e-9, [surface])].ravel()
    fixed[contact] = True
    potential[contact] = 1.0
    far = [index[-1, :, :].ravel(), index[:, -1, :].ravel()]
    if above > 0:
        far.append(index[:, :, -1].ravel())
    fixed[np.unique(np.concatenate(far))] = True
    free = ~fixed
    inner = matrix[free][:, free]
    right = -matrix[free][:, fixed] @ potential[fixed]
    diagonal = inner.diagonal()
    preconditioner = linalg.LinearOperator(inner.shape, matvec=lambda vector: vector / diagonal)
    solution, status = linalg.cg(inner, right, rtol=TOLERANCE, maxiter=ITERATIONS, M=preconditioner)
    if status != 0:
        raise ContactError(f"the field did not converge within {ITERATIONS} iterations")
    potential[free] = solution
    # Energy method: G = phi^T A phi for a unit potential, over the quarter, times 4.
    return 4 * (potential @ (matrix @ potential)) * 1e-6


def conductivity(height):
    if height > 0:
        raise ContactError("the conductance is solved in the silicon only")
    return EPI if height > -EPI_DEPTH else BULK


def permittivity(height):
    if height < 0:
        return SILICON
    if height < OXIDE_TOP:
        return OXIDE
    return PASSIVATION if height < PASSIVATION_TOP else 1.0


def admittance(length, width, fine=FINE, growth=GROWTH):
    """{G (S), C in the silicon (F), C in the oxide over it (F)} of the contact.

    The capacitance in the oxide is that of the whole stack less that of the
    silicon alone.
    """
    if not (length > 0 and width > 0):
        raise ContactError(f"a contact of {length} x {width} um has no area")
    conductance = solve(length, width, conductivity, 0.0, fine, growth)
    silicon = EPS0 * solve(length, width, lambda height: SILICON, 0.0, fine, growth)
    stack = EPS0 * solve(length, width, permittivity, ABOVE, fine, growth)
    return conductance, silicon, stack - silicon


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[2])
    try:
        length, width = float(argv[1]), float(argv[2])
        conductance, silicon, oxide = admittance(length, width)
    except ValueError:
        raise SystemExit(f"contact: LENGTH and WIDTH must be numbers, got {argv[1]} and {argv[2]}")
    except ContactError as error:
        raise SystemExit(f"contact: {error}")
    print(f"G {conductance * 1e6:.2f} uS  C silicon {silicon * 1e15:.3f} fF  C oxide {oxide * 1e15:.3f} fF")


if __name__ == "__main__":
    main(sys.argv)
