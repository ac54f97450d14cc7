"""Known answers for the calibration algorithms (model/cal.py), worked by hand from count tables.

A table gives, per band 0 ... 7, the divider counts over WINDOW = 512 reference cycles with vint
preset to vmid, vcal_lo and vcal_hi. Counts fall as the band number rises (band 0 is fastest).
"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import cal  # noqa: E402


def table(vmid, lo, hi, dead=()):
    """count(band, preset) from three lists; (band, preset) in dead times out (None)."""
    rows = {"vmid": vmid, "lo": lo, "hi": hi}

    def count(band, preset):
        if (band, preset) in dead:
            return None
        return rows[preset][band]
    return count


# Table A: a channel in the middle of band 4.
A_VMID = [900, 780, 660, 560, 480, 410, 350, 300]
A_LO = [450, 390, 330, 280, 240, 205, 175, 150]
A_HI = [1440, 1248, 1056, 896, 768, 656, 560, 480]


def test_band_search_worked_table():
    # SAR: 4 -> 480 < 512 (drop), 2 -> 660 (keep), 3 -> 560 (keep): b = 3, count 560 (48 off).
    # Neighbours: 2 -> 660 (148 off), 4 -> 480 (32 off, nearer): best = 4.
    # Margin of band 4: span 768 - 240 = 528; 10 (512 - 240) = 2720 and 10 (768 - 512) = 2560
    # are both >= 528: band 4.
    r = cal.band_search(table(A_VMID, A_LO, A_HI))
    assert (r.band, r.fail, r.cause) == (4, False, cal.CAUSE_NONE)
    assert r.trace == [(4, "vmid", 480), (2, "vmid", 660), (3, "vmid", 560),
                       (2, "vmid", 660), (4, "vmid", 480), (4, "lo", 240), (4, "hi", 768)]


def test_band_search_keeps_b_on_a_tie_with_a_neighbour():
    # b = 3 at 560 (48 off); band 4 at 464 is also 48 off: not strictly nearer, band 3 kept.
    vmid = A_VMID[:4] + [464] + A_VMID[5:]
    lo = A_LO[:3] + [300] + A_LO[4:]
    r = cal.band_search(table(vmid, lo, A_HI))
    assert (r.band, r.fail) == (3, False)
    assert r.trace[-2:] == [(3, "lo", 300), (3, "hi", 896)]


def test_band_search_steps_toward_the_room():
    # best = 4 (480), but band 4 tops out at 530: 10 (530 - 512) = 180 < span 290, and the room
    # lies above (18 < 272): step to the faster band 3, whose margin holds (10 x 102 and
    # 10 x 214 >= span 316).
    hi = A_HI[:3] + [726, 530] + A_HI[5:]
    lo = A_LO[:3] + [410, 240] + A_LO[5:]
    r = cal.band_search(table(A_VMID, lo, hi))
    assert (r.band, r.fail) == (3, False)
    assert r.trace[-4:] == [(4, "lo", 240), (4, "hi", 530), (3, "lo", 410), (3, "hi", 726)]


# Case 2 of the second review: bands 3 and 4 overlap by 15 % (35 of a 230 span) and the channel
# lies in the overlap; neither has 10 % of its span to spare, both hold it.
C2_VMID = [1000, 850, 720, 610, 415, 330, 270, 220]
C2_LO = [800, 680, 585, 495, 300, 250, 200, 160]
C2_HI = [1200, 1020, 870, 725, 530, 420, 340, 280]


def test_band_search_case2_overlap_takes_the_most_room():
    assert (530 - 495) / (725 - 495) == pytest.approx(0.152, abs=1e-3)
    # SAR gives b = 3 (610); neighbours: 2 -> 720 (208 off), 4 -> 415 (97 off, nearer than 98).
    # Band 4: span 230, 10 x 18 < 230; holds with room 18; the room lies above: step to band 3.
    # Band 3: span 230, 10 x 17 < 230; holds with room 17; its room lies below, back toward 4:
    # stop. Most room: band 4 (18 against 17). No cal_fail.
    r = cal.band_search(table(C2_VMID, C2_LO, C2_HI))
    assert (r.band, r.fail, r.cause) == (4, False, cal.CAUSE_NONE)
    assert r.trace[-4:] == [(4, "lo", 300), (4, "hi", 530), (3, "lo", 495), (3, "hi", 725)]


def test_band_search_case2_the_neighbour_with_more_room_wins():
    # the same overlap moved so that band 3 has the more room (20 against 18)
    lo = C2_LO[:3] + [492] + C2_LO[4:]
    r = cal.band_search(table(C2_VMID, lo, C2_HI))
    assert (r.band, r.fail) == (3, False)


def test_band_search_no_band_holds_a_too_fast_channel():
    # every band tops out below 512: SAR keeps nothing, b = 0 (400), neighbour 1 (350) is
    # farther; band 0 lacks room above and there is no faster band: cal_fail, no band.
    vmid = [400, 350, 300, 260, 220, 190, 160, 140]
    lo = [v // 2 for v in vmid]
    hi = [v * 6 // 5 for v in vmid]
    r = cal.band_search(table(vmid, lo, hi))
    assert (r.band, r.fail, r.cause) == (0, True, cal.CAUSE_NO_BAND)
    assert r.trace == [(4, "vmid", 220), (2, "vmid", 300), (1, "vmid", 350), (0, "vmid", 400),
                       (1, "vmid", 350), (0, "lo", 200), (0, "hi", 480)]


def test_band_search_no_band_holds_a_too_slow_channel():
    vmid = [1800, 1600, 1400, 1250, 1100, 1000, 900, 800]
    lo = [v * 7 // 10 for v in vmid]   # band 7 bottoms out at 560 > 512
    hi = [v * 3 // 2 for v in vmid]
    r = cal.band_search(table(vmid, lo, hi))
    assert (r.band, r.fail, r.cause) == (7, True, cal.CAUSE_NO_BAND)
    assert r.trace[-2:] == [(7, "lo", 560), (7, "hi", 1200)]


def test_band_search_time_out_is_no_div_clock():
    r = cal.band_search(table(A_VMID, A_LO, A_HI, dead={(3, "vmid")}))
    assert (r.band, r.fail, r.cause) == (3, True, cal.CAUSE_NO_DIV_CLOCK)
    assert r.trace == [(4, "vmid", 480), (2, "vmid", 660), (3, "vmid", None)]
    dead = cal.band_search(lambda band, preset: None)
    assert (dead.band, dead.fail, dead.cause) == (4, True, cal.CAUSE_NO_DIV_CLOCK)
    assert dead.trace == [(4, "vmid", None)]


def test_band_search_garbled_count_fails_clearly():
    with pytest.raises((ValueError, TypeError)):
        cal.band_search(lambda band, preset: "n/a")


@pytest.mark.parametrize("dc, code_meas, dct, expected", [
    (34, 3, 40, (4, False)),    # u* = 240/34 = 7.06 units: code 4 (7 x 34 = 238)
    (17, 3, 40, (11, False)),   # half the gain: u* = 14.1, code 11 (14 x 17 = 238)
    (48, 3, 40, (2, False)),    # u* = 5 exactly
    (80, 3, 40, (0, False)),    # u* = 3: code 0, the DAC's low end
    (96, 3, 40, (0, False)),    # u* = 2.5: on the low limit, just inside
    (97, 3, 40, (0, True)),     # u* = 2.47: just outside the low end, clamped to 0
    (200, 3, 40, (0, True)),    # u* = 1.2: far below the low end, clamped to 0
    (12, 3, 37, (15, False)),   # u* = 18.5: on the high limit, just inside, code 15
    (11, 3, 37, (15, True)),    # u* = 20.2: just outside the high end, clamped to 15
    (7, 3, 40, (15, True)),     # u* = 34.3: far above the high end, clamped to 15
    (2, 4, 1, (0, False)),      # |6 - 7| = |8 - 7|: a tie takes the lower code
    (0, 3, 40, (3, True)),      # no gain measured: the code it was measured at
    (-34, 3, 40, (3, True)),    # gain of the wrong sign (cal_up and cal_dn swapped): the same
    (0, 9, 40, (9, True)),      # no gain, measured at code 9: code 9
])
def test_trim_code_known_answers(dc, code_meas, dct, expected):
    assert cal.trim_code(dc, code_meas, dct) == expected


def test_trim_code_measured_at_another_code():
    # measured at code 9 (12 units) with dc = 60: u* = 12 x 40 / 60 = 8 units, code 5
    assert cal.trim_code(60, 9, 40) == (5, False)


@pytest.mark.parametrize("dct", [1, 17, 40, 255])
def test_trim_code_saturates_exactly_at_half_a_unit_outside(dct):
    # the code is always the nearest of 3 ... 18 units to u*; saturated exactly when u* lies
    # below 2.5 or above 18.5 units, or no gain was measured
    for dc in range(-5, 4096):
        code, sat = cal.trim_code(dc, 3, dct)
        if dc <= 0:
            assert (code, sat) == (3, True)
            continue
        u = 6 * dct / dc
        assert abs(3 + code - u) <= min(abs(3 + k - u) for k in range(16))
        assert sat == (u < 2.5 or u > 18.5), (dc, dct, u)


def test_trim_code_refuses_a_code_outside_the_dac():
    with pytest.raises(ValueError, match="code_meas"):
        cal.trim_code(34, 16, 40)
    with pytest.raises((ValueError, TypeError)):
        cal.trim_code("garbled", 3, 40)
