"""Writes model_typical.json, a synthetic set of block results at typical."""

import json
from pathlib import Path

import numpy as np

UI = 1 / 1.2e9
VDDQ = 1.2
STEP = 5e-12


def pulse_at_pad(t, flight, swing, pole, tail_pole, reflection):
    """1-UI pulse with 100 ps edges through a lossy line, seen at the far end."""
    ramp = lambda x: np.clip(x / 100e-12, 0, 1)
    drive = swing * (ramp(t) - ramp(t - UI))
    spectrum = np.fft.rfft(drive)
    frequency = np.fft.rfftfreq(t.size, STEP)
    line = 1 / (1 + 1j * frequency / pole) / (1 + 1j * frequency / tail_pole)
    line *= np.exp(-2j * np.pi * frequency * flight)
    line *= 1 + reflection * np.exp(-2j * np.pi * frequency * 0.7e-9)
    return np.fft.irfft(spectrum * line, t.size)


def strobe_crossing(t, pulse, flight):
    """Delay from a rising DQS edge at the DRAM to its crossing at the pad (same line as DQ)."""
    edges = 12
    clock = sum(np.interp(t - index * UI, t, pulse, left=0, right=0) for index in range(0, 2 * edges, 2))
    settled = (t > (edges - 2) * UI) & (t < (edges + 2) * UI)
    middle = clock[settled].mean()
    rising = np.flatnonzero(settled[:-1] & (clock[:-1] < middle) & (clock[1:] >= middle))
    crossing = t[rising[0]]
    return crossing - 2 * UI * np.floor((crossing - flight) / (2 * UI))


def main():
    t = np.arange(0, 16e-9, STEP)
    flight = 0.55e-9
    base = 0.4 * VDDQ
    victim = pulse_at_pad(t, flight, VDDQ - base, 300e6, 2.5e9, 0.05)
    arrival = strobe_crossing(t, victim, flight)
    edge = np.gradient(pulse_at_pad(t, flight, 1.0, 1.5e9, 6e9, 0.0), STEP)
    neighbours = [0.012 * edge / edge.max(), -0.008 * edge / edge.max()]

    code = np.arange(32)
    pd_ohm = 330 - 5.6 * code
    pu_ohm = 345 - 5.8 * code
    pd = (pd_ohm > 240).astype(int)
    pu = {str(pd_code): (pu_ohm > pd_ohm[pd_code]).astype(int).tolist() for pd_code in code}

    tap = np.arange(64)
    tap_v = VDDQ * (0.35 + 0.65 * tap / 63) + 0.4e-3 * np.sin(np.pi * tap / 63)

    setting = np.arange(128)
    coarse, fine = setting // 32, setting % 32
    sample_r = 345 + 480 * coarse + 16.5 * fine
    sample_f = sample_r + 6

    data = {
        "vddq": VDDQ,
        "driver": {"pu_ohm": pu_ohm.tolist(), "pd_ohm": pd_ohm.tolist()},
        "zq": {"pd": pd.tolist(), "pu": pu, "sense": 1},
        "ladder": {"tap_v": tap_v.round(6).tolist()},
        "slicer": {"offset_mv": {"r": 4.0, "f": -3.0}, "aperture_ps": 20.0},
        "dqs_path": {"sample_r_ps": sample_r.tolist(), "sample_f_ps": sample_f.tolist()},
        "channel": {"t": t.round(15).tolist(), "victim": (base + victim).round(7).tolist(), "base_v": base,
                    "neighbours": [wave.round(7).tolist() for wave in neighbours],
                    "strobe_arrival_s": arrival},
    }
    Path(__file__).with_name("model_typical.json").write_text(json.dumps(data))


if __name__ == "__main__":
    main()
