"""Python reference of the training sequencer, one word clock per tick."""

import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from .model import SETTINGS, TAP_CODES, WORD_BITS, ZQ_CODES, LinkModel, ModelInputError

# step lengths, word clocks
SETTLE_CLOCKS = 64
ZQ_STROBE_CLOCKS = 4
ZQ_WINDOW = 32
ZQ_RESET_CODE = 16
SWEEP_SETTLE_CLOCKS = 3
SWEEP_WORDS = 16
SWEEP_SETTING_CLOCKS = SWEEP_SETTLE_CLOCKS + 1 + SWEEP_WORDS
COARSE_STRIDE = 4
FINE_SETTINGS = 8
VREF_START_CODE = 34
MARKER_WORD = 0x01
PRBS_SEED = 0x7F
TAP_SETTLE_CLOCKS = 2
THRESHOLD_WINDOW = 128
RAIL_MARGIN = 2
RECENTRE_SPAN = 4

# Time-outs are twice a step's length with 25 % of decisions flipped. ZQ
# allows a 16-code walk at half speed before its window. The threshold step
# runs shorter flipped than clean, so its time-out is twice the clean length.
TIMEOUT = {
    "settle": SETTLE_CLOCKS,
    "zq_pd": 2 * (ZQ_STROBE_CLOCKS * (2 * ZQ_RESET_CODE + ZQ_WINDOW) + 2),
    "zq_pu": 2 * (ZQ_STROBE_CLOCKS * (2 * ZQ_RESET_CODE + ZQ_WINDOW) + 2),
    "dqs": 2 * (32 + 2 * FINE_SETTINGS) * SWEEP_SETTING_CLOCKS,
    "align": 40,
    "threshold": 1800,
    "recentre": 2 * (2 * RECENTRE_SPAN + 1) * SWEEP_SETTING_CLOCKS,
    "check": 32,
}
STEPS = ("settle", "zq_pd", "zq_pu", "dqs", "align", "threshold", "recentre", "check")
BUDGET = {"settle": 64, "zq_pd": 300, "zq_pu": 300, "dqs": 960, "align": 20, "threshold": 600,
          "recentre": 180, "check": 1}


class SharedCounter:
    """Saturating up/down counter, loaded from and stored to one code register at a time."""

    def __init__(self):
        self.register = None
        self.value = 0
        self.top = 0

    def load(self, register, value, top):
        if not 0 <= value <= top:
            raise ValueError(f"{register} = {value} outside 0..{top}")
        self.register, self.value, self.top = register, int(value), int(top)

    def update(self, up):
        if self.register is None:
            raise RuntimeError("counter used before a load")
        self.value = min(self.value + 1, self.top) if up else max(self.value - 1, 0)
        return self.value

    def store(self, registers):
        registers[self.register] = self.value


class Prbs7:
    """PRBS7 (x^7 + x^6 + 1), the same sequence as prbs.prbs7 for a given seed."""

    def __init__(self, state):
        self.history = [(state >> shift) & 1 for shift in range(6, -1, -1)]
        if not any(self.history):
            raise ValueError("PRBS7 state must be non-zero")

    def next_bit(self):
        bit = self.history[-7] ^ self.history[-6]
        self.history = self.history[-6:] + [bit]
        return bit

    def word(self):
        return [self.next_bit() for _ in range(WORD_BITS)]


class PrbsChecker:
    """Self-seeding PRBS7 checker that can also freewheel from a known state."""

    def __init__(self):
        self.source = None

    @property
    def locked(self):
        return self.source is not None

    def seed(self, word):
        """Seeds on the first seven bits of a word and checks the eighth.

        The all-zero state is refused, so a dead lane never locks.
        """
        self.source = None
        if not any(word[:7]):
            return None
        self.source = Prbs7(sum(bit << (6 - index) for index, bit in enumerate(word[:7])))
        return int(self.source.next_bit() != word[7])

    def load(self, state):
        self.source = Prbs7(state)

    def expected(self):
        return self.source.word()

    def check(self, word):
        if not self.locked:
            return WORD_BITS
        return sum(int(a != b) for a, b in zip(self.expected(), word))


@dataclass
class Controls:
    """What the logic drives into the lane during one word clock."""
    pd_code: int = ZQ_RESET_CODE
    pu_code: int = ZQ_RESET_CODE
    tap_r: int = VREF_START_CODE
    tap_f: int = VREF_START_CODE
    setting: int = 0
    slip: int = 0
    pattern: str = "prbs"


class ModelLane:
    """Word-clock view of the model's read path and ZQ comparator.

    The bench DRAM sends PRBS7, or the marker word on request, LOOKAHEAD
    clocks after the request. Received word c holds the decisions on strobe
    edges 8c + slip to 8c + slip + 7, bit 0 first.
    """

    LOOKAHEAD = 3

    def __init__(self, model, aggressor_seeds=(0x35, 0x4B), noise_rms_v=0.0, seed=1, stuck=None):
        self.model = model
        self.noise_rms_v = noise_rms_v
        self.rng = np.random.default_rng(seed)
        self.stuck = stuck
        self.bits = []
        self.aggressor_sources = [Prbs7(state) for state in aggressor_seeds[:len(model.crosstalk)]]
        self.aggressor_bits = [[] for _ in self.aggressor_sources]
        self.source = Prbs7(PRBS_SEED)
        self.sending = "prbs"
        self.clocks = 0

    def zq_sense(self, step):
        return self.model.zq_sense[step]

    def zq_decision(self, step, pd_code, pu_code):
        return self.model.zq_decision(step, pd_code, pu_code)

    def _send(self, pattern):
        if pattern not in ("prbs", "marker"):
            raise ValueError(f"unknown pattern {pattern!r}")
        if pattern == "prbs" and self.sending == "marker":
            self.source = Prbs7(PRBS_SEED)
        self.sending = pattern
        if pattern == "marker":
            self.bits += [(MARKER_WORD >> index) & 1 for index in range(WORD_BITS)]
        else:
            self.bits += self.source.word()
        for source, stream in zip(self.aggressor_sources, self.aggressor_bits):
            stream += source.word()

    def clock(self, controls):
        while len(self.bits) < WORD_BITS * (self.clocks + 1 + self.LOOKAHEAD):
            self._send(controls.pattern)
        word = []
        for edge in range(WORD_BITS * self.clocks + controls.slip,
                          WORD_BITS * (self.clocks + 1) + controls.slip):
            slicer = "r" if edge % 2 == 0 else "f"
            code = controls.tap_r if slicer == "r" else controls.tap_f
            word.append(self._decide(edge, slicer, controls.setting, code))
        self.clocks += 1
        return word

    def _decide(self, edge, slicer, setting, code):
        if self.stuck is not None:
            return int(self.stuck)
        first, victim, crosstalk = self.model.cursors(self.model.sample_delay(slicer, setting))
        if edge - first >= len(self.bits):
            raise RuntimeError("strobe path reaches past the lane's look-ahead")
        level = self.model.base_v + self._sum(victim, self.bits, edge - first)
        for weights, stream in zip(crosstalk, self.aggressor_bits):
            level += self._sum(weights, stream, edge - first)
        if self.noise_rms_v:
            level += self.rng.normal(0.0, self.noise_rms_v)
        return int(level > self.model.threshold_v(slicer, code, level))

    @staticmethod
    def _sum(weights, bits, newest):
        total = 0.0
        for offset, weight in enumerate(weights):
            index = newest - offset
            if 0 <= index < len(bits) and bits[index]:
                total += weight
        return total


class StepTimeout(Exception):
    pass


@dataclass
class Track:
    """One slicer's level track: walk from the preset, then a fixed window."""
    walk: int
    reversed: bool = False
    updates: int = 0
    total: int = 0

    def note(self, up, value):
        if self.reversed:
            self.updates += 1
            self.total += value
        else:
            self.reversed = (1 if up else -1) != self.walk

    @property
    def done(self):
        return self.updates >= THRESHOLD_WINDOW


@dataclass
class TrainingResult:
    codes: dict
    clocks: dict
    flags: list
    sweep: list
    recentre: list
    window: tuple
    levels: dict = field(default_factory=dict)

    @property
    def total_clocks(self):
        return sum(self.clocks.values())


class Sequencer:
    """Cold training on a lane.

    Every step is a coroutine. Each bare yield waits one word clock and hands
    back that clock's received word, so the clock counts and time-outs are
    those that seq must reproduce.
    """

    def __init__(self, lane, flip_fraction=0.0, seed=1, steps=STEPS, codes=None, slip=0):
        if not 0.0 <= flip_fraction < 0.5:
            raise ValueError("flip fraction must lie in [0, 0.5)")
        unknown = [step for step in steps if step not in STEPS]
        if unknown:
            raise ValueError(f"unknown steps {unknown}")
        self.lane = lane
        self.flip_fraction = flip_fraction
        self.rng = np.random.default_rng(seed)
        self.steps = tuple(steps)
        self.controls = Controls(slip=slip)
        self.codes = {"pd_code": ZQ_RESET_CODE, "pu_code": ZQ_RESET_CODE, "tap_r": VREF_START_CODE,
                      "tap_f": VREF_START_CODE, "setting": 0}
        self.codes.update(codes or {})
        self.counter = SharedCounter()
        self.checker = PrbsChecker()
        self.freewheel = False
        self.flags = []
        self.clocks = {}
        self.sweep = []
        self.recentre_sweep = []
        self.window = (None, None)
        self.levels = {}
        self.expected = None
        self.previous_expected = 0

    # clocking

    def run(self):
        for name in self.steps:
            self._run_step(name)
        return TrainingResult(dict(self.codes), dict(self.clocks), list(self.flags), list(self.sweep),
                              list(self.recentre_sweep), self.window, dict(self.levels))

    def _run_step(self, name):
        step = getattr(self, f"_{name}")()
        clocks = 0
        try:
            next(step)
            while True:
                if clocks >= TIMEOUT[name]:
                    self.flags.append(f"{name}:timeout")
                    step.throw(StepTimeout)
                    break
                self._drive()
                word = self.lane.clock(self.controls)
                clocks += 1
                if self.freewheel:
                    if self.expected:
                        self.previous_expected = self.expected[-1]
                    self.expected = self.checker.expected()
                step.send(word)
        except (StopIteration, StepTimeout):
            pass
        self.clocks[name] = clocks

    def _drive(self):
        for key in ("pd_code", "pu_code", "tap_r", "tap_f", "setting"):
            setattr(self.controls, key, self.codes[key])

    def _decision(self, value):
        """Training decision, flipped at the chosen rate to test the loops."""
        if self.flip_fraction and self.rng.random() < self.flip_fraction:
            return 1 - value
        return value

    # settle

    def _settle(self):
        for _ in range(SETTLE_CLOCKS):
            yield

    # ZQ

    def _zq_pd(self):
        yield from self._zq("pd")

    def _zq_pu(self):
        yield from self._zq("pu")

    def _zq(self, name):
        register = f"{name}_code"
        sense = self.lane.zq_sense(name)
        self.counter.load(register, self.codes[register], ZQ_CODES - 1)
        yield
        first_up = None
        reversed_yet = False
        total = updates = 0
        try:
            while updates < ZQ_WINDOW:
                for _ in range(ZQ_STROBE_CLOCKS):
                    yield
                raw = self.lane.zq_decision(name, self.codes["pd_code"], self.counter.value)
                up = self._decision(raw) == sense
                value = self.counter.update(up)
                self.counter.store(self.codes)
                if reversed_yet:
                    total += value
                    updates += 1
                elif first_up is None:
                    first_up = up
                else:
                    reversed_yet = up != first_up
        except StepTimeout:
            self._flag_zq(name)
            raise

        # rounded mean of the window
        self.codes[register] = (total + ZQ_WINDOW // 2) // ZQ_WINDOW
        self._flag_zq(name)
        yield

    def _flag_zq(self, name):
        if self.codes[f"{name}_code"] in (0, ZQ_CODES - 1):
            self.flags.append(f"zq_{name}:trim_end")

    # strobe centring

    def _measure(self, setting, freewheel=False):
        """Error count over SWEEP_WORDS words at one strobe setting."""
        self.codes["setting"] = setting
        for _ in range(SWEEP_SETTLE_CLOCKS):
            yield
        word = yield
        if freewheel:
            errors = sum(int(a != b) for a, b in zip(word, self.expected))
        else:
            errors = self.checker.seed(word)
            if errors is None:
                errors = WORD_BITS
        for _ in range(SWEEP_WORDS):
            word = yield
            if freewheel:
                errors += sum(int(a != b) for a, b in zip(word, self.expected))
            else:
                errors += self.checker.check(word)
        return errors

    def _dqs(self):
        self.codes["tap_r"] = self.codes["tap_f"] = VREF_START_CODE
        results = {}

        # coarse pass
        for setting in range(0, SETTINGS, COARSE_STRIDE):
            errors = yield from self._measure(setting)
            results[setting] = errors
            self.sweep.append({"setting": setting, "errors": errors, "pass": "coarse"})
        window = _first_window(results)
        if window is None:
            self.flags.append("dqs:no_window")
            self.window = (None, None)
            return

        # fine passes across both edges
        left, right = window
        for start in (left - COARSE_STRIDE - 1, right - 2):
            start = min(max(start, 0), SETTINGS - FINE_SETTINGS)
            for setting in range(start, start + FINE_SETTINGS):
                errors = yield from self._measure(setting)
                results[setting] = errors
                self.sweep.append({"setting": setting, "errors": errors, "pass": "fine"})
        window = _first_window(results)
        if window is None:
            self.flags.append("dqs:no_window")
            return
        self.window = window
        self.codes["setting"] = (window[0] + window[1] + 1) // 2

    # word alignment

    def _align(self):
        self.controls.pattern = "marker"
        yield
        previous = None
        while True:
            word = yield
            if sum(word) == 1 and word == previous:
                break
            previous = word
        self.controls.slip = (self.controls.slip + word.index(1)) % WORD_BITS

        # confirm on the marker, then restart PRBS on a known state
        word = yield
        while word != _marker_bits():
            word = yield
        self.controls.pattern = "prbs"
        self.checker.load(PRBS_SEED)
        word = yield
        while word == _marker_bits():
            word = yield
        self.expected = self.checker.expected()
        if word != self.expected:
            self.flags.append("align:errors")
        self.freewheel = True

    # thresholds

    def _threshold(self):
        if not self.freewheel:
            self.flags.append("threshold:checker_unlocked")
            return
        sums = {}
        for level, preset, walk in (("upper", TAP_CODES - 1, -1), ("lower", 0, 1)):
            self.codes["tap_r"] = self.codes["tap_f"] = preset
            for _ in range(TAP_SETTLE_CLOCKS):
                yield
            tracks = {"r": Track(walk), "f": Track(walk)}
            turn = 0
            while not all(track.done for track in tracks.values()):
                word = yield
                slicer = "rf"[turn % 2]
                turn += 1
                track = tracks[slicer]
                if track.done:
                    continue
                position = self._conditioned(slicer, want=1 if level == "upper" else 0)
                if position is None:
                    continue
                register = f"tap_{slicer}"
                self.counter.load(register, self.codes[register], TAP_CODES - 1)
                up = self._decision(word[position]) == 1
                value = self.counter.update(up)
                self.counter.store(self.codes)
                track.note(up, value)
            for slicer, track in tracks.items():
                sums[level, slicer] = track.total
                mean = track.total / THRESHOLD_WINDOW
                self.levels[f"{level}_{slicer}"] = mean
                if mean <= RAIL_MARGIN or mean >= TAP_CODES - 1 - RAIL_MARGIN:
                    self.flags.append(f"threshold:rail_{slicer}_{level}")

        # only the midpoint is rounded
        for slicer in "rf":
            total = sums["upper", slicer] + sums["lower", slicer]
            self.codes[f"tap_{slicer}"] = (total + THRESHOLD_WINDOW) // (2 * THRESHOLD_WINDOW)
        for _ in range(TAP_SETTLE_CLOCKS):
            yield

    def _conditioned(self, slicer, want):
        """First bit in the word for this slicer that follows a bit of the other value."""
        previous = self.previous_expected
        for position, bit in enumerate(self.expected):
            rise = (self.controls.slip + position) % 2 == 0
            if bit == want and previous != want and rise == (slicer == "r"):
                return position
            previous = bit
        return None

    # re-centre

    def _recentre(self):
        centre = self.codes["setting"]
        results = {}
        first = max(centre - RECENTRE_SPAN, 0)
        last = min(centre + RECENTRE_SPAN, SETTINGS - 1)
        for setting in range(first, last + 1):
            errors = yield from self._measure(setting, freewheel=self.freewheel)
            results[setting] = errors
            self.recentre_sweep.append({"setting": setting, "errors": errors})
        passing = [setting for setting in range(first, last + 1) if results[setting] == 0]
        if centre not in passing:
            self.flags.append("recentre:fail")
            self.codes["setting"] = centre
            return
        low = high = centre
        while low - 1 in passing:
            low -= 1
        while high + 1 in passing:
            high += 1
        self.codes["setting"] = (low + high + 1) // 2

    # first error-free word

    def _check(self):
        while True:
            word = yield
            if self.freewheel and word == self.expected:
                return


def _marker_bits():
    return [(MARKER_WORD >> index) & 1 for index in range(WORD_BITS)]


def _first_window(results):
    """First run of passing settings with a failing setting tested at each end."""
    tested = sorted(results)
    start = None
    for before, setting in zip(tested, tested[1:]):
        if results[before] and not results[setting]:
            start = setting
        elif start is not None and not results[before] and results[setting]:
            return start, before
    return None


def train(model, flip_fraction=0.0, seed=1, **lane_options):
    return Sequencer(ModelLane(model, **lane_options), flip_fraction, seed).run()


def report(result, model=None):
    lines = ["codes: " + ", ".join(f"{key} {value}" for key, value in result.codes.items())]
    lines.append(f"{'step':<10} {'clocks':>7} {'budget':>7} {'time-out':>9}")
    for name, clocks in result.clocks.items():
        lines.append(f"{name:<10} {clocks:>7} {BUDGET[name]:>7} {TIMEOUT[name]:>9}")
    lines.append(f"{'total':<10} {result.total_clocks:>7}")
    lines.append("flags: " + (", ".join(result.flags) if result.flags else "none"))
    if result.levels:
        lines.append("levels (codes): " + ", ".join(f"{key} {value:.2f}" for key, value in result.levels.items()))
    swept = " ".join(f"{entry['setting']}:{entry['errors']}" for entry in result.sweep)
    lines.append(f"sweep (setting:errors): {swept}")
    lines.append(f"window {result.window[0]} to {result.window[1]}, chosen setting {result.codes['setting']}")
    if model is not None and result.codes["setting"] is not None:
        for slicer in "rf":
            sampling = model.sampling(slicer, result.codes["setting"])
            lines.append(f"slicer {slicer}: instant less eye centre {sampling['less_centre_s'] * 1e12:+.0f} ps, "
                         f"bit {sampling['bit']} after its strobe edge (model)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cold training on the link model")
    parser.add_argument("case", help="model input (JSON)")
    parser.add_argument("--flip", type=float, default=0.0, help="fraction of training decisions flipped")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        model = LinkModel.load(arguments.case)
    except (OSError, ModelInputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    result = train(model, arguments.flip, arguments.seed)
    print(report(result, model))
    return 1 if result.flags else 0


if __name__ == "__main__":
    sys.exit(main())
