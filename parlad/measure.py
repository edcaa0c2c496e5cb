# ============================================================================
# measure.py: tone gain, THD, response fit, trim pick, noise sum
# ============================================================================
import math
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


# ---------------------------------------------------------------- waveform files
def read_columns(path, columns):
    """Read an ngspice wrdata file with the given number of vectors.

    wrdata writes a scale column before every vector; the scales must agree.
    """
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"waveform file {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        try:
            values = [float(p) for p in parts]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number row: {line[:60]!r}")
        if len(values) != 2 * columns:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {2 * columns}")
        rows.append(values)
    if len(rows) < 16:
        raise MeasurementError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    scale = data[:, 0]
    for k in range(1, columns):
        if not np.allclose(data[:, 2 * k], scale, rtol=0, atol=1e-15):
            raise MeasurementError(f"{path}: scale columns disagree")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    return scale, [data[:, 2 * k + 1] for k in range(columns)]


def sample(time, values, instants):
    """Values at the given instants by linear interpolation; instants must lie inside."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("sampling instants lie outside the record")
    return np.interp(instants, time, values)


# ---------------------------------------------------------------- tones
def tone(samples, f, rate):
    """Complex amplitude (peak) of a tone at f in uniformly sampled data.

    The record must hold a whole number of tone periods.
    """
    samples = np.asarray(samples, dtype=float)
    n = len(samples)
    cycles = f * n / rate
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) == 0:
        raise MeasurementError(f"{f} Hz is not coherent with {n} samples at {rate} Hz")
    phase = np.exp(-2j * math.pi * f * np.arange(n) / rate)
    return 2.0 * np.dot(samples, phase) / n


# ---------------------------------------------------------------- steady state from a short record
def deflate(samples, denominator):
    """Apply A(q^-1) to a record, which removes the free response of a system whose poles are A's.

    The result is shorter by the order of A.
    """
    samples = np.asarray(samples, dtype=float)
    a = np.asarray(denominator, dtype=float)
    if len(samples) <= len(a):
        raise MeasurementError("record shorter than the deflating polynomial")
    return np.convolve(samples, a)[len(a) - 1:len(samples)]


def steady_tones(samples, freqs, rate, denominator, length):
    """Complex amplitudes of the steady tones in the last length samples of a record.

    The free response of the filter is removed by deflation, then each tone is
    divided by A at its frequency.
    """
    samples = np.asarray(samples, dtype=float)
    a = np.asarray(denominator, dtype=float)
    order = len(a) - 1
    if len(samples) < length + order:
        raise MeasurementError("record too short for the window")
    deflated = deflate(samples[-(length + order):], a)
    out = []
    for f in freqs:
        zinv = np.exp(-2j * math.pi * f / rate)
        a_at = sum(c * zinv ** k for k, c in enumerate(a))
        # deflation delays nothing: sample n of the result belongs to sample n of the window
        out.append(tone(deflated, f, rate) / a_at)
    return np.array(out)


def tone_denominator(samples, freqs, rate, order=5):
    """A(q^-1) of the free response, fitted from the record itself.

    A applied to a steady tone leaves a tone of the same frequency, so
    y(n) + sum a_k y(n-k) = sum (alpha cos(wn) + beta sin(wn)) + c over the
    given tones is solved by least squares over the whole record. Tones left
    out of freqs stay in the residual and bias A.
    """
    y = np.asarray(samples, dtype=float)
    rows = len(y) - order
    unknowns = order + 2 * len(freqs) + 1
    if rows < 2 * unknowns:
        raise MeasurementError(f"{rows} samples are too few for an order {order} fit of {len(freqs)} tones")
    columns = [-y[order - k:len(y) - k] for k in range(1, order + 1)]
    for f in freqs:
        angle = 2 * math.pi * f / rate * np.arange(rows)
        columns += [np.cos(angle), np.sin(angle)]
    columns.append(np.ones(rows))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), y[order:], rcond=None)
    a = np.concatenate([[1.0], solution[:order]])
    if not np.all(np.isfinite(a)):
        raise MeasurementError("the fitted free response is not finite")
    return a


def thd_steady(samples, f, rate, denominator, length):
    """THD in dB of the steady part of a record, harmonics up to rate / 2."""
    count = int((rate / 2) // f)
    freqs = [h * f for h in range(1, count + 1) if h * f < rate / 2]
    if len(freqs) < 2:
        raise MeasurementError("no harmonic below half the sample rate")
    amps = np.abs(steady_tones(samples, freqs, rate, denominator, length))
    if amps[0] <= 0:
        raise MeasurementError("no fundamental")
    return 10 * math.log10(np.sum(amps[1:] ** 2) / amps[0] ** 2)


# ---------------------------------------------------------------- response fit
def recursive_filter(b, a, x):
    """y = B(q^-1) / A(q^-1) x from rest, with a[0] = 1."""
    x = np.asarray(x, dtype=float)
    y = np.zeros(len(x))
    for n in range(len(x)):
        acc = sum(b[k] * x[n - k] for k in range(min(len(b), n + 1)))
        acc -= sum(a[k] * y[n - k] for k in range(1, min(len(a), n + 1)))
        y[n] = acc
    return y


def pole_polynomial(pairs):
    """Monic A(q^-1) with the given poles and their conjugates."""
    roots = []
    for pole in pairs:
        roots += [pole, np.conj(pole)]
    return np.real(np.poly(roots))


def _structured_columns(u, count, pairs, slow, taps, drift):
    a = pole_polynomial(pairs)
    filtered = recursive_filter([1.0], a, u)
    lead = len(u) - count
    columns = [filtered[lead - k:lead - k + count] for k in range(taps + 1)]
    n = np.arange(count)
    for pole in pairs:
        mode = pole ** n
        columns += [mode.real, mode.imag]
    if slow is not None:
        columns.append(slow ** n)
    ramp = n / count
    columns += [ramp ** k for k in range(drift + 1)]
    return np.column_stack(columns), a


# A slow mode nearer 1 than this merges with the constant column.
SLOW_RADIUS_LIMIT = 0.998
SLOW_RADIUS_START = 0.98


def levenberg_marquardt(residual, x, allowed, iterations, robust=False):
    """Levenberg-Marquardt on the parameters x.

    residual(x) returns the error vector first and whatever the caller keeps
    with it; a trial step that allowed(x) refuses is not taken. With robust,
    each damped step is a least-squares solve, for a normal matrix that may be
    singular. Returns x, residual(x) and the sum of the squared errors.
    """
    found = residual(x)
    cost = float(found[0] @ found[0])
    damping = 1e-3
    for _ in range(iterations):
        error = found[0]
        jacobian = np.empty((len(error), len(x)))
        for k in range(len(x)):
            step = np.zeros(len(x))
            step[k] = 1e-7
            jacobian[:, k] = (residual(x + step)[0] - error) / 1e-7
        gradient = jacobian.T @ error
        normal = jacobian.T @ jacobian
        moved = False
        while damping < 1e10:
            if robust:
                step = np.linalg.lstsq(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient,
                                       rcond=None)[0]
            else:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = x + step
            if allowed(trial):
                trial_found = residual(trial)
                trial_cost = float(trial_found[0] @ trial_found[0])
                if trial_cost < cost:
                    x, found, cost = trial, trial_found, trial_cost
                    damping = max(damping / 10, 1e-12)
                    moved = True
                    break
            damping *= 10
        if not moved or np.max(np.abs(step)) < 1e-12:
            break
    return x, found, cost


def structured_fit(inputs, outputs, guess, taps=6, drift=0, slow=True, iterations=100):
    """Output-error fit y(n) = B/A u(n) + free response of A + c r^n + p(n).

    A holds the pole pairs started from guess (complex, upper half plane), and
    nothing else, so no spare pole is left for the fit to place on errors of the
    record. The slow mode c r^n and the polynomial p of degree drift take up
    the settling of bias and common mode. inputs start len(inputs) -
    len(outputs) samples ahead of outputs, at least taps of them, so that every
    numerator tap sees real input. Returns b, a, the rms residual against the
    largest output, and r (None without a slow mode).
    """
    u = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    count = len(y)
    if len(u) < count + taps:
        raise MeasurementError(f"the fit needs {taps} input samples ahead of the output record")
    pairs = len(guess)
    unknowns = 4 * pairs + taps + drift + 2 + (2 if slow else 0)
    if count < 2 * unknowns:
        raise MeasurementError(f"{count} samples are too few for {unknowns} unknowns")

    def unpack(x):
        poles = [x[2 * k] * np.exp(1j * x[2 * k + 1]) for k in range(pairs)]
        return poles, (x[-1] if slow else None)

    def residual(x):
        poles, radius = unpack(x)
        matrix, a = _structured_columns(u, count, poles, radius, taps, drift)
        solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
        return y - matrix @ solution, solution, a

    def allowed(x):
        poles, radius = unpack(x)
        return all(abs(p) < 1 for p in poles) and (radius is None or 0 < radius <= SLOW_RADIUS_LIMIT)

    x = []
    for pole in guess:
        x += [abs(pole), np.angle(pole)]
    if slow:
        x.append(SLOW_RADIUS_START)
    x = np.array(x, dtype=float)
    x, (error, solution, a), cost = levenberg_marquardt(residual, x, allowed, iterations)
    b = solution[:taps + 1]
    if not (np.all(np.isfinite(b)) and np.all(np.isfinite(a))):
        raise MeasurementError("the response fit is not finite")
    scale = max(np.abs(y).max(), 1e-12)
    return b, a, math.sqrt(cost / count) / scale, unpack(x)[1]


def evaluate(b, a, freqs, rate):
    zinv = np.exp(-2j * math.pi * np.asarray(freqs, dtype=float) / rate)
    num = sum(c * zinv ** k for k, c in enumerate(b))
    den = sum(c * zinv ** k for k, c in enumerate(a))
    return num / den


def band_centre(b, a, rate, low=100e3, high=400e3, points=30001):
    """Geometric centre and -3 dB edges of the fitted response."""
    freqs = np.linspace(low, high, points)
    mag = np.abs(evaluate(b, a, freqs, rate))
    peak_index = int(np.argmax(mag))
    if peak_index in (0, points - 1):
        raise MeasurementError("the fitted peak lies at the edge of the search range")
    level = mag[peak_index] / math.sqrt(2)
    below = np.where(mag[:peak_index] < level)[0]
    above = np.where(mag[peak_index:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasurementError("the fitted response has no -3 dB edge in range")
    i = below[-1]
    j = peak_index + above[0]
    edge_low = freqs[i] + (level - mag[i]) * (freqs[i + 1] - freqs[i]) / (mag[i + 1] - mag[i])
    edge_high = freqs[j - 1] + (level - mag[j - 1]) * (freqs[j] - freqs[j - 1]) / (mag[j] - mag[j - 1])
    return math.sqrt(edge_low * edge_high), edge_low, edge_high


# ---------------------------------------------------------------- trim
def pick_code(gain_db, nominal=15, c0=38, bits=5):
    """Code that brings a gain measured at the nominal code closest to 0 dB."""
    if not math.isfinite(gain_db):
        raise MeasurementError("gain is not a number")
    best, best_error = None, None
    for code in range(2 ** bits):
        error = abs(gain_db + 20 * math.log10((c0 + code) / (c0 + nominal)))
        if best_error is None or error < best_error - 1e-12:
            best, best_error = code, error
    return best


# ---------------------------------------------------------------- noise
def noise_total(parts):
    """Root-sum-square of noise parts in V rms; every part must be a finite, positive number."""
    total = 0.0
    for name, value in parts.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)) or value < 0:
            raise MeasurementError(f"noise part {name} is {value}")
        total += value ** 2
    if total == 0:
        raise MeasurementError("no noise")
    return math.sqrt(total)


def dynamic_range_db(signal_peak, noise_rms):
    if noise_rms <= 0:
        raise MeasurementError("noise must be positive")
    return 20 * math.log10(signal_peak / math.sqrt(2) / noise_rms)


def worst(values, lowest=True):
    """The worst of named figures: the lowest (margins) or the highest."""
    if not values:
        raise MeasurementError("no values")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{name} has no value")
    key = min(values, key=values.get) if lowest else max(values, key=values.get)
    return key, values[key]
