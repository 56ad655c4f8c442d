# Logic cases against the lane model

import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from tacklane import lane_model, model, prbs

REFCLK_NS = 8
RX_CLK_NS = 4
WORD_NS = 8
DRIFT_UI = 0.05
WAKE_CASES = Path(__file__).resolve().parents[1] / "cases"

CONTROL, OVERRIDE, SEARCH, TIMING, STATUS, TIMEOUTS, RESULT, EYE, ERRORS, CURSOR, SELECT, TRIM, BUS = range(13)
TIMING_DEFAULT = 0xFFFF0408
CURSOR_UNIT = 2.5e-3 / (8064 * 127)

STATES = ["IDLE", "BIAS", "DIVRST", "CLKCHK", "CAL", "COARSE", "SWEEP", "WALK", "ALIGN", "WAKE",
          "DONE", "SLEEP", "FAIL"]
STATE = {name: code for code, name in enumerate(STATES)}


def signed(value, width=32):
    return value - (1 << width) if value >> (width - 1) else value


class Bench:
    """Clocks, reset, register bus and lane model around the logic."""

    def __init__(self, dut, lane, case):
        self.dut = dut
        self.lane = lane
        self.case = case
        self.checks = []
        self.figures = {}
        self.bus_busy = False

    def log(self, text):
        self.dut._log.info(text)

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self.checks.append({"name": name, "passed": passed, "detail": str(detail)})
        self.log(f"{'pass' if passed else 'FAIL'}: {name} {detail}")

    def save(self):
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps({"case": self.case, "checks": self.checks,
                                         "figures": self.figures}) + "\n")
        failed = [c["name"] for c in self.checks if not c["passed"]]
        assert not failed, f"failed checks: {failed}"

    async def start(self, run_lane=True):
        dut = self.dut
        dut.rst_n.value = 0
        dut.rx_clk_enable.value = 0
        dut.lane_word.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.reg_write.value = 0
        dut.reg_read.value = 0
        dut.rx_clk_free.value = 0
        Clock(dut.refclk, REFCLK_NS, unit="ns", impl="gpi").start()
        await Timer(1300, unit="ps")
        Clock(dut.rx_clk_free, RX_CLK_NS, unit="ns", impl="gpi").start()
        if run_lane:
            cocotb.start_soon(self.drive_lane())
        self.rx_words = []
        cocotb.start_soon(self.watch_rx_word())
        await self.reset()

    async def reset(self):
        self.dut.rst_n.value = 0
        for _ in range(4):
            await RisingEdge(self.dut.refclk)
        self.dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(self.dut.refclk)

    async def drive_lane(self):
        # Hand the lane the controls on each falling edge of the free clock and
        # write its next word at once, for the following rising edge. The
        # controls are read only after they change and the clocks are toggled
        # by the simulator, because both cost more than the lane model itself.
        dut, lane = self.dut, self.lane
        self.packed = int(dut.controls.value)
        cocotb.start_soon(self.follow_controls())
        edge = dut.rx_clk_free.falling_edge
        enable, word = dut.rx_clk_enable, dut.lane_word
        running = None
        self.words = 0
        self.stopped = []
        while True:
            await edge
            now = get_sim_time("ns") * 1e-9
            runs = lane.update(self.packed, now)
            if runs != running:
                enable.value = int(runs)
                running = runs
            if runs:
                data, mon = lane.word(now)
                word.set(Immediate((mon << 64) | data))
                self.words += 1
            else:
                self.stopped.append(now)

    async def watch_rx_word(self):
        # each 128-bit word on rx_word, judged right or wrong as it comes
        dut = self.dut
        previous = None
        while True:
            await RisingEdge(dut.rx_word_clk)
            await ReadOnly()
            now = get_sim_time("ns")
            value = dut.rx_word.value
            word = int(value) if value.is_resolvable else None
            follows = previous is not None and now - previous[0] <= 1.5 * WORD_NS
            right = word is not None and prbs.is_prbs7_run(word, 128, previous[1] if follows else None)
            self.rx_words.append((now * 1e-9, right))
            previous = (now, word) if right else None

    async def follow_controls(self):
        controls = self.dut.controls
        while True:
            await controls.value_change
            await ReadOnly()
            self.packed = int(controls.value)

    async def write(self, address, value):
        dut = self.dut
        while self.bus_busy:
            await RisingEdge(dut.refclk)
        self.bus_busy = True
        await FallingEdge(dut.refclk)
        dut.reg_address.value = address
        dut.reg_write_data.value = value & 0xFFFFFFFF
        dut.reg_write.value = 1
        await FallingEdge(dut.refclk)
        dut.reg_write.value = 0
        self.bus_busy = False

    async def read(self, address):
        dut = self.dut
        while self.bus_busy:
            await RisingEdge(dut.refclk)
        self.bus_busy = True
        await FallingEdge(dut.refclk)
        dut.reg_address.value = address
        dut.reg_read.value = 1
        await FallingEdge(dut.refclk)
        dut.reg_read.value = 0
        value = int(dut.reg_read_data.value)
        self.bus_busy = False
        return value

    async def state(self):
        return (await self.read(STATUS)) & 0xF

    async def wait_for_state(self, wanted, limit_us, poll_ns=1000):
        """Poll until the sequencer is in one of the wanted states; returns the state or None."""
        wanted = {STATE[name] for name in wanted}
        for _ in range(int(limit_us * 1000 / poll_ns)):
            state = await self.state()
            if state in wanted:
                return state
            await Timer(poll_ns, unit="ns")
        return None

    async def train(self, limit_us, search=None):
        if search is not None:
            await self.write(SEARCH, search)
        await self.write(CONTROL, 1)
        start = get_sim_time("ns")
        state = await self.wait_for_state(["DONE", "FAIL"], limit_us)
        elapsed = (get_sim_time("ns") - start) / 1000
        self.log(f"training ended in {STATES[state] if state is not None else 'no state'} after {elapsed:.1f} us")
        return state

    async def result(self):
        value = await self.read(RESULT)
        return {"code": value & 0x3F, "tap": (value >> 8) & 0x7F, "coarse": (value >> 16) & 0x3F}

    async def status(self):
        value = await self.read(STATUS)
        return {"state": value & 0xF, "trained": (value >> 5) & 1, "lock": (value >> 6) & 1,
                "no_eye": (value >> 7) & 1, "exhausted": (value >> 12) & 0x1F,
                "trains": (value >> 28) & 0xF}

    async def trims(self):
        value = await self.read(TRIM)
        return [signed((value >> (6 * i)) & 0x3F, 6) for i in range(5)]


def spec_lane(**options):
    p, t = lane_model.spec_pulse()
    return lane_model.Lane(p, t, lane_model.code_instants(p, t), **options)


def channel_lane(**options):
    p, t = lane_model.channel_pulse()
    return lane_model.Lane(p, t, lane_model.code_instants(p, t), **options)


def wake_case():
    """The lane options and contents of the one wake case in tests/cases."""
    found = sorted(WAKE_CASES.glob("wake_*.json"))
    if len(found) != 1:
        raise RuntimeError(f"expected one wake case in {WAKE_CASES}, found {[path.name for path in found]}")
    return lane_model.wake_case(found[0])


def crossing_code(lane):
    # code whose instant lies half a UI after the pulse peak, on the eye crossing
    peak = lane.t[int(np.argmax(lane.p))]
    phase = (lane.t_code - peak - 0.5 * lane.ui) / (2 * lane.ui)
    return int(np.argmin(np.abs(phase - np.round(phase))))


async def check_training(bench, state, label):
    """Checks shared by every training: DONE, E within one code of the model's best, clean data."""
    lane = bench.lane
    bench.check(f"{label}: training reaches DONE", state == STATE["DONE"],
                STATES[state] if state is not None else "no end")
    if state != STATE["DONE"]:
        return None

    result = await bench.result()
    eyes = lane_model.eye_by_code(lane.p, lane.t, lane.t_code + lane.drift, lane.ui)
    best = int(np.argmax(eyes))
    floor = min(eyes[(best - 1) % 64], eyes[(best + 1) % 64])
    code = result["code"]
    reported = signed(await bench.read(EYE)) * CURSOR_UNIT
    bench.log(f"{label}: code {code} (model best {best}), E {1e3 * eyes[code]:.2f} mV in the model, "
              f"{1e3 * reported:.2f} mV measured, best {1e3 * eyes[best]:.2f} mV, h code {result['tap']}")
    bench.check(f"{label}: E within one code of the model's best", eyes[code] >= floor - 1e-9,
                f"code {code}, best {best}")
    bench.figures[f"{label}_code_distance"] = int(min((code - best) % 64, (best - code) % 64))

    # let the checker run
    await Timer(2000, unit="ns")
    errors = await bench.read(ERRORS)
    status = await bench.status()
    bench.check(f"{label}: checker locked with no errors", status["lock"] == 1 and errors == 0,
                f"lock {status['lock']}, errors {errors}")
    return result


# Reset

@cocotb.test()
async def reset_outputs(dut):
    bench = Bench(dut, spec_lane(), "reset")
    await bench.start(run_lane=False)
    for _ in range(10):
        await RisingEdge(dut.refclk)
    unknown = 0
    for name in ("controls", "reg_read_data", "rx_word", "rx_word_clk"):
        text = str(getattr(dut, name).value).lower()
        count = sum(text.count(letter) for letter in "xzuw-")
        unknown += count
        bench.log(f"{name}: {count} unknown bits")
    bench.figures["reset_unknown_bits"] = unknown
    bench.check("no output bit X or Z after reset", unknown == 0, f"{unknown} bits")

    # code 0 takes both positive interpolator pairs, and every trim and the monitor sit at zero
    if unknown == 0:
        controls = lane_model.Controls(int(dut.controls.value))
        bench.check("both sign pins high after reset", controls.pi_sign == 0b11 and controls.weight == 0,
                    f"pi_sign {controls.pi_sign:02b}, weight {controls.weight}")
        bench.check("trim and monitor pins zero after reset", controls.ofs == 0 and controls.mon_th == 0,
                    f"ofs {controls.ofs:#x}, mon_th {controls.mon_th:#x}")
    bench.save()


# Register block

@cocotb.test()
async def bad_register_access(dut):
    bench = Bench(dut, spec_lane(), "registers")
    await bench.start(run_lane=False)
    writable = {CONTROL: 0, OVERRIDE: 0, SEARCH: 0x00200100, TIMING: TIMING_DEFAULT, SELECT: 0}
    for address, value in writable.items():
        read = await bench.read(address)
        bench.check(f"reset value of register {address}", read == value, f"{read:#x}")

    async def unchanged(label):
        for address, value in writable.items():
            read = await bench.read(address)
            if read != value:
                bench.check(f"{label}: register {address} unchanged", False, f"{read:#x}")
                return
        bench.check(f"{label}: every register unchanged", True)

    # unknown address
    await bench.write(0x1F, 0xFFFFFFFF)
    bench.check("write to unknown address sets the error bit", await bench.read(BUS) == 1)
    await unchanged("unknown address")
    await bench.write(BUS, 1)
    bench.check("error bit clears", await bench.read(BUS) == 0)

    # read-only register
    status = await bench.read(STATUS)
    await bench.write(STATUS, 0xFFFFFFFF)
    bench.check("write to a status register sets the error bit", await bench.read(BUS) == 1)
    bench.check("status unchanged", await bench.read(STATUS) == status)
    await unchanged("read-only address")
    await bench.write(BUS, 1)

    # unknown read
    await bench.read(0x0D)
    bench.check("read of unknown address sets the error bit", await bench.read(BUS) == 1)
    await bench.write(BUS, 1)

    # a good write
    await bench.write(SEARCH, 0x00080105)
    bench.check("good write lands", await bench.read(SEARCH) == 0x00080105)
    bench.check("good write leaves the error bit clear", await bench.read(BUS) == 0)
    bench.save()


# Offset calibration

async def calibrate(bench, offsets, label, limit_us=400):
    await bench.write(CONTROL, 1)
    state = await bench.wait_for_state(["COARSE", "SWEEP", "WALK", "ALIGN", "DONE", "FAIL"], limit_us)
    bench.check(f"{label}: calibration ends and training goes on",
                state is not None and state != STATE["FAIL"], STATES[state] if state is not None else "none")
    trims = await bench.trims()
    pins = lane_model.Controls(int(bench.dut.controls.value)).trims
    bench.check(f"{label}: trim pins read as the TRIM register", pins == trims, f"pins {pins}, register {trims}")
    status = await bench.status()
    residual = [1e3 * (offset + trim * lane_model.TRIM_STEP) for offset, trim in zip(offsets, trims)]
    bench.log(f"{label}: trims {trims}, residual offsets {np.round(residual, 2).tolist()} mV, "
              f"exhausted {status['exhausted']:05b}")
    return trims, residual, status


@cocotb.test()
async def calibration_same_sign(dut):
    offsets = (10e-3, 10e-3, -10e-3, -10e-3, 0.0)
    bench = Bench(dut, spec_lane(offsets=offsets, seed=7), "calibration_same_sign")
    await bench.start()
    _, residual, status = await calibrate(bench, offsets, "same-sign offsets")
    for sampler, value in enumerate(residual):
        bench.check(f"sampler {sampler} within one trim step", abs(value) <= 1e3 * lane_model.TRIM_STEP,
                    f"{value:.2f} mV")
    bench.check("no exhausted flag", status["exhausted"] == 0, f"{status['exhausted']:05b}")
    bench.save()


@cocotb.test()
async def calibration_live_data(dut):
    offsets = (7e-3, -12e-3, 3e-3, -5e-3, 9e-3)
    lane = channel_lane(offsets=offsets, residual=1e-3, seed=8)
    bench = Bench(dut, lane, "calibration_live_data")
    await bench.start()
    _, residual, status = await calibrate(bench, offsets, "live data, 1 mV residual")
    for sampler, value in enumerate(residual):
        bench.check(f"sampler {sampler} within one trim step", abs(value) <= 1e3 * lane_model.TRIM_STEP,
                    f"{value:.2f} mV")
    bench.check("no exhausted flag", status["exhausted"] == 0, f"{status['exhausted']:05b}")
    bench.save()


@cocotb.test()
async def calibration_beyond_range(dut):
    offsets = (0.0, 0.0, 0.0, 80e-3, 0.0)
    bench = Bench(dut, spec_lane(offsets=offsets, seed=9), "calibration_beyond_range")
    await bench.start()
    trims, _, status = await calibrate(bench, offsets, "80 mV on odd -h")
    flagged = (status["exhausted"] >> 3) & 1
    bench.figures["cal_exhausted_flagged"] = flagged
    bench.check("exhausted flag raised on odd -h", flagged == 1, f"{status['exhausted']:05b}")
    bench.check("no other flag", status["exhausted"] & ~0b01000 == 0, f"{status['exhausted']:05b}")
    bench.check("trim held at its end", trims[3] == -lane_model.TRIM_LIMIT, str(trims[3]))
    bench.save()


# Phase search

@cocotb.test()
async def training_spec_pulse(dut):
    bench = Bench(dut, spec_lane(seed=11), "training_spec_pulse")
    await bench.start()
    state = await bench.train(1500)
    await check_training(bench, state, "specification pulse")
    bench.save()


@cocotb.test()
async def training_from_crossing(dut):
    lane = spec_lane(seed=12)
    bench = Bench(dut, lane, "training_from_crossing")
    await bench.start()
    start = crossing_code(lane)

    # the eye at the start code is closed while h is still zero
    instant = lane.t_code[start]
    _, decisions = model.simulate_bits(lane.p, lane.t, instant, lane.ui, lane.bits, 0.0, periodic=True)
    closed = min(np.count_nonzero(decisions != np.roll(lane.bits, lag)) for lag in range(-8, 9))
    bench.log(f"start code {start} on the eye crossing, {closed} of 127 bits wrong with h = 0")
    bench.check("eye closed at the start code with h = 0", closed > 0, f"{closed} errors")

    state = await bench.train(1500, search=0x00200100 | start)
    await check_training(bench, state, "start on the crossing")
    bench.save()


@cocotb.test()
async def cursors_known_answer(dut):
    lane = spec_lane(noise=0.0, jitter=0.0, seed=13)
    bench = Bench(dut, lane, "cursors_known_answer")
    await bench.start()

    # full monitor resolution, two codes either side
    state = await bench.train(1500, search=0x00020000)
    bench.check("training reaches DONE", state == STATE["DONE"], STATES[state] if state is not None else "none")
    if state == STATE["DONE"]:
        result = await bench.result()
        measured = {}
        for index, lag in enumerate(lane_model.TRAINING_CURSORS):
            await bench.write(SELECT, index)
            measured[lag] = signed(await bench.read(CURSOR)) * CURSOR_UNIT

        # Lag 0 is the bit that the data samplers decided where the coarse
        # scan locked the reference, which the sweep then held.
        offset = (result["code"] - result["coarse"] + 32) % 64 - 32
        instant = lane.instant()
        coarse = instant - offset * 2 * lane.ui / lane_model.CODES
        lags = np.arange(-8, 9)
        lag = int(lags[np.argmax(np.interp(coarse + lags * lane.ui, lane.t, lane.p))])
        own = model.cursors(lane.p, lane.t, instant + lag * lane.ui, lane.ui, lane_model.TRAINING_CURSORS)
        worst = max(abs(measured[n] - own[n]) for n in own)
        for n in lane_model.TRAINING_CURSORS:
            error = measured[n] - own[n]
            bench.log(f"r{n}: measured {1e3 * measured[n]:.2f} mV, pulse {1e3 * own[n]:.2f} mV")
            bench.check(f"r{n} within one monitor step", abs(error) <= lane_model.MONITOR_STEP,
                        f"{1e3 * error:+.2f} mV")
        bench.figures["cursor_error_mv"] = 1e3 * worst
    bench.save()


# Idle and wake

async def idle_and_wake(bench, step, label, divider_state=None):
    """Sleep, move the sampling phase by step (s) and wake; returns (words, retrains, lost words).

    With divider_state, the dividers start in that state at every start of this wake.
    """
    lane = bench.lane
    before = await bench.status()
    result = await bench.result()
    await bench.write(CONTROL, 2)
    state = await bench.wait_for_state(["SLEEP"], 20)
    bench.check(f"{label}: idle reaches SLEEP", state == STATE["SLEEP"])
    controls = lane_model.Controls(int(bench.dut.controls.value))
    bench.check(f"{label}: pd asserted", controls.pd == 1)

    # rx_clk must stay stopped through idle
    edges = 0
    for _ in range(100):
        await Timer(10, unit="ns")
        edges += int(lane.running)
    bench.check(f"{label}: rx_clk stopped while idle", edges == 0, f"{edges} polls running")
    await bench.wait_for_state(["SLEEP"], 1)
    sleeping = await bench.result()
    bench.check(f"{label}: codes kept through idle", sleeping["code"] == result["code"]
                and sleeping["tap"] == result["tap"])

    # The phase moves from where the lane slept, so the kept code starts this
    # far from the model's best.
    kept = sleeping["code"]
    before_drift = lane.drift
    lane.set_drift(before_drift + step)
    eyes = lane_model.eye_by_code(lane.p, lane.t, lane.t_code + lane.drift, lane.ui)
    best = int(np.argmax(eyes))
    bench.log(f"{label}: sampling phase moved {(lane.drift - before_drift) / lane.ui:+.3f} UI while idle, "
              f"to {lane.drift / lane.ui:+.3f} UI from the trained phase; kept code {kept}, model's best now "
              f"{best} ({(kept - best + 32) % 64 - 32:+d} codes)")

    lane.log.clear()
    bench.stopped.clear()
    bench.rx_words.clear()
    if divider_state is not None:
        lane.divider_states = [divider_state] * 8
    measured = []
    watcher = cocotb.start_soon(watch_search(bench, measured))
    await bench.write(CONTROL, 0)
    state = await bench.wait_for_state(["DONE", "FAIL"], 200, poll_ns=200)
    ended = get_sim_time("ns") * 1e-9
    watcher.cancel()
    bench.log(f"{label}: the search measured E (mV) at codes "
              + ", ".join(f"{code} {1e3 * eye:.2f}" for code, eye in measured))
    bench.check(f"{label}: wake returns to DONE", state == STATE["DONE"],
                STATES[state] if state is not None else "none")
    await Timer(1000, unit="ns")

    # Words from pd release until the last rx_clk period that was stopped or
    # carried a wrong bit, through the end of the search.
    release = lane.powered_at
    if release is None:
        return 10 ** 6, 10 ** 6, {}
    word = WORD_NS * 1e-9
    unsettled = [time for time, _ in lane.log if time - release < lane.bias_settle]
    wrong = [time for time, errors in lane.log if errors and time - release >= lane.bias_settle]
    stopped = [time for time in bench.stopped if time >= release]
    lost = unsettled + wrong + stopped
    last = max(lost) + RX_CLK_NS * 1e-9 if lost else release
    words = math.ceil((last - release) / word - 1e-9)
    periods = WORD_NS / RX_CLK_NS
    parts = {"unsettled": len(unsettled) / periods, "stopped": len(stopped) / periods,
             "wrong": len(wrong) / periods}
    clean = words - sum(parts.values())
    bench.log(f"{label}: lane error-free {words} words after pd release, of which {parts['unsettled']:.1f} were lost "
              f"to the bias settling ({1e9 * lane.bias_settle:.2f} ns), {parts['stopped']:.1f} to rx_clk stopped, "
              f"{parts['wrong']:.1f} to wrong bits after settling, and {clean:.1f} ran clean before the last of "
              f"them; search ended {(ended - release) / word:.0f} words after pd release")

    # Words from pd release until every 128-bit word on rx_word is right, through the end
    # of the search; a wake that delivers no word after pd release never gets there.
    delivered = [(time, right) for time, right in bench.rx_words if time >= release]
    if delivered:
        missed = [time for time, right in delivered if not right] + stopped
        parts["rx_word"] = math.ceil((max(missed, default=release) - release) / word - 1e-9)
    else:
        parts["rx_word"] = 10 ** 6
    first = delivered[0][0] if delivered else None
    bench.log(f"{label}: dividers started in state {lane.divider_state}; rx_word right from {parts['rx_word']} words "
              f"after pd release, the first word {'never came' if first is None else f'{(first - release) / word:.1f} words after it'}, "
              f"{sum(not right for _, right in delivered)} words wrong")
    lane.divider_states = []
    after = await bench.status()
    retrains = (after["trains"] - before["trains"]) % 16
    bench.check(f"{label}: no full training after wake", retrains == 0, str(retrains))
    await check_training(bench, state, label)
    return words, retrains, parts


async def watch_search(bench, measured):
    # code and E of every measurement the search makes
    sequencer = bench.dut.u_logic.u_sequencer
    while True:
        await RisingEdge(sequencer.measure_done)
        await ReadOnly()
        measured.append((int(sequencer.code.value), signed(int(sequencer.eye_now.value), 40) * CURSOR_UNIT))


# Each divider state wakes once after +0.05 UI of drift and once after -0.05 UI, so the
# phase visits +0.05 UI and -0.05 UI from the trained phase twice each.
WAKES = [(DRIFT_UI, 0), (-DRIFT_UI, 0), (-DRIFT_UI, 1), (DRIFT_UI, 1),
         (DRIFT_UI, 2), (-DRIFT_UI, 2), (-DRIFT_UI, 3), (DRIFT_UI, 3)]


async def wake_both_ways(bench, label):
    """Wake at every divider state, after the phase moves +0.05 UI and -0.05 UI from where the lane slept."""
    lane = bench.lane
    runs = []
    for index, (step, divider_state) in enumerate(WAKES, 1):
        name = f"{label}, wake {index} after {step:+.2f} UI, divider state {divider_state}"
        words, retrains, parts = await idle_and_wake(bench, step * lane.ui, name, divider_state)
        runs.append((step, words, retrains, parts))
    return runs


def wake_figures(bench, runs):
    if not runs:
        bench.figures.update({"wake_words": 10 ** 6, "wake_retrains": 10 ** 6, "wake_rx_word_words": 10 ** 6})
        return
    bench.figures["wake_words"] = max(words for _, words, _, _ in runs)
    bench.figures["wake_retrains"] = sum(retrains for _, _, retrains, _ in runs)
    bench.figures["wake_words_plus"] = max(words for step, words, _, _ in runs if step > 0)
    bench.figures["wake_words_minus"] = max(words for step, words, _, _ in runs if step < 0)
    for part in ("unsettled", "stopped", "wrong"):
        bench.figures[f"wake_{part}_words"] = max(parts.get(part, 10 ** 6) for _, _, _, parts in runs)
    bench.figures["wake_rx_word_words"] = max(parts.get("rx_word", 10 ** 6) for _, _, _, parts in runs)


@cocotb.test()
async def training_channel_idle_wake(dut):
    # the bias bench's settling time, as the wake case holds it
    options, _ = wake_case()
    lane = channel_lane(seed=14, bias_settle=options["bias_settle"])
    bench = Bench(dut, lane, "training_channel_idle_wake")
    await bench.start()
    state = await bench.train(1500)
    result = await check_training(bench, state, "channel pulse")
    runs = await wake_both_ways(bench, "channel pulse") if result is not None else []
    wake_figures(bench, runs)
    bench.save()


@cocotb.test()
async def training_corner_idle_wake(dut):
    options, case = wake_case()
    lane = lane_model.Lane(seed=21, **options)
    bench = Bench(dut, lane, "training_corner_idle_wake")
    corner, slowest = case["corner"], case["bias_settle_corner"]
    bench.log(f"wake case at {corner}, the least opening of {case['opening_16g_ui'][corner]} UI, from the "
              f"{case['source']}; bias settling {case['bias_settle_ns'][slowest]} ns at {slowest}, "
              f"from the {case['bias_source']}")
    await bench.start()

    # The sweep spans eight codes either side of the coarse lock instead of 32,
    # because the lane bench trains this corner with the whole sweep and the
    # wake search does not read the span.
    state = await bench.train(1500, search=0x00080100)
    result = await check_training(bench, state, f"{corner} model")
    runs = await wake_both_ways(bench, f"{corner} model") if result is not None else []
    wake_figures(bench, runs)
    bench.save()


@cocotb.test()
async def divider_never_starts(dut):
    lane = spec_lane(seed=15)
    lane.divider_dead = True
    bench = Bench(dut, lane, "divider_never_starts")
    await bench.start()
    await bench.write(TIMING, 0x00400408)
    await bench.write(CONTROL, 1)
    state = await bench.wait_for_state(["FAIL", "DONE"], 100)
    timeouts = await bench.read(TIMEOUTS)
    bench.check("sequencer stops in FAIL", state == STATE["FAIL"], STATES[state] if state is not None else "none")
    bench.check("clock-check time-out bit set alone", timeouts == 1 << (STATE["CLKCHK"] - 1), f"{timeouts:09b}")
    bench.save()


# Time-outs

@cocotb.test()
async def timeout_every_state(dut):
    lane = spec_lane(seed=16)
    bench = Bench(dut, lane, "timeouts")
    await bench.start()
    sequencer = dut.u_logic.u_sequencer

    for name in STATES[1:10]:
        target = STATE[name]
        await bench.reset()
        lane.set_drift(0.0)

        # Write a zero time-out limit as the state is entered, so that only
        # this state can expire.
        async def arm():
            while int(sequencer.state.value) != target:
                await RisingEdge(dut.refclk)
            await bench.write(TIMING, 0x00000408)

        watcher = cocotb.start_soon(arm())
        await bench.write(SEARCH, 0x00020300)
        await bench.write(CONTROL, 1)
        if name == "WAKE":
            state = await bench.wait_for_state(["DONE", "FAIL"], 300)
            if state == STATE["DONE"]:
                await bench.write(CONTROL, 2)
                await bench.wait_for_state(["SLEEP"], 20)
                await bench.write(CONTROL, 0)
        state = await bench.wait_for_state(["FAIL"], 300)
        watcher.cancel()
        timeouts = await bench.read(TIMEOUTS)
        bench.check(f"time-out in {name} sets its own bit", state == STATE["FAIL"] and timeouts == 1 << (target - 1),
                    f"{timeouts:09b}")
    bench.save()
