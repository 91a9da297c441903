"""Driver, termination and ZQ comparator measurements on transistors."""

from pathlib import Path

import numpy as np

from birefdq import spice

BENCH = spice.ROOT / "bench"
CODES = 32
SLICES = 6


def bits(code, width=5):
    """Bits of a code, MSB first."""
    code = int(code)
    if not 0 <= code < 1 << width:
        raise ValueError(f"code {code} out of range for {width} bits")
    return [(code >> index) & 1 for index in reversed(range(width))]


def codes_to_spare(code, width=5):
    """Codes left between a trained code and the nearer end of its trim."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"code {code!r} is not a whole number")
    bits(code, width)
    return min(int(code), (1 << width) - 1 - int(code))


def code_nets(code, high="hi", low="0"):
    return " ".join(high if bit else low for bit in bits(code))


def impedance(drop, current):
    """Resistance from the voltage across a leg and the current through it.

    Both arrays carry the same sign convention (current flowing in the
    direction of the drop), so a non-positive result means the bench was
    wired the wrong way round and is refused.
    """
    drop = np.asarray(drop, dtype=float)
    current = np.asarray(current, dtype=float)
    if drop.shape != current.shape or not np.all(np.isfinite(drop)) or not np.all(np.isfinite(current)):
        raise ValueError("drop and current must be finite arrays of the same shape")
    if np.any(np.abs(drop) < 1e-3):
        raise ValueError("no voltage across the leg")
    resistance = drop / current
    if np.any(resistance <= 0):
        raise ValueError("current flows against the drop")
    return resistance


def _fill(name, folder, **fields):
    template = (BENCH / name).read_text()
    return template.format(preamble=spice.deck_preamble(folder), **fields)


# one slice, every code

def slice_impedance(folder):
    """Pull-up and pull-down of one slice at pad = VDDQ/2 for codes 0 to 31."""
    folder = Path(folder)
    lines, prints, names = [], [], []
    for code in range(CODES):
        nets = code_nets(code, high="hi")
        lines.append(f"xup{code} hi hi {nets} 0 0 0 0 0 pad_up{code} vddq 0 drv_slice")
        lines.append(f"vup{code} pad_up{code} half 0")
        lines.append(f"xdown{code} 0 0 0 0 0 0 0 {nets} pad_down{code} vddq 0 drv_slice")
        lines.append(f"vdown{code} half pad_down{code} 0")
        prints.append(f"let up{code} = i(vup{code})\nlet down{code} = i(vdown{code})\nprint up{code} down{code}")
        names += [f"up{code}", f"down{code}"]
    deck = _fill("driver_slice.sp", folder, instances="\n".join(lines), prints="\n".join(prints))
    values = spice.run(deck, folder, expect=["vddq_v", "half_v"] + names)
    vddq, half = values["vddq_v"], values["half_v"]
    up = np.array([values[f"up{code}"] for code in range(CODES)])
    down = np.array([values[f"down{code}"] for code in range(CODES)])
    return {"pu_ohm": impedance(np.full(CODES, vddq - half), up),
            "pd_ohm": impedance(np.full(CODES, half), down)}


# whole driver

def driver_lines(name, din, oe, odt, pu_code, pd_code, pad, high="hi", vdd="vdd"):
    """predrv and six slices, wired as in the DQ lane, with codes tied to high or ground."""
    pu, pd = code_nets(pu_code, high), code_nets(pd_code, high)
    pu_en = " ".join(f"{name}_pu_en{index}" for index in reversed(range(SLICES)))
    pd_en = " ".join(f"{name}_pd_en{index}" for index in reversed(range(SLICES)))
    lines = [f"x{name}_predrv {din} {oe} {odt} {pu} {pd} {pu_en} {pd_en} {vdd} 0 predrv"]
    for index in range(SLICES):
        lines.append(f"x{name}_slice{index} {name}_pu_en{index} {name}_pd_en{index} {pu} {pd} {pad} vddq 0 drv_slice")
    return lines


def driver_impedance(folder, pu_code, pd_code):
    """Pull-up, pull-down (oe=1, din high or low) and termination (odt=1) at pad = VDDQ/2."""
    folder = Path(folder)
    cases = {"up": ("hi", "hi", "lo"), "down": ("lo", "hi", "lo"), "term": ("lo", "lo", "hi")}
    lines, prints = [], []
    for case, (din, oe, odt) in cases.items():
        lines += driver_lines(case, din, oe, odt, pu_code, pd_code, f"pad_{case}")
        if case == "down":
            lines.append(f"v{case} half pad_{case} 0")
        else:
            lines.append(f"v{case} pad_{case} half 0")
        prints.append(f"let {case} = i(v{case})\nprint {case}")
    deck = _fill("driver_whole.sp", folder, instances="\n".join(lines), prints="\n".join(prints))
    values = spice.run(deck, folder, expect=["vddq_v", "half_v", *cases])
    vddq, half = values["vddq_v"], values["half_v"]
    up, down, term = impedance([vddq - half, half, vddq - half], [values["up"], values["down"], values["term"]])
    return {"pullup_ohm": float(up), "pulldown_ohm": float(down), "termination_ohm": float(term)}


# pad edges

def crossing(time, wave, level, start, rising):
    """First time after start at which wave crosses level in the given direction, interpolated."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly and match the waveform")
    if not np.all(np.isfinite(wave)):
        raise ValueError("waveform holds values that are not numbers")
    above = wave >= level if rising else wave <= level
    hits = np.nonzero(~above[:-1] & above[1:] & (time[1:] > start))[0]
    if hits.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {start:.4g}")
    index = hits[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def transition_time(time, wave, start, low, high, rising):
    """20 to 80 % time of the first transition after start between two settled levels."""
    if not high - low > 1e-3:
        raise ValueError("high level must lie above the low level")
    levels = (low + 0.2 * (high - low), low + 0.8 * (high - low))
    if rising:
        first = crossing(time, wave, levels[0], start, True)
        return crossing(time, wave, levels[1], first, True) - first
    first = crossing(time, wave, levels[1], start, False)
    return crossing(time, wave, levels[0], first, False) - first


def settled(time, wave, start, stop):
    """Mean of the waveform between start and stop."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"fewer than two points between {start:.4g} and {stop:.4g}")
    return float(np.mean(wave[window]))


EDGE_RISE = 2e-9
EDGE_FALL = 4.5e-9
EDGE_STOP = 7e-9


def pad_edge(folder, pu_code, pd_code):
    """20 to 80 % rise and fall times (ps) of the whole driver into 50 ohm to VDDQ with 200 fF at the pad."""
    folder = Path(folder)
    lines = driver_lines("tx", "din", "hi", "lo", pu_code, pd_code, "pad")
    deck = _fill("driver_edge.sp", folder, driver="\n".join(lines), rise=EDGE_RISE, fall=EDGE_FALL,
                 stop=EDGE_STOP, output="edge.txt")
    spice.run(deck, folder)
    wave = spice.read_wrdata(folder / "edge.txt", ["pad"])
    return edge_times(wave["time"], wave["pad"], EDGE_RISE, EDGE_FALL)


def edge_times(time, pad, rise_start, fall_start, window=0.4e-9):
    """Rise and fall times (ps) of a pad waveform, with levels settled over window ahead of each edge."""
    low = settled(time, pad, rise_start - window, rise_start)
    high = settled(time, pad, fall_start - window, fall_start)
    return {"rise_ps": 1e12 * transition_time(time, pad, rise_start, low, high, True),
            "fall_ps": 1e12 * transition_time(time, pad, fall_start, low, high, False),
            "low_v": low, "high_v": high}


# ZQ comparator

ZQ_SENSE = {"pd": 1, "pu": 0}
"""Value of cmp that asks for a higher code, per step.

cmp=1 means the replica is above its target resistance. A pull-down leg is on
when its code bit is 1 and a pull-up leg when its bit is 0, so the pull-down
code counts up on cmp=1 and the pull-up code counts down.
"""

ZQ_RESISTOR = 240.0
ZQ_PIN_FARAD = 200e-15
STROBE_PERIOD = 4 / 150e6
STROBE_DELAY = 2e-9
STROBE_WIDTH = 1 / 150e6
STROBE_HOLD = 1e-9
# One comparator walks all codes, so most of the run is quiet settling between strobes, which the long maximum step
# crosses in a few points. At reltol 1e-3 the inputs stay within 11 uV of a run at reltol 1e-4 (typical).
ZQ_SETTINGS = {"options": "reltol=1e-3 abstol=1e-12 klu", "step": "100p", "max_step": "4n"}


def decisions(outputs, differences, vdd, offset=0.010):
    """Comparator outputs as 0/1.

    Outputs between logic levels are refused, and so is a decision that
    disagrees with the sign of the differential input where that input is
    larger than the allowed offset.
    """
    outputs, differences = np.asarray(outputs, dtype=float), np.asarray(differences, dtype=float)
    if outputs.shape != differences.shape or outputs.ndim != 1 or outputs.size == 0:
        raise ValueError("outputs and differential inputs must be equal, non-empty lists")
    if not vdd > 0:
        raise ValueError("supply must be positive")
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(differences))):
        raise ValueError("comparator output or input is not a number")
    undecided = (outputs > 0.2 * vdd) & (outputs < 0.8 * vdd)
    if np.any(undecided):
        raise ValueError(f"comparator output between logic levels at codes {np.nonzero(undecided)[0].tolist()}")
    result = (outputs >= 0.5 * vdd).astype(int)
    wrong = (np.abs(differences) > offset) & (result != (differences > 0))
    if np.any(wrong):
        raise ValueError(f"decision against an input beyond the offset at codes {np.nonzero(wrong)[0].tolist()}")
    return result


def code_steps(count, start, period, edge=50e-12, high="'vdd'"):
    """PWL sources code4..code0 that step from 0 to count - 1, one code a period from start."""
    if not 1 <= count <= 32:
        raise ValueError(f"a 5-bit code cannot take {count} values")
    lines = []
    for bit in reversed(range(5)):
        points = [(0.0, 0)]
        for code in range(1, count):
            old, new = (code - 1) >> bit & 1, code >> bit & 1
            if old != new:
                change = start + (code - 1) * period
                points += [(change, old), (change + edge, new)]
        text = " ".join(f"{time:.6g} {high if level else 0}" for time, level in points)
        lines.append(f"vcode{bit} code{bit} 0 pwl({text})")
    return lines


def zq_sweep(folder, step, pd_code=None):
    """Decisions and differential inputs (V) of zq_cmp at every code of a ZQ step, one real strobe per code.

    step "pd" walks pd_code from 0 to 31 against the bench 240 ohm to VDDQ,
    step "pu" walks pu_code against a pull-down replica at pd_code. One
    comparator sees every code in turn, the code moving after each decision
    as the logic moves it. A decision equal to ZQ_SENSE[step] asks for a
    higher code.
    """
    folder = Path(folder)
    if step == "pd":
        select = "0"
        if pd_code is not None:
            raise ValueError("the pull-down step sweeps pd_code itself")
    elif step == "pu":
        select = "'vdd'"
        if pd_code is None:
            raise ValueError("the pull-up step needs the trained pd_code")
        bits(pd_code)
    else:
        raise ValueError(f"step must be 'pd' or 'pu', not {step!r}")
    swept = " ".join(f"code{bit}" for bit in reversed(range(5)))
    pd, pu = (swept, code_nets(0)) if step == "pd" else (code_nets(pd_code), swept)

    # The code moves once the decision is latched and the strobe is low again. The inputs settle with about 7 ns,
    # so far from the crossing they trail their DC values by up to 0.3 mV at typical and 1.6 mV at slow.
    decided = STROBE_WIDTH + STROBE_HOLD
    stop = STROBE_DELAY + (CODES - 1) * STROBE_PERIOD + decided
    measures = []
    for code in range(CODES):
        strobe = STROBE_DELAY + code * STROBE_PERIOD
        measures.append(f"meas tran input{code} find difference at={strobe - 0.1e-9:.6g}")
        measures.append(f"meas tran output{code} find v(cmp) at={strobe + decided - 0.1e-9:.6g}")
    measures.append(f"meas tran supply find v(vdd) at={stop - 0.1e-9:.6g}")
    deck = _fill("zq_decisions.sp", folder, select=select, delay=f"{STROBE_DELAY:g}", width=f"{STROBE_WIDTH:g}",
                 period=f"{STROBE_PERIOD:g}", stop=f"{stop:.6g}", pd=pd, pu=pu, resistor=f"{ZQ_RESISTOR:g}",
                 pin=f"{ZQ_PIN_FARAD:g}", codes="\n".join(code_steps(CODES, STROBE_DELAY + decided, STROBE_PERIOD)),
                 measures="\n".join(measures), **ZQ_SETTINGS)
    names = [f"input{code}" for code in range(CODES)] + [f"output{code}" for code in range(CODES)]
    values = spice.run(deck, folder, expect=names + ["supply"])
    difference = np.array([values[f"input{code}"] for code in range(CODES)])
    result = decisions([values[f"output{code}"] for code in range(CODES)], difference, values["supply"])
    return {"decision": result, "input_v": difference, "cpu_s": values.cpu_s}


def zq_decisions(folder, step, pd_code=None):
    """Decision of zq_cmp at every code of a ZQ step (ZQ_SENSE[step] asks for a higher code)."""
    return zq_sweep(folder, step, pd_code)["decision"]


# transmit path

PHASE_PERIOD = 1 / 300e6
UNIT_INTERVAL = PHASE_PERIOD / 4
NIBBLE_SETUP = 300e-12
SOURCE_EDGE = 30e-12
HIGH = "'vdd'"


def _phase_sources(start):
    lines = []
    for index, name in enumerate(("ph0", "ph90", "ph180", "ph270")):
        delay = start + index * UNIT_INTERVAL
        width = PHASE_PERIOD / 2 - SOURCE_EDGE
        lines.append(f"v{name} {name}_source 0 pulse(0 {HIGH} {delay:.6g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} "
                     f"{width:.6g} {PHASE_PERIOD:.6g})")
        lines.append(f"x{name} {name} {name}_source vdd 0 sg13g2_buf_4")
    return lines


def _data_sources(nibbles, start):
    """d0..d3 as PWL sources, each nibble changing NIBBLE_SETUP ahead of its window 0 at the buffer output."""
    lines = []
    lead = NIBBLE_SETUP + 40e-12
    for bit in range(4):
        levels = [nibble[bit] for nibble in nibbles]
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                edge = start + index * PHASE_PERIOD - lead
                points += [(edge, levels[index - 1]), (edge + SOURCE_EDGE, levels[index])]
        text = " ".join(f"{time:.6g} {HIGH if level else 0}" for time, level in points)
        lines.append(f"vd{bit} d{bit}_source 0 pwl({text})")
        lines.append(f"xd{bit} d{bit} d{bit}_source vdd 0 sg13g2_buf_4")
    return lines


def sample_bits(time, wave, first_centre, count, threshold):
    """Levels of a serial waveform at count bit centres, one unit interval apart."""
    centres = first_centre + UNIT_INTERVAL * np.arange(count)
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if centres[-1] > time[-1] or centres[0] < time[0]:
        raise ValueError("bit centres fall outside the waveform")
    return (np.interp(centres, time, wave) > threshold).astype(int)


def transmit(folder, bits, pu_code, pd_code):
    """Sends bits (a multiple of four, d0 first) through txser, predrv and the slices.

    The first nibble is all zero and the second starts with a one, which gives
    the latency from the opening edge of ph0 to dout and to the pad.
    """
    folder = Path(folder)
    bits = [int(bit) for bit in bits]
    if len(bits) % 4 or len(bits) < 8 or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0/1, at least two nibbles, a whole number of nibbles")
    if any(bits[:4]) or bits[4] != 1:
        raise ValueError("the first nibble must be zero and the second must start with a one")
    nibbles = [bits[index:index + 4] for index in range(0, len(bits), 4)]
    start = PHASE_PERIOD
    stop = start + len(nibbles) * PHASE_PERIOD + 1.5e-9
    sources = _phase_sources(start) + _data_sources(nibbles, start)
    driver = driver_lines("tx", "dout", "hi", "lo", pu_code, pd_code, "pad")
    deck = _fill("driver_serial.sp", folder, sources="\n".join(sources), driver="\n".join(driver),
                 stop=f"{stop:.6g}", output="serial.txt")
    spice.run(deck, folder)
    wave = spice.read_wrdata(folder / "serial.txt", ["pad", "dout", "ph0"])
    time = wave["time"]
    vdd = float(np.max(wave["ph0"]))
    opening = crossing(time, wave["ph0"], vdd / 2, start + PHASE_PERIOD - UNIT_INTERVAL, True)
    dout_edge = crossing(time, wave["dout"], vdd / 2, opening - UNIT_INTERVAL / 2, True)
    low = settled(time, wave["pad"], opening - UNIT_INTERVAL, opening)
    high = float(np.max(wave["pad"]))
    pad_edge_time = crossing(time, wave["pad"], (low + high) / 2, opening - UNIT_INTERVAL / 2, True)
    received = sample_bits(time, wave["pad"], pad_edge_time + UNIT_INTERVAL / 2,
                           len(bits) - 4, (low + high) / 2)
    sent = np.array(bits[4:])
    return {"sent": sent, "received": received, "errors": int(np.count_nonzero(sent != received)),
            "dout_latency_ps": 1e12 * (dout_edge - opening), "pad_latency_ps": 1e12 * (pad_edge_time - opening)}
