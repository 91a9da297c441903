"""Block simulations that feed the link model."""

from . import channel, driver, receiver, spice, strobe, training


def zq_tables():
    pd = driver.zq_decisions(spice.run_folder("zq_pd"), "pd")
    cache = {}

    def pu(pd_code):
        if pd_code not in cache:
            cache[pd_code] = driver.zq_decisions(spice.run_folder(f"zq_pu_{pd_code}"), "pu", pd_code=pd_code)
        return cache[pd_code]

    return {"pd": pd, "pu": pu, "sense": driver.ZQ_SENSE}


class ComparatorLane:
    """Enough of a lane for the ZQ steps, which read only the comparator."""

    def __init__(self, zq):
        self.zq = zq

    def zq_sense(self, step):
        return self.zq["sense"][step]

    def zq_decision(self, step, pd_code, pu_code):
        table = self.zq["pd"] if step == "pd" else self.zq["pu"](pd_code)
        return int(table[pu_code if step == "pu" else pd_code])

    def clock(self, controls):
        return [0] * 8


def train_zq(zq):
    return training.Sequencer(ComparatorLane(zq), steps=("settle", "zq_pd", "zq_pu")).run()


def block_measurements():
    corner = spice.corner()
    blocks = {"vddq": corner.vddq}
    blocks["driver"] = driver.slice_impedance(spice.run_folder("slice"))
    blocks["zq"] = zq_tables()
    blocks["ladder"] = receiver.ladder_taps(spice.run_folder("ladder"))
    # offset at the eye centre's common mode only; the slicer bench owns the spread over common mode
    offset = receiver.slicer_offset(spice.run_folder("slicer_offset"), common_modes=(0.7 * corner.vddq,))[0]
    aperture = receiver.slicer_aperture(spice.run_folder("slicer_aperture"))
    blocks["slicer"] = {"offset_mv": {"r": float(offset), "f": float(offset)}, "aperture_ps": float(aperture)}
    blocks["dqs_path"] = strobe.dqs_path(spice.run_folder("dqs_path"), aperture_ps=aperture)
    return blocks


def read_channel(termination_ohm):
    pulses = channel.read_pulses(spice.run_folder("read_pulses"), termination_ohm)
    shift = pulses["launch"]
    return {"t": pulses["time"] - shift, "victim": pulses["pulse"] + pulses["base"], "base_v": pulses["base"],
            "neighbours": [pulses["fext1"], pulses["fext3"]], "strobe_arrival_s": pulses["strobe_delay"]}


