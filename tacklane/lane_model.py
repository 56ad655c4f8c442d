# Lane model for the logic bench

import json
import math
from pathlib import Path

import numpy as np

from tacklane import model
from tacklane.prbs import PERIOD, period_bits

UI = 62.5e-12
CODES = 64
WORD_BITS = 64
MONITOR_BITS = 8
TAP_STEP = 2e-3
TRIM_STEP = 2e-3
MONITOR_STEP = 2.5e-3
JITTER = 0.5e-12
NOISE = 2e-3
CAL_RESIDUAL = 0.1e-3
BIAS_SETTLE = 40e-9
TRAINING_CURSORS = range(-3, 8)
BATCH_WORDS = 32

LINE_CARD = {
    "cells": 20,
    "rdc": 0.1, "lext": 300.5e-12, "rskin": 1.5912,
    "skin": [(0.4598, 0.1e9), (0.4428, 0.5e9), (1.1994, 2.5e9), (2.4386, 12.5e9), (6.9145, 62.5e9)],
    "cext": 98.65e-15, "gdiel": 1.5002e-4,
    "dielectric": [(0.1384, 0.1e9), (0.4888, 0.5e9), (2.6225, 2.5e9), (12.2375, 12.5e9), (86.3018, 62.5e9)],
    "tx_pad": 200e-15, "connector_c": 100e-15, "connector_l": 0.45e-9, "rx_pad": 150e-15,
}


# Pulses

def spec_pulse(ui=UI, settle=0.3, step=0.25e-12):
    """Unit-area rectangle of width T convolved with a Gaussian of sigma 0.937 T.

    It is scaled so that a long run of ones settles at `settle` volts, which
    puts its peak near 0.41 settle and keeps every PRBS7 level inside the
    monitor's +-317.5 mV.
    """
    t = np.arange(-12 * ui, 12 * ui + step / 2, step)
    return settle * ui * model.gaussian_rect_pulse(t, ui, 0.937 * ui), t


def _series_impedance(omega, card):
    z = card["rdc"] + 1j * omega * card["lext"]
    for weight, corner in card["skin"]:
        r = card["rskin"] * weight
        l = r / (2 * math.pi * corner)
        z = z + r * 1j * omega * l / (r + 1j * omega * l)
    return z


def _shunt_admittance(omega, card, share):
    y = 1j * omega * share * card["cext"]
    for weight, corner in card["dielectric"]:
        g = share * card["gdiel"] * weight
        c = g / (2 * math.pi * corner)
        y = y + 1 / (1 / g + 1 / (1j * omega * c))
    return y


def _chain(matrices):
    a, b, c, d = (np.ones_like(matrices[0][0]), np.zeros_like(matrices[0][0]),
                  np.zeros_like(matrices[0][0]), np.ones_like(matrices[0][0]))
    for m_a, m_b, m_c, m_d in matrices:
        a, b, c, d = a * m_a + b * m_c, a * m_b + b * m_d, c * m_a + d * m_c, c * m_b + d * m_d
    return a, b, c, d


def line_card_response(freq, card=LINE_CARD, source=50.0, load=50.0, esd=50e-15):
    """One side of the line card ladder from the open-circuit source to the pad, as V_pad / V_source."""
    # Evaluate DC at 1 Hz, where every branch capacitor is open.
    omega = 2 * math.pi * np.maximum(np.asarray(freq, dtype=float), 1.0)
    one, zero = np.ones_like(omega, dtype=complex), np.zeros_like(omega, dtype=complex)

    def series(z):
        return (one, z * one, zero, one)

    def shunt(y):
        return (one, zero, y * one, one)

    stages = [series(source), shunt(1j * omega * card["tx_pad"]),
              shunt(1j * omega * card["connector_c"]), series(1j * omega * card["connector_l"]),
              shunt(1j * omega * card["connector_c"]), shunt(_shunt_admittance(omega, card, 0.5))]
    z_cell = _series_impedance(omega, card)
    for cell in range(1, card["cells"] + 1):
        stages.append(series(z_cell))
        stages.append(shunt(_shunt_admittance(omega, card, 0.5 if cell == card["cells"] else 1.0)))
    stages.append(shunt(1j * omega * card["rx_pad"] + 1j * omega * esd + 1 / load))
    a, _, _, _ = _chain(stages)
    return 1 / a


def ctle_response(freq, peaking_db=8.0, peak_freq=8e9, poles=(12e9, 24e9), gain=1.0):
    """One zero and two poles, the zero placed for the given peaking over DC at peak_freq."""
    s_peak = 1j * peak_freq
    pole_loss = abs(1 + s_peak / poles[0]) * abs(1 + s_peak / poles[1])
    target = 10 ** (peaking_db / 20) * pole_loss
    zero = peak_freq / math.sqrt(target ** 2 - 1)
    s = 1j * np.asarray(freq, dtype=float)
    return gain * (1 + s / zero) / ((1 + s / poles[0]) * (1 + s / poles[1]))


def channel_pulse(ui=UI, swing=0.4, edge=20e-12, ctle_gain=0.72, step=0.25e-12, span=64e-9):
    """Pulse at the sampler input through the line card ladder and the CTLE.

    The driver sends one UI of +-swing per side (open circuit) through 50 ohm
    with trapezoid edges. The response is taken by inverse FFT of the ladder's
    ABCD chain and the CTLE, then trimmed to 8 UI ahead of its peak and 120 UI
    after it, inside one PRBS7 period. Differential, so twice one side. The
    CTLE's DC gain keeps the longest PRBS7 run inside the monitor's range.
    """
    points = int(round(span / step))
    freq = np.fft.rfftfreq(points, step)
    start = 2e-9
    centre = start + edge / 2 + ui / 2
    spectrum = (swing * ui * np.sinc(freq * ui) * np.sinc(freq * edge)
                * np.exp(-2j * math.pi * freq * centre))
    response = line_card_response(freq) * ctle_response(freq, gain=ctle_gain)
    wave = 2 * np.fft.irfft(spectrum * response / step, n=points)
    time = np.arange(points) * step
    peak = time[int(np.argmax(wave))]
    keep = (time >= peak - 8 * ui) & (time <= peak + 120 * ui)
    return wave[keep], time[keep] - peak


def code_instants(p, t, ui=UI, lead=1.3):
    """Absolute sampling instant of each code: 2 UI over 64 codes, code 0 `lead` UI ahead of the peak."""
    peak = t[int(np.argmax(p))]
    return peak - lead * ui + np.arange(CODES) * 2 * ui / CODES


# Wake case

def wake_case(path):
    """Lane options of a wake case written by benches/export_wake_case.py, and the case itself.

    The bias settling time is the slowest over the corners that the case lists.
    """
    case = json.loads(Path(path).read_text())
    options = {
        "p": 1e-6 * np.asarray(case["p_uv"], dtype=float),
        "t": 1e-12 * np.asarray(case["t_ps"], dtype=float),
        "t_code": 1e-12 * np.asarray(case["instants_ps"], dtype=float),
        "ui": 1e-12 * case["ui_ps"],
        "offsets": (1e-3 * case["offset_mv"],) * 5,
        "noise": 1e-3 * case["noise_mv"],
        "tap_step": 1e-3 * case["tap_step_mv"],
        "monitor_step": 1e-3 * case["monitor_step_mv"],
        "bias_settle": 1e-9 * case["bias_settle_ns"][case["bias_settle_corner"]],
    }
    return options, case


# Eye criterion over the training's cursors

def training_eye(p, t, instant, ui=UI):
    cursors = model.cursors(p, t, instant, ui, taps=TRAINING_CURSORS)
    return model.eye_criterion(cursors), cursors


def eye_by_code(p, t, t_code, ui=UI):
    """E of each code over the training's cursors.

    A code's instant counts modulo one UI, because a whole UI only hands each
    bit to the other stream, so each code takes its best instant near the peak.
    """
    peak = t[int(np.argmax(p))]
    eyes = np.empty(CODES)
    for code in range(CODES):
        nearest = t_code[code] + ui * round((peak - t_code[code]) / ui)
        eyes[code] = max(training_eye(p, t, nearest + shift * ui, ui)[0] for shift in (-1, 0, 1))
    return eyes


# Pin codes of the lane's IP

# The interpolator's signi and signq (pi_sign bits 0 and 1) select the positive
# I and Q pairs when high, and code 0 has both high.
QUADRANT_SIGNS = {0: (1, 1), 1: (0, 1), 2: (0, 0), 3: (1, 0)}
TRIM_LIMIT = 31
MONITOR_LIMIT = 127


def decode_code(pi_sign, weight):
    """Interpolator code from the sign pins and the number of cells on Q."""
    signs = (pi_sign & 1, (pi_sign >> 1) & 1)
    quadrant = next(q for q, pair in QUADRANT_SIGNS.items() if pair == signs)
    step = 16 - weight if quadrant % 2 else weight
    return (16 * quadrant + step) % CODES


def encode_code(code):
    """Sign pins and Q weight of a code, as the logic drives them between boundaries."""
    quadrant, step = divmod(code % CODES, 16)
    weight = 16 - step if quadrant % 2 else step
    positive_i, positive_q = QUADRANT_SIGNS[quadrant]
    return positive_i | positive_q << 1, weight


def sign_magnitude(value, bits, limit):
    """Magnitude bits with the sign bit above them, high for a negative value."""
    if abs(value) > limit:
        raise ValueError(f"{value} lies beyond the {bits}-bit magnitude")
    return (int(value < 0) << bits) | abs(int(value))


def from_sign_magnitude(code, bits):
    magnitude = code & ((1 << bits) - 1)
    return -magnitude if code >> bits & 1 else magnitude


def encode_trim(trim):
    """Pins ofs0 to ofs4 and ofsneg of a trim in steps added to the input.

    ofsneg high lowers the sampler's threshold, which adds to the input, so a
    positive trim sets it.
    """
    return sign_magnitude(-trim, 5, TRIM_LIMIT)


def decode_trim(code):
    return -from_sign_magnitude(code & 0x3F, 5)


def encode_monitor(level):
    """Pins mon_th0 to mon_th7 of a monitor threshold in steps, where mon_th7 high lowers it."""
    return sign_magnitude(level, 7, MONITOR_LIMIT)


def decode_monitor(code):
    return from_sign_magnitude(code & 0xFF, 7)


def pack_controls(code=0, tap=0, monitor=0, trims=(0,) * 5, pd=0, div_rst=0, cal_short=0,
                  sel_force=0, sel_value=0, rate=0):
    """Pack lane controls the way the testbench concatenates the logic's outputs."""
    pi_sign, weight = encode_code(code)
    values = {"rate": rate, "div_rst": div_rst, "pd": pd, "cal_short": cal_short,
              "sel_value": sel_value, "sel_force": sel_force, "pi_weight": (1 << weight) - 1,
              "pi_sign": pi_sign, "mon_th": encode_monitor(monitor), "tap_odd": tap, "tap_even": tap,
              "ofs": sum(encode_trim(trim) << (6 * i) for i, trim in enumerate(trims))}
    packed, shift = 0, 0
    for name, width in Controls.FIELDS:
        packed |= values[name] << shift
        shift += width
    return packed


class Controls:
    """Lane controls unpacked from the logic's outputs.

    trims are in steps added to each sampler's input and monitor is the
    monitor's threshold in steps, both read from the pins as the IP reads them.
    """

    FIELDS = [("rate", 1), ("div_rst", 1), ("pd", 1), ("cal_short", 1), ("sel_value", 2),
              ("sel_force", 2), ("pi_weight", 16), ("pi_sign", 2), ("mon_th", 8),
              ("tap_odd", 7), ("tap_even", 7), ("ofs", 30)]

    def __init__(self, packed):
        for name, width in self.FIELDS:
            setattr(self, name, packed & ((1 << width) - 1))
            packed >>= width
        self.weight = bin(self.pi_weight).count("1")
        self.code = decode_code(self.pi_sign, self.weight)
        self.trims = [decode_trim(self.ofs >> (6 * i)) for i in range(5)]
        self.monitor = decode_monitor(self.mon_th)


class Lane:
    """The analog half of the lane, one rx_clk word at a time.

    Decision i is taken at i UI + instant, where the instant follows the
    interpolator code and is unwrapped across the code wrap, so that a full
    turn moves it by one clock period (2 UI). The word's decisions come in
    pairs, the odd stream's first: decision 2 q + 1 - s of the word is stream s
    (0 even, 1 odd), pair q = 4 j + (l + rotation) mod 4, and rx_data bit
    32 s + 8 l + j holds it, as demux line l, bit j. rx_mon bit j is the
    monitor's decision at the instant of even line 3, bit j. The lane delivers
    rotation 0 whatever state its dividers start in; other rotations serve the
    tests of rx_datapath's lock. Samplers 0 to 4 are even +h, even -h, odd +h,
    odd -h and the monitor.
    """

    def __init__(self, p, t, t_code, ui=UI, offsets=(0.0,) * 5, noise=NOISE, jitter=JITTER,
                 residual=CAL_RESIDUAL, bias_settle=BIAS_SETTLE, seed=1, tap_step=TAP_STEP,
                 monitor_step=MONITOR_STEP):
        self.p, self.t = model._check_pulse(p, t)
        self.t_code = np.asarray(t_code, dtype=float)
        self.ui = ui
        self.offsets = np.asarray(offsets, dtype=float)
        self.tap_step = tap_step
        self.monitor_step = monitor_step
        self.noise = noise
        self.jitter = jitter
        self.residual = residual
        self.bias_settle = bias_settle
        self.rng = np.random.default_rng(seed)
        self.bits = period_bits()
        self.symbols = model.symbols(self.bits)
        self.slope_pulse = np.gradient(self.p, self.t)

        self.divider_dead = False
        # divider states (0 to 3) for the coming starts, each drawn at random when none is given
        self.divider_states = []
        self.divider_state = None
        self.drift = 0.0
        self.running = False
        self.powered_at = None
        self.index = 0
        self.rotation = 0
        self.last_decision = 0
        self.unwrapped = None
        self.last_code = None
        self.cache_key = None
        self.controls = None
        self.packed = None
        self.log = []
        self.batch = []
        self.layout = self._layout()
        self.grids = {}

    def _layout(self):
        # rx_data position of every time-ordered decision, for each rotation
        layout = np.empty((4, WORD_BITS), dtype=int)
        for rotation in range(4):
            for stream in range(2):
                for line in range(4):
                    for j in range(8):
                        q = 4 * j + (line + rotation) % 4
                        layout[rotation, 2 * q + 1 - stream] = 32 * stream + 8 * line + j
        return layout

    def instant(self):
        wraps, code = divmod(self.unwrapped, CODES)
        return self.t_code[code] + 2 * self.ui * wraps + self.drift

    def _voltages(self):
        key = (self.unwrapped, self.drift)
        if key != self.cache_key:
            instant = self.instant()
            self.v_period = model.stream_voltages(self.p, self.t, instant, self.ui, self.bits, periodic=True)
            self.slope_period = model.stream_voltages(self.slope_pulse, self.t, instant, self.ui,
                                                      self.bits, periodic=True)
            n = model.cursor_indices(self.t, instant, self.ui)
            self.main_lag = int(n[np.argmax(model.sample_pulse(self.p, self.t, instant + n * self.ui))])
            self.cache_key = key
        return self.v_period, self.slope_period

    def update(self, packed, now):
        """Take the logic's packed controls at time `now` (s). Returns True while rx_clk runs."""
        if packed != self.packed:
            self.packed = packed
            self._drop_batch()
            controls = Controls(packed)
            if self.controls is not None and self.controls.pd and not controls.pd:
                self.powered_at = now
            if self.controls is None and not controls.pd:
                self.powered_at = now
            if self.last_code is None:
                self.unwrapped = controls.code
            else:
                self.unwrapped += (controls.code - self.last_code + 32) % CODES - 32
            self.last_code = controls.code
            self.controls = controls

        runs = not (self.controls.pd or self.controls.div_rst or self.divider_dead)
        if runs and not self.running:
            # The dividers start in any of four states, and the data have moved on. State k
            # shifts every divided clock (the demuxes', the monitor retimer's and the
            # deserialiser's) alike by k periods of the sampler clock, 2k UI, which moves the
            # word boundary in the data and keeps the line order.
            self._drop_batch()
            drawn = int(self.rng.integers(4))
            self.divider_state = self.divider_states.pop(0) if self.divider_states else drawn
            self.index = (int(self.rng.integers(PERIOD)) + 2 * self.divider_state) % PERIOD
        self.running = runs
        return runs

    def set_drift(self, drift):
        self._drop_batch()
        self.drift = drift

    def _drop_batch(self):
        # Words made ahead under old controls are thrown away, and the lane
        # resumes from the first of them.
        if self.batch:
            self.index, self.last_decision = self.batch[0][2], self.batch[0][3]
        self.batch = []

    def word(self, now):
        """Return (rx_data, rx_mon) of the next word, as integers."""
        settled = self.powered_at is not None and now - self.powered_at >= self.bias_settle
        if not settled:
            self._drop_batch()
            self.index = (self.index + WORD_BITS) % PERIOD
            decisions = self.rng.integers(0, 2, WORD_BITS)
            monitor = self.rng.integers(0, 2, MONITOR_BITS)
            self.log.append((now, WORD_BITS))
            return self._pack(decisions[None, :], monitor[None, :])[0]
        if not self.batch:
            self._make_batch()
        data, mon, _, _, errors = self.batch.pop(0)
        self.log.append((now, errors))
        return data, mon

    def _grid(self, words):
        # index arrays of a batch, made once for each batch length
        if words not in self.grids:
            bits = words * WORD_BITS
            steps = np.arange(bits)
            spots = WORD_BITS * np.arange(words)[:, None] + 8 * np.arange(MONITOR_BITS)[None, :]
            self.grids[words] = steps, steps & 1, np.arange(PERIOD + bits) % PERIOD, spots
        return self.grids[words]

    def _make_batch(self, words=BATCH_WORDS):
        c = self.controls
        bits = words * WORD_BITS
        steps, parity, wrap, spots = self._grid(words)
        positions = wrap[self.index:self.index + bits]
        v_period, slope_period = self._voltages()

        # input at each decision
        if c.cal_short:
            v = self.residual * self.symbols[positions]
        else:
            v = v_period[positions] + self.jitter * slope_period[positions] * self.rng.standard_normal(bits)
        v = v + self.noise * self.rng.standard_normal(bits)

        # samplers of each decision's stream, odd for the first of each pair
        stream = 1 - parity
        trims = np.asarray(c.trims, dtype=float) * TRIM_STEP
        level = self.offsets[:4] + trims[:4]
        taps = np.array([c.tap_even, c.tap_odd])[stream] * self.tap_step
        high = v + level[2 * stream] > taps
        low = v + level[2 * stream + 1] > -taps

        # Unrolled mux loop, each stream selected by the other's latest
        # decision. Where both samplers agree, or the select is forced, the
        # decision is known; between them it holds or toggles with the last one.
        force = (c.sel_force >> stream & 1).astype(bool)
        value = (c.sel_value >> stream & 1).astype(bool)
        known = force | (high == low)
        known_value = np.where(force, np.where(value, high, low), high)
        toggles = np.cumsum(~known & ~high & low)
        last = np.maximum.accumulate(np.where(known, steps, -1))
        seen = last >= 0
        anchor = np.maximum(last, 0)
        start = np.where(seen, known_value[anchor], bool(self.last_decision))
        flips = toggles - np.where(seen, toggles[anchor], 0)
        decisions = (start ^ (flips & 1).astype(bool)).astype(int)

        # monitor on even line 3
        threshold = c.monitor * self.monitor_step
        slot = (2 * self.rotation + 7) % 8
        monitor = (v[spots + slot] + self.offsets[4] + trims[4] > threshold).astype(int)

        lagged = (self.index - self.main_lag) % PERIOD
        expected = self.bits[wrap[lagged:lagged + bits]]
        errors = np.count_nonzero((decisions != expected).reshape(words, WORD_BITS), axis=1).tolist()
        packed = self._pack(decisions.reshape(words, WORD_BITS), monitor)
        previous = [self.last_decision] + decisions[WORD_BITS - 1:-1:WORD_BITS].tolist()
        self.batch = [(data, mon, (self.index + WORD_BITS * k) % PERIOD, previous[k], errors[k])
                      for k, (data, mon) in enumerate(packed)]
        self.index = (self.index + bits) % PERIOD
        self.last_decision = int(decisions[-1])

    def _pack(self, decisions, monitor):
        placed = np.empty_like(decisions)
        placed[:, self.layout[self.rotation]] = decisions
        data = np.packbits(placed.astype(np.uint8), axis=1, bitorder="little")
        mon = np.packbits(np.asarray(monitor, dtype=np.uint8), axis=1, bitorder="little")
        return list(zip(data.view("<u8")[:, 0].tolist(), mon[:, 0].tolist()))
