"""Channel measurements on bench/channel.spice: S21, crosstalk and pulse responses."""

import resource
from pathlib import Path

import numpy as np

from . import measure, receiver, stimulus, strobe
from .spice import ROOT, SimulationError, corner, deck_preamble, read_wrdata, run

CHANNEL = ROOT / "bench" / "channel.spice"
UI = 1 / 1.2e9
EDGE = 100e-12
STEP = 1e-12
LAUNCH = 0.5e-9

_LINES = {"chan3": ("channel_ac3.sp", ("s21", "next1", "fext1", "next3", "fext3")),
          "chan1": ("channel_ac1.sp", ("s21",))}


def _deck(name, **fields):
    return (ROOT / "bench" / name).read_text().format(**fields)


def _cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _edges(start, width, edge):
    return {"rise_start": start, "rise_end": start + edge,
            "fall_start": start + width, "fall_end": start + width + edge}


def ac_sweep(folder, line="chan3", channel=CHANNEL, points=2000, start=10e6, stop=20e9):
    """Transfer functions of a channel line between 50 ohm ports, from an .ac run.

    Returns "freq" (Hz, the operating point first as 0 Hz, then the linear sweep) and complex
    arrays on it. Each is twice the receiving port's voltage over the source EMF: "s21" for the
    victim, and for chan3 also "next1", "fext1", "next3", "fext3" on the victim with neighbour 1
    or 3 driven, every other port terminated in 50 ohm.
    """
    if line not in _LINES:
        raise ValueError(f"unknown line {line!r}")
    template, names = _LINES[line]
    folder = Path(folder)
    deck = _deck(template, channel=channel, points=points, start=start, stop=stop, output="ac.txt")
    values = run(deck, folder, expect=[f"{name}_dc" for name in names])
    freq, data = read_sweep(folder / "ac.txt", names, points, start, stop)
    result = {"freq": np.concatenate([[0.0], freq])}
    for name in names:
        result[name] = np.concatenate([[values[f"{name}_dc"]], data[name]])
    return result


def read_sweep(path, names, points, start, stop):
    """Reads the real and imaginary columns that the ac decks write, checking the sweep."""
    data = read_wrdata(path, [f"{name}_{part}" for name in names for part in ("re", "im")])
    freq = data["time"]
    if len(freq) != points or not np.isclose(freq[0], start) or not np.isclose(freq[-1], stop):
        raise SimulationError(f"{path}: sweep is not {points} points from {start:g} to {stop:g} Hz")
    return freq, {name: data[f"{name}_re"] + 1j * data[f"{name}_im"] for name in names}


def s21(folder, line="chan3", channel=CHANNEL, **sweep):
    """(freq, S21) of the victim of chan3, or of chan1, between 50 ohm ports (see ac_sweep)."""
    result = ac_sweep(folder, line, channel, **sweep)
    return result["freq"], result["s21"]


def _check_grid(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or freq.shape != response.shape or len(freq) < 2:
        raise ValueError("frequency and response must be matching 1-D arrays of two points or more")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(response)):
        raise ValueError("frequency must rise and the response must be finite")
    return freq, response


def loss_db_at(freq, response, f):
    """Insertion loss in dB (positive) at f, interpolated linearly in dB."""
    freq, response = _check_grid(freq, response)
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(f, freq, -20 * np.log10(np.abs(response))))


def pulse_spectrum(freq, width=UI, edge=EDGE, start=0.0):
    """Fourier transform of a 0 to 1 pulse with linear edges.

    Edges take edge seconds from 0 to 100 %, the rising edge begins at start and the pulse is
    width seconds wide at 50 %.
    """
    freq = np.asarray(freq, dtype=float)
    centre = start + edge / 2 + width / 2
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def _delay(freq, response):
    magnitude = np.abs(response)
    band = magnitude >= 0.1 * magnitude.max()
    if band.sum() < 3:
        return 0.0
    omega = 2 * np.pi * freq[band]
    phase = np.unwrap(np.angle(response[band]))
    phase -= phase[0]
    omega -= omega[0]
    return float(-np.dot(omega, phase) / np.dot(omega, omega)) if omega.any() else 0.0


def predicted_pulse(freq, response, time, width=UI, edge=EDGE, start=0.0):
    """Output for the pulse of pulse_spectrum, by inverse FFT of response times its spectrum.

    freq must start at 0 Hz. The response is put on a uniform grid whose step is the first
    frequency after 0 Hz, with its delay taken out while it is interpolated, and the result is
    returned at the times given (s), which must lie inside one period of that grid.
    """
    freq, response = _check_grid(freq, response)
    if freq[0] != 0.0:
        raise ValueError("the response needs its 0 Hz point")
    time = np.asarray(time, dtype=float)
    step = float(freq[1])
    if time.min() < 0 or time.max() >= 1 / step:
        raise ValueError(f"times must lie in one period, 0 to {1 / step:g} s")

    count = int(round(freq[-1] / step)) + 1
    uniform = np.arange(count) * step
    delay = _delay(freq, response)
    flat = response * np.exp(2j * np.pi * freq * delay)
    resampled = np.interp(uniform, freq, flat.real) + 1j * np.interp(uniform, freq, flat.imag)
    spectrum = resampled * np.exp(-2j * np.pi * uniform * delay) * pulse_spectrum(uniform, width, edge, start)

    size = max(2 * count, int(2 ** np.ceil(np.log2(1 / (step * STEP)))))
    wave = np.fft.irfft(spectrum, n=size) * size * step
    return np.interp(time, np.arange(size) / (size * step), wave)


def pulse_error(measured, predicted):
    """Worst difference between two pulses, relative to the peak of the first."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape or measured.size == 0:
        raise ValueError("pulses must be equal, non-empty arrays")
    peak = np.max(np.abs(measured))
    if peak == 0:
        raise ValueError("measured pulse is flat")
    return float(np.max(np.abs(measured - predicted)) / peak)


def cursors(time, pulse, ui=UI, before=1, after=3):
    """Peak time and the pulse at the peak and at whole UI before and after it (V)."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    peak = int(np.argmax(np.abs(pulse)))

    def at(offset):
        return float(np.interp(time[peak] + offset * ui, time, pulse))

    return {"time": float(time[peak]), "main": float(pulse[peak]),
            "pre": [at(-n) for n in range(1, before + 1)],
            "post": [at(n) for n in range(1, after + 1)]}


def pulse_check(folder, channel=CHANNEL, stop=20e-9):
    """Transient pulse of the chan3 victim against the inverse FFT of its .ac S21.

    Both ports are 50 ohm and the source is a 1 UI pulse with 100 ps edges. The pulses are twice
    the far-end voltage over the source amplitude, on a uniform 1 ps grid ("time", s). "error" is
    the worst difference relative to the transient pulse's peak, "cpu" the transient's CPU seconds.
    """
    folder = Path(folder)
    freq, response = s21(folder / "ac", "chan3", channel)

    deck = _deck("channel_pulse.sp", channel=channel, step_time=STEP, stop=stop, output="pulse.txt",
                 **_edges(LAUNCH, UI, EDGE))
    before = _cpu_seconds()
    run(deck, folder / "tran")
    cpu = _cpu_seconds() - before
    data = read_wrdata(folder / "tran" / "pulse.txt", ["source", "far"])

    time = np.arange(int(round(stop / STEP))) * STEP
    measured = 2 * np.interp(time, data["time"], data["far"])
    predicted = predicted_pulse(freq, response, time, UI, EDGE, LAUNCH)
    return {"time": time, "transient": measured, "predicted": predicted,
            "error": pulse_error(measured, predicted), "peak": float(measured.max()), "cpu": cpu}


def _crossing(time, wave, level, after):
    index = np.nonzero((time >= after) & (wave >= level))[0]
    if not len(index) or index[0] == 0:
        raise SimulationError(f"waveform never rises through {level:.4g} V")
    i = index[0]
    return float(time[i - 1] + (level - wave[i - 1]) * (time[i] - time[i - 1]) / (wave[i] - wave[i - 1]))


def _pulse_run(folder, template, names, vddq, r_up, r_down, stop, channel, fields, max_step=2 * STEP):
    deck = _deck(template, channel=channel, vddq=vddq, r_up=r_up, r_down=r_down, step_time=STEP,
                 max_step=max_step, stop=stop, output="pulses.txt", **_edges(LAUNCH, UI, EDGE), **fields)
    folder = Path(folder)
    values = run(deck, folder)
    data = read_wrdata(folder / "pulses.txt", ["source"] + names)
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    waves = {name: np.interp(time, data["time"], data[name]) for name in names}
    base = float(waves["victim"][0])
    result = {"time": time, "launch": LAUNCH + EDGE / 2, "base": base, "cpu": values.cpu_s,
              "pulse": waves["victim"] - base,
              "fext1": waves["neighbour1"] - base, "fext3": waves["neighbour3"] - base}
    return result, waves


# Read end of the IP

READ_END_STEP = 20e-3
# 5 ps steps keep the read pulses within 0.3 mV of 2 ps steps at half the CPU time
READ_MAX_STEP = 5e-12
READ_END_FREQUENCY = 600e6
READ_END_BIASES = (0.4, 0.7, 0.95)
READ_END_METERS = ("dq", "dqs", "receiver", "din")

# The channel's near-end capacitance where the IP's pad cell, clamp and receiver sit in the deck:
# bench/channel.spice gives 200 fF less their own, and the lane decks pass the same values.
LUMPED_F = {"dq": 114e-15, "dq_write": 148e-15, "dqs": 131e-15}
WHOLE_F = 200e-15
NEAR_END_BIAS = 0.84


def read_end(folder, pu_code, pd_code, vdd=None, vddq=None):
    """I-V and capacitance of the IP's DQ and DQS pads in read mode, at the corner and the given codes.

    The DQ pad has its driver off and four pull-up slices on, with the wire, rx_clamp and both slicers
    (clocks held low) behind it; the DQS pad has dqs_odt on and dqs_rx as load. "v" is the pad voltage
    (V) from 0.2 V below ground to 0.3 V above VDDQ, "dq_a" and "dqs_a" the current each pad draws from
    the line (A, negative while the pull-ups source current), and "dq_f" and "dqs_f" the mean of
    the capacitance at 600 MHz over three bias points (F). Over the same points "receiver_f" is the
    part of "dq_f" behind the pad's own devices (wire, clamp and slicers) and "din_f" the slicers'
    input alone, at din (F).
    """
    point = corner()
    vdd = point.vdd if vdd is None else vdd
    vddq = point.vddq if vddq is None else vddq
    low, high = -0.2, round(vddq + 0.3, 3)
    lines = []
    for index, fraction in enumerate(READ_END_BIASES):
        lines += [f"alter vpad dc = {fraction * vddq:.4f}",
                  f"ac lin 1 {READ_END_FREQUENCY:.4e} {READ_END_FREQUENCY:.4e}"]
        for meter in READ_END_METERS:
            lines.append(f"let c_{meter}{index} = imag(i(vmeter_{meter})) / (2 * pi * {READ_END_FREQUENCY:.4e})")
            lines.append(f"print c_{meter}{index}")
    codes = stimulus.bus("pu_code", pu_code, 5, vdd) + stimulus.bus("pd_code", pd_code, 5, vdd)
    folder = Path(folder)
    deck = _deck("read_end.sp", preamble=deck_preamble(folder), root=ROOT, vdd=vdd, vddq=vddq,
                 code_sources="\n".join(codes), low=low, high=high, step=READ_END_STEP, vref=0.7 * vddq,
                 taps=" ".join(["ref"] * 64), selects=receiver.select_nets(0, high="vdd_core", low="0"),
                 ac_points="\n".join(lines))
    names = [f"c_{meter}{index}" for index in range(len(READ_END_BIASES)) for meter in READ_END_METERS]
    values = run(deck, folder, expect=["read_end_done"] + names)
    data = read_wrdata(folder / "iv.txt", ["dq", "dqs"])
    volts = np.round(data["time"], 6)
    if volts.size < 10 or abs(volts[0] - low) > 1e-6 or abs(volts[-1] - high) > 1e-6 or np.any(np.diff(volts) <= 0):
        raise SimulationError(f"{folder}: the sweep does not run from {low} to {high} V")
    result = {"v": volts, "dq_a": data["dq"], "dqs_a": data["dqs"], "cpu": values.cpu_s}
    for meter in READ_END_METERS:
        farads = np.array([values[f"c_{meter}{index}"] for index in range(len(READ_END_BIASES))])
        if np.any(farads <= 0) or np.any(farads > 5e-12):
            raise SimulationError(f"{folder}: {meter} capacitance {farads} is not plausible")
        result[f"{meter}_f"] = float(farads.mean())
    if not result["din_f"] < result["receiver_f"] < result["dq_f"]:
        raise SimulationError(f"{folder}: the slicers, the receiver and the DQ pad do not nest")
    return result


def near_end_devices(folder, bias=NEAR_END_BIAS, vdd=None, vddq=None):
    """Capacitance (F) at 600 MHz of the IP's devices that count in a line end's 200 fF.

    "dq" is a DQ pad in a read (ESD diodes, rx_clamp and both slicers), "dq_write" the same pad as
    the write lane holds it (diodes alone) and "dqs" a strobe pad (diodes, rx_clamp and dqs_rx),
    each biased at bias volts.
    """
    point = corner()
    vdd = point.vdd if vdd is None else vdd
    vddq = point.vddq if vddq is None else vddq
    if not 0 < bias < vddq:
        raise ValueError(f"bias {bias} V lies outside the pad's swing")
    folder = Path(folder)
    deck = _deck("near_end.sp", preamble=deck_preamble(folder), root=ROOT, vdd=vdd, vddq=vddq, bias=bias,
                 frequency=f"{READ_END_FREQUENCY:.4e}", taps=" ".join(["ref"] * 64),
                 selects=receiver.select_nets(0, high="vdd_core", low="0"))
    names = {"dq": "c_read", "dq_write": "c_write", "dqs": "c_dqs"}
    values = run(deck, folder, expect=list(names.values()))
    result = {pad: float(values[name]) for pad, name in names.items()}
    for pad, farads in result.items():
        if not 1e-15 < farads < WHOLE_F:
            raise SimulationError(f"{folder}: {pad} pad devices of {farads:.3e} F are not plausible")
    return result


def clamp_edge(folder, vdd=None, vddq=None):
    """A read edge through rx_clamp into both slicers, at the corner.

    The pad swings from 0.4 VDDQ to VDDQ with 100 ps source edges. Returns the
    50 % delay from the pad to din on the rising and on the falling edge, and
    the 20 to 80 % rise time at each node (s).
    """
    point = corner()
    vdd = point.vdd if vdd is None else vdd
    vddq = point.vddq if vddq is None else vddq
    low = 0.4 * vddq
    swing = vddq - low
    folder = Path(folder)
    deck = _deck("clamp_edge.sp", preamble=deck_preamble(folder), root=ROOT, vdd=vdd, vddq=vddq, low=low,
                 mid=low + swing / 2, lower=low + 0.2 * swing, upper=low + 0.8 * swing,
                 taps=" ".join(["ref"] * 64), selects=receiver.select_nets(0, high="vdd_core", low="0"))
    names = ["delay_rise", "delay_fall", "edge_pad", "edge_din"]
    values = run(deck, folder, expect=names)
    result = {name: float(values[name]) for name in names}
    for name, seconds in result.items():
        if not 0 < seconds < 1e-9:
            raise SimulationError(f"{folder}: {name} of {seconds:.3e} s is not plausible")
    return result


# est. wire from the DQ pad to its clamp, as in the read lane and the read end
WIRE_OHM = 2.0
WIRE_F = 20e-15


def _termination(name, node, supply, termination, pad):
    """Lines that end a near-end node, and the node that the model reads there.

    An ideal resistor (ohm) is read at the pad. A table from read_end puts its I-V on the pad. A
    strobe pad keeps its whole capacitance there and is read at the pad, because the strobe path is
    measured from its pads. A DQ pad keeps the capacitance of its own devices, carries the wire,
    rx_clamp and the slicers' measured input behind them, and is read at din.
    """
    if not isinstance(termination, dict):
        ohms = float(termination)
        if not np.isfinite(ohms) or ohms <= 0:
            raise ValueError(f"termination of {termination} ohm")
        return f"r{name} {node} {supply} {ohms:g}", node

    volts, amps = termination["v"], termination[f"{pad}_a"]
    points = ", ".join(f"{v:.4f}, {a:.6e}" for v, a in zip(volts, amps))
    lines = [f"b{name} {node} 0 i = pwl(v({node}), {points})"]
    if pad == "dqs":
        lines.append(f"c{name} {node} 0 {termination['dqs_f']:.4e}")
        return "\n".join(lines), node

    own = termination["dq_f"] - termination["receiver_f"]
    slicers = termination["din_f"]
    if not (np.isfinite(own) and np.isfinite(slicers) and own > 0 and slicers > 0):
        raise ValueError(f"pad devices of {own:.3e} F and slicers of {slicers:.3e} F")
    wire, din = f"{node}_wire", f"{node}_din"
    lines += [f"c{name} {node} 0 {own:.4e}",
              f"r{name}_wire {node} {wire} {WIRE_OHM:g}",
              f"c{name}_wire {wire} 0 {WIRE_F:.4e}",
              f"x{name}_clamp {wire} {din} vdd_core 0 rx_clamp",
              f"c{name}_slicers {din} 0 {slicers:.4e}"]
    return "\n".join(lines), din


def near_lumped(termination, pad):
    """The channel's near-end capacitance (F) behind a termination: the pad metal alone under a
    read_end table, which carries the pad's devices, or the whole 200 fF under an ideal resistor."""
    return LUMPED_F[pad] if isinstance(termination, dict) else WHOLE_F


def _toggles(start, stop, level, edge=EDGE):
    """PWL text of a strobe that toggles every UI from start, rising first unless level starts high."""
    points, time, high = [(0.0, level)], start, level
    while time + edge < stop:
        points += [(time, high), (time + edge, 1 - high)]
        high = 1 - high
        time += UI
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def strobe_arrivals(time, pad_t, pad_c, launches, skip=3):
    """Mean flight (s) of rising and of falling strobe edges, DRAM 50 % launch to the pad crossing.

    launches holds the DRAM's edge times, rising first and alternating. The k-th pad crossing of
    each polarity belongs to the k-th launch of that polarity, and the first skip of each are left
    out while the line's tail settles.
    """
    difference = np.asarray(pad_t, dtype=float) - np.asarray(pad_c, dtype=float)
    launches = np.asarray(launches, dtype=float)
    arrivals = {}
    for name, first in (("rise", 0), ("fall", 1)):
        sent = launches[first::2]
        found = measure.crossings(time, difference, 0.0, name)
        if found.size < sent.size or sent.size <= skip + 1:
            raise SimulationError(f"{found.size} {name} crossings at the pad for {sent.size} strobe edges")
        flight = found[:sent.size] - sent
        if np.any(flight < -10e-12) or np.any(flight > 2 * UI):
            raise SimulationError(f"strobe {name} crossings do not follow their launches")
        steady = flight[skip:]
        if np.ptp(steady) > 10e-12:
            raise SimulationError(f"strobe {name} flight spreads {1e12 * np.ptp(steady):.1f} ps")
        arrivals[name] = float(steady.mean())
    return arrivals


def read_pulses(folder, termination, r_drive=40.0, vddq=None, stop=20e-9, channel=CHANNEL, neighbour_ohm=60.0,
                max_step=READ_MAX_STEP, vdd=None):
    """Read-direction waveforms of chan3 and chan1 for the link model.

    The bench DRAM drives at the far end (r_drive ohm, 0 V low, VDDQ high, 100 ps edges). The victim's
    near-end pad is terminated by termination, an ideal resistor to VDDQ (ohm) or the IP's read end
    measured by read_end, and each neighbour's by neighbour_ohm to VDDQ, as in the read lane. Under a
    read_end table the channel keeps only the pad metal at the victim's and the strobes' near ends
    (near_lumped), and the victim is read at din, the slicers' input behind the wire and rx_clamp;
    under a resistor it is read at the pad. Times are seconds on a uniform 1 ps grid from the start of
    the run ("time"), and "launch" is the source's 50 % rising edge. The pulse has a tail of about
    4.5 ns time constant from the lowest skin-loss branch, so runs last 20 ns.

    - "pulse": victim voltage at the near end for a 1 UI pulse on the victim, less "base" (V)
    - "fext1", "fext3": the same with neighbour 1 or 3 pulsed instead, less "base"
    - "base": victim voltage at the near end with every line low (V)
    - "strobe_delay", "strobe_fall_delay": flight of the rising and of the falling DQS edge, from
      the DRAM's 50 % point to the crossing of the two strobe pads, on a strobe toggling every UI
      from "launch" on, each pad on its own chan1 and terminated like the victim (s)
    - "cpu": CPU seconds of the run
    """
    point = corner()
    vdd = point.vdd if vdd is None else vdd
    vddq = point.vddq if vddq is None else vddq
    names = ["victim", "neighbour1", "neighbour3", "strobe_t", "strobe_c"]
    strobe_stop = stop - 2e-9
    fields = {}
    for line, node, pad in (("v", "v_near2", "dq"), ("a", "a_near2", "dq"), ("b", "b_near2", "dq"),
                            ("t", "t_near", "dqs"), ("c", "c_near", "dqs")):
        fields[f"end_{line}"], fields[f"observe_{line}"] = _termination(f"end_{line}", node, "vddq", termination, pad)
    # the clamp's devices need the corner's models, an ideal resistor needs none
    preamble = deck_preamble(folder) if isinstance(termination, dict) else ""
    fields |= {
        "preamble": preamble, "vdd": vdd,
        "r_neighbour": f"{neighbour_ohm:g}",
        "lumped_dq": f"{near_lumped(termination, 'dq'):.4e}", "lumped_dqs": f"{near_lumped(termination, 'dqs'):.4e}",
        "strobe_t": _toggles(LAUNCH, strobe_stop, 0), "strobe_c": _toggles(LAUNCH, strobe_stop, 1),
    }
    result, waves = _pulse_run(folder, "channel_read.sp", names, vddq, r_drive, r_drive, stop, channel, fields,
                               max_step)
    count = int(np.floor((strobe_stop - EDGE - LAUNCH) / UI)) + 1
    launches = LAUNCH + EDGE / 2 + np.arange(count) * UI
    arrivals = strobe_arrivals(result["time"], waves["strobe_t"], waves["strobe_c"], launches)
    result["strobe_delay"] = arrivals["rise"]
    result["strobe_fall_delay"] = arrivals["fall"]
    return result


def write_pulses(folder, r_drive_up, r_drive_down, r_term=60.0, vddq=None, stop=20e-9, channel=CHANNEL):
    """Write-direction waveforms of chan3, the counterpart of read_pulses.

    The controller drives at the near end through a pull-up of r_drive_up to VDDQ and a pull-down
    of r_drive_down to ground, whose conductances blend linearly over the 100 ps edges, and every
    far-end pad is terminated by r_term to VDDQ. Keys, units and sampling are those of
    read_pulses, measured at the far-end (DRAM) pad, with no strobe.
    """
    vddq = corner().vddq if vddq is None else vddq
    names = ["victim", "neighbour1", "neighbour3"]
    result, _ = _pulse_run(folder, "channel_write.sp", names, vddq, r_drive_up, r_drive_down, stop, channel,
                           {"r_term": r_term})
    return result


# Slicers' kickback at din in a lane record

KICK_WINDOW = 150e-12


def clamp_delay(time, pad, din, level, limit=30e-12):
    """Median delay (s) from the pad to din through the clamp, over the data crossings of level.

    Each pad crossing is paired with the first din crossing of the same direction within limit.
    """
    delays = []
    for edge in ("rise", "fall"):
        sent = measure.crossings(time, pad, level, edge)
        seen = measure.crossings(time, din, level, edge)
        if not sent.size or not seen.size:
            continue
        index = np.minimum(np.searchsorted(seen, sent), seen.size - 1)
        gap = seen[index] - sent
        delays += list(gap[(gap >= 0) & (gap < limit)])
    if len(delays) < 8:
        raise ValueError(f"{len(delays)} data crossings pair up between the pad and din")
    return float(np.median(delays))


def din_kick(time, pad, din, edges, decision, level, delay=None, window=KICK_WINDOW):
    """The slicers' kick at din after clock edges: din less the pad delayed through the clamp.

    edges are the clock crossings (s) and decision the delay from a crossing to the sampling instant.
    Samples above level count as ones. Returns the mean kick at the instants on ones and on zeros
    (V), the mean of the largest kick within window after each edge (V), the raw eye height at the
    instants on din and on the delayed pad (V), and the delay used (s).
    """
    time = np.asarray(time, dtype=float)
    pad, din = np.asarray(pad, dtype=float), np.asarray(din, dtype=float)
    edges = np.asarray(edges, dtype=float)
    delay = clamp_delay(time, pad, din, level) if delay is None else float(delay)
    inside = edges[(edges - delay >= time[0]) & (edges + max(window, decision) <= time[-1])]
    if inside.size < 4:
        raise ValueError(f"{inside.size} clock edges inside the record")
    instants = inside + decision
    kick = din - np.interp(time - delay, time, pad)

    at = measure.sample(time, kick, instants)
    levels = measure.sample(time, din, instants)
    ones = levels > level
    if ones.all() or not ones.any():
        raise ValueError("the instants need ones and zeros")
    passed = levels - at
    peaks = [kick[(time >= edge) & (time <= edge + window)] for edge in inside]
    largest = [float(part[np.argmax(np.abs(part))]) for part in peaks]
    return {"one_v": float(at[ones].mean()), "zero_v": float(at[~ones].mean()),
            "peak_v": float(np.mean(largest)),
            "height_din_v": measure.sampled_height(levels, ones.astype(int)),
            "height_pad_v": measure.sampled_height(passed, ones.astype(int)),
            "delay_s": delay}


KICK_CYCLES = 4
KICK_SKIP = 2
# 5 ps steps keep the kick within 0.2 mV of 2 ps steps at less than half the CPU time
KICK_MAX_STEP = 5e-12
KICK_BOUND = 20e-9
# the setting training chose at typical, since the kick is needed before training runs
KICK_SETTING = 35
# DC resistance of chan3 and its two packages, in series with the bench DRAM's 40 ohm
LINE_DC_OHM = 2.85


def kick_table(time, din_one, din_zero, edges, rest_end, skip=KICK_SKIP, step=STEP, zero_edges=None):
    """Mean kick (V) after a clock crossing on a one and on a zero, from clocked waveforms.

    Each waveform is taken less its mean over the last 0.5 ns before rest_end, when the clocks were
    still. edges maps each slicer to its clock's rising crossings, and zero_edges does the same for
    the zero where its end has clocks of its own; the first skip of each are left out and the rest
    averaged over one UI after the crossing on a grid of step. Returns "t_s", "one_v", "zero_v" and the
    rest levels "levels_v" (one, zero).
    """
    time = np.asarray(time, dtype=float)
    still = (time > rest_end - 0.5e-9) & (time <= rest_end)
    if still.sum() < 2:
        raise ValueError("the record holds no rest before the clocks start")
    after = np.arange(int(round(UI / step))) * step
    result = {"t_s": after, "levels_v": []}
    zero_edges = edges if zero_edges is None else zero_edges
    for name, wave, clocks in (("one", din_one, edges), ("zero", din_zero, zero_edges)):
        wave = np.asarray(wave, dtype=float)
        rest = float(wave[still].mean())
        parts = []
        for slicer, found in clocks.items():
            found = np.asarray(found, dtype=float)
            found = found[found > rest_end][skip:]
            found = found[found + UI <= time[-1]]
            if found.size < 2:
                raise ValueError(f"clock {slicer} of the {name} has {found.size} usable edges")
            parts += [np.interp(edge + after, time, wave) - rest for edge in found]
        result[f"{name}_v"] = np.mean(parts, axis=0)
        result["levels_v"].append(rest)
    if not result["levels_v"][0] > result["levels_v"][1]:
        raise ValueError("the one rests below the zero")
    return result


def read_kick(folder, pu_code, pd_code, tap_code, levels, setting=KICK_SETTING, vdd=None, vddq=None):
    """The slicers' kick at din after their clock crossings, at the trained codes, tap and delay setting.

    Two read ends as the lane builds them, each on chan3 with the bench DRAM holding it at a one or at a
    zero (pad volts in levels), clock their slicers at tap_code of their own ladder through a strobe
    path of their own, which the bench DRAM strobes as in the path deck. kick_table gives the mean kick
    after the last edges, against the levels at the operating point.
    """
    point = corner()
    vdd = point.vdd if vdd is None else vdd
    vddq = point.vddq if vddq is None else vddq
    one, zero = (float(level) for level in levels)
    codes = stimulus.bus("pu_code", pu_code, 5, vdd) + stimulus.bus("pd_code", pd_code, 5, vdd)
    delay = [f"v{pin} {pin} 0 {bit * vdd:g}" for pin, bit in zip(strobe.PINS, strobe.setting_bits(setting))]
    source_ohm = 40 + LINE_DC_OHM
    folder = Path(folder)
    deck = _deck("read_kick.sp", preamble=deck_preamble(folder), root=ROOT, vdd=vdd, vddq=vddq,
                 code_sources="\n".join(codes), setting_sources="\n".join(delay),
                 first_edge=f"{strobe.FIRST_EDGE:.6e}", width=strobe.DRIVE_WIDTH,
                 period=f"{strobe.STROBE_PERIOD:.6e}", lead=f"{strobe.PATH_LEAD * vddq:g}",
                 taps=receiver._taps(), selects=receiver.select_nets(tap_code, high="vdd_core", low="0"),
                 emf_one=f"{one - source_ohm * (vddq - one) / 60:.5f}",
                 emf_zero=f"{zero - source_ohm * (vddq - zero) / 60:.5f}",
                 count=KICK_CYCLES, half=f"{vdd / 2:.6g}", ui=f"{UI:.6e}",
                 step=f"{STEP:.3e}", bound=f"{KICK_BOUND:.3e}", max_step=f"{KICK_MAX_STEP:.3e}")
    values = run(deck, folder, expect=["read_kick_done"])
    names = ["one", "zero", "clk_r_one", "clk_f_one", "clk_r_zero", "clk_f_zero"]
    data = read_wrdata(folder / "kick.txt", names)
    time = data["time"]
    clocks = {end: {slicer: measure.crossings(time, data[f"clk_{slicer}_{end}"], vdd / 2, "rise")
                    for slicer in "rf"} for end in ("one", "zero")}
    # The rest is the operating point, up to the strobe's first edge. Later, before any clock edge, the
    # slicers' latches leave the state that the operating point found them in and move din by a few mV.
    result = kick_table(time, data["one"], data["zero"], clocks["one"], strobe.FIRST_EDGE,
                        zero_edges=clocks["zero"])
    result["cpu"] = values.cpu_s
    result["setting"] = setting
    return result
