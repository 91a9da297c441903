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


PHASES = ("ph0", "ph90", "ph180", "ph270")
# tx_clk: the phase whose rise opens txser's window 3
TX_CLOCK = "ph270"


def phase_lines(start, stop, vdd):
    """txser's four phases behind kit buffers, ph0 rising at start and each next phase a UI later."""
    lines = []
    for index, name in enumerate(PHASES):
        lines += buffered(name, clock_points(NIBBLE, start + index * UI, stop, BENCH_EDGE, vdd))
    return lines


def write_neighbours(count, start, vddq):
    """The write channel's two neighbours, PRBS7 of their own seeds from start at the far end."""
    lines = []
    for name in ("1", "3"):
        pattern = prbs7(count, SEEDS[f"aggressor_{name}"])
        lines.append(f"vagg_w{name} agg_w{name}_src 0 pwl({pwl_text(pwl(pattern, UI, DRAM_EDGE, 0.0, vddq, start))})")
    return lines


def write_stimulus(bits, start, vdd, vddq):
    """Bench phases and nibbles for txser; bit n leaves in window n of the phases that start at start."""
    count = len(bits)
    lines = phase_lines(start, start + (count + 8) * UI, vdd)

    # nibble k holds bits 4k..4k+3 and changes 300 ps before window 0 of nibble k
    nibbles = len(bits) // 4
    for lane in range(4):
        pattern = [bits[4 * k + lane] for k in range(nibbles)]
        points = pwl(pattern, NIBBLE, BENCH_EDGE, 0.0, vdd, start - 300e-12)
        lines += buffered(f"d{lane}", points)
    return lines + write_neighbours(count, start, vddq)


def launch_edge(clock, start):
    """Rise of clock that launches the nibble whose window 0 opens at start: the last one at or before it."""
    if clock not in PHASES:
        raise ValueError(f"clock must be one of {', '.join(PHASES)}, not {clock!r}")
    return start - (-PHASES.index(clock) % 4) * UI


def launch_stimulus(bits, start, vdd, vddq, clock=TX_CLOCK):
    """Nibbles from four kit flops on tx_clk, taken from clock through a two-buffer tree, as ser84 launches them.

    Nibble k is launched on the rise of clock at or before window 0 of nibble k,
    which opens at start + k*NIBBLE. The phases run from a nibble earlier, so
    every choice of clock has an edge before the first nibble; each flop's D
    changes half a period away from its clock edge, and the flops are reset
    until the phases start.
    """
    count = len(bits)
    early = start - NIBBLE
    lines = phase_lines(early, start + (count + 8) * UI, vdd)
    lines += [f"vtx_rst_n tx_rst_n 0 pwl(0 0 {early - 2 * BENCH_EDGE:.6e} 0 {early - BENCH_EDGE:.6e} {vdd:.6g})",
              f"xtx_tree1 tx_clk_a {clock} vdd_bench 0 sg13g2_buf_2 ; clock tree, first level",
              "xtx_tree2 tx_clk tx_clk_a vdd_bench 0 sg13g2_buf_4 ; clock tree, four flops"]
    nibbles = len(bits) // 4
    for lane in range(4):
        pattern = [bits[4 * k + lane] for k in range(nibbles)]
        points = pwl(pattern, NIBBLE, BENCH_EDGE, 0.0, vdd, launch_edge(clock, start) - NIBBLE / 2)
        lines += buffered(f"tx_d{lane}", points)
        lines.append(f"xtx_q{lane} d{lane} tx_qb{lane} tx_clk tx_d{lane} tx_rst_n vdd_bench 0 sg13g2_dfrbp_1"
                     " ; ser84 output flop")
    return lines + write_neighbours(count, start, vddq)
