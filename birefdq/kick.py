"""The slicers' kick at din in a finished lane run: python -m birefdq.kick RUN_FOLDER [VDD]."""

import json
import re
import sys
from pathlib import Path

from . import channel, lane, spice


def printed(log, name):
    """A figure that the lane bench printed into its command log."""
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if not found:
        raise ValueError(f"the run's log holds no {name}")
    return float(found[-1])


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = Path(argv[1])
    vdd = float(argv[2]) if len(argv) == 3 else spice.corner().vdd
    log = (folder / "command.log").read_text()
    eye = json.loads((folder / "eye.json").read_text())
    waves = spice.read_wrdata(folder / "lane_read" / "read.dat", lane.READ_VECTORS)
    edges = lane.clock_crossings(waves, vdd, eye["start"])
    for slicer in "rf":
        decision = 1e-12 * printed(log, f"decision_{slicer}_ps")
        found = channel.din_kick(waves["time"], waves["pad_r"], waves["din"], edges[slicer], decision,
                                 eye["level_v"])
        print(f"{slicer}_kick_one_mv = {1e3 * found['one_v']:.3f}")
        print(f"{slicer}_kick_zero_mv = {1e3 * found['zero_v']:.3f}")
        print(f"{slicer}_kick_peak_mv = {1e3 * found['peak_v']:.3f}")
        print(f"{slicer}_height_din_mv = {1e3 * found['height_din_v']:.3f}")
        print(f"{slicer}_height_pad_mv = {1e3 * found['height_pad_v']:.3f}")
        print(f"{slicer}_clamp_delay_ps = {1e12 * found['delay_s']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
