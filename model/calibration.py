"""Timing, trim constants and reference algorithms of the calibration logic."""

import math
import numbers

from model import loop

MODES = ("m64", "m50")

FREF = {"m64": 200e6, "m50": 156.25e6}
CLK_LOGIC = {mode: rate / 2 for mode, rate in FREF.items()}
DIVIDE = 32

# fdiv runs at twice clk_logic in lock, so a window of W cycles targets 2 W counts
COUNTS_PER_CYCLE = 2

WINDOWS = {
    "bias": 200,
    "band_settle": 8,
    "band": (256, 256, 256, 1024, 1024),
    "band_neighbour": 1024,
    "kvco_settle": {"m64": 672, "m50": 528},
    "kvco": {"m64": 3072, "m50": 2304},
    "read": 5,
    "pll": {"m64": 1024, "m50": 800},
    "align_settle": 16,
    "align_vote": 15,
    "align_jump_settle": 48,
    "lock_window": 256,
    "lock_samples": 64,
    "miss_limit": 8,
    "realign_interval": 8192,
}
"""Windows and waits of the sequencer, in clk_logic cycles (fdiv counts go at 2 a cycle)."""

ALIGN_SUBSTEP = 8
ALIGN_BITS = 7
ALIGN_START = 64
PERIOD_BITS = 6
PERIOD_OFFSET = 4
REALIGN_STEPS = 12
DN_MIN = 30
BAND_CODES = 32
ICP_MIN = 20
ICP_MAX = 63

# pump unit current, 107.8 uA at code 32
I_UNIT = 107.8e-6 / 32
VDD = 1.2
BANDWIDTH = 1e6


def window_seconds(cycles, mode):
    return cycles / CLK_LOGIC[mode]


def trim_constant(mode):
    """K in icp = K / dN: the code for 1 MHz unity gain, times dN, for any Kvco.

    icp_for goes as 1/Kvco and dN as Kvco, so the product does not depend on the Kvco picked here.
    VDD cancels on silicon too, because the unit current and the force taps both scale with it.
    """
    kvco = 100e6
    seconds = window_seconds(WINDOWS["kvco"][mode], mode)
    dn = kvco * seconds * 0.5 * VDD / DIVIDE
    return round(loop.icp_for(BANDWIDTH, kvco) * dn / I_UNIT)


K = {mode: trim_constant(mode) for mode in MODES}


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"{name} must be an integer count, got {value!r}")
    return int(value)


def trim_code(dn, mode):
    """icp code round(K/dN), clamped to 20..63, with the rounding the RTL uses."""
    dn = _count(dn, "dN")
    if mode not in K:
        raise ValueError(f"unknown mode {mode!r}")
    if dn < 1:
        raise ValueError(f"dN must be positive, got {dn}")
    code = (2 * K[mode] + dn) // (2 * dn)
    return min(ICP_MAX, max(ICP_MIN, code))


def target_count(cycles):
    return COUNTS_PER_CYCLE * cycles


def band_search(count_at):
    """Band code from count_at(code, cycles), the fdiv count over a window at 0.5 vdd.

    A higher code adds capacitance, so the search keeps a bit while the count is still at or
    above target. The last step leaves one of code and code + 1 counted at 1024 cycles, and
    the other is counted over the neighbour window, the nearer kept.
    Returns (code, counts) with counts the 1024-cycle counts of the pair.
    """
    code = 0
    measured = {}
    for step, cycles in enumerate(WINDOWS["band"]):
        trial = code | (1 << (4 - step))
        count = count_at(trial, cycles)
        if cycles == WINDOWS["band_neighbour"]:
            measured[trial] = count
        if count >= target_count(cycles):
            code = trial
    neighbour = code + 1
    if neighbour >= BAND_CODES:
        return code, measured
    cycles = WINDOWS["band_neighbour"]
    for candidate in (code, neighbour):
        if candidate not in measured:
            measured[candidate] = count_at(candidate, cycles)
    target = target_count(cycles)
    if abs(measured[neighbour] - target) < abs(measured[code] - target):
        code = neighbour
    return code, measured


def reach_margin(dn):
    return dn // 8


def reach_ok(count_low, count_high, mode):
    """The target count must lie inside the two force-tap counts, dN/8 in from either end."""
    target = target_count(WINDOWS["kvco"][mode])
    dn = count_high - count_low
    margin = reach_margin(dn)
    return count_low + margin <= target <= count_high - margin


def align_search(early_at):
    """Binary search of inj_dly: the smallest code at which early is 0."""
    code = 0
    for bit in reversed(range(ALIGN_BITS)):
        trial = code | (1 << bit)
        if early_at(trial - 1):
            code = trial
    return code


def cold_start_cycles(mode, retry=False):
    """Sequencer cycles from start to lock, with fixed waits only."""
    read = WINDOWS["read"]
    band = sum(WINDOWS["band_settle"] + cycles + read for cycles in WINDOWS["band"])
    band += WINDOWS["band_settle"] + WINDOWS["band_neighbour"] + read
    kvco = 2 * (WINDOWS["kvco_settle"][mode] + WINDOWS["kvco"][mode] + read)
    if retry:
        kvco *= 2
    substeps = ALIGN_START // ALIGN_SUBSTEP + (ALIGN_BITS - 1)
    align = substeps * WINDOWS["align_settle"] + ALIGN_BITS * WINDOWS["align_vote"]
    trial = 2 * (ALIGN_START // ALIGN_SUBSTEP) * WINDOWS["align_settle"]
    trial += 2 * WINDOWS["align_jump_settle"] + WINDOWS["align_vote"]
    period = PERIOD_BITS * trial
    lock = max(WINDOWS["lock_window"] + read, WINDOWS["lock_samples"])
    return WINDOWS["bias"] + band + kvco + WINDOWS["pll"][mode] + align + period + lock


def cold_start_seconds(mode, retry=False):
    return window_seconds(cold_start_cycles(mode, retry), mode)


if __name__ == "__main__":
    for mode in MODES:
        print(f"{mode}: K = {K[mode]}, cold start {cold_start_seconds(mode) * 1e6:.1f} us, "
              f"with retry {cold_start_seconds(mode, True) * 1e6:.1f} us")
