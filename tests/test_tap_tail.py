import numpy as np
import pytest

from birefdq import idle, tap_tail

STEP = 10e-12
START = 1e-9


@pytest.fixture(autouse=True)
def typical(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)


def reciprocal(product, final=0.8, stop=201e-9):
    """A 1/t tail, error product / (t - START), held at its 2 ns value before that."""
    time = np.arange(0.0, stop, STEP)
    since = np.maximum(time - START, 2e-9)
    return time, final + product / since


# Settling against a given final value

@pytest.mark.parametrize("product", [-40e-12, 40e-12])
def test_a_reciprocal_tail_settles_where_its_error_meets_the_band(product):
    time, wave = reciprocal(product)
    found = idle.settling_time(time, wave, START, 0.5e-3, final=0.8)
    assert found == pytest.approx(abs(product) / 0.5e-3, rel=1e-3)


def test_the_last_sample_hides_part_of_a_reciprocal_tail():
    time, wave = reciprocal(-40e-12)
    end = 40e-12 / (time[-1] - START)
    found = idle.settling_time(time, wave, START, 0.5e-3)
    assert found == pytest.approx(40e-12 / (0.5e-3 + end), rel=1e-3)
    assert found < 0.75 * idle.settling_time(time, wave, START, 0.5e-3, final=0.8)


def test_a_given_final_value_out_of_reach_fails():
    time, wave = reciprocal(-40e-12)
    with pytest.raises(ValueError, match="from the final value"):
        idle.settling_time(time, wave, START, 0.5e-3, final=0.801)
    with pytest.raises(ValueError, match="not a number"):
        idle.settling_time(time, wave, START, 0.5e-3, final=float("nan"))


# Tail product

def test_tail_product_of_a_reciprocal_tail_is_its_constant():
    time, wave = reciprocal(-40e-12)
    for at in (40e-9, 100e-9, 180e-9):
        assert tap_tail.tail_product(time, wave, START, 0.8, START + at) == pytest.approx(-40e-12, rel=1e-6)


def test_tail_product_of_an_exponential_falls_with_time():
    time = np.arange(0.0, 201e-9, STEP)
    wave = 0.8 - 0.1 * np.exp(-(time - START) / 10e-9)
    early = tap_tail.tail_product(time, wave, START, 0.8, START + 40e-9)
    late = tap_tail.tail_product(time, wave, START, 0.8, START + 100e-9)
    assert early == pytest.approx(-0.1 * np.exp(-4) * 40e-9, rel=1e-3)
    assert abs(late) < abs(early) / 50


def test_tail_product_refuses_a_time_outside_the_run_or_a_bad_final():
    time, wave = reciprocal(-40e-12)
    with pytest.raises(ValueError, match="inside the run"):
        tap_tail.tail_product(time, wave, START, 0.8, START + 250e-9)
    with pytest.raises(ValueError, match="not a number"):
        tap_tail.tail_product(time, wave, START, float("nan"), START + 40e-9)
    with pytest.raises(ValueError):
        tap_tail.tail_product(time, wave[:-1], START, 0.8, START + 40e-9)


# Decks

def test_deselected_banks_leave_out_each_slicer_own_bank():
    nodes = tap_tail.deselected_banks((34, 15))
    assert len(nodes) == 14
    assert "xread.xslicer_r.bank4" not in nodes and "xread.xslicer_r.bank1" in nodes
    assert "xread.xslicer_f.bank1" not in nodes and "xread.xslicer_f.bank4" in nodes
    swapped = tap_tail.deselected_banks((15, 34))
    assert "xread.xslicer_r.bank1" not in swapped and "xread.xslicer_f.bank4" not in swapped
    for codes in ((64, 15), (34, -1)):
        with pytest.raises(ValueError, match="out of range"):
            tap_tail.deselected_banks(codes)


def test_preset_deck_sets_every_deselected_bank(tmp_path):
    deck = tap_tail.preset_deck(tmp_path, (34, 15))
    preset = next(line for line in deck.splitlines() if line.startswith(".ic v(xread.xslicer_r.bank0)"))
    assert len(preset.split()) == 15 and preset.count("=0.6") == 14
    assert deck.replace(preset + "\n", "") == idle.taps_deck(tmp_path, (34, 15))


def test_awake_deck_holds_the_ladder_on_and_runs_an_operating_point(tmp_path):
    deck = idle.awake_deck(tmp_path, (34, 15))
    lines = deck.splitlines()
    assert "vwake wake_src 0 1.2" in lines and "op" in lines
    assert not any(line.startswith(("tran ", "wrdata ", "save ")) for line in lines)
    assert "let awake_r = v(xread.xslicer_r.ref)" in lines and "let awake_f = v(xread.xslicer_f.ref)" in lines
