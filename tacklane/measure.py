# Lane measurements

import math
import numbers
import re

import numpy as np

WORD_BITS = 64


def _items(values):
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise ValueError("no values to pick from")
    for key, value in items:
        if not math.isfinite(value):
            raise ValueError(f"value {key!r} is not finite: {value!r}")
    return items


def worst_low(values):
    """Return (key, value) of the lowest entry of a dict or a sequence."""
    return min(_items(values), key=lambda item: item[1])


def worst_high(values):
    """Return (key, value) of the highest entry of a dict or a sequence."""
    return max(_items(values), key=lambda item: item[1])


def check_bits(values, what):
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{what} must be a one-dimensional list of bits")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{what} holds values other than 0 and 1")
    return array.astype(int)


def _finite_array(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{what} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds a value that is not finite")
    return array


# Word mapping

def compare_words(sent_bits, words, first_bit_index, positions):
    """Count errors of captured 64-bit words against the sent bits.

    Word w, index n carries sent bit first_bit_index + 64 w + positions[n], where
    positions is the word order of the logic that reads the words.
    Returns (bit_errors, bits_compared).
    """
    sent = check_bits(sent_bits, "sent bits")
    positions = np.asarray(positions)
    if positions.shape != (WORD_BITS,) or sorted(positions) != list(range(WORD_BITS)):
        raise ValueError("positions must be a permutation of 0 to 63")
    if not isinstance(first_bit_index, numbers.Integral) or first_bit_index < 0:
        raise ValueError(f"first_bit_index must be a whole number >= 0, got {first_bit_index!r}")
    if len(words) == 0:
        raise ValueError("no words to compare")

    errors = 0
    for index, word in enumerate(words):
        word = check_bits(word, f"word {index}")
        if word.size != WORD_BITS:
            raise ValueError(f"word {index} has {word.size} bits, not {WORD_BITS}")
        start = first_bit_index + WORD_BITS * index
        if start + WORD_BITS > sent.size:
            raise ValueError(f"word {index} runs beyond the {sent.size} sent bits")
        errors += int(np.count_nonzero(word != sent[start + positions]))
    return errors, WORD_BITS * len(words)


def align_words(sent_bits, words, candidates, positions):
    """Find the alignment of captured words against the sent bits.

    Every first_bit_index in candidates is tried with compare_words. Returns
    (best_first, best_errors, second_errors, bits_compared), second_errors
    being the fewest errors at any other candidate. A tie for the best raises
    ValueError, because the word boundary is then not known.
    """
    candidates = [int(first) for first in candidates]
    if len(candidates) < 2:
        raise ValueError("alignment needs two candidate offsets or more")
    if len(set(candidates)) != len(candidates):
        raise ValueError("candidate offsets repeat")
    results = []
    for first in candidates:
        errors, compared = compare_words(sent_bits, words, first, positions=positions)
        results.append((errors, first))
    results.sort()
    (best_errors, best_first), (second_errors, _) = results[0], results[1]
    if second_errors == best_errors:
        raise ValueError(f"two alignments tie at {best_errors} errors")
    return best_first, best_errors, second_errors, compared


def align_orders(sent_bits, words, candidates, orders):
    """align_words at each of several word orders, such as the rotations of the logic's order.

    Returns (best_order, best_first, best_errors, second_errors, bits_compared), where
    second_errors is the fewest errors at any other offset or order. An order with a tie
    of its own is left out, and a tie for the best raises ValueError.
    """
    results = {}
    for index, positions in enumerate(orders):
        try:
            results[index] = align_words(sent_bits, words, candidates, positions)
        except ValueError as tie:
            if "tie" not in str(tie):
                raise
    if not results:
        raise ValueError("every order ties")
    best = min(results, key=lambda index: results[index][1])
    first, errors, second, compared = results[best]
    second = min([second] + [results[index][1] for index in results if index != best])
    if second == errors:
        raise ValueError(f"two orders tie at {errors} errors")
    return best, first, errors, second, compared


# Eye

def eye_height(v, bits, h, prev_bits):
    """Eye height (V) against the threshold the DFE selects, +h after a 1 and -h after a 0.

    Within each previous-bit group the ones keep a margin min(v - threshold)
    and the zeros a margin min(threshold - v). The height is twice the smallest
    of the four margins, so it equals the inner opening min(ones) - max(zeros)
    when the threshold sits at the eye centre and turns negative when the
    threshold leaves the eye.
    """
    v = _finite_array(v, "v")
    bits = check_bits(bits, "bits")
    prev_bits = check_bits(prev_bits, "prev_bits")
    if v.size == 0:
        raise ValueError("no samples")
    if not v.size == bits.size == prev_bits.size:
        raise ValueError(f"lengths differ: v {v.size}, bits {bits.size}, prev_bits {prev_bits.size}")
    if not math.isfinite(h) or h < 0:
        raise ValueError(f"h is a magnitude and must be >= 0, got {h!r}")

    margins = {}
    for previous in (0, 1):
        threshold = h if previous else -h
        group = prev_bits == previous
        ones = v[group & (bits == 1)]
        zeros = v[group & (bits == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise ValueError(f"bits after a {previous} hold no ones or no zeros")
        margins[(previous, 1)] = ones.min() - threshold
        margins[(previous, 0)] = threshold - zeros.max()
    return 2 * worst_low(margins)[1]


def offset_grid(ui, resolution=None, span=None):
    """Return sampling offsets from -span to +span in steps of resolution, 0 included."""
    resolution = ui / 250 if resolution is None else resolution
    span = ui if span is None else span
    if not resolution > 0 or not span > 0:
        raise ValueError("resolution and span must be positive")
    count = int(round(span / resolution))
    return resolution * np.arange(-count, count + 1)


def positive_span(offsets, values):
    """Width of the contiguous range around offset 0 where values > 0.

    The ends are interpolated linearly to the zero crossing, and a range that
    reaches the end of the grid stops there.
    """
    offsets = _finite_array(offsets, "offsets")
    values = _finite_array(values, "values")
    if offsets.size != values.size or offsets.size < 2:
        raise ValueError("offsets and values must match and hold two points or more")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must increase")

    centre = int(np.argmin(np.abs(offsets)))
    if values[centre] <= 0:
        return 0.0

    # find the right end
    i = centre
    while i + 1 < values.size and values[i + 1] > 0:
        i += 1
    right = offsets[i]
    if i + 1 < values.size:
        right += (offsets[i + 1] - offsets[i]) * values[i] / (values[i] - values[i + 1])

    # find the left end
    i = centre
    while i > 0 and values[i - 1] > 0:
        i -= 1
    left = offsets[i]
    if i > 0:
        left -= (offsets[i] - offsets[i - 1]) * values[i] / (values[i] - values[i - 1])

    return right - left


def eye_width(times, waveform, sample_times, bits, prev_bits, h, ui, resolution=None):
    """Horizontal eye opening (UI) of a sampler-input waveform.

    times (s) and waveform (V) hold the differential voltage on a fine grid, and
    sample_times (s) the trained sampling instant of each bit. Every instant is
    moved by the same offset, stepped by resolution (default ui / 250) over
    +-1 UI, and the waveform is read there by linear interpolation. The width is
    the range of offsets around 0 over which eye_height stays positive.
    """
    times = _finite_array(times, "times")
    waveform = _finite_array(waveform, "waveform")
    sample_times = _finite_array(sample_times, "sample_times")
    if times.size != waveform.size or times.size < 2:
        raise ValueError("times and waveform must match and hold two points or more")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must increase")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui!r}")

    offsets = offset_grid(ui, resolution)
    if sample_times.size == 0:
        raise ValueError("no sampling instants")
    if sample_times.min() + offsets[0] < times[0] or sample_times.max() + offsets[-1] > times[-1]:
        raise ValueError("the waveform must cover every sampling instant +-1 UI")

    samples = np.interp(sample_times[:, None] + offsets[None, :], times, waveform)
    heights = [eye_height(samples[:, j], bits, h, prev_bits) for j in range(offsets.size)]
    return positive_span(offsets, heights) / ui


# Energy

def energy_pj_per_bit(currents, voltages, bit_rate, supplies=("vcc", "vdd")):
    """Energy per bit (pJ) from the average current drawn from each supply (A, positive) and its voltage (V)."""
    for name in supplies:
        if name not in currents:
            raise ValueError(f"no current given for supply {name}")
    if set(currents) != set(voltages):
        raise ValueError(f"supplies differ: currents {sorted(currents)}, voltages {sorted(voltages)}")
    if not math.isfinite(bit_rate) or bit_rate <= 0:
        raise ValueError(f"bit rate must be positive, got {bit_rate!r}")

    power = 0.0
    for name, current in currents.items():
        voltage = voltages[name]
        if not math.isfinite(current) or current < 0:
            raise ValueError(f"current drawn from {name} must be >= 0, got {current!r}")
        if not math.isfinite(voltage) or voltage <= 0:
            raise ValueError(f"voltage of {name} must be positive, got {voltage!r}")
        power += current * voltage
    return power / bit_rate * 1e12


# Simulator log

_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def parse_figures(text, names):
    """Read `name = number` lines from an ngspice log into a dict of the requested names.

    Names match without regard to case, because ngspice prints .meas names in
    lower case. A name that is missing, unparsable or printed twice with
    different values raises ValueError.
    """
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        match = _FIGURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        key, token = match.group(1).lower(), match.group(2)
        try:
            value = float(token)
        except ValueError:
            raise ValueError(f"{wanted[key]}: cannot read a number from {token!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{wanted[key]}: value is not finite ({token})")
        if key in found and found[key] != value:
            raise ValueError(f"{wanted[key]} printed twice with different values "
                             f"({found[key]!r} and {value!r})")
        found[key] = value

    missing = [name for key, name in wanted.items() if key not in found]
    if missing:
        raise ValueError(f"figures missing from the log: {', '.join(missing)}")
    return {wanted[key]: value for key, value in found.items()}
