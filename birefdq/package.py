"""Seeded board noise on the lane's VDD and VDDQ, reaching the die through the package."""

import re
from pathlib import Path

import numpy as np

from . import lane, spice, stimulus
from .prbs import prbs7
from .stateye import supply_noise

# one package path and one die decoupling bank a rail, for each copy of the lane
PACKAGE_L_H = 1e-9
PACKAGE_R_OHM = 0.05
DECAP_F = 200e-12
# The decap's series resistance damps the package resonance (about 356 MHz) to a Q near 2. Without it
# the lane's own current steps would ring the rail for tens of nanoseconds.
DECAP_R_OHM = 1.0

NOISE_RMS_V = 0.01
NOISE_STEP_S = 1e-9
NOISE_START_S = 1e-9
NOISE_SEED = 20261222
# VDDQ takes the next seed, so the two rails carry independent noise
VDDQ_SEED_OFFSET = 1
RIPPLE_FROM_S = 4e-9
REFERENCE_LEAD_S = 20e-12

# the IP's supply sources in each lane deck; the bench DRAM's own supplies stay quiet
RAILS = {"read": {"vdd": ("vvdd_rd", "vvdd_dqs"), "vddq": ("vvddq_rd", "vvddq_dqs")},
         "write": {"vdd": ("vvdd_w",), "vddq": ("vvddq_w",)}}
RIPPLES = ("ripple_vdd_rms", "ripple_vdd_pp", "ripple_vddq_rms", "ripple_vddq_pp")
# each slicer's reference node, where its tap and reference capacitor meet, written beside the rails
REFERENCES = {"ref_r": "xread.xslicer_r.ref", "ref_f": "xread.xslicer_f.ref"}
PROBES = {"read": ["ripple_vdd", "ripple_vddq", *REFERENCES], "write": ["ripple_vdd", "ripple_vddq"]}


class PackageError(ValueError):
    pass


def network(rail, level, stop_s, seed, rms=NOISE_RMS_V):
    """Board source with seeded noise of rms V, package path, die decoupling and a ripple probe for one rail."""
    times, noise = supply_noise(rms, NOISE_STEP_S, NOISE_START_S, stop_s, seed)
    points = " ".join(f"{time:.6e} {level + value:.6f}" for time, value in zip(times, noise))
    return [
        f"vboard_{rail} board_{rail} 0 pwl({points})",
        f"rpackage_{rail} board_{rail} package_{rail} {PACKAGE_R_OHM:g}",
        f"lpackage_{rail} package_{rail} die_{rail} {PACKAGE_L_H:g}",
        f"cdecap_{rail} die_{rail} decap_{rail} {DECAP_F:g}",
        f"rdecap_{rail} decap_{rail} 0 {DECAP_R_OHM:g}",
        f"vnominal_{rail} nominal_{rail} 0 {level:g}",
        f"eripple_{rail} ripple_{rail} 0 die_{rail} nominal_{rail} 1",
        f".save v(ripple_{rail})",
        f".meas tran ripple_{rail}_rms rms v(ripple_{rail}) from={RIPPLE_FROM_S:g} to={stop_s:.6e}",
        f".meas tran ripple_{rail}_pp pp v(ripple_{rail}) from={RIPPLE_FROM_S:g} to={stop_s:.6e}",
    ]


def packaged(copy, deck, stop_s, seed=NOISE_SEED, rms=NOISE_RMS_V):
    """A lane deck whose IP supplies come from noisy board rails through the package.

    Each of the IP's supply sources is kept as a 0 V source from its die rail,
    so its current is read as before. The deck must hold every source of
    RAILS[copy] exactly once as a plain source to 0 at {vdd} or {vddq}.
    """
    if copy not in RAILS:
        raise PackageError(f"copy must be one of {', '.join(RAILS)}, not {copy!r}")
    if not stop_s > RIPPLE_FROM_S:
        raise PackageError(f"stop time {stop_s} must lie after {RIPPLE_FROM_S} s")
    corner = spice.corner()
    levels = {"vdd": corner.vdd, "vddq": corner.vddq}
    lines = ["* board rails with seeded noise, package path and die decoupling"]
    for rail, sources in RAILS[copy].items():
        for source in sources:
            pattern = re.compile(rf"^{source}\s+(\S+)\s+0\s+\{{{rail}\}}[ \t]*$", re.M)
            found = pattern.findall(deck)
            if len(found) != 1:
                raise PackageError(f"{copy} deck: expected one source {source} to 0 at {{{rail}}}, "
                                   f"found {len(found)}")
            deck = pattern.sub(f"{source} {found[0]} die_{rail} 0", deck)
        rail_seed = seed + (VDDQ_SEED_OFFSET if rail == "vddq" else 0)
        lines += network(rail, levels[rail], stop_s, rail_seed, rms)
    vectors = [f"v({REFERENCES.get(name, name)})" for name in PROBES[copy]]
    if copy == "read":
        lines.append(f".save {' '.join(vectors[2:])}")
    if deck.count("\n.options") != 1:
        raise PackageError(f"{copy} deck: expected one .options line to place the package ahead of")
    done = f"\necho {copy}_done = 1"
    if deck.count(done) != 1:
        raise PackageError(f"{copy} deck: expected one '{done.strip()}' to write the probes ahead of")
    deck = deck.replace(done, f"\nwrdata supply.dat {' '.join(vectors)}{done}")
    return deck.replace("\n.options", "\n" + "\n".join(lines) + "\n\n.options")


def ripple(folder, names=RIPPLES):
    """Die-side ripple of VDD and VDDQ (V rms and peak to peak) that a packaged run printed."""
    path = Path(folder) / "ngspice.log"
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)", text, re.M)
        if not match:
            raise spice.SimulationError(f"{path}: no value printed for {name}")
        found[name] = float(match.group(1))
    return found


def probes(folder, copy):
    """Rail ripple (V) and, for the read copy, each slicer's reference node, as a packaged run wrote them."""
    return spice.read_wrdata(Path(folder) / "supply.dat", PROBES[copy])


def before_edges(t, values, edges, lead=REFERENCE_LEAD_S):
    """values at lead before each clock crossing, on the record's rising time points."""
    t, values = np.asarray(t, dtype=float), np.asarray(values, dtype=float)
    keep = np.concatenate(([True], np.diff(t) > 0))
    return np.interp(np.asarray(edges, dtype=float) - lead, t[keep], values[keep])


def held_before_edges(t, values, edges, lead=REFERENCE_LEAD_S):
    """values as the slicer meets them: at every time, the value lead before the last clock crossing.

    A slicer's own decision kicks its reference by 20 to 30 mV for a few
    hundred ps after its clock edge, and its offset already holds that kick,
    so the reference is read where the decision starts from.
    """
    t, values, edges = (np.asarray(item, dtype=float) for item in (t, values, edges))
    if edges.size == 0 or np.any(np.diff(edges) <= 0):
        raise PackageError("a slicer's clock crossings are missing or out of order")
    held = before_edges(t, values, edges, lead)
    index = np.searchsorted(edges, t, side="right") - 1
    return np.where(index >= 0, held[np.clip(index, 0, None)], values)


def referred_heights(waves, found, blocks, codes, centre_phase_s):
    """Each slicer's eye at its own sampling instants, with din taken against its own reference as it moves.

    The lane's sample eye is raw din, as if each threshold held at its DC tap.
    Here din is moved by the reference's departure from that tap as the
    slicer's decision starts, so ripple that the reference does not follow
    closes the eye. The sampling instants and bits are those of the lane's
    figures. Returns the heights and each slicer's clock crossings.
    """
    t = waves["time"]
    if not np.array_equal(found["time"], t):
        raise PackageError("the reference probes and the read waves have different time points")
    vdd = spice.corner().vdd
    bit0 = lane.READ_START + stimulus.DRAM_EDGE / 2 + blocks["channel"]["strobe_arrival_s"]
    delays = lane.decision_delays(blocks)
    clocks = lane.clock_crossings(waves, vdd, bit0 + lane.SETTLE_BITS * lane.UI)
    last = int((t[-1] - bit0) / lane.UI) - 2
    sent = prbs7(min(last, lane.LANE_BITS), stimulus.SEEDS["read"])
    heights = {}
    for slicer in "rf":
        tap = float(blocks["ladder"]["tap_v"][codes[f"tap_{slicer}"]])
        din = waves["din"] - (held_before_edges(t, found[f"ref_{slicer}"], clocks[slicer]) - tap)
        heights[slicer] = lane.slicer_heights(t, din, {slicer: clocks[slicer] + delays[slicer]}, bit0, centre_phase_s,
                                              sent, lane.SETTLE_BITS)[slicer]
    return heights, clocks


def follow(reference, vddq_ripple, fraction):
    """How much of the VDDQ ripple scaled to the tap's fraction of VDDQ a reference follows (1 in full, 0 not)."""
    reference = np.asarray(reference, dtype=float)
    target = fraction * np.asarray(vddq_ripple, dtype=float)
    if reference.shape != target.shape or reference.size < 8 or not np.all(np.isfinite(reference + target)):
        raise PackageError("reference and VDDQ ripple must be finite records of one length")
    target = target - target.mean()
    spread = np.dot(target, target)
    if spread <= 0:
        raise PackageError("VDDQ carries no ripple to follow")
    return float(np.dot(reference - reference.mean(), target) / spread)


def description(rms=NOISE_RMS_V):
    return (f"board noise {1e3 * rms:g} mV rms on VDD and VDDQ (Gaussian every {1e9 * NOISE_STEP_S:g} ns, "
            f"seeds {NOISE_SEED} and {NOISE_SEED + VDDQ_SEED_OFFSET}) through {1e9 * PACKAGE_L_H:g} nH and "
            f"{PACKAGE_R_OHM:g} ohm to {1e12 * DECAP_F:g} pF of die decoupling with {DECAP_R_OHM:g} ohm")
