import re
import shutil

import numpy as np
import pytest

from birefdq import receiver, spice

CELLS = spice.ROOT / "cells"
RPPD_MIN_LENGTH_UM = 0.50
STEP_V = 0.65 * 1.2 / 63


def rppd_lengths(text):
    """Instance name to drawn length (um) of every rppd in a cell's text."""
    lengths = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x") or "rppd" not in words:
            continue
        match = re.search(r"\bl=([0-9.]+)u\b", " ".join(words))
        if not match:
            raise ValueError(f"no length in microns on {words[0]}")
        lengths[words[0]] = float(match.group(1))
    return lengths


def ladder_chain(text):
    """Units of the string from tap63 down to ground, each as (name, from, to, size)."""
    units = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].startswith("xr_"):
            units[words[1]] = (words[0], words[1], words[2], " ".join(words[4:]))
    chain, node = [], "tap63"
    while node != "vss":
        if node not in units or len(chain) > len(units):
            raise ValueError(f"the string breaks at {node}")
        chain.append(units[node])
        node = units[node][2]
    if len(chain) != len(units):
        raise ValueError("units hang off the string")
    return chain


# rules on the netlists

def test_rppd_lengths_known_answer():
    text = "xa a b vss rppd w=2u l=0.5u ; edge\nxb a b vss rppd w=2u l=0.45u\nxm d g s b sg13_lv_nmos w=1u l=0.13u"
    assert rppd_lengths(text) == {"xa": 0.5, "xb": 0.45}


def test_rppd_length_without_unit_fails():
    with pytest.raises(ValueError):
        rppd_lengths("xa a b vss rppd w=2u l=450n")


def test_rppd_at_least_minimum_length():
    lengths = {f"{path.stem}.{name}": value for path in sorted(CELLS.glob("*.spice"))
               for name, value in rppd_lengths(path.read_text()).items()}
    assert {"vref_ladder", "drv_slice", "zq_cmp"} <= {name.split(".")[0] for name in lengths}
    short = {name: value for name, value in lengths.items() if value < RPPD_MIN_LENGTH_UM}
    assert not short


def test_ladder_is_one_string_of_equal_units():
    chain = ladder_chain((CELLS / "vref_ladder.spice").read_text())
    assert len(chain) == receiver.UNITS
    assert len({size for *_, size in chain}) == 1
    taps = [start for _, start, _, _ in chain[:receiver.STEPS + 1]]
    assert taps == [f"tap{index}" for index in range(receiver.STEPS, -1, -1)]


def test_ladder_chain_refuses_a_broken_string():
    text = "xr_a tap63 tap62 vss rppd w=1u l=1u\nxr_b tap61 vss vss rppd w=1u l=1u"
    with pytest.raises(ValueError):
        ladder_chain(text)


# taps on transistors, typical

@pytest.fixture(scope="module")
def taps(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    return receiver.ladder_taps(tmp_path_factory.mktemp("ladder"))


def test_taps_on_the_nominal_ladder(taps):
    vddq = spice.corner().vddq
    nominal = vddq * (0.35 + 0.65 * np.arange(64) / 63)
    assert np.max(np.abs(taps["tap_v"] - nominal)) < 0.4 * STEP_V
    assert np.all(np.abs(np.diff(taps["tap_v"]) / STEP_V - 1) < 0.05)


def test_ladder_current(taps):
    assert 150 < taps["current_ua"] < 250
