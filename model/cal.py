"""Calibration algorithms of pll_ctrl (band search and gain trim), stated once in Python.

The RTL (rtl/band_search.sv, rtl/gain_trim.sv) implements exactly these steps on the same
quantised counts; the logic bench checks the two bit for bit, and the loop model runs these
functions to find the band and trim code of every band, channel and corner.

Constants shared by the circuits, the logic, the model and the benches.
"""
from __future__ import annotations

WINDOW = 512            # reference cycles a frequency count (architecture, control: band_search)
TRIM_CODES = 16         # cp_prop trim code 0 ... 15 (4 bits)
DAC_FIXED_UNITS = 3     # cp_prop: Ip = (DAC_FIXED_UNITS + code) units (analog/cp_prop.spice)
NOMINAL_CODE = 3        # the code whose Ip is the loop's nominal 64 uA: used "before any trim"
CAL_DIVISOR = 4         # calibration mode drives Ip / CAL_DIVISOR into Rp: vp = vint +- Ip Rp / 4
N_MIN, N_MAX = 8, 16    # the divider's range; any other N is refused by the register block
SETTLE_CYCLES = 96      # reference cycles from a preset, band or calibration step to the start of
                        # a count: register SETTLE's reset value (rtl/pll_ctrl.sv); 1.61 x the
                        # slowest preset's 1 mV time, 1.20 us at ss 125 C (preset_settle.sp)
# the start-up sequence before the band search (rtl/seq.sv, rtl/regs.sv): the states bias, vreg
# and ring last these many reference cycles, and vint is preset to vmid through all three, from
# the cycle en rises, so that the band search's first count starts with vint at vmid
BIAS_CYCLES = 2000      # seq BIAS_CYCLES: vmid's start-up (40 us)
VREG_CYCLES = 32        # seq VREG_CYCLES: vring from 0, ring stopped
VREGWAIT_RESET = 10     # register VREGWAIT's reset value: the ring state's length

# (band search and gain trim: written with the control logic)

from dataclasses import dataclass, field
from typing import Callable, Optional

# cal_fail cause codes (the status register's cause field; rtl/regs.sv reads the same numbers).
# 3 is not raised and not reused: a trim outside the DAC is clamped, the loop closes and the
# status bit trim_sat says so (trim_code's saturated).
CAUSE_NONE = 0
CAUSE_NO_BAND = 1          # no band tried holds the channel between its vcal_lo and vcal_hi counts
CAUSE_NO_DIV_CLOCK = 2     # a count timed out: no divider clock
CAUSE_RECAL = 4            # lock lost again after three recalibrations

BANDS = 8                  # band 0 is the fastest (no bank capacitor), band 7 the slowest
PRESETS = ("vmid", "lo", "hi")   # vint preset to vmid, vcal_lo, vcal_hi (preset code 1, 2, 3)


@dataclass
class BandResult:
    band: int                       # chosen band; on a failure, the band the failure left
    fail: bool = False
    cause: int = CAUSE_NONE
    trace: list = field(default_factory=list)   # (band, preset, count) in the order measured


class _NoClock(Exception):
    pass


def has_margin(c_lo: int, c_hi: int) -> bool:
    """Step 3's margin: the counts at vcal_lo and vcal_hi hold WINDOW with 10 % of their span
    to spare on both sides."""
    span = c_hi - c_lo
    return 10 * (WINDOW - c_lo) >= span and 10 * (c_hi - WINDOW) >= span


def band_search(count: Callable[[int, str], Optional[int]]) -> BandResult:
    """Band for the channel from divider counts over WINDOW reference cycles.

    count(band, preset) is the number of divider rising edges in WINDOW reference cycles with
    vint preset to preset ("vmid", "lo", "hi"); None means it timed out (no divider clock).
    In lock the divider runs at fref, so the target count is WINDOW. Counts fall as the band
    number rises (band 0 is the fastest).

    1. Successive approximation at vmid: from band 0, try each bit from the top; keep the bit
       when the trial band still counts at least WINDOW. This leaves b, the slowest band that
       is not too slow (b = 0 when none is).
    2. Nearest: b's own count (measured now if the search never kept a bit), then the
       neighbours b - 1 and b + 1 in that order; one replaces the best only when strictly
       nearer to WINDOW.
    3. Margin, from the counts at vcal_lo (c_lo) and vcal_hi (c_hi), span = c_hi - c_lo: the
       channel lies inside with 10 % of the span to spare when 10 (WINDOW - c_lo) >= span and
       10 (c_hi - WINDOW) >= span. If not, step to the neighbour toward the room (the faster
       band b - 1 when c_hi - WINDOW < WINDOW - c_lo, else the slower band b + 1) and check it,
       until a band has the margin, the step would leave 0 ... 7, or the direction turns back.
    4. With no band that has the margin, the band tried that holds the channel
       (c_lo <= WINDOW <= c_hi) with the most room min(WINDOW - c_lo, c_hi - WINDOW) is taken
       (the first tried on a tie); none holds it: fail, cause CAUSE_NO_BAND, band left at the
       nearest band of step 2. A count that times out ends the search at once: fail, cause
       CAUSE_NO_DIV_CLOCK, band left at the band being counted.
    """
    trace = []

    def meas(band, preset):
        c = count(band, preset)
        trace.append((band, preset, c))
        if c is None:
            raise _NoClock(band)
        return int(c)

    try:
        # 1. successive approximation at vmid
        b, cb = 0, None
        for bit in (4, 2, 1):
            trial = b | bit
            c = meas(trial, "vmid")
            if c >= WINDOW:
                b, cb = trial, c
        # 2. nearest of b and its neighbours
        if cb is None:
            cb = meas(b, "vmid")
        best, cbest = b, cb
        for nb in (b - 1, b + 1):
            if 0 <= nb < BANDS:
                c = meas(nb, "vmid")
                if abs(c - WINDOW) < abs(cbest - WINDOW):
                    best, cbest = nb, c
        # 3. margin, stepping toward the room
        band, direction = best, 0
        hold_band, hold_room = None, -1
        while True:
            c_lo = meas(band, "lo")
            c_hi = meas(band, "hi")
            if has_margin(c_lo, c_hi):
                return BandResult(band, False, CAUSE_NONE, trace)
            if c_lo <= WINDOW <= c_hi:
                room = min(WINDOW - c_lo, c_hi - WINDOW)
                if room > hold_room:
                    hold_band, hold_room = band, room
            step = -1 if (c_hi - WINDOW) < (WINDOW - c_lo) else 1
            if direction != 0 and step != direction:
                break
            direction = step
            if not 0 <= band + step < BANDS:
                break
            band += step
        # 4. no band with the margin
        if hold_band is not None:
            return BandResult(hold_band, False, CAUSE_NONE, trace)
        return BandResult(best, True, CAUSE_NO_BAND, trace)
    except _NoClock as e:
        return BandResult(e.args[0], True, CAUSE_NO_DIV_CLOCK, trace)


def trim_code(dc: int, code_meas: int, dct: int) -> tuple[int, bool]:
    """Trim code that puts the calibration count difference at dct, and whether it saturated.

    dc = count(cal_up) - count(cal_dn) over WINDOW cycles each, measured at trim code
    code_meas with vint held at the lock point; it is proportional to Kvp Ip Rp / N, the
    loop's own gain, and Ip is proportional to DAC_FIXED_UNITS + code. The ideal number of
    units is u* = (F + code_meas) dct / dc (F = DAC_FIXED_UNITS); the code is the k in
    0 ... 15 that minimises |(F + k) dc - (F + code_meas) dct| (the lower k on a tie), so a
    u* beyond the DAC is clamped to its nearer end, 0 or 15.
    saturated when dc <= 0, or when u* lies more than half a unit outside the DAC:
    2 (F + code_meas) dct < (2F - 1) dc or 2 (F + code_meas) dct > (2F + 31) dc.
    With dc <= 0 no gain was measured (at dc = 0 every k ties; below 0 the sign is wrong), so
    the error says nothing about the loop: the code is code_meas, the one the loop has just
    locked with.
    """
    f = DAC_FIXED_UNITS
    dc, code_meas, dct = int(dc), int(code_meas), int(dct)
    if not 0 <= code_meas < TRIM_CODES:
        raise ValueError(f"trim_code: code_meas {code_meas} is outside 0 ... {TRIM_CODES - 1}")
    if dc <= 0:
        return code_meas, True
    target = (f + code_meas) * dct
    code, err_min = 0, None
    for k in range(TRIM_CODES):
        err = abs((f + k) * dc - target)
        if err_min is None or err < err_min:
            code, err_min = k, err
    saturated = 2 * target < (2 * f - 1) * dc or 2 * target > (2 * f + 2 * TRIM_CODES - 1) * dc
    return code, saturated
