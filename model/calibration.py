"""Band search and pump trim as the logic runs them, on counts of the 12-phase monitor."""

import math

from model import pll

FREF = 100e6
N = 24
SEARCH_CYCLES = 32
PAIR_CYCLES = 128
TRIM_CYCLES = 256
BANDS = 16

# pump coarse scale from BAND[3:2] (16, 19, 22 and 25 fingers) and relative trim
# weights (25 + k) / (32 - k), as built in the pump
SCALE = (1.0, 19 / 16, 22 / 16, 25 / 16)
TRIM_WEIGHTS = tuple((25 + code) / (32 - code) for code in range(8))

# scale * weight * delta counts for the design loop gain, about 2 MHz at typical
TARGET = 63.0


def count(freq_hz, cycles):
    """Monitor reading: the twelve phase counters sum to f * T / 2 over the window."""
    if not math.isfinite(freq_hz) or freq_hz <= 0:
        raise ValueError(f"count: frequency {freq_hz} is not a positive number")
    return math.floor(freq_hz * cycles / FREF / 2)


def band_search(f_vmid, target_hz=N * FREF):
    """Binary search over the 16 codes at V_mid, then the bracketing pair recounted.

    f_vmid maps band code to frequency with VCTRL held at V_mid. A higher
    code adds capacitance, so frequency falls as the code rises.
    """
    goal = count(target_hz, SEARCH_CYCLES)
    low, high = 0, BANDS - 1
    while low < high:
        middle = (low + high + 1) // 2
        if count(f_vmid[middle], SEARCH_CYCLES) >= goal:
            low = middle
        else:
            high = middle - 1
    first = low
    if first == 0 and count(f_vmid[0], SEARCH_CYCLES) < goal:
        return 0
    if first == BANDS - 1:
        return first
    goal = count(target_hz, PAIR_CYCLES)
    above = abs(count(f_vmid[first], PAIR_CYCLES) - goal)
    below = abs(count(f_vmid[first + 1], PAIR_CYCLES) - goal)
    return first if above <= below else first + 1


def trim(f_lo_hz, f_hi_hz, band):
    """Trim code from the two held counts, and whether it saturated."""
    delta = count(f_hi_hz, TRIM_CYCLES) - count(f_lo_hz, TRIM_CYCLES)
    return pll.trim_code(delta, SCALE[band >> 2], TRIM_WEIGHTS, TARGET)
