# linquad waveform measurements

from pathlib import Path

import numpy as np

SAMPLES_PER_CYCLE = 256


class MeasurementError(ValueError):
    pass


def read_wrdata(path, count):
    """Return the scale and the count vectors of an ngspice wrdata file, as numpy arrays.

    wrdata writes a scale column before every vector, so each line holds 2 x count numbers.
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read: {error.strerror}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsable line {line.strip()[:60]!r}") from None
        if len(row) != 2 * count:
            raise MeasurementError(f"{path}:{number}: {len(row)} columns where {count} vectors give {2 * count}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no data")

    table = np.array(rows).T
    if not np.isfinite(table).all():
        raise MeasurementError(f"{path}: NaN or inf in the data")
    scale = table[0]
    if any(not np.array_equal(scale, table[column]) for column in range(2, 2 * count, 2)):
        raise MeasurementError(f"{path}: the vectors do not share one scale")
    return (scale, *table[1::2])


def check_record(t, *signals):
    """Raise MeasurementError unless t and the signals form one clean record."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError(f"record of {t.size} points, too short to measure")
    for signal in signals:
        if np.shape(signal) != t.shape:
            raise MeasurementError(f"signal of {np.size(signal)} points against {t.size} time points")
    if not all(np.isfinite(array).all() for array in (t, *signals)):
        raise MeasurementError("NaN or inf in the record")
    if not (np.diff(t) > 0).all():
        raise MeasurementError("time is not strictly increasing")


def window(t, x, f, cycles, per_cycle=SAMPLES_PER_CYCLE):
    """Resample the last whole cycles of x onto a uniform grid, per_cycle points a period."""
    check_record(t, x)
    if not f > 0 or int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cannot take {cycles} cycles at {f} Hz")
    t = np.asarray(t, dtype=float)
    cycles = int(cycles)
    period = 1 / f
    start = t[-1] - cycles * period

    # Allow a part per million of a period, the rounding of the simulator's last time point
    if start < t[0] - 1e-6 * period:
        whole = int((t[-1] - t[0]) / period)
        raise MeasurementError(f"record holds {whole} whole cycles at {f:g} Hz, {cycles} asked")

    grid = start + np.arange(cycles * per_cycle) * period / per_cycle
    return np.interp(grid, t, np.asarray(x, dtype=float))


def spectrum(t, x, f, cycles, harmonics=1):
    """Complex peak amplitudes of harmonics 1 to harmonics of f over the window."""
    per_cycle = max(SAMPLES_PER_CYCLE, 4 * harmonics)
    samples = window(t, x, f, cycles, per_cycle)
    cycles = int(cycles)
    bins = np.fft.rfft(samples) * 2 / samples.size
    fundamental = bins[cycles]
    if not abs(fundamental) > 1e-9 * np.max(np.abs(samples)):
        raise MeasurementError(f"no fundamental at {f:g} Hz")
    return bins[cycles * np.arange(1, harmonics + 1)]


def wrap_deg(angle):
    """Map an angle in degrees into (-180, 180]."""
    return 180 - (180 - np.asarray(angle, dtype=float)) % 360


def phase_lag_deg(t, reference, signal, f, cycles):
    """Lag of signal behind reference at f, positive for a lag, in (-180, 180]."""
    check_record(t, reference, signal)
    ahead = spectrum(t, reference, f, cycles)[0]
    behind = spectrum(t, signal, f, cycles)[0]
    return float(wrap_deg(np.degrees(np.angle(ahead * np.conj(behind)))))


def thd_pct(t, signal, f, cycles, harmonics=10):
    """Total harmonic distortion, harmonics 2 to harmonics against the fundamental, in percent."""
    if harmonics < 2:
        raise MeasurementError(f"THD needs harmonics of 2 or more, not {harmonics}")
    amplitudes = np.abs(spectrum(t, signal, f, cycles, harmonics))
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def average(t, x, f, cycles):
    """Mean of x over the last whole cycles."""
    return float(np.mean(window(t, x, f, cycles)))


def ac_lag_deg(h):
    """Lag of a complex transfer, -angle in degrees, in (-180, 180]."""
    h = np.asarray(h, dtype=complex)
    if h.size == 0 or not np.isfinite(h).all() or not (np.abs(h) > 0).all():
        raise MeasurementError("transfer is empty, zero, NaN or inf")
    lag = wrap_deg(-np.degrees(np.angle(h)))
    return float(lag) if lag.ndim == 0 else lag


def ripple_db(magnitudes):
    """Peak to peak of 20 log10 |H| over a sweep."""
    magnitudes = np.abs(np.asarray(magnitudes))
    if magnitudes.size == 0 or not np.isfinite(magnitudes).all() or not (magnitudes > 0).all():
        raise MeasurementError("magnitudes are empty, zero, NaN or inf")
    return float(np.ptp(20 * np.log10(magnitudes)))
