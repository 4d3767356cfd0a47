# linquad second-pole bench

import numpy as np

from . import measure, trim
from .measure import MeasurementError

ITERATIONS = 30
TOLERANCE = 1e-4
FIT_TARGET = 1e-6
ORDER_MARGIN = 3
MAX_ORDER = 16
DOUBLET_SPACING = 0.1
SWEEP_POINTS_PER_DECADE = 40
SWEEP_BELOW = 20
SWEEP_ABOVE = 200


def check_sweep(frequencies, transfer):
    """Return the sweep as float and complex arrays, or raise MeasurementError."""
    frequencies = np.asarray(frequencies, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size < 8:
        raise MeasurementError(f"sweep of {frequencies.size} points, too short to fit")
    if transfer.shape != frequencies.shape:
        raise MeasurementError(f"transfer of {transfer.size} points against {frequencies.size} frequencies")
    if not (np.isfinite(frequencies).all() and np.isfinite(transfer).all()):
        raise MeasurementError("NaN or inf in the sweep")
    if not frequencies[0] > 0 or not (np.diff(frequencies) > 0).all():
        raise MeasurementError("frequencies are not positive and strictly increasing")
    if not (np.abs(transfer) > 0).all():
        raise MeasurementError("transfer is zero somewhere in the sweep")
    return frequencies, transfer


def _basis(s, poles):
    """Real partial-fraction basis of the poles: one column per real pole, two per complex pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        elif pole.imag > 0:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _state(poles, weights):
    """State matrix of the weighting function whose zeros are the next poles."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles if pole.imag >= 0)
    a, b = np.zeros((size, size)), np.zeros(size)
    row = 0
    for pole in poles:
        if pole.imag == 0:
            a[row, row], b[row] = pole.real, 1
            row += 1
        elif pole.imag > 0:
            a[row:row + 2, row:row + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[row:row + 2] = [2, 0]
            row += 2
    return a - np.outer(b, weights)


def _tidy(poles, scale):
    """Reflect unstable poles, pair complex ones, and drop imaginary noise."""
    tidy = []
    for pole in poles:
        pole = complex(-abs(pole.real), pole.imag)
        if abs(pole.imag) < 1e-9 * scale:
            pole = complex(pole.real, 0)
        if pole.imag >= 0:
            tidy.append(pole)
    result = []
    for pole in tidy:
        result.append(pole)
        if pole.imag > 0:
            result.append(pole.conjugate())
    return np.array(result)


def _solve(matrix, target):
    """Least squares on real and imaginary rows, with columns scaled to unit length."""
    rows = np.vstack([matrix.real, matrix.imag])
    right = np.concatenate([target.real, target.imag])
    norms = np.linalg.norm(rows, axis=0)
    norms[norms == 0] = 1
    solution, *_ = np.linalg.lstsq(rows / norms, right, rcond=None)
    return solution / norms


def vector_fit(frequencies, transfer, order, iterations=ITERATIONS):
    """Fit transfer with order poles, and return poles and zeros in rad/s with the relative RMS error."""
    frequencies, transfer = check_sweep(frequencies, transfer)
    s = 2j * np.pi * frequencies
    low, high = 2 * np.pi * frequencies[0], 2 * np.pi * frequencies[-1]

    # start from complex pairs, plus one real pole for an odd order, spread over the band
    pairs = order // 2
    starts = np.geomspace(low, high, max(pairs, 1))[:pairs]
    poles = [complex(-w / 100, w) for w in starts]
    poles = [p for pole in poles for p in (pole, pole.conjugate())]
    if order % 2:
        poles.append(complex(-np.sqrt(low * high), 0))
    poles = np.array(poles)

    # move the poles to the zeros of the weighting function
    weight = 1 / np.abs(transfer)
    for _ in range(iterations):
        basis = _basis(s, poles)
        matrix = np.hstack([basis, np.ones((s.size, 1)), -transfer[:, None] * basis]) * weight[:, None]
        solution = _solve(matrix, transfer * weight)
        weights = solution[basis.shape[1] + 1:]
        poles = _tidy(np.linalg.eigvals(_state(poles, weights)), high)

    # fit the residues to the final poles
    basis = _basis(s, poles)
    matrix = np.hstack([basis, np.ones((s.size, 1))])
    solution = _solve(matrix * weight[:, None], transfer * weight)
    error = float(np.sqrt(np.mean(np.abs((matrix @ solution - transfer) * weight) ** 2)))
    return poles, _zeros(poles, solution, high), error


def _zeros(poles, solution, scale):
    """Zeros of the fitted partial fractions, from the numerator in s / scale."""
    ordered, residues, column = [], [], 0
    for pole in poles:
        if pole.imag == 0:
            ordered.append(pole)
            residues.append(solution[column])
            column += 1
        elif pole.imag > 0:
            ordered += [pole, pole.conjugate()]
            residues += [complex(solution[column], solution[column + 1]),
                         complex(solution[column], -solution[column + 1])]
            column += 2
    poles = np.array(ordered)
    poles = poles / scale
    residues = np.array(residues) / scale
    numerator = solution[-1] * np.poly(poles)
    for index, residue in enumerate(residues):
        numerator = np.polyadd(numerator, residue * np.poly(np.delete(poles, index)))
    numerator = np.real_if_close(numerator, tol=1e6).real
    return np.roots(numerator) * scale


def find_poles(frequencies, transfer, tolerance=TOLERANCE, max_order=MAX_ORDER):
    """Fit every order up to max_order, and return the poles and zeros in Hz, the order and the error."""
    fits = [vector_fit(frequencies, transfer, order) for order in range(1, max_order + 1)]
    least = min(error for *_, error in fits)
    if not least <= tolerance:
        raise MeasurementError(f"no fit of up to {max_order} poles reaches {tolerance:g} relative error")

    # Take the lowest order that is good enough, because higher orders add doublets and spread clustered poles
    enough = max(FIT_TARGET, ORDER_MARGIN * least)
    for order, (poles, zeros, error) in enumerate(fits, 1):
        if error <= enough:
            return poles / (2 * np.pi), zeros / (2 * np.pi), order, error


def split_doublets(poles, zeros, spacing=DOUBLET_SPACING):
    """Pair each left-half-plane zero with a pole closer than spacing times the pole, nearest first.

    Return the unpaired poles by magnitude and the paired poles, each with its zero.
    """
    candidates = sorted((abs(pole - zero) / abs(pole), p, z)
                        for p, pole in enumerate(poles) for z, zero in enumerate(zeros) if zero.real < 0)
    used_poles, used_zeros, doublets = set(), set(), []
    for distance, p, z in candidates:
        if distance < spacing and p not in used_poles and z not in used_zeros:
            used_poles.add(p)
            used_zeros.add(z)
            doublets.append((poles[p], zeros[z]))
    single = np.array([pole for p, pole in enumerate(poles) if p not in used_poles])
    return single[np.argsort(np.abs(single))], doublets


def read_sweep(path):
    """Return frequencies and the complex transfer of a wrdata file of real and imaginary parts."""
    frequencies, real, imaginary = measure.read_wrdata(path, 2)
    return check_sweep(frequencies, real + 1j * imaginary)


# The poles come from a vector fit (Sanathanan-Koerner iteration on partial fractions) of an AC sweep from f/20
# to 200 f, at the lowest order that leaves 1e-6 relative error, or three times the least error of orders 1 to 16
# where that is larger. A pole within 10 % of a left-half-plane zero of the same fit is a doublet (the bias loops
# make several) and is shown but not counted. The second pole is the next pole above the main one whichever block
# makes it, because the load sees the whole chain. At the typical corner it is the output mirror's pole at R.
def pole_ratios(frequencies, transfer, f):
    """Return the main and second pole over f, with the fit's poles, zeros and doublets."""
    poles, zeros, order, error = find_poles(frequencies, transfer)
    single, doublets = split_doublets(poles, zeros)
    magnitudes = np.unique(np.round(np.abs(single), 6))
    if magnitudes.size < 2:
        raise MeasurementError(f"the fit of order {order} leaves {magnitudes.size} pole outside doublets, two needed")

    # Take the pole nearest f as the main one, because the trim puts it there. The high-range damper adds a pole
    # and a zero near 0.2 f that can lie just over 10 % apart, and the flatness row covers what they do in the band.
    index = int(np.argmin(np.abs(np.log(magnitudes / f))))
    main = magnitudes[index] / f
    if not 0.5 <= main <= 2:
        raise MeasurementError(f"the pole nearest f lies at {main:.3g} f, not near f")
    if index + 1 == magnitudes.size:
        raise MeasurementError(f"the fit of order {order} has no pole above the main one at {main:.3g} f")
    second = magnitudes[index + 1] / f
    return main, second, poles, zeros, doublets, order, error


def progress(text):
    print(f"poles: {text}", flush=True)


def describe(poles, f):
    """Poles or zeros over f, one of each conjugate pair, as text."""
    upper = sorted((p for p in poles if p.imag >= 0), key=abs)
    return " ".join(f"{abs(p) / f:.3g}" + ("c" if p.imag else "") for p in upper) or "none"


def sweep(corner, range_, code, source_capacitance):
    """Return frequencies and i(vload)/i(vsrc) over the fitting band, with the CODE pins checked."""
    frequency = trim.FREQUENCIES[range_]
    params, name = {}, f"poles{range_}"
    if source_capacitance is not None:
        params, name = {"c_src": source_capacitance}, f"poles{range_}_bare"
    _, frequencies, transfer = trim.sweep(corner, range_, frequency, code, frequency / SWEEP_BELOW,
                                          SWEEP_ABOVE * frequency, SWEEP_POINTS_PER_DECADE, params, name)
    return check_sweep(frequencies, transfer)


def poles_range(corner, range_):
    frequency = trim.FREQUENCIES[range_]

    # search the codes
    progress(f"corner {corner.name}, range {range_}, code search at {frequency / 1e3:g} kHz")
    code, lags, *_ = trim.trimmed_code(corner, range_)
    progress(f"range {range_} trims to code {code}, {lags[code]:.2f} deg")
    print(f"range = {range_}", flush=True)
    print(f"code = {code}", flush=True)

    # fit the chain with and without the source's capacitance
    ratios = {}
    for label, capacitance in (("source capacitance out", 0), ("source capacitance in", None)):
        progress(f"range {range_}, AC sweep {frequency / SWEEP_BELOW / 1e3:g} kHz to "
                 f"{SWEEP_ABOVE * frequency / 1e6:g} MHz at code {code}, {label}")
        frequencies, transfer = sweep(corner, range_, code, capacitance)
        main_ratio, second_ratio, poles, zeros, doublets, order, error = pole_ratios(frequencies, transfer, frequency)
        progress(f"range {range_}, {label}: fit of order {order}, relative error {error:.2g}, "
                 f"poles over f {describe(poles, frequency)}")
        progress(f"range {range_}, {label}: zeros over f {describe(zeros, frequency)}")
        pairs = [(p, z) for p, z in doublets if p.imag >= 0]
        progress(f"range {range_}, {label}: doublets (pole/zero over f) "
                 + (" ".join(f"{abs(p) / frequency:.3g}/{abs(z) / frequency:.3g}" for p, z in pairs) or "none"))
        progress(f"range {range_}, {label}: main pole {main_ratio:.3g} f, next {second_ratio:.3g} f")
        ratios[label] = second_ratio
    figure("second_pole_ratio", ratios["source capacitance out"])
    figure("source_pole_ratio", ratios["source capacitance in"])


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    trim.run_ranges("poles", poles_range)


if __name__ == "__main__":
    main()
