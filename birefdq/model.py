"""Read-path link model built from block measurements at one corner."""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .prbs import prbs7

BIT_RATE = 1.2e9
UI_S = 1.0 / BIT_RATE
WORD_BITS = 8
WORD_CLOCK_S = WORD_BITS * UI_S
VDDQ_V = 1.2
ZQ_CODES = 32
TAP_CODES = 64
SETTINGS = 128
SLICERS = ("r", "f")


class ModelInputError(ValueError):
    pass


@dataclass(frozen=True)
class Assumptions:
    """Gaussian noise and jitter that the statistical eye adds.

    Every rate the eye gives is an estimate under these figures.
    """
    noise_rms_v: float = 2.0e-3
    jitter_rms_s: float = 8.0e-12
    ber: float = 1e-12


def _array(source, key, length=None, where=""):
    if not isinstance(source, dict) or key not in source:
        raise ModelInputError(f"{where}: {key!r} is missing")
    try:
        value = np.asarray(source[key], dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelInputError(f"{where}: {key!r} is not numeric") from error
    if value.ndim != 1 or (length is not None and value.size != length):
        raise ModelInputError(f"{where}: {key!r} must be a list of {length or 'some'} numbers")
    if not np.all(np.isfinite(value)):
        raise ModelInputError(f"{where}: {key!r} holds a non-finite value")
    return value


def _number(source, key, where=""):
    if not isinstance(source, dict) or key not in source:
        raise ModelInputError(f"{where}: {key!r} is missing")
    try:
        value = float(source[key])
    except (TypeError, ValueError) as error:
        raise ModelInputError(f"{where}: {key!r} is not a number") from error
    if not np.isfinite(value):
        raise ModelInputError(f"{where}: {key!r} is not finite")
    return value


def _decisions(values, where):
    array = np.asarray(values)
    if array.shape != (ZQ_CODES,) or not np.all(np.isin(array, (0, 1))):
        raise ModelInputError(f"{where}: expected {ZQ_CODES} decisions of 0 or 1")
    return array.astype(np.uint8)


def _offset_function(value, where):
    if callable(value):
        return lambda common_mode: 1e-3 * float(value(common_mode))
    if isinstance(value, dict):
        common_modes = _array(value, "common_mode_v", None, where)
        offsets = _array(value, "offset_mv", common_modes.size, where)
        if common_modes.size == 0 or np.any(np.diff(common_modes) <= 0):
            raise ModelInputError(f"{where}: common modes must rise")
        if np.any(np.abs(offsets) > 200):
            raise ModelInputError(f"{where}: an offset of {np.abs(offsets).max():.1f} mV is not plausible")
        return lambda common_mode: 1e-3 * float(np.interp(common_mode, common_modes, offsets))
    try:
        offset = 1e-3 * float(value)
    except (TypeError, ValueError) as error:
        raise ModelInputError(f"{where}: offset must be a number or a function of common mode") from error
    if not np.isfinite(offset) or abs(offset) > 0.2:
        raise ModelInputError(f"{where}: offset of {value} mV is not plausible")
    return lambda common_mode: offset


def box_kernel(width):
    """Box of width samples centred on its middle sample, the end samples weighted by the fraction they hold."""
    half = 0.5 * width
    reach = int(np.ceil(half - 0.5)) if half > 0.5 else 0
    weights = np.clip(half + 0.5 - np.abs(np.arange(-reach, reach + 1)), 0.0, 1.0)
    return weights / weights.sum()


class LinkModel:
    """One DQ bit of the read path: channel pulse responses, ladder, slicers and strobe path.

    Times are seconds from the DRAM's launch of bit 0, which coincides with a
    rising DQS edge at the DRAM. Slicer "r" decides on rising strobe edges
    (even bits at the DRAM), slicer "f" on falling ones.

    A slicer samples delay_ps after its clock crossing and sees the input
    averaged over window_ps. Inputs that give only aperture_ps carry it in
    the strobe path's instants already and use it as the window as well.
    """

    def __init__(self, driver, zq, ladder, slicer, dqs_path, channel, vddq=VDDQ_V):
        self.vddq = float(vddq)

        # driver slices
        self.pu_ohm = _array(driver, "pu_ohm", ZQ_CODES, "driver")
        self.pd_ohm = _array(driver, "pd_ohm", ZQ_CODES, "driver")
        if np.any(self.pu_ohm <= 0) or np.any(self.pd_ohm <= 0):
            raise ModelInputError("driver: impedances must be positive")

        # ZQ comparator
        if not isinstance(zq, dict) or "pd" not in zq or "pu" not in zq or "sense" not in zq:
            raise ModelInputError("zq: needs 'pd', 'pu' and 'sense'")
        self.zq_pd = _decisions(zq["pd"], "zq pd")
        self._zq_pu_source = zq["pu"]
        if not callable(self._zq_pu_source) and not isinstance(self._zq_pu_source, dict):
            raise ModelInputError("zq: 'pu' must be a function of pd_code or a dict keyed by pd_code")
        sense = zq["sense"]
        sense = sense if isinstance(sense, dict) else {"pd": sense, "pu": sense}
        if set(sense) != {"pd", "pu"} or any(value not in (0, 1) for value in sense.values()):
            raise ModelInputError("zq: 'sense' must be 0 or 1, alone or per step")
        self.zq_sense = dict(sense)
        self._zq_pu_cache = {}

        # Vref ladder
        self.tap_v = _array(ladder, "tap_v", TAP_CODES, "ladder")
        if np.any(np.diff(self.tap_v) <= 0):
            raise ModelInputError("ladder: tap voltages must rise with code")
        bottom, top = self.tap_v[0] / self.vddq, self.tap_v[-1] / self.vddq
        if not (0.3 <= bottom <= 0.4 and 0.95 <= top <= 1.05):
            raise ModelInputError(f"ladder: taps span {bottom:.2f} to {top:.2f} of VDDQ, volts expected")

        # slicers
        if not isinstance(slicer, dict) or not isinstance(slicer.get("offset_mv"), dict):
            raise ModelInputError("slicer: 'offset_mv' with 'r' and 'f' is missing")
        if set(slicer["offset_mv"]) != set(SLICERS):
            raise ModelInputError("slicer: 'offset_mv' needs exactly 'r' and 'f'")
        self._offset = {name: _offset_function(slicer["offset_mv"][name], f"slicer {name}") for name in SLICERS}
        if "delay_ps" in slicer:
            self.delay_s = 1e-12 * _number(slicer, "delay_ps", "slicer")
            self.window_s = 1e-12 * _number(slicer, "window_ps", "slicer") if "window_ps" in slicer else 0.0
        else:
            self.delay_s = 0.0
            self.window_s = 1e-12 * _number(slicer, "aperture_ps", "slicer")
        if not -UI_S / 2 < self.delay_s < UI_S / 2:
            raise ModelInputError("slicer: sampling delay must lie within half a UI of the clock")
        if not 0 <= self.window_s < UI_S:
            raise ModelInputError("slicer: window must lie between 0 and 1 UI")

        # strobe path
        self.sample_s = {name: 1e-12 * _array(dqs_path, f"sample_{name}_ps", SETTINGS, "dqs_path")
                         for name in SLICERS}
        for name, instants in self.sample_s.items():
            if np.any(instants <= 0) or np.any(instants > 20 * UI_S):
                raise ModelInputError(f"dqs_path: sample_{name}_ps out of range")
        self.path_aperture_s = 1e-12 * float(dqs_path.get("aperture_ps", 0.0))
        reference = dqs_path.get("reference", "pad")
        if reference not in ("pad", "launch"):
            raise ModelInputError(f"dqs_path: reference {reference!r} is neither 'pad' nor 'launch'")
        self.reference = reference

        # channel
        self.t = _array(channel, "t", None, "channel")
        if self.t.size < 16:
            raise ModelInputError("channel: too few time points")
        self.dt = (self.t[-1] - self.t[0]) / (self.t.size - 1)
        if self.dt <= 0 or not np.allclose(np.diff(self.t), self.dt, rtol=1e-3, atol=0):
            raise ModelInputError("channel: 't' must be uniform and rising")
        if self.dt > UI_S / 16:
            raise ModelInputError("channel: time step is coarser than UI/16")
        self.base_v = _number(channel, "base_v", "channel")
        self.pulse = self._rest(_array(channel, "victim", self.t.size, "channel") - self.base_v, "victim")
        if self.pulse.max() < 0.05 * self.vddq:
            raise ModelInputError("channel: victim pulse has no useful height")
        neighbours = channel.get("neighbours")
        if not isinstance(neighbours, (list, tuple)):
            raise ModelInputError("channel: 'neighbours' must be a list of pulse responses")
        self.crosstalk = [self._rest(_array({"wave": wave}, "wave", self.t.size, f"channel neighbour {index}"),
                                     f"neighbour {index}") for index, wave in enumerate(neighbours)]
        # the falling edge's own flight where the channel gives it
        rise = _number(channel, "strobe_arrival_s", "channel")
        fall = _number(channel, "strobe_fall_arrival_s", "channel") if "strobe_fall_arrival_s" in channel else rise
        for value in (rise, fall):
            if not 0 <= value < self.t[-1]:
                raise ModelInputError("channel: strobe arrival lies outside the pulse record")
        self.strobe_arrival_s = rise
        if reference == "launch":
            self.arrival_s = {"r": 0.0, "f": 0.0}
        else:
            self.arrival_s = {"r": rise, "f": fall}

        # the slicers' kick at din after their clock crossing, linear in the level between two measured ones
        self._kick = None
        if channel.get("kick") is not None:
            kick = channel["kick"]
            after = _array(kick, "t_s", None, "channel kick")
            one, zero = (_array(kick, name, after.size, "channel kick") for name in ("one_v", "zero_v"))
            levels = _array(kick, "levels_v", 2, "channel kick")
            if after.size < 2 or np.any(np.diff(after) <= 0) or not levels[0] > levels[1]:
                raise ModelInputError("channel kick: times must rise and the one must rest above the zero")
            self._kick = (after, one, zero, levels)

        # what the slicer sees over its window
        kernel = box_kernel(self.window_s / self.dt)
        self._seen = np.convolve(self.pulse, kernel, mode="same")
        self._seen_crosstalk = [np.convolve(wave, kernel, mode="same") for wave in self.crosstalk]
        self._cursor_cache = {}
        self._eye = None

    def _rest(self, wave, name):
        peak = np.max(np.abs(wave))
        if abs(wave[0]) > 0.05 * max(peak, 1e-3) or abs(wave[-1]) > 0.05 * max(peak, 1e-3):
            raise ModelInputError(f"channel: {name} must start and end at the all-zero level")
        return wave

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelInputError("model input must be a mapping")
        missing = [key for key in ("driver", "zq", "ladder", "slicer", "dqs_path", "channel") if key not in data]
        if missing:
            raise ModelInputError(f"model input lacks {', '.join(missing)}")
        return cls(data["driver"], data["zq"], data["ladder"], data["slicer"], data["dqs_path"],
                   data["channel"], data.get("vddq", VDDQ_V))

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ModelInputError(f"{path}: not valid JSON ({error})") from error
        return cls.from_dict(data)

    # impedances and ZQ

    def impedances(self, pu_code, pd_code):
        """Pull-up and pull-down of six slices and termination of four pull-ups, ohm."""
        return {"pull_up": self.pu_ohm[pu_code] / 6, "pull_down": self.pd_ohm[pd_code] / 6,
                "termination": self.pu_ohm[pu_code] / 4}

    def zq_decision(self, step, pd_code, pu_code):
        if step == "pd":
            return int(self.zq_pd[pd_code])
        if step != "pu":
            raise ValueError(f"unknown ZQ step {step!r}")
        if pd_code not in self._zq_pu_cache:
            source = self._zq_pu_source
            if callable(source):
                table = source(pd_code)
            else:
                table = source.get(pd_code, source.get(str(pd_code)))
                if table is None:
                    raise ModelInputError(f"zq: no pull-up decisions for pd_code {pd_code}")
            self._zq_pu_cache[pd_code] = _decisions(table, f"zq pu at pd_code {pd_code}")
        return int(self._zq_pu_cache[pd_code][pu_code])

    # waveform

    def _shifted(self, wave, times):
        return np.interp(times, self.t, wave, left=0.0, right=0.0)

    def waveform(self, bits, t, aggressors=None):
        """Slicer-input voltage at times t for the DRAM sending bits from t = 0.

        aggressors holds one bit list for each neighbour (same length as bits).
        """
        bits = self._bits(bits)
        t = np.asarray(t, dtype=float)
        voltage = np.full(t.shape, self.base_v)
        for index in np.flatnonzero(bits):
            voltage += self._shifted(self.pulse, t - index * UI_S)
        for wave, stream in zip(self.crosstalk, self._aggressors(aggressors, bits.size)):
            for index in np.flatnonzero(stream):
                voltage += self._shifted(wave, t - index * UI_S)
        return voltage

    def _bits(self, bits):
        array = np.asarray(bits)
        if array.ndim != 1 or array.size == 0 or not np.all(np.isin(array, (0, 1))):
            raise ValueError("bits must be a non-empty list of 0 and 1")
        return array.astype(np.uint8)

    def _aggressors(self, aggressors, length):
        if aggressors is None:
            return [np.zeros(length, dtype=np.uint8)] * len(self.crosstalk)
        if len(aggressors) != len(self.crosstalk):
            raise ValueError(f"expected {len(self.crosstalk)} aggressor streams")
        streams = [self._bits(stream) for stream in aggressors]
        if any(stream.size != length for stream in streams):
            raise ValueError("aggressor streams must match the victim's length")
        return streams

    # sampler

    def clock_instant(self, slicer, setting):
        """Crossing of the slicer's clock after its strobe edge left the DRAM."""
        if slicer not in SLICERS:
            raise ValueError(f"slicer must be one of {SLICERS}")
        if not 0 <= setting < SETTINGS:
            raise ValueError(f"setting {setting} out of range")
        return self.arrival_s[slicer] + self.sample_s[slicer][setting] - self.path_aperture_s

    def sample_delay(self, slicer, setting):
        """Slicer's sampling instant after its strobe edge left the DRAM."""
        return self.clock_instant(slicer, setting) + self.path_aperture_s + self.delay_s

    def cursors(self, delay_s, seen=True):
        """Cursor weights c[j] so that the level at an edge e is base + sum c[j] * bit[e - j].

        Returns (j_first, victim weights, crosstalk weights).
        """
        key = (round(delay_s * 1e15), seen)
        if key not in self._cursor_cache:
            first = int(np.ceil((self.t[0] - delay_s) / UI_S))
            last = int(np.floor((self.t[-1] - delay_s) / UI_S))
            times = delay_s + np.arange(first, last + 1) * UI_S
            victim = self._seen if seen else self.pulse
            crosstalk = self._seen_crosstalk if seen else self.crosstalk
            self._cursor_cache[key] = (first, self._shifted(victim, times),
                                       [self._shifted(wave, times) for wave in crosstalk])
        return self._cursor_cache[key]

    def levels(self, bits, slicer, setting, aggressors=None, periodic=False, seen=True):
        """Slicer-input level at each of the slicer's strobe edges, averaged over the aperture unless seen is false."""
        bits = self._bits(bits)
        streams = self._aggressors(aggressors, bits.size)
        first, victim, crosstalk = self.cursors(self.sample_delay(slicer, setting), seen)
        edges = np.arange(0 if slicer == "r" else 1, bits.size, 2)
        level = np.full(edges.size, self.base_v)
        for offset, weight in enumerate(victim):
            level += weight * self._pick(bits, edges - (first + offset), periodic)
        for weights, stream in zip(crosstalk, streams):
            for offset, weight in enumerate(weights):
                level += weight * self._pick(stream, edges - (first + offset), periodic)
        return level + self.kick(level)

    def kick(self, level):
        """The slicers' kick at din (V) at the sampling instant, for input levels before it."""
        level = np.asarray(level, dtype=float)
        if self._kick is None:
            return np.zeros_like(level)
        after, one, zero, (high, low) = self._kick
        delay = self.path_aperture_s + self.delay_s
        on_one, on_zero = np.interp(delay, after, one), np.interp(delay, after, zero)
        return on_zero + (on_one - on_zero) * (level - low) / (high - low)

    @staticmethod
    def _pick(bits, index, periodic):
        if periodic:
            return bits[index % bits.size]
        inside = (index >= 0) & (index < bits.size)
        return np.where(inside, bits[np.clip(index, 0, bits.size - 1)], 0)

    def slicer_level(self, slicer, code, level):
        """Level less the slicer's offset at the common mode it sees against tap code."""
        level = np.asarray(level, dtype=float)
        return level - (self.threshold_v(slicer, code, level) - self.tap_v[code])

    def slicer_eye(self, slicer, setting, code, bits, aggressors=None, first=0, last=None, raw=False):
        """Eye height at the slicer's sampling instant, as the slicer sees it against tap code.

        The height is the lowest one less the highest zero over the bits this
        slicer takes with index first to last (inclusive), each level less the
        offset at its common mode. With raw, it is the input's own level at the
        instant instead, with neither the aperture nor the offset, which is
        what a probe on the slicer input shows.
        """
        bits = self._bits(bits)
        last = bits.size - 1 if last is None else last
        offset = self.sampling(slicer, setting)["bit_offset"]
        level = self.levels(bits, slicer, setting, aggressors, seen=not raw)
        if not raw:
            level = self.slicer_level(slicer, code, level)
        taken = np.arange(0 if slicer == "r" else 1, bits.size, 2) + offset
        inside = (taken >= first) & (taken <= last) & (taken < bits.size)
        values, taken_bits = level[inside], bits[taken[inside]]
        if not (taken_bits == 1).any() or not (taken_bits == 0).any():
            raise ValueError(f"slicer {slicer} takes no ones or no zeros in bits {first} to {last}")
        return {"height_v": float(values[taken_bits == 1].min() - values[taken_bits == 0].max()),
                "bits": int(inside.sum()), "bit_offset": offset}

    def threshold_v(self, slicer, code, level):
        common_mode = 0.5 * (level + self.tap_v[code])
        offset = np.vectorize(self._offset[slicer], otypes=[float])(common_mode)
        return self.tap_v[code] + offset

    def decide(self, bits, slicer, setting, code, aggressors=None, periodic=False, noise_rms_v=0.0, seed=1):
        """Decisions of one slicer at tap code and strobe setting.

        Entry m is the decision on strobe edge 2m (slicer "r") or 2m + 1 ("f").
        Noise is off unless noise_rms_v is given.
        """
        if not 0 <= code < TAP_CODES:
            raise ValueError(f"tap code {code} out of range")
        level = self.levels(bits, slicer, setting, aggressors, periodic)
        if noise_rms_v:
            level = level + np.random.default_rng(seed).normal(0.0, noise_rms_v, level.size)
        return (level > self.threshold_v(slicer, code, level)).astype(np.uint8)

    # pattern eye, no added noise

    def pattern_eye(self, bits=None, aggressors=None, points=512):
        """Eye of a repeated pattern at the slicer input (PRBS7 by default).

        Height is the opening at the eye's horizontal centre and width the
        opening at the eye-centre level. centre_s is the centre of bit 0.
        """
        bits = prbs7(127) if bits is None else self._bits(bits)
        streams = self._aggressors(aggressors, bits.size)
        peak = self.t[np.argmax(self.pulse)]
        phases = peak + np.linspace(-UI_S, UI_S, 2 * points + 1)
        count = int(np.ceil((self.t[-1] - self.t[0]) / UI_S)) + 2
        offsets = np.arange(-count, count + 1)
        index = (np.arange(bits.size)[:, None] - offsets[None, :]) % bits.size
        times = phases[:, None] + offsets[None, :] * UI_S
        level = self.base_v + bits[index].astype(float) @ self._shifted(self.pulse, times).T
        for wave, stream in zip(self.crosstalk, streams):
            level += stream[index].astype(float) @ self._shifted(wave, times).T
        ones, zeros = bits == 1, bits == 0
        if not ones.any() or not zeros.any():
            raise ValueError("pattern needs both ones and zeros")
        lowest_one = level[ones].min(axis=0)
        highest_zero = level[zeros].max(axis=0)
        return self._open_eye(phases, lowest_one, highest_zero, "model")

    @staticmethod
    def _open_eye(phases, lowest_one, highest_zero, source):
        opening = lowest_one - highest_zero
        best = int(np.argmax(opening))
        if opening[best] <= 0:
            return {"source": source, "open": False, "height_v": float(opening[best]), "width_s": 0.0,
                    "width_ui": 0.0, "centre_s": float(phases[best]), "centre_v": float(
                        0.5 * (lowest_one[best] + highest_zero[best]))}
        left, right = _span(phases, opening, best, 0.0)
        centre = 0.5 * (left + right)
        one = float(np.interp(centre, phases, lowest_one))
        zero = float(np.interp(centre, phases, highest_zero))
        level = 0.5 * (one + zero)
        margin = np.minimum(lowest_one - level, level - highest_zero)
        start = int(np.argmin(np.abs(phases - centre)))
        low, high = _span(phases, margin, start, 0.0)
        return {"source": source, "open": True, "height_v": one - zero, "width_s": high - low,
                "width_ui": (high - low) / UI_S, "centre_s": centre, "centre_v": level}

    def eye_height(self, setting=None, slicer="r", bits=None, aggressors=None):
        """PRBS7 eye height with no added noise, volts.

        With a setting, the opening at that slicer's sampling instant instead
        of at the eye's horizontal centre.
        """
        eye = self.pattern_eye(bits, aggressors)
        if setting is None:
            return eye["height_v"]
        delay = self.sample_delay(slicer, setting)
        phase = delay - self._bit_offset(delay, eye) * UI_S
        bits = prbs7(127) if bits is None else self._bits(bits)
        streams = self._aggressors(aggressors, bits.size)
        level = self.waveform(np.tile(bits, 3), bits.size * UI_S + np.arange(bits.size) * UI_S + phase,
                              None if aggressors is None else [np.tile(stream, 3) for stream in streams])
        return float(level[bits == 1].min() - level[bits == 0].max())

    @staticmethod
    def _bit_offset(delay, eye):
        return int(np.floor((delay - eye["centre_s"]) / UI_S + 0.5))

    def sampling(self, slicer, setting, eye=None):
        """Sampling instant and clock crossing less the PRBS7 eye centre, and the bit taken after the strobe edge."""
        if eye is None:
            if self._eye is None:
                self._eye = self.pattern_eye()
            eye = self._eye
        delay = self.sample_delay(slicer, setting)
        offset = self._bit_offset(delay, eye)
        clock = self.clock_instant(slicer, setting) - eye["centre_s"]
        return {"less_centre_s": delay - eye["centre_s"] - offset * UI_S, "bit_offset": offset,
                "bit": "n" if offset == 0 else f"n{offset:+d}",
                "clock_less_centre_s": (clock + UI_S / 2) % UI_S - UI_S / 2}

    # statistical eye, an estimate

    def statistical_eye(self, assumptions=Assumptions(), crosstalk=True, points=96, step_v=0.25e-3):
        """Statistical eye by convolving the distributions of every cursor.

        Bits and aggressor bits are taken as independent and equally likely.
        Gaussian noise and jitter come from assumptions, and the contour is
        where the estimated error rate stays below assumptions.ber.
        """
        peak = self.t[np.argmax(self.pulse)]
        phases = peak + np.linspace(-UI_S, UI_S, 2 * points + 1)
        count = int(np.ceil((self.t[-1] - self.t[0]) / UI_S)) + 2
        offsets = np.arange(-count, count + 1)
        times = phases[:, None] + offsets[None, :] * UI_S
        main = self._shifted(self.pulse, phases)
        others = [self._shifted(self.pulse, times[:, offsets != 0])]
        if crosstalk:
            others += [self._shifted(wave, times) for wave in self.crosstalk]
        others = np.concatenate(others, axis=1)

        # voltage grid wide enough for every pattern plus noise
        spread = 10 * assumptions.noise_rms_v + 4 * step_v
        low = self.base_v + np.minimum(others, 0).sum(axis=1).min() + min(main.min(), 0) - spread
        high = self.base_v + np.maximum(others, 0).sum(axis=1).max() + max(main.max(), 0) + spread
        grid = np.arange(low, high + step_v, step_v)
        base_index = int(round((self.base_v - low) / step_v))

        zeros = np.zeros((phases.size, grid.size))
        ones = np.zeros_like(zeros)
        for row in range(phases.size):
            zeros[row] = pattern_pdf(grid.size, base_index, others[row], step_v)
            ones[row] = shift_pdf(zeros[row], int(round(main[row] / step_v)))

        # noise, then jitter across phase
        if assumptions.noise_rms_v > 0:
            half = int(np.ceil(8 * assumptions.noise_rms_v / step_v))
            kernel = np.exp(-0.5 * (np.arange(-half, half + 1) * step_v / assumptions.noise_rms_v) ** 2)
            kernel /= kernel.sum()
            zeros = np.array([np.convolve(row, kernel, mode="same") for row in zeros])
            ones = np.array([np.convolve(row, kernel, mode="same") for row in ones])
        if assumptions.jitter_rms_s > 0:
            gap = phases[:, None] - phases[None, :]
            weights = np.exp(-0.5 * (gap / assumptions.jitter_rms_s) ** 2)
            weights /= weights.sum(axis=1, keepdims=True)
            zeros, ones = weights @ zeros, weights @ ones

        # error rate at each threshold
        one_below = np.cumsum(ones, axis=1)
        zero_above = 1.0 - np.cumsum(zeros, axis=1) + zeros
        ber = 0.5 * one_below + 0.5 * np.clip(zero_above, 0.0, 1.0)
        inside = ber < assumptions.ber
        contour_low = np.full(phases.size, np.nan)
        contour_high = np.full(phases.size, np.nan)
        for row in range(phases.size):
            where = np.flatnonzero(inside[row])
            if where.size:
                runs = np.split(where, np.flatnonzero(np.diff(where) > 1) + 1)
                run = max(runs, key=len)
                contour_low[row], contour_high[row] = grid[run[0]], grid[run[-1]]
        lowest_one = np.where(np.isnan(contour_high), -np.inf, contour_high)
        highest_zero = np.where(np.isnan(contour_low), np.inf, contour_low)
        eye = self._open_eye(phases, lowest_one, highest_zero, "model estimate")
        centre_row = int(np.argmin(np.abs(phases - eye["centre_s"])))
        level_index = int(np.clip(round((eye["centre_v"] - low) / step_v), 0, grid.size - 1))
        worst_one = self.base_v + main + np.minimum(others, 0).sum(axis=1)
        worst_zero = self.base_v + np.maximum(others, 0).sum(axis=1)
        eye.update({
            "estimate": True, "ber": assumptions.ber, "noise_rms_v": assumptions.noise_rms_v,
            "jitter_rms_s": assumptions.jitter_rms_s, "crosstalk": bool(crosstalk),
            "ber_at_centre": float(ber[centre_row, level_index]),
            "peak_distortion_height_v": float((worst_one - worst_zero).max()),
            "phase_s": phases, "contour_low_v": contour_low, "contour_high_v": contour_high})
        return eye


def pattern_pdf(size, base_index, weights, step_v):
    """Level distribution on a grid of size points from independent, equally likely bits of the given weights."""
    pdf = np.zeros(size)
    pdf[base_index] = 1.0
    for weight in weights:
        shift = int(round(weight / step_v))
        if shift:
            pdf = 0.5 * pdf + 0.5 * shift_pdf(pdf, shift)
    return pdf


def shift_pdf(pdf, shift):
    moved = np.zeros_like(pdf)
    if shift > 0:
        moved[shift:] = pdf[:-shift]
    elif shift < 0:
        moved[:shift] = pdf[-shift:]
    else:
        moved[:] = pdf
    return moved


def _span(x, margin, start, floor):
    """Interval around x[start] where margin stays above floor, edges interpolated."""
    left = start
    while left > 0 and margin[left - 1] > floor:
        left -= 1
    right = start
    while right < x.size - 1 and margin[right + 1] > floor:
        right += 1

    def crossing(inner, outer):
        if not np.isfinite(margin[outer]) or margin[inner] == margin[outer]:
            return x[inner]
        share = (margin[inner] - floor) / (margin[inner] - margin[outer])
        return x[inner] + share * (x[outer] - x[inner])

    low = crossing(left, left - 1) if left > 0 else x[left]
    high = crossing(right, right + 1) if right < x.size - 1 else x[right]
    return float(low), float(high)
