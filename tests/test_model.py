# Model tests

import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tacklane import measure, model
from tacklane.prbs import period_bits, prbs7

UI = 62.5e-12
SWING = 0.3


def kasper_pulse(T=1.0, step=1e-3):
    t = np.arange(-12 * T, 12 * T + step / 2, step)
    return model.gaussian_rect_pulse(t, T, 0.937 * T), t


def lane_pulse():
    # Scale the unit-area pulse so that a long run of ones settles at 300 mV.
    t = np.arange(-10 * UI, 10 * UI, 0.25e-12)
    return SWING * UI * model.gaussian_rect_pulse(t, UI, 0.937 * UI), t


def flat_pulse(amplitude=0.2, rise=20e-12):
    t = np.arange(-3 * UI, 3 * UI, 0.1e-12)
    rising = np.clip((t + UI / 2 + rise / 2) / rise, 0, 1)
    falling = np.clip((t - UI / 2 + rise / 2) / rise, 0, 1)
    return amplitude * (rising - falling), t


def lane_codes():
    return -1.3 * UI + np.arange(model.CODES) * 2 * UI / model.CODES


# Known answers from "Equalization of Multimode Optical Fiber Systems" (Bell System Technical Journal, 1982)

def test_eye_opening_of_gaussian_rectangle():
    # the training's own criterion and cursor set
    p, t = kasper_pulse()
    assert list(model.CURSORS) == list(range(-3, 8))
    centre = model.eye_criterion(model.cursors(p, t, 0.0, 1.0))
    early_cursors = model.cursors(p, t, -0.5, 1.0)
    early = model.eye_criterion(early_cursors)
    print(f"E at the centre {centre:.4f}, 0.5 T early {early:.4f}")
    assert centre == pytest.approx(0.055, abs=0.002)
    assert early == pytest.approx(0.071, abs=0.002)

    # check the cursors of section 4.4 sampled 0.5 T early
    assert early_cursors[0] == pytest.approx(0.357, abs=1e-3)
    assert early_cursors[1] == pytest.approx(0.357, abs=1e-3)
    assert early_cursors[-1] == pytest.approx(0.127, abs=1e-3)
    assert early_cursors[2] == pytest.approx(0.127, abs=1e-3)


def test_pulse_has_unit_area():
    p, t = kasper_pulse()
    assert np.trapezoid(p, t) == pytest.approx(1.0, abs=1e-6)


def test_q_for_1e9():
    print(f"BER at Q = 5.99781: {model.ber_from_q(5.99781):.6e}")
    assert model.ber_from_q(5.99781) == pytest.approx(1e-9, rel=1e-4)
    assert model.q_from_ber(1e-9) == pytest.approx(5.99781, rel=1e-4)
    assert model.ber_from_q(model.q_from_ber(1e-12)) == pytest.approx(1e-12, rel=1e-6)


@pytest.mark.parametrize("alpha, T", [(0.937, 1.0), (0.25, 1.0), (0.5, 62.5e-12)])
def test_gaussian_6db_bandwidth(alpha, T):
    bandwidth = model.gaussian_6db_bandwidth(alpha, T)
    print(f"alpha {alpha}: f6dB alpha T = {bandwidth * alpha * T:.5f}")
    assert bandwidth == pytest.approx(0.1874 / (alpha * T), rel=1e-3)


def test_eye_criterion_drops_only_r1():
    r = {-1: -0.02, 0: 0.30, 1: 0.15, 2: 0.03, 3: -0.01}
    assert model.eye_criterion(r) == pytest.approx(0.24)
    r[1] = 0.9
    assert model.eye_criterion(r) == pytest.approx(0.24)


# Conditional-mean cursors

@pytest.mark.parametrize("instant", [0.0, -0.5 * UI, -0.25 * UI])
def test_conditional_cursors_match_pulse(instant):
    p, t = lane_pulse()
    direct = model.cursors(p, t, instant, UI)
    measured = model.conditional_cursors(p, t, instant, UI)
    total = sum(model.cursors(p, t, instant, UI, range(-10, 11)).values())
    for n in model.CURSORS:
        print(f"r{n}: pulse {direct[n] * 1e3:.2f} mV, conditional mean {measured[n] * 1e3:.2f} mV")
        assert measured[n] == pytest.approx(direct[n], abs=model.MONITOR_STEP)

        # PRBS7 pulls each estimate by the other cursors over 126
        expected = direct[n] - (total - direct[n]) / 126
        assert measured[n] == pytest.approx(expected, abs=0.5 * model.MONITOR_STEP)


def test_conditional_cursors_ignore_monitor_offset():
    p, t = lane_pulse()
    plain = model.conditional_cursors(p, t, -0.5 * UI, UI)
    shifted = model.conditional_cursors(p, t, -0.5 * UI, UI, offset=8e-3)
    for n in model.CURSORS:
        assert shifted[n] == pytest.approx(plain[n], abs=model.MONITOR_STEP)


# Bits and decisions

def test_stream_voltages_are_superposition():
    p, t = lane_pulse()
    bits = prbs7(40)
    s = 2 * bits - 1
    instant = -0.3 * UI
    v = model.stream_voltages(p, t, instant, UI, bits)
    for k in (0, 7, 39):
        expected = sum(s[j] * np.interp(instant + (k - j) * UI, t, p, left=0, right=0)
                       for j in range(bits.size))
        assert v[k] == pytest.approx(expected, abs=1e-12)


def test_unrolled_tap_removes_postcursor():
    p, t = lane_pulse()
    bits = np.tile(period_bits(), 4)
    instant = -0.3 * UI
    r1 = model.cursors(p, t, instant, UI)[1]
    _, decisions = model.simulate_bits(p, t, instant, UI, bits, r1, periodic=True,
                                       previous=bits[-1])
    assert np.array_equal(decisions, bits)

    # show that the same eye is closed without the tap
    _, decisions = model.simulate_bits(p, t, instant, UI, bits, 0.0, periodic=True)
    assert np.count_nonzero(decisions != bits) > 0


def test_offset_beyond_eye_gives_errors():
    p, t = lane_pulse()
    bits = np.tile(period_bits(), 2)
    instant = -0.3 * UI
    r1 = model.cursors(p, t, instant, UI)[1]
    _, decisions = model.simulate_bits(p, t, instant, UI, bits, r1, offset=0.04, periodic=True)
    assert np.count_nonzero(decisions != bits) > 0


# Training

def direct_table(p, t, instants):
    return np.array([model.eye_criterion(model.cursors(p, t, instant, UI))
                     for instant in instants])


def check_training(result, p, t, t_code):
    code, h_code, best, table, instant = result
    wrap = round((instant - t_code[code]) / (2 * UI))
    instants = t_code + 2 * UI * wrap
    direct = direct_table(p, t, instants)
    direct_best = int(np.argmax(direct))
    print(f"chosen code {code} at {instant / UI:+.3f} UI, E {best * 1e3:.1f} mV, "
          f"h {h_code * 2} mV, direct best code {direct_best}")

    assert instant < 0
    assert instant == pytest.approx(t_code[code] + 2 * UI * wrap)
    assert min((code - direct_best) % 64, (direct_best - code) % 64) <= 1
    assert best == pytest.approx(table[code])
    assert h_code * model.TAP_STEP == pytest.approx(model.cursors(p, t, instant, UI)[1],
                                                    abs=model.TAP_STEP + model.MONITOR_STEP)


def test_train_picks_phase_ahead_of_peak():
    p, t = lane_pulse()
    t_code = lane_codes()
    result = model.train(p, t, t_code, UI)
    check_training(result, p, t, t_code)


def test_train_keeps_code_ahead_of_centre():
    p, t = lane_pulse()
    _, _, _, table, instant = model.train(p, t, lane_codes(), UI)
    centre = t[int(np.argmax(p))]
    print(f"kept instant {(instant - centre) / UI:+.3f} UI from the pulse centre")
    assert instant < centre - 0.2 * UI


def test_short_cursor_set_would_sample_at_centre():
    # r-1 to r3 alone prefer the centre, which is why training sums r-3 to r7
    p, t = kasper_pulse()
    short = range(-1, 4)
    centre = model.eye_criterion(model.cursors(p, t, 0.0, 1.0, short))
    early = model.eye_criterion(model.cursors(p, t, -0.5, 1.0, short))
    assert centre == pytest.approx(0.110, abs=0.002)
    assert early == pytest.approx(0.088, abs=0.002)


def test_train_from_eye_crossing():
    p, t = lane_pulse()
    t_code = lane_codes()
    crossing = int(np.argmin(np.abs(t_code - 0.5 * UI)))
    result = model.train(p, t, t_code, UI, start_code=crossing)
    check_training(result, p, t, t_code)
    assert abs(result[0] - model.train(p, t, t_code, UI)[0]) <= 1


def test_train_fails_on_closed_eye():
    t = np.arange(-16 * UI, 16 * UI, 0.25e-12)
    p = SWING * UI * model.gaussian_rect_pulse(t, UI, 2.5 * UI)
    with pytest.raises(RuntimeError):
        model.train(p, t, lane_codes(), UI)


def test_train_rejects_short_code_table():
    p, t = lane_pulse()
    with pytest.raises(ValueError):
        model.train(p, t, lane_codes()[:63], UI)


# Eye prediction

def test_predict_eye_without_isi():
    p, t = flat_pulse(amplitude=0.2)
    bits = np.tile(period_bits(), 2)
    height, width = model.predict_eye(p, t, 0.0, UI, bits, 0.0, measured=slice(1, 250))
    assert height == pytest.approx(0.4)
    assert width == pytest.approx(1.0, abs=5e-3)


def eye_case():
    """The lane pulse sampled 0.3 UI early, with its tap, on 300 PRBS7 bits."""
    p, t = lane_pulse()
    instant = -0.3 * UI
    return p, t, prbs7(300), instant, model.cursors(p, t, instant, UI)[1], np.arange(20, 280)


def test_predict_eye_agrees_with_measurement():
    p, t, bits, instant, h, measured = eye_case()
    height, width = model.predict_eye(p, t, instant, UI, bits, h, measured=measured)

    # build the waveform that a transient would give and measure it
    times = np.arange(0.0, bits.size * UI, 0.1e-12)
    s = 2 * bits - 1
    waveform = np.zeros_like(times)
    for j in range(bits.size):
        waveform += s[j] * np.interp(times - j * UI, t, p, left=0.0, right=0.0)
    sample_times = measured * UI + instant
    measured_height = measure.eye_height(np.interp(sample_times, times, waveform),
                                         bits[measured], h, bits[measured - 1])
    measured_width = measure.eye_width(times, waveform, sample_times, bits[measured],
                                       bits[measured - 1], h, UI)
    print(f"model {height * 1e3:.2f} mV {width:.4f} UI, "
          f"waveform {measured_height * 1e3:.2f} mV {measured_width:.4f} UI")
    assert height == pytest.approx(measured_height, abs=1e-5)
    assert width == pytest.approx(measured_width, abs=2e-3)
    assert 0 < width < 1


def test_predict_eye_needs_previous_bit():
    p, t = lane_pulse()
    with pytest.raises(ValueError):
        model.predict_eye(p, t, 0.0, UI, prbs7(50), 0.0, measured=slice(0, 40))


# Statistical eye

def test_opening_without_isi_loses_only_jitter_tails():
    p, t = flat_pulse()
    phases = model.phase_grid(0.0, UI, 1001)
    sigma_t = 0.5e-12
    opening = model.opening_ui(p, t, phases, UI, 0.0, sigma_v=0.0, sigma_t=sigma_t)

    # only the 64 transitions of the 127 patterns can fail at an edge
    expected = 1 - 2 * sigma_t * model.q_from_ber(1e-12 * 127 / 64) / UI
    print(f"opening {opening:.4f} UI, expected {expected:.4f} UI")
    assert opening == pytest.approx(expected, abs=2e-3)

    doubled = model.opening_ui(p, t, phases, UI, 0.0, sigma_v=0.0, sigma_t=2 * sigma_t)
    assert 1 - doubled == pytest.approx(2 * (1 - opening), rel=0.03)


def test_opening_shrinks_with_noise():
    p, t = lane_pulse()
    code, h_code, _, _, instant = model.train(p, t, lane_codes(), UI)
    phases = model.phase_grid(instant, UI)
    h = h_code * model.TAP_STEP
    nominal = model.opening_ui(p, t, phases, UI, h)
    quiet = model.opening_ui(p, t, phases, UI, h, sigma_v=1e-3, sigma_t=0.25e-12)
    noisy = model.opening_ui(p, t, phases, UI, h, sigma_v=4e-3, sigma_t=1e-12)
    print(f"openings: half noise {quiet:.3f}, nominal {nominal:.3f}, double noise {noisy:.3f} UI")
    assert quiet > nominal > noisy
    assert nominal > 0


def test_ber_by_phase_centre_of_open_eye():
    p, t = flat_pulse()
    rates = model.ber_by_phase(p, t, np.array([0.0, 0.5 * UI]), UI, 0.0)
    assert rates[0] < 1e-30
    assert rates[1] == pytest.approx(0.25, abs=0.01)


def test_opening_rejects_unordered_phases():
    p, t = flat_pulse()
    with pytest.raises(ValueError):
        model.opening_ui(p, t, np.array([0.0, -1e-12, 1e-12]), UI, 0.0)


def test_q_rejects_bad_ber():
    for ber in (0.0, 0.6, -1e-12):
        with pytest.raises(ValueError):
            model.q_from_ber(ber)
    assert math.isfinite(model.q_from_ber(0.4))


# Tail beyond the record

def slow_pulse(ripple=0.0, tau_ui=30.0, sign=1.0, record_ui=60, ui=62.5e-12):
    """A peak at 4 UI, then a slow exponential tail of 4 mV at the first cursor, with a period-two ripple."""
    t = np.arange(0.0, record_ui * ui, 1e-12)
    k = (t - 4 * ui) / ui
    tail = sign * 4e-3 * np.exp(-np.clip(k, 0, None) / tau_ui) + ripple * np.cos(np.pi * k)
    peak = 0.2 * np.exp(-0.5 * ((t - 4 * ui) / (0.6 * ui)) ** 2)
    return np.where(k < 1, peak, tail + peak), t, ui


def test_tail_fit_extends_a_slow_tail_under_a_period_two_ripple():
    p, t, ui = slow_pulse(ripple=0.2e-3)
    tail = model.fit_tail(p, t, ui)
    assert tail is not None
    extended, times, beyond = model.extend_pulse(p, t, tail, ui, 400)
    last = 56
    true_beyond = 4e-3 * np.sum(np.exp(-(last + np.arange(1, 401)) / 30.0))
    assert abs(beyond - true_beyond) < 0.05 * true_beyond
    assert times[-1] > t[-1] + 399 * ui
    assert abs(float(np.interp(t[-1] + 100 * ui, times, extended))
               - 4e-3 * np.exp(-(t[-1] / ui - 4 + 100) / 30.0)) < 0.05e-3


def test_tail_fit_takes_a_ripple_that_flips_single_cursors():
    p, t, ui = slow_pulse(ripple=0.3e-3, tau_ui=18.0)
    cursors = np.interp(4 * ui + ui * np.arange(40, 56), t, p)
    assert np.any(cursors < 0) and np.any(cursors > 0)
    tail = model.fit_tail(p, t, ui)
    expected = 4e-3 * np.exp(-(t[-1] / ui - 4) / 18.0)
    assert abs(float(tail(t[-1])) - expected) < 0.1 * expected


def test_tail_fit_keeps_a_negative_tail():
    p, t, ui = slow_pulse(ripple=0.1e-3, sign=-1.0)
    tail = model.fit_tail(p, t, ui)
    assert tail(t[-1]) < 0


def test_tail_below_limit_is_not_extended():
    p, t, ui = slow_pulse(tau_ui=5.0)
    assert model.fit_tail(p, t, ui) is None
    extended, times, beyond = model.extend_pulse(p, t, None, ui, 400)
    assert beyond == 0.0 and times.size == t.size


def test_growing_tail_is_refused_with_its_reason():
    p, t, ui = slow_pulse(tau_ui=-80.0)
    with pytest.raises(model.TailError, match="does not decay"):
        model.fit_tail(p, t, ui)


def test_tail_that_changes_sign_is_refused():
    p, t, ui = slow_pulse(tau_ui=1e9)
    k = (t - 4 * ui) / ui
    p = np.where(k > 50, p - 8e-3, p)
    with pytest.raises(model.TailError, match="changes sign"):
        model.fit_tail(p, t, ui)


def test_short_record_is_refused():
    p, t, ui = slow_pulse(record_ui=12)
    with pytest.raises(model.TailError, match="cursors after the peak"):
        model.fit_tail(p, t, ui)


def test_eye_prediction_slip_is_caught(tmp_path):
    """The planted model slip, applied to a copy of the model, fails the eye prediction's known answer."""
    copy = tmp_path / "tacklane"
    shutil.copytree(Path(model.__file__).parent, copy)
    patch = Path(__file__).parent / "faults" / "model_eye_off_by_one.patch"
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("slipped_model", copy / "model.py")
    slipped = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(slipped)

    p, t, bits, instant, h, measured = eye_case()
    height, _ = model.predict_eye(p, t, instant, UI, bits, h, measured=measured)
    slipped_height, _ = slipped.predict_eye(p, t, instant, UI, bits, h, measured=measured)
    assert abs(slipped_height - height) > 0.2 * abs(height)
