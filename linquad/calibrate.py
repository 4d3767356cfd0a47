# linquad power-up calibration

import math

TARGET_DEG = 90.0
TOP_CODE = 15
BITS = (8, 4, 2, 1)


class CalibrationError(ValueError):
    pass


def checked(code, lag):
    """Return lag as a finite float, or raise CalibrationError."""
    if isinstance(lag, bool):
        raise CalibrationError(f"code {code}: the phase {lag!r} is not a number")
    try:
        value = float(lag)
    except (TypeError, ValueError):
        raise CalibrationError(f"code {code}: the phase {lag!r} is not a number") from None
    if not math.isfinite(value):
        raise CalibrationError(f"code {code}: the phase is {value}")
    return value


def calibrate(lag_at, target=TARGET_DEG):
    """Trim as the controller does, from lag_at(code) in degrees.

    Return the code and the (code, lag) pairs in the order measured. The error is the lag minus target, so a
    positive error asks for more gm and a higher code.
    """
    measured = []

    def error(code):
        if not 0 <= code <= TOP_CODE:
            raise CalibrationError(f"code {code} lies outside 0 to {TOP_CODE}")
        lag = checked(code, lag_at(code))
        measured.append((code, lag))
        return lag - target

    # successive approximation on the sign of the error
    code = 0
    for bit in BITS:
        if error(code | bit) > 0:
            code |= bit

    # take the better of the two codes around the crossing, never past code 15
    if code < TOP_CODE:
        here = error(code)
        if here > 0 and abs(error(code + 1)) < abs(here):
            code += 1
    return code, measured


def read_lag_curves(path):
    """Return the lag at every code by (corner, range) from a file of 'corner range code lag_deg' lines."""
    curves = {}
    for number, line in enumerate(open(path).read().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        try:
            corner, range_, code, lag = fields[0], int(fields[1]), int(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise CalibrationError(f"{path}:{number}: unparsed line {line!r}") from None
        if len(fields) != 4 or not 0 <= code <= TOP_CODE:
            raise CalibrationError(f"{path}:{number}: unparsed line {line!r}")
        lags = curves.setdefault((corner, range_), [None] * (TOP_CODE + 1))
        if lags[code] is not None:
            raise CalibrationError(f"{path}:{number}: code {code} given twice")
        lags[code] = checked(code, lag)
    for (corner, range_), lags in curves.items():
        if None in lags:
            raise CalibrationError(f"{path}: {corner} range {range_} lacks code {lags.index(None)}")
    return curves
