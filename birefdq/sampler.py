"""Bit-by-bit read lane on the link model, driven one strobe edge at a time."""

import numpy as np

from .model import SETTINGS, TAP_CODES, WORD_BITS, ZQ_CODES, LinkModel, ModelInputError
from .prbs import prbs7
from .stimulus import SEEDS

PRBS_SEED = 0x7F
PRBS_PERIOD = 127
MARKER_WORD = 0x01
MARKER_DELAY_WORDS = 2
AGGRESSOR_SEEDS = (SEEDS["aggressor_1"], SEEDS["aggressor_3"])


def word_bits(value):
    return [(value >> index) & 1 for index in range(WORD_BITS)]


def word_value(bits):
    return sum(int(bit) << index for index, bit in enumerate(bits))


class BenchDram:
    """The bench DRAM's read data, one word per call of send.

    Word w leaves on strobe edges boundary + 8w to boundary + 8w + 7, bit 0
    first. The DRAM sends PRBS7 from PRBS_SEED, switches to the marker word
    MARKER_DELAY_WORDS words after it first sees the request high, and
    restarts PRBS7 from PRBS_SEED on the first word that sees it low again.
    Before word 0 the line carries zeros.
    """

    def __init__(self, boundary=0, marker_delay=MARKER_DELAY_WORDS):
        if not 0 <= boundary < WORD_BITS:
            raise ValueError(f"word boundary {boundary} must lie in 0..{WORD_BITS - 1}")
        if marker_delay < 0:
            raise ValueError("marker delay must not be negative")
        self.boundary = int(boundary)
        self.marker_delay = int(marker_delay)
        self.words = []
        self.patterns = []
        self._sequence = prbs7(PRBS_PERIOD, PRBS_SEED)
        self._position = 0
        self._high_words = 0
        self._bits = np.zeros(4096, dtype=np.uint8)
        self._count = self.boundary

    @property
    def sent_edges(self):
        """Edges whose bits are decided so far (bits exist for edges below this)."""
        return self._count

    def send(self, request):
        previous_high = self._high_words > 0
        self._high_words = self._high_words + 1 if request else 0
        if request and self._high_words > self.marker_delay:
            bits, pattern = word_bits(MARKER_WORD), "marker"
        else:
            if not request and previous_high:
                self._position = 0
            index = (self._position + np.arange(WORD_BITS)) % PRBS_PERIOD
            bits, pattern = self._sequence[index].tolist(), "prbs"
            self._position = (self._position + WORD_BITS) % PRBS_PERIOD
        self._append(bits)
        self.words.append(word_value(bits))
        self.patterns.append(pattern)
        return self.words[-1]

    def _append(self, bits):
        if self._count + WORD_BITS > self._bits.size:
            self._bits = np.concatenate([self._bits, np.zeros(self._bits.size, dtype=np.uint8)])
        self._bits[self._count:self._count + WORD_BITS] = bits
        self._count += WORD_BITS

    def bits(self, stop):
        """Victim bits of edges 0 to stop - 1."""
        if stop > self._count:
            raise RuntimeError(f"edge {stop - 1} lies beyond the {self._count} edges the DRAM has sent")
        return self._bits[:stop]

    def word_at(self, edge):
        """Index of the DRAM word that edge belongs to (negative before word 0)."""
        return (edge - self.boundary) // WORD_BITS


class ReadLane:
    """Slicer and ZQ comparator decisions of the model for a running DRAM.

    Strobe edge e leaves the DRAM with bit e, rising for even e. slicer_r
    decides on even edges and slicer_f on odd ones, each at its own sampling
    instant for the strobe setting and against its own tap and offset. The
    neighbours send PRBS7 from their own seeds from edge 0, so crosstalk is in
    every decision.
    """

    def __init__(self, model, dram, noise_rms_v=0.0, seed=1, stuck=None, zq_open=False, zq_open_after=0):
        if isinstance(model, dict):
            model = LinkModel.from_dict(model)
        if not isinstance(model, LinkModel):
            raise ModelInputError("the read lane needs a link model or its input mapping")
        if stuck not in (None, 0, 1):
            raise ValueError("stuck must be None, 0 or 1")
        if noise_rms_v < 0:
            raise ValueError("noise must not be negative")
        self.model = model
        self.dram = dram
        self.noise_rms_v = float(noise_rms_v)
        self.stuck = stuck
        self.comparator = Comparator(model, zq_open, zq_open_after)
        self.rng = np.random.default_rng(seed)
        self.unsettled_rng = np.random.default_rng(seed + 1000)
        if len(model.crosstalk) > len(AGGRESSOR_SEEDS):
            raise ModelInputError(f"the lane has {len(AGGRESSOR_SEEDS)} neighbours, the model "
                                  f"{len(model.crosstalk)}")
        self._aggressors = [prbs7(PRBS_PERIOD, start) for start in AGGRESSOR_SEEDS[:len(model.crosstalk)]]
        self._weights = {}

    # cursors of one slicer at one setting, oldest bit first

    def _cursors(self, slicer, setting):
        key = (slicer, setting)
        if key not in self._weights:
            first, victim, crosstalk = self.model.cursors(self.model.sample_delay(slicer, setting))
            self._weights[key] = (first, victim[::-1].copy(), [weights[::-1].copy() for weights in crosstalk])
        return self._weights[key]

    def reach(self, setting):
        """Edges past an edge whose bits its decision needs, at this setting."""
        return max(-self._cursors(slicer, setting)[0] for slicer in ("r", "f"))

    def levels(self, edges, slicer, setting):
        """Slicer-input level at each of the given edges, volts, no noise."""
        first, victim, crosstalk = self._cursors(slicer, setting)
        edges = np.asarray(edges, dtype=np.int64)
        newest = edges - first
        stop = int(newest.max()) + 1
        bits = self.dram.bits(stop)
        index = newest[:, None] - np.arange(victim.size - 1, -1, -1)[None, :]
        inside = index >= 0
        level = self.model.base_v + (np.where(inside, bits[np.clip(index, 0, None)], 0) * victim).sum(axis=1)
        for sequence, weights in zip(self._aggressors, crosstalk):
            stream = np.where(inside, sequence[np.clip(index, 0, None) % PRBS_PERIOD], 0)
            level = level + (stream * weights).sum(axis=1)
        return level + self.model.kick(level)

    def decide(self, edges, setting, tap_r, tap_f):
        """Decisions on strobe edges at a setting and tap codes, in edge order."""
        edges = np.atleast_1d(np.asarray(edges, dtype=np.int64))
        if not 0 <= setting < SETTINGS:
            raise ValueError(f"setting {setting} out of range")
        for code in (tap_r, tap_f):
            if not 0 <= code < TAP_CODES:
                raise ValueError(f"tap code {code} out of range")
        if np.any(edges < 0):
            raise ValueError("strobe edges start at 0")
        if self.stuck is not None:
            return [int(self.stuck)] * edges.size
        decisions = np.zeros(edges.size, dtype=np.uint8)
        for slicer, code, parity in (("r", tap_r, 0), ("f", tap_f, 1)):
            mask = edges % 2 == parity
            if not mask.any():
                continue
            level = self.levels(edges[mask], slicer, setting)
            if self.noise_rms_v:
                level = level + self.rng.normal(0.0, self.noise_rms_v, level.size)
            decisions[mask] = level > self.model.threshold_v(slicer, code, level)
        return decisions.tolist()

    def unsettled(self, count):
        """Decisions of a lane that has not settled yet, from their own fixed-seed generator."""
        if self.stuck is not None:
            return [int(self.stuck)] * count
        return self.unsettled_rng.integers(0, 2, count).tolist()

    def zq(self, select_pu, pd_code, pu_code):
        return self.comparator.decide(select_pu, pd_code, pu_code)


class ZqTables:
    """The ZQ comparator's decision tables alone, for runs that train ZQ only.

    Same layout as the model's "zq" input: "pd" holds 32 decisions over
    pd_code, "pu" a table of 32 decisions over pu_code for each pd_code
    (keyed by the code or its text), and "sense" the decision that asks for a
    higher code, alone or per step.
    """

    def __init__(self, zq):
        if not isinstance(zq, dict) or not {"pd", "pu", "sense"} <= set(zq):
            raise ModelInputError("zq: needs 'pd', 'pu' and 'sense'")
        self.zq_pd = _decisions(zq["pd"], "zq pd")
        if not isinstance(zq["pu"], dict):
            raise ModelInputError("zq: 'pu' must be a dict keyed by pd_code")
        self._pu = {int(code): table for code, table in zq["pu"].items()}
        sense = zq["sense"] if isinstance(zq["sense"], dict) else {"pd": zq["sense"], "pu": zq["sense"]}
        if set(sense) != {"pd", "pu"} or any(value not in (0, 1) for value in sense.values()):
            raise ModelInputError("zq: 'sense' must be 0 or 1, alone or per step")
        self.zq_sense = dict(sense)

    def zq_decision(self, step, pd_code, pu_code):
        if step == "pd":
            return int(self.zq_pd[pd_code])
        if pd_code not in self._pu:
            raise ModelInputError(f"zq: no pull-up decisions for pd_code {pd_code}")
        return int(_decisions(self._pu[pd_code], f"zq pu at pd_code {pd_code}")[pu_code])


def _decisions(values, where):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelInputError(f"{where}: decisions are not numbers") from error
    if array.shape != (ZQ_CODES,) or not np.all(np.isin(array, (0, 1))):
        raise ModelInputError(f"{where}: expected {ZQ_CODES} decisions of 0 or 1")
    return array.astype(np.uint8)


class Comparator:
    """zq_cmp from decision tables (a LinkModel or ZqTables).

    The output is 1 when the replica under trim is above its target
    resistance, so pd_code must count up and pu_code down. The tables hold
    the decision that asks for a higher code as their sense, so the pull-down
    step gives sense-equal decisions as 1 and the pull-up step gives them as 0.
    With zq_open the ZQ resistor opens after open_after pull-down decisions.
    """

    def __init__(self, tables, zq_open=False, open_after=0):
        if int(open_after) != open_after or open_after < 0:
            raise ValueError(f"open_after must be a count of decisions, not {open_after!r}")
        self.tables = tables
        self.zq_open = bool(zq_open)
        self.open_after = int(open_after)
        self.pull_down_decisions = 0

    def decide(self, select_pu, pd_code, pu_code):
        for name, code in (("pd_code", pd_code), ("pu_code", pu_code)):
            if not 0 <= code < ZQ_CODES:
                raise ValueError(f"{name} {code} out of range")
        if not select_pu:
            self.pull_down_decisions += 1
            # With the ZQ resistor open the replica pulls the pin to ground at
            # every code, which reads as a pull-down far below 240 ohm, so the
            # comparator answers 0 and asks for ever lower codes.
            if self.zq_open and self.pull_down_decisions > self.open_after:
                return 0
            return int(self.tables.zq_decision("pd", pd_code, pu_code) == self.tables.zq_sense["pd"])
        return int(self.tables.zq_decision("pu", pd_code, pu_code) != self.tables.zq_sense["pu"])
