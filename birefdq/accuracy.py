"""Simulator settings of the lane decks against a tight reference run: python -m birefdq.accuracy [--bits N] [--line]."""

import argparse
import json
import re
import sys

import numpy as np

from . import lane, measure, spice, stimulus, strobe
from .prbs import prbs7

UI = lane.UI
COPIES = ("read", "write")

REFERENCE = {"options": "method=gear reltol=1e-4 abstol=1e-12 vntol=1e-5 klu", "step": "5p", "max_step": "10p"}
# Settings tried at typical (Simulator accuracy); lane.SETTINGS takes one of them for each copy
BASE = "abstol=1e-12 vntol=1e-5"
CANDIDATES = {
    "trap 1e-3 25p": {"options": f"method=trap reltol=1e-3 {BASE} chgtol=1e-15 klu", "step": "5p", "max_step": "25p"},
    "trap 1e-3 25p chgtol 1e-14": {"options": f"method=trap reltol=1e-3 {BASE} klu", "step": "5p", "max_step": "25p"},
    "trap 1e-3 50p": {"options": f"method=trap reltol=1e-3 {BASE} chgtol=1e-15 klu", "step": "5p", "max_step": "50p"},
    "trap 2e-3 25p": {"options": f"method=trap reltol=2e-3 {BASE} chgtol=1e-15 klu", "step": "5p", "max_step": "25p"},
    "trap 1.5e-3 25p": {"options": f"method=trap reltol=1.5e-3 {BASE} chgtol=1e-15 klu", "step": "5p",
                        "max_step": "25p"},
    "trap 2e-3 25p chgtol 1e-16": {"options": f"method=trap reltol=2e-3 {BASE} chgtol=1e-16 klu", "step": "5p",
                                   "max_step": "25p"},
    "trap 1e-3 25p trtol 14": {"options": f"method=trap reltol=1e-3 trtol=14 {BASE} chgtol=1e-15 klu", "step": "5p",
                               "max_step": "25p"},
    "trap 1e-3 25p abstol 1e-10": {"options": "method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15 klu",
                                   "step": "5p", "max_step": "25p"},
    "trap 1e-3 100p": {"options": f"method=trap reltol=1e-3 {BASE} chgtol=1e-15 klu", "step": "5p", "max_step": "100p"},
}
LINE_LIMIT_PS = 1.0
LIMITS = {"decisions": 0, "instant_ps": 10.0, "offset_ps": 2.0, "level_mv": 2.0, "height_mv": 2.0,
          "width_ps": 2.0}
WRITE_LIMITS = {"decisions": 0, "phase_ps": 2.0, "level_mv": 2.0}

# Codes trained by the typical lane run under signoff that the settings were compared on
CODES = {"pd_code": 14, "pu_code": 18, "tap_r": 34, "tap_f": 34, "setting": 77}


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


def mean_offset(instants, centre):
    """Mean of the instants less the nearest eye centre (one a UI from centre on), positive when late."""
    if len(instants) == 0:
        raise ValueError("no sampling instants")
    return float(np.mean([measure.sampling_offset(instant, centre, UI) for instant in instants]))


def read_samples(waves, vdd, bit0, bits):
    """Decisions, each slicer's sampling instants, offset from the eye centre and input there, and the eye."""
    _, stream = lane.read_stream(waves, vdd, bit0)
    instants = lane.sampling_instants(waves, vdd, 0.0, bit0 + lane.SETTLE_BITS * UI)
    levels = {slicer: measure.sample(waves["time"], waves["din"], found) for slicer, found in instants.items()}
    last = min(int((waves["time"][-1] - bit0) / UI) - 2, len(bits))
    eye = measure.eye(waves["time"], waves["din"], UI, bit0, bits[:last], bit0 + lane.SETTLE_BITS * UI)
    offsets = {slicer: mean_offset(found, bit0 + eye["centre_phase_s"]) for slicer, found in instants.items()}
    return {"stream": stream, "instants": instants, "offsets": offsets, "levels": levels, "eye": eye}


def compare(reference, candidate):
    """Differences of a run's read samples from the reference's: decisions, instants, offsets, input levels and eye."""
    if len(reference["stream"]) != len(candidate["stream"]) or not reference["stream"]:
        raise ValueError(f"{len(candidate['stream'])} decisions against {len(reference['stream'])} in the reference")
    decisions = sum(a != b for a, b in zip(reference["stream"], candidate["stream"]))
    instant, offset, level = 0.0, 0.0, 0.0
    for slicer in ("r", "f"):
        ours, theirs = candidate["instants"][slicer], reference["instants"][slicer]
        if ours.size != theirs.size or ours.size == 0:
            raise ValueError(f"slicer {slicer} sampled {ours.size} times against {theirs.size} in the reference")
        instant = max(instant, float(np.abs(ours - theirs).max()))
        offset = max(offset, abs(candidate["offsets"][slicer] - reference["offsets"][slicer]))
        level = max(level, float(np.abs(candidate["levels"][slicer] - reference["levels"][slicer]).max()))
    return {"decisions": int(decisions), "instant_ps": 1e12 * instant, "offset_ps": 1e12 * offset,
            "level_mv": 1e3 * level,
            "height_mv": 1e3 * abs(candidate["eye"]["height_v"] - reference["eye"]["height_v"]),
            "width_ps": 1e12 * UI * abs(candidate["eye"]["width_ui"] - reference["eye"]["width_ui"])}


def write_samples(waves, bits):
    """The bench DRAM's decisions, its sampling phase and the received level at each decision."""
    first = lane.WRITE_START + lane.SETTLE_BITS * UI
    count = bits - lane.SETTLE_BITS - 6
    decided, phase = measure.write_eye_decisions(waves["time"], waves["dram_w"], UI, first, count)
    levels = measure.sample(waves["time"], waves["dram_w"], first + UI * np.arange(count) + phase)
    return {"bits": decided, "phase": phase, "levels": levels}


def compare_write(reference, candidate):
    """Differences of a write run from the reference's: decisions, sampling phase and received levels."""
    if len(reference["bits"]) != len(candidate["bits"]) or not reference["bits"]:
        raise ValueError(f"{len(candidate['bits'])} write decisions against {len(reference['bits'])} in the reference")
    decisions = sum(a != b for a, b in zip(reference["bits"], candidate["bits"]))
    return {"decisions": int(decisions), "phase_ps": 1e12 * abs(candidate["phase"] - reference["phase"]),
            "level_mv": 1e3 * float(np.abs(candidate["levels"] - reference["levels"]).max())}


def passes(differences, limits=None):
    """Names of the figures that exceed their limit (an empty list when the setting is usable)."""
    limits = LIMITS if limits is None else limits
    return [name for name, limit in limits.items() if differences[name] > limit]


def folder_name(setting):
    return re.sub(r"[^\w.+-]+", "_", setting)


def run(bits, names, codes=CODES, workers=2, copies=COPIES, reuse=True):
    """The reference and each named candidate on the same stimulus and codes; returns one row a setting and copy.

    Every copy runs as a process of its own, and with reuse a run folder that
    already holds the same deck is read back, so the reference runs once.
    """
    corner = spice.corner()
    settings = {"reference": REFERENCE, **{name: CANDIDATES[name] for name in names}}
    stop = lane.stop_time(bits)
    stimuli = {copy: lane.copy_stimulus(copy, bits, corner) for copy in copies}

    def job(name, copy):
        folder = spice.run_folder(f"accuracy/{folder_name(name)}_{copy}")
        lines, vectors = stimuli[copy]
        return lane.run_copy(copy, codes, lines, vectors, stop, settings[name], folder, reuse=reuse)

    jobs = {(name, copy): (lambda name=name, copy=copy: job(name, copy)) for copy in copies for name in settings}
    done = spice.in_parallel(jobs, workers=workers)
    rows = []
    if "read" in copies:
        sent = prbs7(bits, stimulus.SEEDS["read"])
        bit0 = data_start(done["reference", "read"][0], sent, 0.7 * corner.vddq)
        samples = {name: read_samples(done[name, "read"][0], corner.vdd, bit0, sent) for name in settings}
        for name in settings:
            row = {"setting": name, "copy": "read", "options": settings[name], "cpu_s": done[name, "read"][1],
                   "cpu_s_per_bit": done[name, "read"][1] / (stop / UI),
                   "eye_height_mv": 1e3 * samples[name]["eye"]["height_v"],
                   "eye_width_ui": samples[name]["eye"]["width_ui"],
                   "offsets_ps": {slicer: 1e12 * value for slicer, value in samples[name]["offsets"].items()}}
            row.update(compare(samples["reference"], samples[name]))
            row["misses"] = passes(row)
            rows.append(row)
    if "write" in copies:
        samples = {name: write_samples(done[name, "write"][0], bits) for name in settings}
        for name in settings:
            row = {"setting": name, "copy": "write", "options": settings[name], "cpu_s": done[name, "write"][1],
                   "cpu_s_per_bit": done[name, "write"][1] / (stop / UI),
                   "phase_ps": 1e12 * samples[name]["phase"]}
            row.update(compare_write(samples["reference"], samples[name]))
            row["misses"] = passes(row, WRITE_LIMITS)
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
    parser.add_argument("--copy", choices=COPIES, help="run one copy alone")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at a time")
    parser.add_argument("--fresh", action="store_true", help="simulate again even where a finished run is found")
    parser.add_argument("settings", nargs="*", help="candidates to run besides the lane's own")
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
    copies = (args.copy,) if args.copy else COPIES
    chosen = {copy: lane_setting_name(copy) for copy in copies}
    unknown = [name for name in args.settings if name not in CANDIDATES]
    if unknown:
        parser.error(f"unknown settings {unknown}; known are {list(CANDIDATES)}")
    names = list(dict.fromkeys([*chosen.values(), *args.settings]))
    rows = run(args.bits, names, codes, workers=args.workers, copies=copies, reuse=not args.fresh)
    (spice.run_folder("accuracy") / "accuracy.json").write_text(json.dumps(rows, indent=1))
    print(f"{'setting':24} {'copy':5} {'CPU s':>7} {'decisions':>9} {'instant ps':>10} {'offset ps':>9} "
          f"{'level mV':>8} {'height mV':>9} {'width ps':>8}  verdict")
    for row in rows:
        verdict = "reference" if row["setting"] == "reference" else ("usable" if not row["misses"] else
                                                                     "misses " + ", ".join(row["misses"]))
        if row["copy"] == "read":
            figures = (f"{row['instant_ps']:10.2f} {row['offset_ps']:9.2f} {row['level_mv']:8.3f} "
                       f"{row['height_mv']:9.3f} {row['width_ps']:8.2f}")
        else:
            figures = f"{'':10} {row['phase_ps']:9.2f} {row['level_mv']:8.3f} {'':9} {'':8}"
        print(f"{row['setting']:24} {row['copy']:5} {row['cpu_s']:7.0f} {row['decisions']:9d} {figures}  {verdict}")
    return 1 if any(row["misses"] for row in rows if row["setting"] == chosen[row["copy"]]) else 0


def lane_setting_name(copy):
    """The candidate whose options the lane's copy uses."""
    for name, options in CANDIDATES.items():
        if options == lane.SETTINGS[copy]:
            return name
    raise ValueError(f"the lane's {copy} settings are none of the candidates")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
