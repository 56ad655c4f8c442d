# Bit-by-bit lane model

import math

import numpy as np

from tacklane import measure
from tacklane.prbs import PERIOD, period_bits

CODES = 64
TAP_STEP = 2e-3
TAP_MAX_CODE = 127
MONITOR_STEP = 2.5e-3
MONITOR_MAX_CODE = 127
COARSE_CODE_STEP = 4
COARSE_TAP_STEP = 8
CHECK_BITS = 1016
CURSORS = range(-3, 8)
EXACT_CURSOR = 0.5e-3
VOLTAGE_BIN = 0.05e-3
JITTER_SPAN = 8

_erf = np.frompyfunc(math.erf, 1, 1)
_erfc = np.frompyfunc(math.erfc, 1, 1)


# Pulse and cursors

def _check_pulse(p, t):
    p = np.asarray(p, dtype=float)
    t = np.asarray(t, dtype=float)
    if p.ndim != 1 or p.shape != t.shape or p.size < 2:
        raise ValueError("pulse samples and their times must be matching 1-D arrays")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(t))):
        raise ValueError("pulse holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("pulse times must increase")
    return p, t


class TailError(ValueError):
    """A pulse whose tail cannot be extended beyond its record."""


def fit_tail(p, t, ui, limit=0.1e-3, count=16):
    """Exponential through the last cursors of a pulse, or None where the tail is below limit.

    The cursors are averaged in adjacent pairs first. That removes a ripple of period
    two UI, which a half-rate clock's kickback leaves where the two windows of a pulse
    see the clock at different phases, and which can reverse the sign of single cursors.
    """
    p, t = _check_pulse(p, t)
    peak = t[int(np.argmax(p))]
    times = peak + ui * np.arange(1, int((t[-1] - peak) / ui) + 1)
    if times.size < count + 1:
        raise TailError(f"the record holds {times.size} cursors after the peak, the tail fit needs {count + 1}")
    values = np.interp(times[-(count + 1):], t, p)
    pairs = 0.5 * (values[1:] + values[:-1])
    centres = times[-count:] - ui / 2
    if abs(pairs[-1]) < limit:
        return None
    if not (np.all(pairs > 0) or np.all(pairs < 0)):
        raise TailError(f"the tail changes sign over its last {count} cursors and still carries "
                        f"{1e3 * pairs[-1]:.3f} mV per UI")
    sign = float(np.sign(pairs[-1]))
    slope, intercept = np.polyfit(centres, np.log(sign * pairs), 1)
    if not slope < 0:
        raise TailError(f"the tail does not decay over its last {count} cursors "
                        f"({1e3 * pairs[0]:.3f} to {1e3 * pairs[-1]:.3f} mV per UI)")
    return lambda x: sign * np.exp(intercept + slope * np.asarray(x, dtype=float))


def extend_pulse(p, t, tail, ui, span):
    """Append span UI of the fitted tail to the pulse, on its own grid.

    Returns the extended pulse, its times, and the sum of the cursors beyond the record.
    """
    p, t = _check_pulse(p, t)
    if tail is None:
        return p, t, 0.0
    step = float(np.median(np.diff(t)))
    extension = np.arange(t[-1] + step, t[-1] + span * ui, step)
    peak = t[int(np.argmax(p))]
    last_cursor = peak + ui * int((t[-1] - peak) / ui)
    beyond = float(np.sum(tail(last_cursor + ui * np.arange(1, span + 1))))
    return np.concatenate([p, tail(extension)]), np.concatenate([t, extension]), beyond


def symbols(bits):
    """Map bits 0/1 to symbols -1/+1."""
    return 2 * np.asarray(bits, dtype=int) - 1


def sample_pulse(p, t, times):
    """Read the pulse at any times, taking it as zero outside its grid."""
    return np.interp(times, t, p, left=0.0, right=0.0)


def cursor_indices(t, instants, ui):
    """Every n for which some instant + n UI falls on the pulse grid."""
    instants = np.atleast_1d(instants)
    low = math.floor((t[0] - instants.max()) / ui)
    high = math.ceil((t[-1] - instants.min()) / ui)
    return np.arange(low, high + 1)


def cursors(p, t, t_sample, ui, taps=CURSORS):
    """Return {n: r_n} with r_n = p(t_sample + n UI)."""
    p, t = _check_pulse(p, t)
    return {n: float(sample_pulse(p, t, t_sample + n * ui)) for n in taps}


def eye_criterion(r):
    """E = r0 - sum of |r_n| over every given cursor except r0 and r1, which the tap removes."""
    return r[0] - sum(abs(value) for n, value in r.items() if n not in (0, 1))


def _symbol_matrix(bits, n, periodic):
    # Row k holds the symbols s(k - n), zero outside a stream that does not repeat.
    s = symbols(bits)
    index = np.arange(s.size)[:, None] - n[None, :]
    if periodic:
        return s[index % s.size]
    inside = (index >= 0) & (index < s.size)
    return np.where(inside, s[np.clip(index, 0, s.size - 1)], 0)


def stream_voltages(p, t, instants, ui, bits, periodic=False):
    """Sampler-input voltage of bit k, sent at k UI, sampled at k UI + instant.

    v_k = sum_n s(k - n) p(instant + n UI) with s = +-1, so p is the response to
    a one-UI pulse of half the driver's peak-to-peak swing. instants may be a
    scalar (returns shape (bits,)) or an array (returns shape (bits, instants)).
    """
    p, t = _check_pulse(p, t)
    bits = measure.check_bits(bits, "bits")
    scalar = np.ndim(instants) == 0
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    n = cursor_indices(t, instants, ui)
    samples = sample_pulse(p, t, instants[None, :] + n[:, None] * ui)
    voltages = _symbol_matrix(bits, n, periodic) @ samples
    return voltages[:, 0] if scalar else voltages


# Decisions

def _unrolled_decisions(above_high, above_low, previous):
    # Select between the +h and -h samplers by the previous decision, for every row at once.
    decisions = np.empty(above_high.shape, dtype=int)
    last = np.full(above_high.shape[0], previous, dtype=bool)
    for k in range(above_high.shape[1]):
        last = np.where(last, above_high[:, k], above_low[:, k])
        decisions[:, k] = last
    return decisions


def simulate_bits(p, t, t_sample, ui, bits, h, offset=0.0, periodic=False, previous=0):
    """Return (v, decisions) of the unrolled one-tap DFE.

    The +h and -h samplers compare v + offset with their thresholds, and the
    mux keeps the one that the previous decision selects (previous is the
    decision ahead of the first bit).
    """
    v = stream_voltages(p, t, t_sample, ui, bits, periodic)
    above_high = (v + offset > h)[None, :]
    above_low = (v + offset > -h)[None, :]
    return v, _unrolled_decisions(above_high, above_low, previous)[0]


# Conditional-mean cursors

def conditional_cursors(p, t, t_sample, ui, taps=CURSORS, offset=0.0, seed=0x7F):
    """Cursors as the monitor measures them, noise-free, over one PRBS7 period.

    m is stepped over the monitor DAC, the ones are counted separately for each
    value of the reference bit b(k - n), and
    r_n = 1/2 sum_m dm [P(1 | b(k - n) = 1) - P(1 | b(k - n) = 0)].
    """
    bits = period_bits(seed)
    v = stream_voltages(p, t, t_sample, ui, bits, periodic=True)
    thresholds = MONITOR_STEP * np.arange(-MONITOR_MAX_CODE, MONITOR_MAX_CODE + 1)
    ones = v[:, None] + offset > thresholds[None, :]

    # Note that PRBS7 pulls each estimate by -(sum of the other cursors) / 126,
    # because its 63 zeros see 32 ones and 31 zeros at every other lag.
    r = {}
    for n in taps:
        reference = np.roll(bits, n)
        given_one = ones[reference == 1].mean(axis=0)
        given_zero = ones[reference == 0].mean(axis=0)
        r[n] = 0.5 * MONITOR_STEP * float(np.sum(given_one - given_zero))
    return r


# Training

def _coarse_scan(p, t, t_code, ui, offset, start_code, seed):
    bits = period_bits(seed)
    periods = CHECK_BITS // PERIOD + 1
    stream = np.tile(bits, periods)
    tap_codes = np.arange(0, TAP_MAX_CODE + 1, COARSE_TAP_STEP)
    thresholds = TAP_STEP * tap_codes

    for step in range(0, CODES, COARSE_CODE_STEP):
        code = (start_code + step) % CODES
        v = np.tile(stream_voltages(p, t, t_code[code], ui, bits, periodic=True), periods)
        above_high = v[None, :] + offset > thresholds[:, None]
        above_low = v[None, :] + offset > -thresholds[:, None]
        decisions = _unrolled_decisions(above_high, above_low, previous=0)

        # check the last 1016 bits, the first period settles the loop
        errors = np.count_nonzero(decisions[:, -CHECK_BITS:] != stream[-CHECK_BITS:], axis=1)
        clean = np.flatnonzero(errors == 0)
        if clean.size:
            return code, int(tap_codes[clean[0]])
    raise RuntimeError("training found no error-free code and tap threshold")


def train(p, t, t_code, ui, offset=0.0, start_code=0, seed=0x7F):
    """Run the phase search on the model.

    A coarse scan of every fourth code, with h in 16 mV steps, finds a code c
    whose decisions are error-free over 1016 bits. Codes c - 32 to c + 31 are
    then stepped one at a time with the reference held, so the instant of a
    code reached across the wrap moves by whole clock periods (2 UI). Each code
    gets conditional-mean cursors r-3 to r7, h = r1 on the tap DAC and
    E = r0 - sum of |rn| over every other cursor of that set.

    Returns (code, h_code, E, table, t_sample): table holds E for every code
    (V) and t_sample is the chosen code's instant on the pulse's time axis.
    """
    p, t = _check_pulse(p, t)
    t_code = np.asarray(t_code, dtype=float)
    if t_code.shape != (CODES,) or not np.all(np.isfinite(t_code)):
        raise ValueError(f"t_code must hold {CODES} finite instants")

    coarse_code, _ = _coarse_scan(p, t, t_code, ui, offset, start_code, seed)

    # sweep the codes around the coarse point
    period = 2 * ui
    table = np.empty(CODES)
    tap_codes = np.empty(CODES, dtype=int)
    instants = np.empty(CODES)
    for step in range(-CODES // 2, CODES // 2):
        code = (coarse_code + step) % CODES
        instant = t_code[code] + period * ((coarse_code + step) // CODES)
        r = conditional_cursors(p, t, instant, ui, seed=seed)
        tap_codes[code] = int(np.clip(round(r[1] / TAP_STEP), 0, TAP_MAX_CODE))
        table[code] = eye_criterion(r)
        instants[code] = instant

    # keep the best code, the first one met on a tie
    order = [(coarse_code + step) % CODES for step in range(-CODES // 2, CODES // 2)]
    best = max(order, key=lambda code: table[code])
    return best, int(tap_codes[best]), float(table[best]), table, float(instants[best])


# Eye prediction

def predict_eye(p, t, t_sample, ui, bits, h, measured=slice(1, None), periodic=False,
                resolution=None):
    """Eye height (V) and width (UI) of the model on the given bits, noise-free.

    Both follow measure.eye_height and measure.eye_width. measured selects the
    bits that count (by default every bit that has a previous bit).
    """
    bits = measure.check_bits(bits, "bits")
    previous = np.roll(bits, 1)
    index = np.arange(bits.size)[measured]
    if not periodic and np.any(index == 0):
        raise ValueError("the first bit has no previous bit unless the stream repeats")

    offsets = measure.offset_grid(ui, resolution)
    v = stream_voltages(p, t, t_sample + offsets, ui, bits, periodic)[index]
    heights = [measure.eye_height(v[:, j], bits[index], h, previous[index])
               for j in range(offsets.size)]
    centre = int(np.argmin(np.abs(offsets)))
    return heights[centre], measure.positive_span(offsets, heights) / ui


# Error rate

def ber_from_q(q):
    """Gaussian tail beyond q standard deviations."""
    return 0.5 * math.erfc(q / math.sqrt(2))


def q_from_ber(ber):
    """Inverse of ber_from_q by bisection."""
    if not 0 < ber < 0.5:
        raise ValueError(f"BER must lie between 0 and 0.5, got {ber!r}")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if ber_from_q(middle) > ber:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _gaussian_tail(margin, sigma):
    # Fall back to a hard decision where the noise is zero.
    safe = np.where(sigma > 0, sigma, 1.0)
    tail = 0.5 * _erfc(margin / (safe * math.sqrt(2))).astype(float)
    hard = np.where(margin < 0, 1.0, np.where(margin == 0, 0.5, 0.0))
    return np.where(sigma > 0, tail, hard)


def isi_distribution(d, step=VOLTAGE_BIN):
    """Distribution of X = sum e_n d_n over independent equiprobable e_n = +-1.

    Returns (x, probability) on a grid of the given step. Each two-point term is
    added by shifting the mass, split between the two nearest bins so that the
    mean and spread of small terms are kept.
    """
    d = np.abs(np.asarray(d, dtype=float))
    reach = float(d.sum())
    bins = int(math.ceil(reach / step)) + 2
    x = step * np.arange(-bins, bins + 1)
    probability = np.zeros(x.size)
    probability[bins] = 1.0
    for value in d:
        whole, fraction = divmod(value / step, 1.0)
        whole = int(whole)
        shifted = np.zeros_like(probability)
        for sign in (1, -1):
            for offset, weight in ((whole, 1.0 - fraction), (whole + 1, fraction)):
                if weight == 0.0:
                    continue
                shift = sign * offset
                if shift >= 0:
                    shifted[shift:] += 0.5 * weight * probability[:probability.size - shift]
                else:
                    shifted[:shift] += 0.5 * weight * probability[-shift:]
        probability = shifted
    return x, probability


def _voltage_ber(p, t, phase, ui, h, sigma_v, offset):
    # Margin of a decision is r0 + sum e_n d_n with d_1 = r1 - h, because the
    # threshold +-h follows the previous bit. Cursors too small to matter alone
    # join the Gaussian noise.
    n = cursor_indices(t, phase, ui)
    n = n[n != 0]
    r0 = float(sample_pulse(p, t, phase))
    d = sample_pulse(p, t, phase + n * ui)
    d = np.where(n == 1, d - h, d)
    large = np.abs(d) >= EXACT_CURSOR
    sigma = math.sqrt(sigma_v ** 2 + float(np.sum(d[~large] ** 2)))
    x, probability = isi_distribution(d[large])
    used = probability > 1e-40
    x, probability = x[used], probability[used]
    total = 0.0
    for sign in (1, -1):
        margin = r0 + x + sign * offset
        total += 0.5 * float(np.sum(probability * _gaussian_tail(margin, np.full(margin.size, sigma))))
    return total


def ber_by_phase(p, t, phases, ui, h, sigma_v=2e-3, sigma_t=0.5e-12, offset=0.0):
    """Estimated BER at each sampling phase over the exact ISI distribution of every cursor.

    Every cursor of the pulse's record enters, each with an independent equiprobable
    sign, the first postcursor less the tap h. Input noise is Gaussian of sigma_v.
    Random jitter of sigma_t moves the sampling instant, so the BER is averaged over
    a Gaussian spread of phase.
    """
    p, t = _check_pulse(p, t)
    phases = np.asarray(phases, dtype=float)
    if sigma_t <= 0:
        return np.array([_voltage_ber(p, t, phase, ui, h, sigma_v, offset) for phase in phases])

    # voltage BER on a fine grid, then averaged over the jitter
    step = sigma_t / 8
    reach = JITTER_SPAN * sigma_t
    grid = np.arange(phases.min() - reach, phases.max() + reach + step, step)
    rates = np.array([_voltage_ber(p, t, phase, ui, h, sigma_v, offset) for phase in grid])
    z = np.linspace(-JITTER_SPAN, JITTER_SPAN, 8 * JITTER_SPAN + 1)
    weights = np.exp(-z ** 2 / 2)
    weights /= weights.sum()
    return np.array([float(np.sum(weights * np.interp(phase + sigma_t * z, grid, rates)))
                     for phase in phases])


def phase_grid(centre, ui, points=501):
    """Return phases over one UI centred on an instant."""
    return centre + ui * np.linspace(-0.5, 0.5, points)


def opening_ui(p, t, phases, ui, h, sigma_v=2e-3, sigma_t=0.5e-12, ber=1e-12, offset=0.0):
    """Horizontal opening (UI) at the target BER.

    The opening is the contiguous range of phases around the lowest BER over
    which BER <= ber, with its ends interpolated on log10(BER). A range that
    reaches the end of the phase grid stops there.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or np.any(np.diff(phases) <= 0):
        raise ValueError("phases must be an increasing 1-D grid")

    rates = ber_by_phase(p, t, phases, ui, h, sigma_v, sigma_t, offset)
    margin = math.log10(ber) - np.log10(np.maximum(rates, 1e-300))
    best = int(np.argmin(rates))
    return measure.positive_span(phases - phases[best], margin) / ui


# Known-answer pulses

def gaussian_rect_pulse(t, T, sigma):
    """Unit-area rectangle of width T, centred at 0, convolved with a Gaussian of sigma."""
    t = np.asarray(t, dtype=float)
    scale = sigma * math.sqrt(2)
    rising = _erf((t + T / 2) / scale).astype(float)
    falling = _erf((t - T / 2) / scale).astype(float)
    return (rising - falling) / (2 * T)


def gaussian_6db_bandwidth(alpha, T, points=4001):
    """Frequency where the Fourier transform of a Gaussian impulse of sigma alpha T falls to 1/2.

    The transform is integrated numerically and the 6 dB point found by bisection.
    """
    sigma = alpha * T
    time = np.linspace(-12 * sigma, 12 * sigma, points)
    impulse = np.exp(-time ** 2 / (2 * sigma ** 2)) / (math.sqrt(2 * math.pi) * sigma)

    def magnitude(frequency):
        return abs(np.trapezoid(impulse * np.exp(-2j * math.pi * frequency * time), time))

    low, high = 0.0, 1.0 / sigma
    if magnitude(high) >= 0.5:
        raise RuntimeError("6 dB point lies beyond the search range")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if magnitude(middle) > 0.5:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
