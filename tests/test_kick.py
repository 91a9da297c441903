import json

import numpy as np
import pytest

from birefdq import kick, lane
from birefdq.spice import SimulationError
from test_channel import kicked_record


def lane_folder(path, log="decision_r_ps = 10\ndecision_f_ps = 10\n"):
    """A lane run folder whose din carries a 15 mV kick on ones and 10 mV on zeros after each clock edge."""
    time, pad, din, edges, _ = kicked_record(15.0, 10.0)
    clock = np.zeros_like(time)
    for edge in edges:
        clock = np.where((time >= edge) & (time < edge + 400e-12), 1.2, clock)
    waves = {name: np.zeros_like(time) for name in lane.READ_VECTORS}
    waves |= {"pad_r": pad, "din": din, "clk_r": clock, "clk_f": clock}
    (path / "lane_read").mkdir(parents=True)
    columns = [column for name in lane.READ_VECTORS for column in (time, waves[name])]
    np.savetxt(path / "lane_read" / "read.dat", np.column_stack(columns))
    (path / "eye.json").write_text(json.dumps({"start": 1e-9, "level_v": 0.75}))
    (path / "command.log").write_text(log)
    return path


def test_kick_of_a_lane_run(tmp_path, capsys):
    assert kick.main(["kick", str(lane_folder(tmp_path)), "1.2"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    share = 0.5 * np.exp(0.5)
    assert float(lines["r_kick_one_mv"]) == pytest.approx(15 * share, rel=0.05)
    assert float(lines["f_kick_zero_mv"]) == pytest.approx(10 * share, rel=0.05)
    assert float(lines["r_clamp_delay_ps"]) == pytest.approx(5.0, abs=0.3)


def test_kick_needs_the_run_and_its_delays(tmp_path):
    with pytest.raises(ValueError):
        kick.main(["kick", str(lane_folder(tmp_path / "short", log="decision_r_ps = 10\n")), "1.2"])
    with pytest.raises((FileNotFoundError, SimulationError)):
        kick.main(["kick", str(tmp_path / "missing"), "1.2"])
