import math
import os
import sys
from pathlib import Path

# One BLAS thread, because the matrices are small and signoff runs the corners side by side.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

PROBES = ("gate", "switch", "vdd")
MODES = ("narrow", "wide")
SUPPLIES = ("ideal", "supplied")

# FIT SETTINGS
ORDERS = range(8, 81, 4)      # poles tried, in this order, until the fit holds
ITERATIONS = 40               # pole relocations at each order
FIT_ERROR = 1e-8              # relative rms error the fit must reach
ORDER_STEP = 8                # the count is repeated at this many more poles
CONFIRM_TRIES = 3             # higher orders tried for the repeat, 4 poles apart
NEGLIGIBLE = 1e-6             # largest term over the response for a cancelled pole
RESOLUTION = 1e-4             # |Re p| over |p| below which the side of the axis is unknown
LEAST_ROWS = 100


class FitError(Exception):
    pass


# DATA
def read_response(path):
    """Frequency in Hz and the complex response from a wrdata file of one vector."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or len(lines[0].split()) != 3 or lines[0].split()[0] != "frequency":
        raise FitError(f"{path}: the first line is no 'frequency name name' header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}, line {number}: '{line.strip()}' is not three numbers") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}, line {number}: '{line.strip()}' is not three finite numbers")
        rows.append(values)
    if len(rows) < LEAST_ROWS:
        raise FitError(f"{path}: {len(rows)} rows, at least {LEAST_ROWS} are needed")
    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: the frequencies are not positive and rising")
    response = data[:, 1] + 1j * data[:, 2]
    if np.any(response == 0):
        raise FitError(f"{path}: the response is zero at some frequency")
    return frequency, response


# REAL STATE-SPACE FORM
# A pole pair a, conj(a) takes two columns: 1/(s-a) + 1/(s-conj(a)) and
# j/(s-a) - j/(s-conj(a)), whose coefficients are the real and imaginary
# parts of the residue of a.
def split_poles(poles):
    real = poles[np.abs(poles.imag) <= 1e-12 * np.abs(poles)].real
    upper = poles[poles.imag > 1e-12 * np.abs(poles)]
    return np.concatenate([real.astype(complex), upper])


def basis(s, poles):
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def state_space(poles):
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    a = np.zeros((size, size))
    b = np.zeros(size)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            a[index, index] = pole.real
            b[index] = 1
            index += 1
        else:
            a[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[index] = 2
            index += 2
    return a, b


def stacked(matrix, vector):
    return np.vstack([matrix.real, matrix.imag]), np.concatenate([vector.real, vector.imag])


# VECTOR FITTING
def relocate(s, response, weight, poles):
    """One relaxed vector-fitting step. Unstable poles are kept where they fall."""
    phi = basis(s, poles)
    count = phi.shape[1]
    one = np.ones((len(s), 1))
    rows = np.hstack([phi, one, s[:, None], -response[:, None] * phi, -response[:, None] * one])
    rows = rows * weight[:, None]
    matrix, target = stacked(rows, np.zeros(len(s)))

    # The relaxation row fixes the scale of sigma by its mean real part.
    relax = np.zeros(matrix.shape[1])
    relax[count + 2:] = np.concatenate([phi, one], axis=1).real.sum(axis=0)
    scale = np.linalg.norm(weight * response) / len(s)
    matrix = np.vstack([matrix, scale * relax])
    target = np.append(target, scale * len(s))

    norms = np.linalg.norm(matrix, axis=0)
    norms[norms == 0] = 1
    solution = np.linalg.lstsq(matrix / norms, target, rcond=None)[0] / norms
    sigma_residues = solution[count + 2:count + 2 + count]
    sigma_constant = solution[-1]
    if abs(sigma_constant) < 1e-8:
        sigma_constant = math.copysign(1e-8, sigma_constant)

    a, b = state_space(poles)
    zeros = np.linalg.eigvals(a - np.outer(b, sigma_residues) / sigma_constant)
    return split_poles(np.sort_complex(zeros))


def residues(s, response, weight, poles):
    phi = basis(s, poles)
    rows = np.hstack([phi, np.ones((len(s), 1)), s[:, None]]) * weight[:, None]
    matrix, target = stacked(rows, weight * response)
    norms = np.linalg.norm(matrix, axis=0)
    norms[norms == 0] = 1
    solution = np.linalg.lstsq(matrix / norms, target, rcond=None)[0] / norms
    return solution[:-2], solution[-2], solution[-1]


def starting_poles(frequency, order):
    beta = 2 * np.pi * np.geomspace(frequency[0], frequency[-1], order // 2)
    return -beta / 100 + 1j * beta


def evaluate(s, poles, coefficients, constant, slope):
    return basis(s, poles) @ coefficients + constant + slope * s


def vector_fit(frequency, response, order):
    """Poles, residue coefficients, constant, slope and relative rms error of one order."""
    s = 2j * np.pi * frequency
    weight = 1 / np.abs(response)
    poles = starting_poles(frequency, order)
    for _ in range(ITERATIONS):
        poles = relocate(s, response, weight, poles)
    coefficients, constant, slope = residues(s, response, weight, poles)
    fitted = evaluate(s, poles, coefficients, constant, slope)
    error = math.sqrt(np.mean(np.abs((fitted - response) / response) ** 2))
    return poles, coefficients, constant, slope, error


# IDENTIFICATION
# A pole whose term stays below NEGLIGIBLE of the response over the whole
# sweep has a zero right beside it, and the pair cancels. Such doublets are
# what an order above the circuit's own makes of the data's last digits.
def pole_terms(s, poles, coefficients):
    index = 0
    for pole in poles:
        if pole.imag == 0:
            yield pole, coefficients[index] / (s - pole)
            index += 1
        else:
            residue = complex(coefficients[index], coefficients[index + 1])
            yield pole, residue / (s - pole)
            yield pole.conjugate(), residue.conjugate() / (s - pole.conjugate())
            index += 2


def standing_poles(s, response, poles, coefficients):
    standing = []
    for pole, term in pole_terms(s, poles, coefficients):
        if np.max(np.abs(term / response)) >= NEGLIGIBLE:
            standing.append(pole)
    return np.array(standing, dtype=complex)


def in_band(standing, band_top):
    """Poles up to the band's top. A pole too close to the axis is undecided."""
    inside = standing[np.abs(standing) <= 2 * np.pi * band_top]
    unsure = inside[np.abs(inside.real) < RESOLUTION * np.abs(inside)]
    if len(unsure):
        pole = unsure[0]
        raise FitError(f"a pole at {abs(pole) / 2e9 / np.pi:.4g} GHz lies within {RESOLUTION:g} of the axis")
    return inside


def identify(frequency, response):
    """Poles in the band at the first order that fits, checked against a higher order."""
    for order in ORDERS:
        fit = vector_fit(frequency, response, order)
        if fit[-1] <= FIT_ERROR:
            break
    else:
        raise FitError(f"no order up to {ORDERS[-1]} fits within {FIT_ERROR:g} (last {fit[-1]:.3g})")

    # The repeat takes the first of a few higher orders that fits as well: the
    # pole relocation does not always converge at a given order (on the refined
    # netlist, 12 poles fit one response to 9.9e-9, 16 to 7.9e-11, 20 to
    # 1.9e-8 and 24 to 3.3e-11). Where none fits, the count is undecided.
    s = 2j * np.pi * frequency
    found = [in_band(standing_poles(s, response, fit[0], fit[1]), frequency[-1])]
    higher = [order + ORDER_STEP + 4 * index for index in range(CONFIRM_TRIES)]
    for tried in higher:
        repeat = vector_fit(frequency, response, tried)
        if repeat[-1] <= FIT_ERROR:
            break
    else:
        raise FitError(f"no order from {higher[0]} to {higher[-1]} poles fits within {FIT_ERROR:g} "
                       f"to repeat the count of {order} (last {repeat[-1]:.3g})")
    found.append(in_band(standing_poles(s, response, repeat[0], repeat[1]), frequency[-1]))
    unstable = [np.sum(poles.real > 0) for poles in found]
    if unstable[0] != unstable[1]:
        raise FitError(f"{order} poles find {unstable[0]} RHP poles and {tried} find {unstable[1]}")
    return order, found[0]


# FIGURES
def judge(folder):
    """Figures over every case. A case that cannot be read or decided fails them all."""
    figures = {}
    total = 0
    least = None
    largest = -np.inf
    orders = []
    for supply in SUPPLIES:
        for mode in MODES:
            for probe in PROBES:
                name = f"{probe}_{mode}_{supply}"
                try:
                    frequency, response = read_response(Path(folder) / f"poles_{name}.dat")
                    order, inside = identify(frequency, response)
                except FitError as problem:
                    raise FitError(f"{name}: {problem}") from None
                if not len(inside):
                    raise FitError(f"{name}: no pole stands in the band")
                figures[f"rhp_{name}"] = int(np.sum(inside.real > 0))
                total += figures[f"rhp_{name}"]
                orders.append(order)
                largest = max(largest, inside.real.max())
                damping = -inside.real / np.abs(inside)
                pole = inside[np.argmin(damping)]
                if least is None or damping.min() < least[0]:
                    least = (damping.min(), pole)
    figures["rhp_poles"] = total
    figures["least_damping"] = least[0]
    figures["least_damping_ghz"] = abs(least[1].imag) / (2e9 * np.pi)
    figures["least_damping_sigma_per_ns"] = least[1].real / 1e9
    figures["largest_real_per_ns"] = largest / 1e9
    figures["fit_order_max"] = max(orders)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = judge(folder)
    except (FitError, np.linalg.LinAlgError) as problem:
        print(f"poles: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
