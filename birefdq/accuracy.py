"""Simulator settings of the lane decks against a tight reference run: python -m birefdq.accuracy [--bits N] [--line]."""

import argparse
import json
import sys

import numpy as np

from . import lane, measure, spice, stimulus, strobe
from .prbs import prbs7

UI = lane.UI

REFERENCE = {"options": "method=gear reltol=1e-4 abstol=1e-12 vntol=1e-5 chgtol=1e-15 klu",
             "step": "5p", "max_step": "10p"}
CANDIDATES = {
    "gear, sparse, 25 ps": {"options": "method=gear reltol=1e-3 abstol=1e-12 vntol=1e-5 chgtol=1e-15",
                            "step": "5p", "max_step": "25p"},
    "gear, KLU, 25 ps": {"options": "method=gear reltol=1e-3 abstol=1e-12 vntol=1e-5 chgtol=1e-15 klu",
                         "step": "5p", "max_step": "25p"},
    "trapezoidal, KLU, 25 ps": {"options": "method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5 chgtol=1e-15 klu",
                                "step": "5p", "max_step": "25p"},
}
LINE_LIMIT_PS = 1.0
LIMITS = {"decisions": 0, "instant_ps": 10.0, "level_mv": 2.0, "height_mv": 2.0, "width_ui": 0.01}

# Codes the Python training reference found on the model built from the typical block simulations
CODES = {"pu_code": 17, "pd_code": 15, "tap_r": 35, "tap_f": 34, "setting": 78}


def data_start(waves, bits, level):
    """Time at which bit 0 of the read data starts at the pad, from the first change of the data there."""
    change = int(np.flatnonzero(np.diff(np.asarray(bits, dtype=int)))[0]) + 1
    launched = lane.READ_START + change * UI + stimulus.DRAM_EDGE / 2
    crossings = measure.crossings(waves["time"], waves["pad_r"], level, "both")
    crossings = crossings[crossings > launched]
    if crossings.size == 0:
        raise ValueError("the read data never crosses the pad's middle level")
    flight = crossings[0] - launched
    if not 0 < flight < 4 * UI:
        raise ValueError(f"flight time of {flight:.4e} s is not a channel's")
    return lane.READ_START + stimulus.DRAM_EDGE / 2 + flight


def read_samples(waves, vdd, bit0, bits):
    """Decisions, each slicer's sampling instants and its input there, and the eye, of one read run."""
    _, stream = lane.read_stream(waves, vdd, bit0)
    instants = lane.sampling_instants(waves, vdd, 0.0, bit0 + lane.SETTLE_BITS * UI)
    levels = {slicer: measure.sample(waves["time"], waves["din"], found) for slicer, found in instants.items()}
    last = min(int((waves["time"][-1] - bit0) / UI) - 2, len(bits))
    eye = measure.eye(waves["time"], waves["din"], UI, bit0, bits[:last], bit0 + lane.SETTLE_BITS * UI)
    return {"stream": stream, "instants": instants, "levels": levels, "eye": eye}


def compare(reference, candidate):
    """Differences of a run's read samples from the reference's: decisions, instants, input levels and eye."""
    if len(reference["stream"]) != len(candidate["stream"]) or not reference["stream"]:
        raise ValueError(f"{len(candidate['stream'])} decisions against {len(reference['stream'])} in the reference")
    decisions = sum(a != b for a, b in zip(reference["stream"], candidate["stream"]))
    instant, level = 0.0, 0.0
    for slicer in ("r", "f"):
        ours, theirs = candidate["instants"][slicer], reference["instants"][slicer]
        if ours.size != theirs.size or ours.size == 0:
            raise ValueError(f"slicer {slicer} sampled {ours.size} times against {theirs.size} in the reference")
        instant = max(instant, float(np.abs(ours - theirs).max()))
        level = max(level, float(np.abs(candidate["levels"][slicer] - reference["levels"][slicer]).max()))
    return {"decisions": int(decisions), "instant_ps": 1e12 * instant, "level_mv": 1e3 * level,
            "height_mv": 1e3 * abs(candidate["eye"]["height_v"] - reference["eye"]["height_v"]),
            "width_ui": abs(candidate["eye"]["width_ui"] - reference["eye"]["width_ui"])}


def passes(differences):
    """Names of the figures that exceed their limit (an empty list when the setting is usable)."""
    return [name for name, limit in LIMITS.items() if differences[name] > limit]


def run(bits, names, codes=CODES, workers=2):
    """The reference and each named candidate on the same stimulus and codes; returns one row a setting."""
    settings = {"reference": REFERENCE, **{name: CANDIDATES[name] for name in names}}
    jobs = {name: (lambda options=options, index=index: lane.run_lane(codes, bits, options, f"accuracy/{index}"))
            for index, (name, options) in enumerate(settings.items())}
    done = spice.in_parallel(jobs, workers=workers)
    corner = spice.corner()
    sent = prbs7(bits, stimulus.SEEDS["read"])
    read, _, _, _ = done["reference"]
    bit0 = data_start(read, sent, 0.7 * corner.vddq)
    samples = {name: read_samples(result[0], corner.vdd, bit0, sent) for name, result in done.items()}
    writes = {name: lane.write_figures(result[1], corner, bits)["bits"] for name, result in done.items()}
    rows = []
    for index, (name, (read, write, cpu, stop)) in enumerate(done.items()):
        copies = {copy: float((spice.run_folder(f"accuracy/{index}_{copy}") / "cpu_s").read_text())
                  for copy in ("read", "write")}
        row = {"setting": name, "options": settings[name], "cpu_s": cpu, "cpu_s_per_bit": cpu / (stop / UI),
               "read_cpu_s_per_bit": copies["read"] / (stop / UI), "write_cpu_s_per_bit": copies["write"] / (stop / UI),
               "eye_height_mv": 1e3 * samples[name]["eye"]["height_v"], "eye_width_ui": samples[name]["eye"]["width_ui"],
               "write_decisions": sum(a != b for a, b in zip(writes[name], writes["reference"]))}
        row.update(compare(samples["reference"], samples[name]))
        row["misses"] = passes(row) + (["write decisions"] if row["write_decisions"] else [])
        rows.append(row)
    return rows


def line_tables(workers=2):
    """The delay-line table from one transient against the table from one run per setting, both edges."""
    jobs = {"each": lambda: strobe.delay_tables_each(spice.run_folder("accuracy/line_each")),
            "one": lambda: strobe.delay_tables(spice.run_folder("accuracy/line_one"))}
    done = spice.in_parallel(jobs, workers=workers)
    rows = {}
    for index, edge in enumerate(("rise", "fall")):
        difference = done["one"][index] - done["each"][index]
        worst = np.unravel_index(int(np.argmax(np.abs(difference))), difference.shape)
        rows[edge] = {"max_ps": float(np.abs(difference).max()), "mean_ps": float(difference.mean()),
                      "worst_setting": int(worst[0] * strobe.CODES + worst[1])}
    for name, folder in (("each", "accuracy/line_each"), ("one", "accuracy/line_one")):
        rows[f"cpu_s_{name}"] = float((spice.run_folder(folder) / "cpu_s").read_text())
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=lane.LANE_BITS)
    parser.add_argument("--line", action="store_true", help="compare the delay-line tables instead")
    parser.add_argument("--codes", help="pd_code,pu_code,tap_r,tap_f,setting in place of the typical codes")
    parser.add_argument("settings", nargs="*", default=list(CANDIDATES))
    args = parser.parse_args(argv[1:])
    codes = CODES
    if args.codes:
        values = [int(value) for value in args.codes.split(",")]
        if len(values) != 5:
            parser.error("--codes needs five integers")
        codes = dict(zip(("pd_code", "pu_code", "tap_r", "tap_f", "setting"), values))
    if args.line:
        rows = line_tables()
        (spice.run_folder("accuracy") / "line.json").write_text(json.dumps(rows, indent=1))
        for edge in ("rise", "fall"):
            print(f"{edge}: largest difference {rows[edge]['max_ps']:.3f} ps at setting {rows[edge]['worst_setting']}, "
                  f"mean {rows[edge]['mean_ps']:+.3f} ps")
        print(f"CPU s: one run a setting {rows['cpu_s_each']:.0f}, one transient {rows['cpu_s_one']:.0f}")
        return 1 if max(rows["rise"]["max_ps"], rows["fall"]["max_ps"]) > LINE_LIMIT_PS else 0
    unknown = [name for name in args.settings if name not in CANDIDATES]
    if unknown:
        parser.error(f"unknown settings {unknown}; known are {list(CANDIDATES)}")
    rows = run(args.bits, args.settings, codes)
    (spice.run_folder("accuracy") / "accuracy.json").write_text(json.dumps(rows, indent=1))
    print(f"{'setting':26} {'read s/bit':>10} {'write s/bit':>11} {'decisions':>9} {'instant ps':>10} "
          f"{'level mV':>8} {'height mV':>9} {'width UI':>8}  verdict")
    for row in rows:
        verdict = "reference" if row["setting"] == "reference" else ("usable" if not row["misses"] else
                                                                     "misses " + ", ".join(row["misses"]))
        print(f"{row['setting']:26} {row['read_cpu_s_per_bit']:10.2f} {row['write_cpu_s_per_bit']:11.2f} "
              f"{row['decisions']:9d} {row['instant_ps']:10.2f} "
              f"{row['level_mv']:8.3f} {row['height_mv']:9.3f} {row['width_ui']:8.4f}  {verdict}")
    return 1 if any(row["misses"] for row in rows if row["setting"] == lane_setting_name()) else 0


def lane_setting_name():
    """The candidate whose options the lane decks use."""
    for name, options in CANDIDATES.items():
        if options == lane.SETTINGS:
            return name
    raise ValueError("the lane's settings are none of the candidates")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
