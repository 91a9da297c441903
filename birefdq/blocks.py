"""Block simulations that feed the link model."""

import numpy as np

from . import channel, driver, receiver, spice, strobe
from .model import TAP_CODES


def zq_tables(pd=None):
    """ZQ comparator decisions: the pull-down sweep, and the pull-up sweep for a pull-down code when asked."""
    if pd is None:
        pd = driver.zq_decisions(spice.run_folder("zq_pd"), "pd")
    cache = {}

    def pu(pd_code):
        if pd_code not in cache:
            cache[pd_code] = driver.zq_decisions(spice.run_folder(f"zq_pu_{pd_code}"), "pu", pd_code=pd_code)
        return cache[pd_code]

    return {"pd": pd, "pu": pu, "sense": driver.ZQ_SENSE}


# fractions of VDDQ, from near the lower inner level to near the upper one
OFFSET_COMMON_MODES = (0.46, 0.7, 0.92)


def offset_tables(result, common_modes):
    """Each slicer's offset (mV) against common mode (V) from what the slicer's offset bench returned.

    Takes the walk's result (offsets under "offset_mv"), a mapping with "r"
    and "f", a list of (r, f) pairs, or a plain list, which holds slicer_r
    alone and is then used for both slicers.
    """
    common_modes = [float(value) for value in common_modes]
    if isinstance(result, dict) and "offset_mv" in result:
        result = result["offset_mv"]
    if isinstance(result, dict):
        columns = {name: result[name] for name in ("r", "f")}
    else:
        rows = list(result)
        if all(np.ndim(row) == 1 and len(row) == 2 for row in rows):
            columns = {"r": [row[0] for row in rows], "f": [row[1] for row in rows]}
        else:
            columns = {"r": rows, "f": rows}
    tables = {}
    for name, values in columns.items():
        values = [float(value) for value in values]
        if len(values) != len(common_modes) or not np.all(np.isfinite(values)):
            raise ValueError(f"slicer_{name}: {len(values)} offsets for {len(common_modes)} common modes")
        tables[name] = {"common_mode_v": common_modes, "offset_mv": values}
    return tables


def aperture_parts(result):
    """Sampling delay after the clock crossing and the window width (ps) from receiver.slicer_aperture.

    A plain number is the delay alone, as older benches gave it, and the
    window is then left at zero. A result of the present bench must hold
    both, the window positive.
    """
    if not isinstance(result, dict):
        return float(result), 0.0
    delay, window = float(result["delay_ps"]), float(result["window_ps"])
    if not (np.isfinite(delay) and np.isfinite(window) and window > 0):
        raise ValueError(f"slicer aperture: delay {delay} ps and window {window} ps are not usable")
    return delay, window


def slicer_benches(common_modes):
    """The aperture bench, then both slicers' offset walks with din placed from the delay it found.

    The aperture bench measures slicer_r alone, so slicer_f's walk takes the
    same delay.
    """
    aperture = receiver.slicer_aperture(spice.run_folder("slicer_aperture"))
    delay, _ = aperture_parts(aperture)
    offset = receiver.slicer_offset(spice.run_folder("slicer_offset"), common_modes=common_modes, both=True,
                                    delays={"r": 1e-12 * delay, "f": 1e-12 * delay})
    return aperture, offset


def block_measurements(zq_pd=None, decisions=False):
    """Every block simulation the model needs at the corner, the independent ones side by side.

    zq_pd is the pull-down sweep when it has already been run. With decisions
    the path deck also measures the slicers' decision delays for the lane.
    """
    corner = spice.corner()
    blocks = {"vddq": corner.vddq}
    blocks["driver"] = driver.slice_impedance(spice.run_folder("slice"))
    pullup_code = strobe.termination_code(blocks["driver"]["pu_ohm"])
    common_modes = [round(fraction * corner.vddq, 4) for fraction in OFFSET_COMMON_MODES]
    jobs = {
        "line": lambda: strobe.delay_tables(spice.run_folder("dqs_line")),
        "path": lambda: strobe.path_anchors(spice.run_folder("dqs_path"), pullup_code, decisions=decisions),
        "slicer": lambda: slicer_benches(common_modes),
        "ladder": lambda: receiver.ladder_taps(spice.run_folder("ladder")),
    }
    if zq_pd is None:
        jobs["zq_pd"] = lambda: driver.zq_decisions(spice.run_folder("zq_pd"), "pd")
    done = spice.in_parallel(jobs)
    blocks["zq"] = zq_tables(done["zq_pd"] if zq_pd is None else zq_pd)
    blocks["ladder"] = done["ladder"]
    aperture, offset = done["slicer"]
    delay, window = aperture_parts(aperture)
    blocks["slicer"] = {"offset_mv": offset_tables(offset, common_modes), "delay_ps": delay,
                        "window_ps": window}
    blocks["dqs_path"] = strobe.path_samples(done["line"], done["path"])
    return blocks


def read_channel(pu_code, pd_code):
    """Pulse responses through the IP's own read end at the trained codes."""
    end = channel.read_end(spice.run_folder("read_end"), pu_code, pd_code)
    pulses = channel.read_pulses(spice.run_folder("read_pulses"), end)
    shift = pulses["launch"]

    # kick at a lone one's peak and at a zero a quarter of it up, at the tap nearest their middle
    peak = float(pulses["pulse"].max())
    levels = (pulses["base"] + peak, pulses["base"] + 0.25 * peak)
    vddq = spice.corner().vddq
    tap = min(range(TAP_CODES), key=lambda code: abs(receiver.tap_voltage(code, vddq) - 0.5 * sum(levels)))
    kick = channel.read_kick(spice.run_folder("read_kick"), pu_code, pd_code, tap, levels)
    return {"t": pulses["time"] - shift, "victim": pulses["pulse"] + pulses["base"], "base_v": pulses["base"],
            "neighbours": [pulses["fext1"], pulses["fext3"]], "strobe_arrival_s": pulses["strobe_delay"],
            "strobe_fall_arrival_s": pulses["strobe_fall_delay"],
            "read_end": {name: end[name] for name in ("v", "dq_a", "dqs_a", "dq_f", "dqs_f", "receiver_f", "din_f")},
            "kick": {name: kick[name] for name in ("t_s", "one_v", "zero_v", "levels_v")}}


