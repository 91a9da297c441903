import re

import numpy as np
import pytest

from birefdq import package, spice

STOP = 125e-9


def lane_deck(copy):
    return (spice.ROOT / f"bench/lane_{copy}.sp").read_text().format(
        root=spice.ROOT, step="5p", max_step="25p", stop=f"{STOP:.4e}", options="method=trap", probes="")


def board_levels(deck, rail):
    line = next(line for line in deck.splitlines() if line.startswith(f"vboard_{rail} "))
    return np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)


# deck rewrite

@pytest.mark.parametrize("copy", ["read", "write"])
def test_every_ip_supply_comes_from_its_die_rail_and_the_bench_stays_quiet(copy):
    deck = package.packaged(copy, lane_deck(copy), STOP)
    for rail, sources in package.RAILS[copy].items():
        for source in sources:
            assert re.search(rf"^{source} \S+ die_{rail} 0$", deck, re.M)
    assert re.search(r"^vvddq_bench vddq_bench 0 \{vddq\}$", deck, re.M)
    assert deck.index("lpackage_vdd package_vdd die_vdd 1e-09") < deck.index("\n.options")
    assert deck.count(".meas tran ripple_") == 4


def test_vdd_and_vddq_carry_their_own_noise_of_the_stated_rms():
    deck = package.packaged("read", lane_deck("read"), STOP)
    noise = {rail: board_levels(deck, rail) for rail in ("vdd", "vddq")}
    for points in noise.values():
        assert np.all(points[points[:, 0] <= package.NOISE_START_S, 1] == 1.2)
        dense = np.linspace(package.NOISE_START_S, points[-1, 0], 100001)
        assert np.sqrt(np.mean((np.interp(dense, points[:, 0], points[:, 1]) - 1.2) ** 2)) == pytest.approx(
            package.NOISE_RMS_V, rel=0.01)
    assert abs(np.corrcoef(noise["vdd"][2:, 1], noise["vddq"][2:, 1])[0, 1]) < 0.3


@pytest.mark.parametrize("change", [
    lambda deck: deck.replace("vvdd_dqs vdd_dqs 0 {vdd}", "vvdd_dqs vdd_dqs 0 1.2"),
    lambda deck: deck.replace("vvddq_rd vddq_rd 0 {vddq}\n", ""),
    lambda deck: deck.replace("vvdd_rd vdd_rd 0 {vdd}", "vvdd_rd vdd_rd 0 {vdd}\nvvdd_rd vdd_rd 0 {vdd}"),
    lambda deck: deck.replace(".options", "* no options"),
])
def test_a_deck_without_its_plain_supplies_fails(change):
    with pytest.raises(package.PackageError):
        package.packaged("read", change(lane_deck("read")), STOP)


def test_an_unknown_copy_or_a_short_run_fails():
    with pytest.raises(package.PackageError):
        package.packaged("strobe", lane_deck("read"), STOP)
    with pytest.raises(package.PackageError):
        package.packaged("read", lane_deck("read"), 2e-9)


# die ripple

def test_die_ripple_of_the_quiet_package_follows_its_transfer_function(tmp_path):
    # no load: the die sees the board noise through L and R into the damped decap
    stop = 400e-9
    lines = package.network("vdd", 1.2, stop, package.NOISE_SEED)
    deck = "\n".join(["* package alone"] + lines + [
        ".options method=trap reltol=1e-4", ".control", f"tran 20p {stop:g} 0 20p", ".endc", ".end"])
    spice.run(deck, tmp_path, expect=["ripple_vdd_rms"])
    measured = package.ripple(tmp_path, ["ripple_vdd_rms"])["ripple_vdd_rms"]

    points = board_levels("\n".join(lines), "vdd")
    step = 20e-12
    time = np.arange(0, stop, step)
    board = np.interp(time, points[:, 0], points[:, 1]) - 1.2
    frequency = np.fft.rfftfreq(time.size, step)
    omega = 2j * np.pi * frequency
    decap = package.DECAP_R_OHM + 1 / np.where(omega == 0, 1e-30, omega * package.DECAP_F)
    die = np.fft.irfft(np.fft.rfft(board) * decap / (decap + package.PACKAGE_R_OHM + omega * package.PACKAGE_L_H),
                       time.size)
    keep = time >= package.RIPPLE_FROM_S
    assert measured == pytest.approx(np.sqrt(np.mean(die[keep] ** 2)), rel=0.05)


def test_ripple_is_read_from_the_run_log(tmp_path):
    (tmp_path / "ngspice.log").write_text("\n".join(
        f"{name}               =  {value:e} from=  4.0e-09 to=  1.25e-07"
        for name, value in zip(package.RIPPLES, (4e-3, 2.5e-2, 6e-3, 3.1e-2))) + "\n")
    found = package.ripple(tmp_path)
    assert found["ripple_vdd_rms"] == pytest.approx(4e-3)
    assert found["ripple_vddq_pp"] == pytest.approx(3.1e-2)


@pytest.mark.parametrize("text", [None, "ripple_vdd_rms = 4e-3\n", "ripple_vdd_rms = 4e-3\nripple_vdd_pp = x\n"])
def test_a_missing_or_garbled_ripple_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "ngspice.log").write_text(text)
    with pytest.raises(spice.SimulationError):
        package.ripple(tmp_path)


@pytest.mark.parametrize("copy, probes", [
    ("read", "v(ripple_vdd) v(ripple_vddq) v(xread.xslicer_r.ref) v(xread.xslicer_f.ref)"),
    ("write", "v(ripple_vdd) v(ripple_vddq)")])
def test_the_probes_are_written_before_the_copy_ends(copy, probes):
    deck = package.packaged(copy, lane_deck(copy), STOP)
    assert f"wrdata supply.dat {probes}\necho {copy}_done = 1" in deck
    assert (".save v(xread.xslicer_r.ref)" in deck) == (copy == "read")


# reference against VDDQ

def test_follow_gives_the_share_of_the_scaled_ripple():
    time = np.arange(4000) * 10e-12
    ripple = 0.01 * np.sin(2 * np.pi * 100e6 * time)
    stray = 0.004 * np.sin(2 * np.pi * 600e6 * time)
    assert package.follow(0.85 + 0.3 * 0.7 * ripple + stray, ripple, 0.7) == pytest.approx(0.3, abs=0.01)
    assert package.follow(0.85 + 0.7 * ripple, ripple, 0.7) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("reference, ripple", [
    (np.zeros(100), np.zeros(100)), (np.zeros(100), np.ones(50)), (np.full(100, np.nan), np.arange(100.0)),
    (np.zeros(4), np.arange(4.0))])
def test_follow_refuses_garbage(reference, ripple):
    with pytest.raises(package.PackageError):
        package.follow(reference, ripple, 0.7)


def ideal_read(move_r, move_f):
    """A read of ideal PRBS7 bits on din, both slicers clocked at mid-bit, references at their taps plus moves.

    move_r and move_f are added to each reference while din carries a one.
    """
    from birefdq import lane, stimulus
    from birefdq.prbs import prbs7

    ui = lane.UI
    arrival, delay = 0.5e-9, 40e-12
    bit0 = lane.READ_START + stimulus.DRAM_EDGE / 2 + arrival
    sent = prbs7(lane.LANE_BITS, stimulus.SEEDS["read"])
    time = np.arange(0, bit0 + (lane.LANE_BITS + 4) * ui, 2e-12)
    index = np.clip(np.floor((time - bit0) / ui).astype(int), 0, sent.size - 1)
    one = np.where(time >= bit0, sent[index], 0).astype(float)
    din = 0.6 + 0.4 * one

    def clock(first):
        phase = (time - bit0 - (first + 0.5) * ui + delay) % (2 * ui)
        return np.where(phase < ui, 1.2, 0.0)

    waves = {"time": time, "din": din, "clk_r": clock(0), "clk_f": clock(1)}
    taps = np.linspace(0.42, 1.2, 64)
    blocks = {"channel": {"strobe_arrival_s": arrival}, "ladder": {"tap_v": taps},
              "dqs_path": {"decision_r_ps": 1e12 * delay, "decision_f_ps": 1e12 * delay}}
    codes = {"tap_r": 30, "tap_f": 31}
    found = {"time": time, "ref_r": taps[30] + move_r * one, "ref_f": taps[31] + move_f * one}
    return waves, found, blocks, codes


@pytest.mark.parametrize("move_r, move_f", [(0.02, 0.0), (0.0, 0.05)])
def test_a_reference_that_rises_with_the_ones_closes_its_own_slicer_eye(move_r, move_f):
    waves, found, blocks, codes = ideal_read(move_r, move_f)
    heights, _ = package.referred_heights(waves, found, blocks, codes, 0.5 * 1 / 1.2e9)
    assert heights["r"]["height_v"] == pytest.approx(0.4 - move_r, abs=1e-6)
    assert heights["f"]["height_v"] == pytest.approx(0.4 - move_f, abs=1e-6)


def test_a_kick_after_each_clock_edge_leaves_the_referred_eye_open():
    waves, found, blocks, codes = ideal_read(0.0, 0.0)
    t = waves["time"]
    for slicer, clock in (("r", "clk_r"), ("f", "clk_f")):
        rising = np.flatnonzero(np.diff(waves[clock]) > 0) + 1
        edges = t[rising]
        since = t - edges[np.clip(np.searchsorted(edges, t, side="right") - 1, 0, None)]
        kick = np.where((since >= 0) & (since < 300e-12) & (t >= edges[0]), -0.03, 0.0)
        found[f"ref_{slicer}"] = found[f"ref_{slicer}"] + kick * waves["din"]
    heights, _ = package.referred_heights(waves, found, blocks, codes, 0.5 / 1.2e9)
    assert heights["r"]["height_v"] == pytest.approx(0.4, abs=1e-6)
    assert heights["f"]["height_v"] == pytest.approx(0.4, abs=1e-6)


def test_held_values_are_read_before_the_last_edge():
    t = np.arange(0.0, 10e-9, 1e-12)
    values = t * 1e9
    held = package.held_before_edges(t, values, np.array([2e-9, 5e-9]), lead=20e-12)
    assert held[t < 2e-9] == pytest.approx(values[t < 2e-9])
    assert held[(t >= 2e-9) & (t < 5e-9)] == pytest.approx(1.98)
    assert held[t >= 5e-9] == pytest.approx(4.98)
    for edges in (np.array([]), np.array([5e-9, 2e-9])):
        with pytest.raises(package.PackageError):
            package.held_before_edges(t, values, edges)


def test_probes_on_other_time_points_or_missing_fail(tmp_path):
    waves, found, blocks, codes = ideal_read(0.0, 0.0)
    found["time"] = found["time"] + 1e-12
    with pytest.raises(package.PackageError):
        package.referred_heights(waves, found, blocks, codes, 0.5 / 1.2e9)
    with pytest.raises(spice.SimulationError):
        package.probes(tmp_path, "read")


def test_the_quiet_package_keeps_its_board_rails_flat():
    deck = package.packaged("write", lane_deck("write"), STOP, rms=0.0)
    for rail in ("vdd", "vddq"):
        assert np.all(board_levels(deck, rail)[:, 1] == 1.2)
    assert "lpackage_vddq package_vddq die_vddq 1e-09" in deck
