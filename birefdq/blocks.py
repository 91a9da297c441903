"""Block simulations that feed the link model."""

from . import channel, driver, receiver, spice, strobe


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


def block_measurements():
    """Every block simulation the model needs at the corner, the independent ones side by side."""
    corner = spice.corner()
    blocks = {"vddq": corner.vddq}
    blocks["driver"] = driver.slice_impedance(spice.run_folder("slice"))
    pullup_code = strobe.termination_code(blocks["driver"]["pu_ohm"])
    jobs = {
        "line": lambda: strobe.delay_tables(spice.run_folder("dqs_line")),
        "path": lambda: strobe.path_anchors(spice.run_folder("dqs_path"), pullup_code),
        "aperture": lambda: receiver.slicer_aperture(spice.run_folder("slicer_aperture")),
        # offset at the eye centre's common mode only; the slicer bench owns the spread over common mode
        "offset": lambda: receiver.slicer_offset(spice.run_folder("slicer_offset"),
                                                 common_modes=(0.7 * corner.vddq,))[0],
        "zq_pd": lambda: driver.zq_decisions(spice.run_folder("zq_pd"), "pd"),
        "ladder": lambda: receiver.ladder_taps(spice.run_folder("ladder")),
    }
    done = spice.in_parallel(jobs)
    blocks["zq"] = zq_tables(done["zq_pd"])
    blocks["ladder"] = done["ladder"]
    offset, aperture = float(done["offset"]), float(done["aperture"])
    blocks["slicer"] = {"offset_mv": {"r": offset, "f": offset}, "aperture_ps": aperture}
    blocks["dqs_path"] = strobe.path_samples(done["line"], done["path"], aperture_ps=aperture)
    return blocks


def read_channel(termination_ohm):
    pulses = channel.read_pulses(spice.run_folder("read_pulses"), termination_ohm)
    shift = pulses["launch"]
    return {"t": pulses["time"] - shift, "victim": pulses["pulse"] + pulses["base"], "base_v": pulses["base"],
            "neighbours": [pulses["fext1"], pulses["fext3"]], "strobe_arrival_s": pulses["strobe_delay"]}


