import numpy as np
import pytest

from birefdq import driver, spice

CASES = spice.ROOT / "tests" / "cases"
BENCH = spice.ROOT / "bench"


# codes

def test_bits_msb_first():
    assert driver.bits(5) == [0, 0, 1, 0, 1]
    assert driver.bits(16) == [1, 0, 0, 0, 0]
    assert driver.code_nets(3) == "0 0 0 hi hi"


@pytest.mark.parametrize("code", [-1, 32])
def test_bits_out_of_range(code):
    with pytest.raises(ValueError):
        driver.bits(code)


def test_codes_to_spare_from_the_nearer_end():
    assert [driver.codes_to_spare(code) for code in (0, 3, 6, 19, 25, 28, 31)] == [0, 3, 6, 12, 6, 3, 0]
    assert driver.codes_to_spare(np.int64(12)) == 12


@pytest.mark.parametrize("code", [-1, 32, 2.5, True, "7"])
def test_codes_to_spare_refuses_bad_codes(code):
    with pytest.raises(ValueError):
        driver.codes_to_spare(code)


# impedance

def test_impedance_from_drop_and_current():
    ohm = driver.impedance([0.6, 0.6, 0.57], [2.5e-3, 10e-3, 2.375e-3])
    assert ohm == pytest.approx([240.0, 60.0, 240.0])


@pytest.mark.parametrize("drop, current", [
    ([0.6], [-2.5e-3]),
    ([0.6, 0.6], [2.5e-3]),
    ([0.6], [np.nan]),
    ([0.0], [2.5e-3]),
])
def test_impedance_refuses_garbled_input(drop, current):
    with pytest.raises(ValueError):
        driver.impedance(drop, current)


# edges

def rc_case():
    wave = spice.read_wrdata(CASES / "driver_rc_edges.txt", ["pad"])
    return wave["time"], wave["pad"]


def test_rc_edges_known_answer():
    # rise with tau 100 ps at 1 ns, fall with tau 200 ps at 3 ns, so 20-80 % is tau ln 4
    time, pad = rc_case()
    result = driver.edge_times(time, pad, 1e-9, 3e-9)
    assert result["rise_ps"] == pytest.approx(100 * np.log(4), rel=0.01)
    assert result["fall_ps"] == pytest.approx(200 * np.log(4), rel=0.01)
    assert result["low_v"] == pytest.approx(0.53, abs=1e-3)
    assert result["high_v"] == pytest.approx(1.2, abs=1e-3)


def test_linear_ramp_crossing():
    time = np.linspace(0, 1e-9, 101)
    wave = np.clip((time - 0.2e-9) / 0.5e-9, 0, 1)
    assert driver.crossing(time, wave, 0.5, 0, True) == pytest.approx(0.45e-9)
    assert driver.transition_time(time, wave, 0, 0.0, 1.0, True) == pytest.approx(0.3e-9)


def test_no_edge_fails():
    time, pad = rc_case()
    with pytest.raises(ValueError):
        driver.edge_times(time, pad, 1e-9, 4.8e-9)
    with pytest.raises(ValueError):
        driver.crossing(time, pad, 1.5, 0, True)


def test_garbled_waveform_fails():
    time, pad = rc_case()
    pad = pad.copy()
    pad[700] = np.nan
    with pytest.raises(ValueError):
        driver.crossing(time, pad, 0.9, 1e-9, True)
    with pytest.raises(ValueError):
        driver.crossing(time[::-1], pad, 0.9, 1e-9, True)
    with pytest.raises(ValueError):
        driver.transition_time(time, pad, 1e-9, 1.2, 0.53, True)


def test_missing_waveform_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "edge.txt", ["pad"])


# serial bits

def test_sample_bits_known_pattern():
    ui = driver.UNIT_INTERVAL
    pattern = [1, 0, 1, 1, 0, 0, 1, 0]
    time = np.arange(0, len(pattern) * ui, ui / 50)
    wave = 0.5 + 0.7 * np.array(pattern)[np.minimum((time / ui).astype(int), len(pattern) - 1)]
    assert driver.sample_bits(time, wave, ui / 2, len(pattern), 0.85).tolist() == pattern
    with pytest.raises(ValueError):
        driver.sample_bits(time, wave, ui / 2, len(pattern) + 1, 0.85)


# ZQ decisions

def test_decisions_follow_input_sign():
    outputs = [1.2, 1.19, 0.01, 0.0]
    inputs = [0.03, 0.002, -0.001, -0.04]
    assert driver.decisions(outputs, inputs, 1.2).tolist() == [1, 1, 0, 0]


@pytest.mark.parametrize("outputs, inputs", [
    ([1.2, 0.6], [0.03, -0.03]),
    ([0.0, 0.0], [0.03, -0.03]),
    ([1.2, 1.2], [0.03, -0.03]),
    ([1.2], [0.03, -0.03]),
    ([1.2, np.nan], [0.03, -0.03]),
    ([], []),
])
def test_decisions_refuse_bad_outputs(outputs, inputs):
    with pytest.raises(ValueError):
        driver.decisions(outputs, inputs, 1.2)


@pytest.mark.parametrize("step, pd_code", [("pu", None), ("pd", 12), ("up", None), ("pu", 40)])
def test_zq_step_arguments(tmp_path, step, pd_code):
    with pytest.raises(ValueError):
        driver.zq_sweep(tmp_path, step, pd_code)


# replicas

LEGS = ["xpu_data", "xpd_data"] + [f"{device}_{leg}" for device in ("xpu", "xru", "xpd", "xrd")
                                    for leg in ("leg4", "leg3", "leg2", "leg1", "leg0")]
LEGS += ["xru_base", "xrd_base"]


def sizes(path):
    """Device name to its model and parameters, from a cell file."""
    result = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].startswith("x"):
            model = next(index for index, word in enumerate(words) if word.startswith(("sg13_", "rppd", "cap_")))
            result[words[0]] = words[model:]
    return result


def test_zq_replicas_match_slice_legs():
    slice_legs = sizes(spice.ROOT / "cells" / "drv_slice.spice")
    replica = sizes(spice.ROOT / "cells" / "zq_cmp.spice")
    assert all(name in slice_legs for name in LEGS)
    for name in LEGS:
        tags = ("pur",) if name.startswith(("xpu", "xru")) else ("zqr", "mdr")
        for tag in tags:
            assert replica[f"{name}_{tag}"] == slice_legs[name], f"{name}_{tag}"


@pytest.mark.parametrize("deck", ["driver_slice.sp", "driver_whole.sp", "driver_edge.sp", "driver_serial.sp",
                                  "zq_decisions.sp"])
def test_codes_at_the_logic_supply(deck):
    # the logic drives codes and enables from VDD, which may lie apart from VDDQ
    assert "vhigh hi 0 'vdd'" in (BENCH / deck).read_text().splitlines()


def test_zq_sense_follows_code_switches():
    # a PMOS code switch is on at bit 0, so cmp=1 (too resistive) must count its code down
    text = (spice.ROOT / "cells" / "drv_slice.spice").read_text()
    switches = {line.split()[0]: line.split() for line in text.splitlines() if "_leg" in line and "sg13_" in line}
    for side, code in (("pu", "pu_code"), ("pd", "pd_code")):
        models = {switches[f"x{side}_leg{bit}"][5] for bit in range(5)}
        gates = [switches[f"x{side}_leg{bit}"][2] for bit in range(5)]
        assert gates == [f"{code}{bit}" for bit in range(5)]
        assert models == {"sg13_lv_pmos" if side == "pu" else "sg13_lv_nmos"}
        assert driver.ZQ_SENSE[side] == (1 if models == {"sg13_lv_nmos"} else 0)


@pytest.mark.parametrize("bits", [[0, 0, 0, 0, 1, 0, 1], [0, 0, 0, 0, 0, 1, 1, 0], [1, 0, 0, 0, 1, 0, 1, 1],
                                  [0, 0, 0, 0, 1, 2, 0, 1]])
def test_transmit_refuses_bad_patterns(tmp_path, bits):
    with pytest.raises(ValueError):
        driver.transmit(tmp_path, bits, 15, 15)


def pwl_level(line, time):
    """Value of a PWL source line at a time, with 'vdd' read as 1."""
    text = line[line.index("pwl(") + 4:line.rindex(")")].replace("'vdd'", "1").split()
    points = [(float(text[index]), float(text[index + 1])) for index in range(0, len(text), 2)]
    return float(np.interp(time, *zip(*points)))


def code_at(lines, time):
    levels = {line.split()[0]: pwl_level(line, time) for line in lines}
    return sum(round(levels[f"vcode{bit}"]) << bit for bit in range(5))


def test_code_steps_walk_every_code_once_a_period():
    start, period = 7e-9, 20e-9
    lines = driver.code_steps(32, start, period)
    assert [line.split()[1] for line in lines] == ["code4", "code3", "code2", "code1", "code0"]
    assert code_at(lines, 0.0) == 0
    for code in range(32):
        assert code_at(lines, start + code * period - 1e-9) == code
    assert code_at(lines, start + 31 * period + 5e-9) == 31


@pytest.mark.parametrize("count", [0, 33])
def test_code_steps_refuse_a_count_beyond_five_bits(count):
    with pytest.raises(ValueError):
        driver.code_steps(count, 1e-9, 20e-9)


@pytest.mark.parametrize("step, pd_code, crossing", [("pd", None, 12), ("pu", 9, 21)])
def test_zq_sweep_reads_each_code_at_its_own_strobe(tmp_path, monkeypatch, step, pd_code, crossing):
    decks = []

    def fake_run(deck, folder, expect=()):
        decks.append(deck)
        values = spice.Values({"supply": 1.2})
        for code in range(32):
            values[f"input{code}"] = 0.005 * (crossing - code) - 0.0025
            values[f"output{code}"] = 1.2 if code < crossing else 0.0
        assert set(expect) <= set(values)
        return values

    monkeypatch.setattr(spice, "run", fake_run)
    result = driver.zq_sweep(tmp_path, step, pd_code)
    assert result["decision"].tolist() == [1] * crossing + [0] * (32 - crossing)
    lines = decks[0].splitlines()
    sources = [line for line in lines if line.startswith("vcode")]
    swept = [line for line in lines if line.startswith("xcmp")][0].split()
    assert swept[2:12] == (["code4", "code3", "code2", "code1", "code0"] + ["0"] * 5 if step == "pd" else
                           driver.code_nets(pd_code).split() + ["code4", "code3", "code2", "code1", "code0"])
    strobe = [line for line in lines if line.startswith("vstrobe")][0]
    fields = strobe.split("pulse(")[1].rstrip(")").split()
    delay, width, period = float(fields[2]), float(fields[5]), float(fields[6])
    for code in range(32):
        rise = delay + code * period
        read = {kind: float(line.split("at=")[1]) for line in lines for kind in ("input", "output")
                if line.startswith(f"meas tran {kind}{code} ")}
        # input before its strobe, decision after the strobe falls, both at this code
        assert rise - 1e-9 < read["input"] < rise
        assert rise + width < read["output"] < rise + period
        assert code_at(sources, read["input"]) == code
        assert code_at(sources, read["output"]) == code
