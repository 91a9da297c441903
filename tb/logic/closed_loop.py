"""Closed-loop environment of dq_logic on the link model's read lane."""

import bisect
import json
import os
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from birefdq import logic
from birefdq.model import LinkModel, ModelInputError
from birefdq.sampler import BenchDram, Comparator, ReadLane, ZqTables

UI_PS = 833
WCLK_PS = 8 * UI_PS
TX_CLK_PS = 4 * UI_PS
TICK_PS = 2 * UI_PS
TICK_OFFSET_PS = UI_PS // 2
RESET_WCLK = 4
REGISTER_WAIT_WCLK = 4
EXIT_LIMIT_WCLK = 1024
WRITE = 1 << 9
GATE_MISSES_SHOWN = 4
TRACK_SUMS = ("sum_r_upper", "sum_r_lower", "sum_f_upper", "sum_f_lower")
SELECTS = ("tap_on_{0}", "tap_off_{0}", "bank_on_{0}", "bank_off_{0}")
OUTPUTS = ("marker_req", "rx_clk_en", "div_rst_n", "vref_en", "odt", "oe", "dqs_en", "zq_en", "zq_sel_pu", "zq_strobe",
           "coarse", "fine", "pd_code", "pu_code", "step", "busy", "trained", "flag", "rd_valid", "rd_word",
           "reg_rdata")


class Environment:
    """Clocks, bench DRAM, read lane, ZQ comparator and the checks around dq_logic."""

    def __init__(self, dut, case, folder):
        self.dut = dut
        self.case = case
        self.folder = folder
        self.failures = []
        self.unknown = set()
        self.clock_index = -RESET_WCLK
        self.state = {name: 0 for name in OUTPUTS}
        self.requests_at = [0]
        self.requests = [0]
        self.powered_since = None
        self.writes = []
        self.read_address = logic.COUNTER
        self.trace_rows = []
        self.words = []
        self.steps = []
        self.restarts = []
        self.zq_pending = None
        self.sweep_setting = None
        self.sweep_window = None
        self.sweep_measured = []
        self.measure_ending = False
        self.counts = {"comparator": 0, "comparator_flipped": 0, "slicer_training": 0, "slicer_flipped": 0}
        self.track_sums = []
        self.last_tick = 0
        self.trained_wclk = 0

        seed = int(case["seed"])
        self.dram = BenchDram(case["dram_boundary"])
        self.bursts = logic.StrobeBursts(case["dram_boundary"], UI_PS)
        self.gate = logic.StepTrace()
        if case["lane"]:
            model = LinkModel.from_dict(case["model_inputs"])
            self.lane = ReadLane(model, self.dram, case["noise_rms_v"], seed, case["stuck"], case["zq_open"],
                                 case["zq_open_after"])
            self.comparator = self.lane.comparator
            reach = max(self.lane.reach(setting) for setting in range(0, logic.SETTINGS))
        else:
            self.lane = None
            self.comparator = Comparator(ZqTables(case["model_inputs"]["zq"]), case["zq_open"],
                                         case["zq_open_after"])
            reach = 0
        # a nibble holds edges whose every bit the DRAM sent before the nibble is driven
        self.lag = 2 * ((6 + reach + 1) // 2)
        self.flip_rng = np.random.default_rng(logic.FLIP_SEED * 1000 + seed)
        self.phase_rng = np.random.default_rng(seed + 17)
        self.zq_rng = np.random.default_rng(seed + 29)
        self.phases = list(case["div2_phases"])
        self.selects = {slicer: logic.SelectChecker(slicer) for slicer in ("r", "f")}
        self.taps = {"r": logic.TAP_RESET_CODE, "f": logic.TAP_RESET_CODE}

    # sampling the logic

    def value(self, name):
        try:
            return int(getattr(self.dut, name).value)
        except ValueError:
            if self.clock_index > 0 and name not in self.unknown:
                self.unknown.add(name)
                self.failures.append(f"wclk {self.clock_index}: {name} is unknown")
            return 0

    async def clock(self):
        await FallingEdge(self.dut.wclk)
        self.clock_index += 1
        now = get_sim_time("ps")
        previous = self.state
        state = {name: self.value(name) for name in OUTPUTS}
        self.state = state
        if self.clock_index <= 0:
            return
        self.requests_at.append(now)
        self.requests.append(state["marker_req"])
        self.trained_wclk += state["trained"]
        self.bursts.record(now, state["odt"])
        self.gate.record(now - WCLK_PS // 2, state["rx_clk_en"])

        # lane power: ladder, termination and strobe receiver
        powered = state["vref_en"] and state["odt"] and state["dqs_en"]
        if powered and self.powered_since is None:
            self.powered_since = now - WCLK_PS // 2
        elif not powered:
            self.powered_since = None

        for slicer in ("r", "f"):
            vectors = [self.value(name.format(slicer)) for name in SELECTS]
            checker = self.selects[slicer]
            checker.check(self.clock_index, *vectors)
            if checker.code is not None:
                self.taps[slicer] = checker.code

        self._comparator(previous, state)
        self._measured(state)

        if not self.steps or self.steps[-1][1] != state["step"]:
            if self.steps and self.steps[-1][1] == logic.STEP_CODES["threshold"]:
                self.track_sums.append((self.clock_index, self.sums()))
            if self.steps and self.steps[-1][1] == logic.STEP_CODES["dqs"]:
                self.sweep_setting = await self.read(logic.STROBE) & 0x7F
                window = await self.read(logic.WINDOW)
                self.sweep_window = [window & 0x7F, window >> 8 & 0x7F]
            self.steps.append((self.clock_index, state["step"]))

        if state["rd_valid"]:
            self.advance_dram(now)
            self.words.append((self.clock_index, state["rd_word"], len(self.dram.words) - 1, state["trained"]))
        self._trace(state)
        self._drive_bus()

    def sums(self):
        """The sequencer's own threshold track sums, read from inside the logic."""
        sequencer = self.dut.sequencer
        return {name: int(getattr(sequencer, name).value) for name in TRACK_SUMS}

    def _measured(self, state):
        """Each setting the sweep measures, with its pass and step, read from inside the logic.

        carry_preload is high for the clock that ends a measurement, and the
        result registers hold its outcome from the next clock on.
        """
        sequencer = self.dut.sequencer
        if self.measure_ending:
            self.sweep_measured.append([int(sequencer.measure_target.value), int(sequencer.measure_pass.value),
                                        int(sequencer.measure_step.value)])
        self.measure_ending = (state["step"] == logic.STEP_CODES["dqs"]
                               and int(sequencer.carry_preload.value) == 1)

    def _comparator(self, previous, state):
        if self.zq_pending is not None and self.zq_pending[0] == self.clock_index:
            self.dut.zq_cmp.value = self.zq_pending[1]
            self.zq_pending = None
        if not state["zq_strobe"] or previous["zq_strobe"]:
            return
        if state["zq_en"]:
            decision = self.comparator.decide(state["zq_sel_pu"], state["pd_code"], state["pu_code"])
            self.counts["comparator"] += 1
            if self.case["flip"] and self.flip_rng.random() < self.case["flip"]:
                decision = 1 - decision
                self.counts["comparator_flipped"] += 1
        else:
            decision = int(self.zq_rng.integers(0, 2))

        # the answer is valid from two clocks after the strobe; until then the pin shows noise
        self.dut.zq_cmp.value = int(self.zq_rng.integers(0, 2))
        self.zq_pending = (self.clock_index + 1, decision)

    def _trace(self, state):
        value = state["reg_rdata"]
        row = dict(self.trace_rows[-1]) if self.trace_rows else {"counter": 0, "owner": 0, "timeouts": 0,
                                                                 "faults": 0}
        if self.read_address == logic.COUNTER:
            row["counter"], row["owner"] = value & 0x3F, value >> 8 & 0x7
        elif self.read_address == logic.TIMEOUTS:
            row["timeouts"] = value
        elif self.read_address == logic.FAULTS:
            row["faults"] = value
        row["step"] = state["step"]
        if not self.trace_rows or any(row[key] != self.trace_rows[-1][key] for key in row if key != "wclk"):
            row["wclk"] = self.clock_index
            self.trace_rows.append(row)

    def _drive_bus(self):
        if self.writes:
            address, data = self.writes.pop(0)
            self.dut.reg_addr.value = address
            self.dut.reg_wdata.value = data
            self.dut.reg_we.value = 1
            self.read_address = None
            return
        self.dut.reg_we.value = 0
        # the counter serves the two taps on alternate clocks, so it is read every clock but two of 32
        self.read_address = {0: logic.TIMEOUTS, 16: logic.FAULTS}.get(self.clock_index % 32, logic.COUNTER)
        self.dut.reg_addr.value = self.read_address

    async def write(self, address, data):
        """A register write; returns the word clock in which it takes effect."""
        self.writes.append((address, data))
        while self.writes:
            await self.clock()
        return self.clock_index + 1

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, "ps")
        value = self.value("reg_rdata")
        self.dut.reg_addr.value = self.read_address if self.read_address is not None else logic.COUNTER
        return value

    # bench DRAM

    def request_at(self, time):
        index = bisect.bisect_right(self.requests_at, time) - 1
        return self.requests[max(index, 0)]

    def advance_dram(self, now):
        while (self.dram.boundary + 8 * len(self.dram.words)) * UI_PS <= now:
            launch = (self.dram.boundary + 8 * len(self.dram.words)) * UI_PS
            self.dram.send(bool(self.request_at(launch)))

    # strobe side: div2, deser24 and the slicers

    def next_phase(self):
        drawn = self.phases.pop(0) if self.phases else int(self.phase_rng.integers(0, 2))
        coarse = self.state["coarse"]
        injected = False
        target = self.case["slip_at_coarse"]
        if (target is not None and not any(entry["injected"] for entry in self.restarts)
                and self.state["step"] == logic.STEP_CODES["dqs"] and coarse == target and self.restarts
                and self.restarts[-1]["coarse"] == target - 1):
            drawn, injected = 1 - drawn, True
        self.restarts.append({"wclk": self.clock_index, "coarse": coarse, "phase": drawn, "injected": injected})
        return drawn

    async def strobe_side(self):
        dut = self.dut
        await Timer(TICK_OFFSET_PS, "ps")
        tick, running, phase, pending = 0, False, 0, None
        while True:
            # div2 counts only while the gate is open, it is out of reset and the DRAM's strobe toggles
            enabled = (self.clock_index > 0 and self.state["rx_clk_en"] and self.state["div_rst_n"]
                       and self.bursts.toggling(2 * tick))
            if running and not enabled:
                running, pending = False, None
                dut.rx_clk.value = 0
            elif not running and enabled:
                if pending is None:
                    pending = self.next_phase()
                if tick % 2 != pending:
                    running, phase = True, pending
            if running:
                if tick % 2 == phase:
                    dut.rx_clk.value = 1
                else:
                    dut.rx_clk.value = 0
                    dut.rx_nibble.value = self.nibble(2 * (tick + 1) - self.lag)
            await Timer(TICK_PS, "ps")
            tick += 1
            self.last_tick = tick

    def nibble(self, first):
        edges = np.arange(first, first + 4)
        if self.lane is None or first < 0:
            return 0
        now = get_sim_time("ps")
        self.advance_dram(now)
        # decisions are unsettled while the termination is off, as on the DRAM's tail after a read
        settled = np.zeros(edges.size, dtype=bool)
        if self.powered_since is not None:
            settled = edges * UI_PS >= self.powered_since + self.case["lane_settle_wclk"] * WCLK_PS
        decisions = np.array(self.lane.unsettled(4))
        if settled.any():
            setting = 32 * self.state["coarse"] + self.state["fine"]
            decisions[settled] = self.lane.decide(edges[settled], setting, self.taps["r"], self.taps["f"])
        if self.state["step"] == logic.STEP_CODES["threshold"]:
            self.counts["slicer_training"] += 4
            if self.case["flip"]:
                flips = self.flip_rng.random(4) < self.case["flip"]
                decisions = np.where(flips, 1 - decisions, decisions)
                self.counts["slicer_flipped"] += int(flips.sum())
        return int(sum(int(bit) << index for index, bit in enumerate(decisions)))

    # the case

    async def run(self):
        dut = self.dut
        case = self.case
        for name in ("rst_n", "rx_clk", "rx_nibble", "zq_cmp", "reg_we", "reg_addr", "reg_wdata", "tx_word"):
            getattr(dut, name).value = 0
        Clock(dut.wclk, WCLK_PS, unit="ps").start()
        Clock(dut.tx_clk, TX_CLK_PS, unit="ps").start()
        cocotb.start_soon(self.strobe_side())
        for _ in range(RESET_WCLK):
            await self.clock()
        dut.rst_n.value = 1
        for _ in range(REGISTER_WAIT_WCLK):
            await self.clock()

        for address, data in case["writes"]:
            await self.write(address, data)
        await self.write(logic.IDLE_SETTLE, case["idle_settle_wclk"])
        started = await self.write(logic.CONTROL, case["enables"] | logic.START)
        result = {"started_wclk": started}
        ended = await self.until_idle(started, case["max_wclk"])
        result["training_end_wclk"] = ended
        await self.observe(case["observe_wclk"])
        result["training"] = self.segment(0, started)

        if case["write_wclk"]:
            await self.write(logic.CONTROL, case["enables"] | WRITE)
            write_start = self.clock_index
            while self.clock_index - write_start < case["write_wclk"]:
                await self.clock()
                if self.state["oe"] and self.state["odt"]:
                    self.failures.append(f"wclk {self.clock_index}: oe and odt both on")
            if not self.state["oe"] or self.state["rx_clk_en"]:
                self.failures.append(f"wclk {self.clock_index}: writing with oe {self.state['oe']} and the gate "
                                     f"{'open' if self.state['rx_clk_en'] else 'closed'}")
            read_start = await self.write(logic.CONTROL, case["enables"])
            result["read_start_wclk"] = read_start
            result["read_end_wclk"] = await self.until_idle(read_start, EXIT_LIMIT_WCLK)
            await self.observe(case["observe_wclk"])
            result["after_write"] = self.segment(read_start, read_start)

        if case["idle_exit"]:
            await self.write(logic.CONTROL, case["enables"] | logic.IDLE_REQUEST)
            for _ in range(case["idle_wclk"]):
                await self.clock()
            lit = [name for name in ("odt", "vref_en", "dqs_en", "rx_clk_en", "trained") if self.state[name]]
            if lit:
                self.failures.append(f"wclk {self.clock_index}: idle left {', '.join(lit)} on")
            exit_start = await self.write(logic.CONTROL, case["enables"])
            result["exit_start_wclk"] = exit_start
            result["exit_end_wclk"] = await self.until_idle(exit_start, EXIT_LIMIT_WCLK)
            await self.observe(case["observe_wclk"])
            result["idle_exit"] = self.segment(exit_start, exit_start)
        await self.finish(result)

    async def until_idle(self, started, limit):
        seen_busy = False
        while self.clock_index - started < limit:
            await self.clock()
            if self.state["busy"]:
                seen_busy = True
            elif seen_busy:
                return self.clock_index
        self.failures.append(f"the logic was still busy {limit} word clocks after wclk {started}")
        return None

    async def observe(self, count):
        for _ in range(count):
            await self.clock()

    def segment(self, origin, begin):
        """First error-free word after begin, counted from origin, and the words read while trained."""
        reads = [(clock, word, newest) for clock, word, newest, _ in self.words if clock >= begin]
        trained_from = None
        for clock, word, newest, trained in self.words:
            if clock < begin:
                continue
            if trained and trained_from is None:
                trained_from = clock
            elif not trained:
                trained_from = None
        found = logic.first_error_free(reads, self.dram.words, trained_from)
        found["trained_from_wclk"] = trained_from
        found["from_origin"] = None if found["wclk"] is None else found["wclk"] - origin
        found["valid_words"] = len(reads)
        return found

    async def finish(self, result):
        registers = {name: await self.read(address) for name, address in logic.REGISTERS.items()}
        result["registers"] = registers
        result["codes"] = logic.decode_codes(registers)
        result["flags"] = logic.flag_names(registers["timeouts"], registers["faults"])
        result["window"] = [registers["window"] & 0x7F, registers["window"] >> 8 & 0x7F]
        result["selects"] = {name.format(slicer): self.value(name.format(slicer))
                             for slicer in ("r", "f") for name in SELECTS}
        result["trained"] = bool(self.state["trained"])
        result["trained_wclk"] = self.trained_wclk
        result["flag"] = bool(self.state["flag"])
        result["steps_wclk"] = step_clocks(self.steps, self.clock_index)
        result["sweep_setting"] = self.sweep_setting
        result["sweep_window"] = self.sweep_window
        result["sweep_measured"] = self.sweep_measured
        result["restarts"] = self.restarts
        result["decisions"] = self.counts
        for checker in self.selects.values():
            self.failures += checker.violations
        gate = logic.gate_timing(self.bursts, self.gate, self.bursts.word_of(2 * self.last_tick) - 1)
        self.failures += gate.pop("misses")[:GATE_MISSES_SHOWN]
        if gate["late"] + gate["parked_open"] > GATE_MISSES_SHOWN:
            self.failures.append(f"{gate['late'] + gate['parked_open'] - GATE_MISSES_SHOWN} more gate misses")
        result["gate"] = gate
        result["track_sums"] = [{"wclk": clock, **sums} for clock, sums in self.track_sums]
        result["failures"] = self.failures
        result["lag_edges"] = self.lag
        result["end_wclk"] = self.clock_index
        trace = self.folder / "trace.txt"
        with open(trace, "w") as handle:
            handle.write("wclk counter register timeouts faults step\n")
            sums = [(clock, name, value) for clock, found in self.track_sums for name, value in found.items()]
            for row in self.trace_rows:
                while sums and sums[0][0] <= row["wclk"]:
                    clock, name, value = sums.pop(0)
                    handle.write(f"{clock} {value} {name} 0 0 threshold\n")
                handle.write(f"{row['wclk']} {row['counter']} {logic.COUNTER_OWNERS.get(row['owner'], row['owner'])} "
                             f"{row['timeouts']} {row['faults']} {logic.STEP_NAMES.get(row['step'], row['step'])}\n")
            for clock, name, value in sums:
                handle.write(f"{clock} {value} {name} 0 0 threshold\n")
        result["trace"] = str(trace)
        with open(self.folder / "reads.txt", "w") as handle:
            handle.write("wclk word newest_sent trained\n")
            for clock, word, newest, trained in self.words:
                handle.write(f"{clock} {word:02x} {newest} {trained}\n")
        with open(self.folder / "sent.txt", "w") as handle:
            handle.write("word value pattern\n")
            for index, (word, pattern) in enumerate(zip(self.dram.words, self.dram.patterns)):
                handle.write(f"{index} {word:02x} {pattern}\n")
        self.result = result


def step_clocks(steps, end):
    """Word clocks spent in each step, from (wclk, step code) changes."""
    clocks = {}
    for (start, code), (stop, _) in zip(steps, steps[1:] + [(end + 1, None)]):
        name = logic.STEP_NAMES.get(code, str(code))
        if name != "none":
            clocks[name] = clocks.get(name, 0) + stop - start
    return clocks


@cocotb.test()
async def closed_loop(dut):
    case_path = Path(os.environ[logic.CASE_VARIABLE])
    folder = case_path.parent
    output = folder / "result.json"
    case = json.loads(case_path.read_text())
    try:
        environment = Environment(dut, case, folder)
        await environment.run()
        result = environment.result
    except ModelInputError as error:
        result = {"model_error": str(error)}
    except Exception as error:
        result = {"error": f"{type(error).__name__}: {error}", "traceback": traceback.format_exc()}
    output.write_text(json.dumps(result, indent=1))
