import numpy as np


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit seed."""
    state = seed & 0x7F
    if not state:
        raise ValueError("PRBS7 seed must be non-zero")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def pwl(bits, ui, edge, low, high, start=0.0):
    """PWL points for a bit stream with linear edges of 0 to 100 % in edge seconds.

    Each bit's edge starts at start + n*ui, so the level is settled from
    start + n*ui + edge to the next bit boundary.
    """
    level = [high if bit else low for bit in bits]
    points = [(0.0, level[0])]
    for index in range(1, len(level)):
        if level[index] != level[index - 1]:
            begin = start + index * ui
            points.append((begin, level[index - 1]))
            points.append((begin + edge, level[index]))
    points.append((start + len(level) * ui, level[-1]))
    return points


def pwl_text(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
