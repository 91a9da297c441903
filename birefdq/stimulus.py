import numpy as np

from .prbs import prbs7, pwl, pwl_text

UI = 1 / 1.2e9
NIBBLE = 4 * UI
DRAM_EDGE = 100e-12  # 0 to 100 %, as in the channel benches
BENCH_EDGE = 50e-12

SEEDS = {"write": 0x7F, "read": 0x35, "aggressor_1": 0x1B, "aggressor_3": 0x62}


def bus(name, code, width, vdd):
    lines = []
    for bit in reversed(range(width)):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"v{name}{bit} {name}{bit} 0 {level}")
    return lines


def clock_points(period, start, stop, edge, vdd, high_first=True):
    points, time, level = [(0.0, 0.0 if high_first else vdd)], start, high_first
    while time < stop:
        points += [(time, 0.0 if level else vdd), (time + edge, vdd if level else 0.0)]
        time += period / 2
        level = not level
    return points


def buffered(name, points, vdd_net="vdd_bench"):
    """A bench source behind a kit buffer, so the block sees a real edge and source impedance."""
    return [f"v{name}_src {name}_src 0 pwl({pwl_text(points)})",
            f"x{name}_buf {name} {name}_src {vdd_net} 0 sg13g2_buf_4"]


def read_stimulus(bits, start, vddq):
    """DRAM data, neighbours and strobe; every bit n starts at start + n*UI at the DRAM."""
    count = len(bits)
    lines = [f"vdram_r dram_r_src 0 pwl({pwl_text(pwl(bits, UI, DRAM_EDGE, 0.0, vddq, start))})"]
    for name in ("aggressor_1", "aggressor_3"):
        pattern = prbs7(count, SEEDS[name])
        net = "agg_r1_src" if name.endswith("1") else "agg_r3_src"
        lines.append(f"v{net} {net} 0 pwl({pwl_text(pwl(pattern, UI, DRAM_EDGE, 0.0, vddq, start))})")

    # strobe toggles from before the data so the delay line and divider run
    lead = 4
    toggles = np.arange(count + lead) % 2 == 0
    strobe = pwl(toggles.astype(int), UI, DRAM_EDGE, 0.0, vddq, start - lead * UI)
    strobe_c = pwl((~toggles).astype(int), UI, DRAM_EDGE, 0.0, vddq, start - lead * UI)
    lines.append(f"vdqs_t dqs_t_src 0 pwl({pwl_text(strobe)})")
    lines.append(f"vdqs_c dqs_c_src 0 pwl({pwl_text(strobe_c)})")
    return lines


def write_stimulus(bits, start, vdd, vddq):
    """Bench phases and nibbles for txser; bit n leaves in window n of the phases that start at start."""
    count = len(bits)
    stop = start + (count + 8) * UI
    lines = []
    for index, name in enumerate(("ph0", "ph90", "ph180", "ph270")):
        lines += buffered(name, clock_points(NIBBLE, start + index * UI, stop, BENCH_EDGE, vdd))

    # nibble k holds bits 4k..4k+3 and changes 300 ps before window 0 of nibble k
    nibbles = len(bits) // 4
    for lane in range(4):
        pattern = [bits[4 * k + lane] for k in range(nibbles)]
        points = pwl(pattern, NIBBLE, BENCH_EDGE, 0.0, vdd, start - 300e-12)
        lines += buffered(f"d{lane}", points)

    for name in ("1", "3"):
        pattern = prbs7(count, SEEDS[f"aggressor_{name}"])
        lines.append(f"vagg_w{name} agg_w{name}_src 0 pwl({pwl_text(pwl(pattern, UI, DRAM_EDGE, 0.0, vddq, start))})")
    return lines
