import numpy as np
import pytest

from birefdq import accuracy, lane, spice, stimulus
from birefdq.prbs import prbs7, pwl

UI = lane.UI


def samples(shift=0.0, step=0.0, height=0.4, width=0.9, flips=(), offset=0.0):
    instants = {"r": 10e-9 + 2 * UI * np.arange(20), "f": 10e-9 + UI + 2 * UI * np.arange(20)}
    stream = list(prbs7(40))
    for index in flips:
        stream[index] = 1 - stream[index]
    return {"stream": stream, "instants": {name: found + shift for name, found in instants.items()},
            "offsets": {"r": 5e-12 + offset, "f": -20e-12},
            "levels": {"r": np.full(20, 0.84 + step), "f": np.full(20, 0.84)},
            "eye": {"height_v": height, "width_ui": width}}


def test_a_run_equal_to_the_reference_differs_in_nothing():
    result = accuracy.compare(samples(), samples())
    assert result == {"decisions": 0, "instant_ps": 0.0, "offset_ps": 0.0, "level_mv": 0.0, "height_mv": 0.0,
                      "width_ps": 0.0}
    assert accuracy.passes(result) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_known_differences_in_either_direction(sign):
    result = accuracy.compare(samples(), samples(shift=sign * 6.5e-12, step=sign * 0.9e-3, height=0.4 + sign * 1e-3,
                                                 width=0.9 - sign * 0.0012, flips=(3, 17), offset=sign * 1.5e-12))
    assert result["decisions"] == 2
    assert result["instant_ps"] == pytest.approx(6.5)
    assert result["offset_ps"] == pytest.approx(1.5)
    assert result["level_mv"] == pytest.approx(0.9)
    assert result["height_mv"] == pytest.approx(1.0)
    assert result["width_ps"] == pytest.approx(1e12 * 0.0012 * UI)
    assert accuracy.passes(result) == ["decisions"]


def test_each_limit_is_held():
    for changes, name in (({"shift": 11e-12}, "instant_ps"), ({"offset": 2.5e-12}, "offset_ps"),
                          ({"step": 2.5e-3}, "level_mv"), ({"height": 0.4025}, "height_mv"),
                          ({"width": 0.9 - 2.5e-12 / UI}, "width_ps")):
        assert accuracy.passes(accuracy.compare(samples(), samples(**changes))) == [name]


def write(phase=300e-12, step=0.0, flips=()):
    bits = list(prbs7(30))
    for index in flips:
        bits[index] = 1 - bits[index]
    return {"bits": bits, "phase": phase, "levels": 0.84 + 0.3 * (2 * np.array(bits) - 1) + step}


@pytest.mark.parametrize("sign", [1, -1])
def test_write_differences_in_either_direction(sign):
    result = accuracy.compare_write(write(), write(phase=300e-12 + sign * 1.5e-12, step=sign * 0.7e-3))
    assert result == pytest.approx({"decisions": 0, "phase_ps": 1.5, "level_mv": 0.7})
    assert accuracy.passes(result, accuracy.WRITE_LIMITS) == []
    flipped = accuracy.compare_write(write(), write(flips=(4,)))
    assert flipped["decisions"] == 1
    assert "decisions" in accuracy.passes(flipped, accuracy.WRITE_LIMITS)
    for changes, name in (({"phase": 300e-12 + sign * 2.5e-12}, "phase_ps"), ({"step": sign * 2.5e-3}, "level_mv")):
        assert accuracy.passes(accuracy.compare_write(write(), write(**changes)), accuracy.WRITE_LIMITS) == [name]


def test_write_runs_that_cannot_be_paired_fail():
    short = write()
    short["bits"] = short["bits"][:-1]
    with pytest.raises(ValueError, match="write decisions"):
        accuracy.compare_write(write(), short)


def test_runs_that_cannot_be_paired_fail():
    short = samples()
    short["instants"]["f"] = short["instants"]["f"][:-1]
    with pytest.raises(ValueError, match="slicer f"):
        accuracy.compare(samples(), short)
    fewer = samples()
    fewer["stream"] = fewer["stream"][:-4]
    with pytest.raises(ValueError, match="decisions"):
        accuracy.compare(samples(), fewer)
    empty = samples()
    empty["stream"] = []
    with pytest.raises(ValueError):
        accuracy.compare(empty, empty)


@pytest.mark.parametrize("flight", [0.6e-9, 1.1e-9])
def test_data_start_from_the_first_change_at_the_pad(flight):
    bits = prbs7(60, stimulus.SEEDS["read"])
    points = pwl(bits, UI, stimulus.DRAM_EDGE, 0.48, 1.2, lane.READ_START + flight)
    time = np.linspace(0.0, 60e-9, 60001)
    pad = np.interp(time, *zip(*points))
    start = accuracy.data_start({"time": time, "pad_r": pad}, bits, 0.84)
    assert start == pytest.approx(lane.READ_START + stimulus.DRAM_EDGE / 2 + flight, abs=1e-13)


def test_data_start_refuses_a_dead_or_late_pad():
    bits = prbs7(60, stimulus.SEEDS["read"])
    time = np.linspace(0.0, 60e-9, 6001)
    with pytest.raises(ValueError, match="never crosses"):
        accuracy.data_start({"time": time, "pad_r": np.full(time.size, 1.2)}, bits, 0.84)
    points = pwl(bits, UI, stimulus.DRAM_EDGE, 0.48, 1.2, lane.READ_START + 5 * UI)
    with pytest.raises(ValueError, match="flight"):
        accuracy.data_start({"time": time, "pad_r": np.interp(time, *zip(*points))}, bits, 0.84)


@pytest.mark.parametrize("late", [30e-12, -45e-12])
def test_mean_offset_of_instants_a_whole_ui_apart(late):
    centre = 5e-9 + 0.4 * UI
    instants = centre + UI * np.arange(3, 40, 2) + late
    assert accuracy.mean_offset(instants, centre) == pytest.approx(late, abs=1e-15)
    with pytest.raises(ValueError):
        accuracy.mean_offset(np.array([]), centre)


@pytest.mark.parametrize("delay", [0.3e-9, 0.75e-9])
def test_write_samples_at_the_received_eye_centre(delay):
    bits = prbs7(lane.LANE_BITS, stimulus.SEEDS["write"])
    points = pwl(bits, UI, 100e-12, 0.5, 1.1, lane.WRITE_START + delay)
    time = np.linspace(0.0, lane.WRITE_START + (lane.LANE_BITS + 2) * UI, 200001)
    result = accuracy.write_samples({"time": time, "dram_w": np.interp(time, *zip(*points))}, lane.LANE_BITS)
    # each bit's edge takes 100 ps from the start of its interval, so the eye centre lies half an edge later
    centre = (delay + 50e-12 + UI / 2 - lane.SETTLE_BITS * UI) % UI
    assert result["phase"] == pytest.approx(centre, abs=3e-12)
    first = int(round((lane.SETTLE_BITS * UI + result["phase"] - delay - 50e-12 - UI / 2) / UI))
    expected = [int(bit) for bit in bits[first:first + len(result["bits"])]]
    assert result["bits"] == expected
    assert np.allclose(result["levels"], np.where(np.array(expected) == 1, 1.1, 0.5), atol=1e-3)


def test_lane_settings_are_recorded_candidates():
    for copy in accuracy.COPIES:
        name = accuracy.lane_setting_name(copy)
        assert accuracy.CANDIDATES[name] == lane.SETTINGS[copy] != accuracy.REFERENCE


def test_reuse_reads_back_only_an_identical_run(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    calls = []

    def fake_run(deck, folder, expect=(), timeout=None):
        calls.append(deck)
        (folder / "deck.sp").write_text(deck)
        np.savetxt(folder / "write.dat", np.tile([[0.0, 1.0], [1e-9, 2.0]], len(lane.WRITE_VECTORS)))
        (folder / "ngspice.log").write_text("write_done = 1\n")
        (folder / "cpu_s").write_text("12.5\n")
        values = spice.Values({"write_done": 1.0})
        values.cpu_s = 12.5
        return values

    monkeypatch.setattr(spice, "run", fake_run)
    lines = ["vfake a 0 1"]
    for _ in range(2):
        waves, cpu = lane.run_copy("write", accuracy.CODES, lines, lane.WRITE_VECTORS, 2e-9, folder=tmp_path,
                                   reuse=True)
        assert cpu == 12.5 and waves["dram_w"].tolist() == [1.0, 2.0]
    assert len(calls) == 1
    lane.run_copy("write", {**accuracy.CODES, "pd_code": 3}, lines, lane.WRITE_VECTORS, 2e-9, folder=tmp_path,
                  reuse=True)
    assert len(calls) == 2
    (tmp_path / "ngspice.log").write_text("killed\n")
    lane.run_copy("write", {**accuracy.CODES, "pd_code": 3}, lines, lane.WRITE_VECTORS, 2e-9, folder=tmp_path,
                  reuse=True)
    assert len(calls) == 3
