"""Held taps against the awake operating point, and with the deselected banks preset."""

import sys

import numpy as np

from birefdq import idle, measure, receiver, spice

HELD_CODES = (34, 15)
BANK_TAPS = 8
# Every deselected bank node starts the preset run here instead of at 0 V. At 0.6 V
# the off NMOS tap switches see a gate 0.6 V below their source, so they leak too
# little to charge the node any further.
PRESET = 0.6
TOLERANCE = idle.TAP_TOLERANCE
PRODUCT_TIMES = (40e-9, 100e-9, 180e-9)


# Measurements

def tail_product(time, wave, start, final, at):
    """Error against final times the time since start (V s), the constant of a 1/t tail."""
    time, wave = measure.waveform(time, wave, least=2)
    if not time[0] <= start < at <= time[-1]:
        raise ValueError(f"need start {start:.4e} s < at {at:.4e} s inside the run")
    if not np.isfinite(final):
        raise ValueError("final value is not a number")
    return float((np.interp(at, time, wave) - final) * (at - start))


# Decks

def deselected_banks(codes):
    """Bank nodes that no held code selects, as ngspice names."""
    nodes = []
    for side, code in zip("rf", codes):
        if not 0 <= code <= receiver.STEPS:
            raise ValueError(f"tap code {code} out of range")
        nodes += [f"xread.xslicer_{side}.bank{bank}" for bank in range(8) if bank != code // BANK_TAPS]
    return nodes


def preset_deck(folder, codes):
    preset = " ".join(f"v({node})={PRESET}" for node in deselected_banks(codes))
    return idle.edit_deck(idle.taps_deck(folder, codes), ".options method=gear", f".ic {preset}\n.options method=gear")


def references(folder, deck):
    waves, _ = idle._simulate(folder, deck, "taps", idle.TAP_VECTORS)
    return waves, idle.wake_instant(waves, spice.corner().vdd)


def tail(codes=HELD_CODES):
    """Settling of each held reference to 0.5 mV of the awake operating point, with and without the preset."""
    folder = spice.run_folder("tap_tail")
    runs = spice.in_parallel({
        "held": lambda: references(folder / "held", lambda path: idle.taps_deck(path, codes)),
        "preset": lambda: references(folder / "preset", lambda path: preset_deck(path, codes)),
        "awake": lambda: idle.awake_references(folder / "awake", codes)}, workers=idle.WORKERS)
    (held, wake), (preset, preset_wake), (awake, _) = runs["held"], runs["preset"], runs["awake"]

    figures = {}
    for (side, name), code in zip(idle.REFERENCES.items(), codes):
        label = f"tap_{side}{code}"
        time, wave = held["time"], idle.vector(held, name)
        figures[f"{label}_settle_last_ns"] = 1e9 * idle.settling_time(time, wave, wake, TOLERANCE)
        figures[f"{label}_settle_awake_ns"] = 1e9 * idle.settling_time(time, wave, wake, TOLERANCE,
                                                                       final=awake[side])
        figures[f"{label}_end_mv"] = 1e3 * (wave[-1] - awake[side])
        for at in PRODUCT_TIMES:
            figures[f"{label}_product_{at * 1e9:.0f}ns_mv_ns"] = 1e12 * tail_product(time, wave, wake,
                                                                                     awake[side], wake + at)
        figures[f"{label}_preset_settle_awake_ns"] = 1e9 * idle.settling_time(
            preset["time"], idle.vector(preset, name), preset_wake, TOLERANCE, final=awake[side])
    return figures


def main(argv):
    codes = tuple(int(code) for code in argv[1:]) or HELD_CODES
    if len(codes) != 2:
        print("usage: python -m birefdq.tap_tail [CODE_R CODE_F]", file=sys.stderr)
        return 2
    print(f"# held-tap tail at {spice.corner().name}, codes {codes[0]} and {codes[1]} (schematic)", flush=True)
    for name, value in tail(codes).items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
