"""Self-checking cases of pll_ctrl, its loops closed around the loop model (tb/plant.py).

Every check is recorded (tb/figures.py) and counted by tb/run_logic.py. Band and trim are
checked against model/cal.py run on the very counts the logic made, and every count against
the divider edges that the plant delivered in the same window.

The loop parameter sets are the model bench's fits (tb/params/, written by tools/gen_params.py;
each file's note names its fit and run): tt, ss (125 C), ff (-40 C), ss_cold (ss -40 C) and
ff_hot (ff 125 C). Each case runs at the corners its purpose needs: the typical set for the
register, fault and lock-detector cases; a cold start at each of the other four; the slow
preset trajectory at ss -40 C (review P1); a temperature drift from ff -40 C to ff 125 C.
"""
from __future__ import annotations

import copy
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

from figures import Recorder
from plant import (BAND, CAUSE, CTRL, DCLO, DCHI, DCT, EN, LOCKWIN, MANUAL, NDIV, S_BAND,
                   S_FAIL, S_LOCKED, S_STANDBY, SETTLE, STATE, STATUS, ST_CAL_DONE, ST_CAL_FAIL,
                   ST_LOCK, ST_LOL, ST_NERR, ST_TRIM_SAT, STBY, TRIM, VREGWAIT, Plant,
                   div_rate_scale, freq_scale, kvp_for_units, load_params, lock_point,
                   settled_count)
from model import cal
from model.loop import WIDE_S
from model.params import Params

PARAMS = Path(__file__).resolve().parent / "params"
LOCK_LIMIT = 30_000        # reference cycles allowed from enable to lock (600 us)
SPEC_LOCK_PS = 300.0       # the specification's lock: |phase error| within 300 ps (wake row)
SPEC_LOCK_CYCLES = 32      # ... held for 32 reference cycles
SPEC_LOCK_AFTER = 1_000    # cycles after the lock flag in which the loop must reach it
WAKE_ERR_PS = SPEC_LOCK_PS  # |phase error| 64 cycles after a wake (the wake row's window)
OUTPUTS = ("rdata", "en", "ring_on", "pfd_rst", "cp_en", "hold", "preset", "cal_up", "cal_dn",
           "trim", "band", "ndiv", "div_rst_b", "lock", "cal_fail")


# ------------------------------------------------------------------------ shared steps
async def bring_up(dut, params: dict, ndiv: int = 16, dead: bool = False,
                   settle: int | None = None) -> Plant:
    """Reset with the plant running, then N (and SETTLE when given) and enable. Every case
    starts as a chip does after power-up: vint at the level the set's preset run found on Cint
    at en (vint_powerup_v; a set without it cannot start a case)."""
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.wr.value = 0
    vint0 = params.get("vint_powerup_v")
    if vint0 is None:
        raise ValueError(f"the parameter set holds no power-up level of vint (vint_powerup_v): "
                         f"{params.get('note', '')[:100]}")
    plant = Plant(dut, params, dead=dead, vint0=vint0)
    await plant.start()
    await plant.cycles(4)
    dut.rst_n.value = 1
    await plant.cycles(4)
    if ndiv != 16:
        await plant.write(NDIV, ndiv)
    if settle is not None:
        await plant.write(SETTLE, settle)
    await plant.write(CTRL, EN)
    return plant


def check_calibration(rec: Recorder, plant: Plant, since_k: int, label: str, dct: int = 40):
    """Band searches and trims after since_k against model/cal.py on the logic's own counts."""
    meas = [m for m in plant.meas if m.k_done > since_k]
    bad = [m for m in meas if m.count is not None and abs(m.count - m.expected) > 1]
    rec.check(f"{label}: every count equals the plant's divider edges in its window (+-1)",
              meas and not bad,
              f"{len(meas)} counts" + (f"; first off: {bad[0]}" if bad else ""))
    waits = plant.count_waits(since_k)
    if waits:               # (none when every count timed out: the dead divider)
        off = [(m.band, m.preset, w, m.settle) for m, w in waits if w != max(m.settle, 1)]
        rec.check(f"{label}: every count takes its base SETTLE cycles after its band, preset "
                  f"or calibration step reached the pins",
                  not off, f"waits {sorted({w for _, w in waits})} cycles, SETTLE "
                  f"{sorted({m.settle for m, _ in waits})}" + (f"; off: {off[:3]}" if off else ""))
    searches = [b for b in plant.bs_done if b[0] > since_k]
    if not rec.check(f"{label}: a band search ran", bool(searches)):
        return None
    prev = since_k
    result = None
    for k_done, band, fail, cause in searches:
        recs = [m for m in plant.meas if m.kind == "band" and prev < m.k_done <= k_done]
        prev = k_done
        it = iter(recs)
        asked = []

        def count(b, p):
            m = next(it, None)
            asked.append((b, p))
            if m is None:
                raise LookupError(f"cal.py asks for ({b}, {p}), the logic made no more counts")
            if (m.band, m.preset) != (b, p):
                raise LookupError(f"cal.py asks for ({b}, {p}), the logic counted "
                                  f"({m.band}, {m.preset})")
            return m.count
        try:
            r = cal.band_search(count)
            left = list(it)
            same = (not left and (r.band, r.fail, r.cause) == (band, fail, cause))
            detail = (f"logic band {band} fail {fail} cause {cause}; cal.py band {r.band} "
                      f"fail {r.fail} cause {r.cause}; {len(recs)} counts"
                      + (f", {len(left)} more than cal.py asked" if left else "")
                      + f"; trace {[(m.band, m.preset, m.count) for m in recs]}")
        except LookupError as exc:
            same, detail = False, str(exc)
        rec.check(f"{label}: band search equals model/cal.py on the same counts", same, detail)
        result = (band, fail, cause)
    for k, code, sat, dc in [t for t in plant.trims if t[0] > since_k]:
        # at the lock point (L7): no wide in the last 16 comparisons, and the frequency within
        # 0.1 % of N fref (the phase error's drift per cycle over Tref)
        starts = [e for ks, e in plant.trim_starts if since_k < ks <= k]
        errs = starts[-1] if starts else []
        thr = WIDE_S - plant.p.t_reset_s
        drift = abs(errs[-1] - errs[0]) / (len(errs) - 1) / plant.lp.tref if len(errs) > 1 else 1
        rec.check(f"{label}: the gain is taken at the lock point (phase error under wide's "
                  f"threshold, frequency within 0.1 %)",
                  len(errs) == 16 and max(abs(x) for x in errs) < thr and drift < 1e-3,
                  f"last phase errors {[round(x * 1e12) for x in errs]} ps, frequency off by "
                  f"{100 * drift:.3f} %")
        ups = [m for m in plant.meas if m.kind == "trim" and m.preset == "up" and since_k < m.k_done <= k]
        dns = [m for m in plant.meas if m.kind == "trim" and m.preset == "dn" and since_k < m.k_done <= k]
        if not (ups and dns) or ups[-1].count is None or dns[-1].count is None:
            rec.check(f"{label}: trim counted cal_up and cal_dn", False, f"{ups} {dns}")
            continue
        dc_b = ups[-1].count - dns[-1].count
        want = cal.trim_code(dc_b, cal.NOMINAL_CODE, dct)
        rec.check(f"{label}: trim equals model/cal.py trim_code on the same counts",
                  (dc, code, sat) == (dc_b, want[0], want[1]),
                  f"logic dc {dc} code {code} sat {sat}; counts {ups[-1].count} - "
                  f"{dns[-1].count} = {dc_b}: cal.py code {want[0]} saturated {want[1]}")
    return result


def params(name: str) -> dict:
    """A parameter set of tb/params/ by name (tt, ss, ff, ss_cold, ff_hot)."""
    return load_params(PARAMS / f"{name}.json")


def flag_window_ps(plant: Plant) -> float:
    """The phase window that the lock flag allows: a comparison whose up or dn pulse lasts
    over WIDE_S raises `wide`, and a pulse lasts the phase error plus the PFD's reset delay,
    so a good window holds no phase error over WIDE_S - t_reset (the loop model's PFD)."""
    return (WIDE_S - plant.p.t_reset_s) * 1e12


async def wait_lock(rec: Recorder, plant: Plant, label: str, limit: int = LOCK_LIMIT,
                    spec_lock: bool = True) -> bool:
    """Wait for the lock flag; check that the model's phase error lies within the window the
    flag allows (flag_window_ps) at the flag, and record the largest |error| of the 16
    comparisons before it (lock_flag_err_ps, the window as measured). With spec_lock, go on
    until the specification's lock (|phase error| within 300 ps over 32 comparisons), which
    must come within SPEC_LOCK_AFTER cycles of the flag, and record the cycles it took."""
    k0 = plant.k
    ok = await plant.until(lambda p: p.dut.lock.value == 1, limit)
    rec.check(f"{label}: lock flagged", ok, f"after {plant.k - k0} cycles (limit {limit})")
    if not ok:
        return ok
    errs = plant.phase_errors_ps(16)
    worst = max(abs(e) for e in errs) if errs else float("nan")
    window = flag_window_ps(plant)
    state = plant.loop_state_text()
    rec.check(f"{label}: the model's phase error lies within the window the lock flag allows "
              f"(wide's threshold less the PFD's reset, {window:.0f} ps)",
              len(errs) == 16 and worst < window,
              f"last phase errors {[round(e) for e in errs]} ps; {state}")
    rec.figure("lock_flag_err_ps", {"label": label, "set": f"{plant.p.corner} {plant.p.temp:g} C",
                                    "worst_ps": round(worst, 1), "window_ps": round(window, 1),
                                    "state": state})
    if spec_lock:
        n0 = len(plant.lp.phase_errors)

        def in_spec(p):
            e = p.lp.phase_errors[max(n0, len(p.lp.phase_errors) - SPEC_LOCK_CYCLES):]
            return (len(e) == SPEC_LOCK_CYCLES
                    and all(abs(x) * 1e12 <= SPEC_LOCK_PS for _, x in e))
        k1 = plant.k
        got = in_spec(plant) or await plant.until(in_spec, SPEC_LOCK_AFTER)
        took = plant.k - k1
        rec.check(f"{label}: the specification's lock (|phase error| within "
                  f"{SPEC_LOCK_PS:.0f} ps for {SPEC_LOCK_CYCLES} cycles) follows the flag "
                  f"within {SPEC_LOCK_AFTER} cycles", got,
                  f"{took} cycles after the flag; at the flag: {state}")
        rec.figure("spec_lock_after_flag_cycles", {"label": label, "cycles": took if got else None})
    return ok


def check_settled_counts(rec: Recorder, plant: Plant, label: str, since_k: int = 0) -> list:
    """Review P1: every band-search count equals the count with vint settled at its preset
    (within 1.5 counts, the quantisation), so the wait SETTLE covered the preset's trajectory."""
    errs = plant.preset_count_errors(since_k)
    off = [e for e in errs if abs(e[2] - e[3]) >= 1.5]
    rec.check(f"{label}: every band-search count equals the settled preset's (+-1.5)",
              errs and not off,
              f"SETTLE {int(plant.dut.u_fc.settle.value)}; off (band, preset, count, settled, "
              f"vint - level mV): {off if off else 'none'}; {len(errs)} counts")
    return errs


def check_model(rec: Recorder, plant: Plant, label: str):
    rec.check(f"{label}: the model took every control", not plant.model_errors,
              "; ".join(plant.model_errors[:3]))


def check_trim_sat(rec: Recorder, plant: Plant, st: int | None, label: str):
    """STATUS's trim_sat is set exactly when a trim so far saturated (each trim's flag is
    checked against model/cal.py by check_calibration)."""
    sats = [t[2] for t in plant.trims]
    rec.check(f"{label}: trim_sat set exactly when a trim saturated",
              st is not None and bool(st & ST_TRIM_SAT) == any(sats),
              f"status {st}, trims saturated {sats}")


async def window_with_step(plant: Plant, dt: float) -> tuple[bool, bool]:
    """Step the reference by dt 8 cycles into a lock window; return (judgement of the window
    that holds the step, judgement of the window after it)."""
    n = len(plant.windows)
    await plant.until(lambda p: len(p.windows) > n, 40)
    await plant.cycles(8)
    k_step = plant.k
    plant.move_reference(dt)
    await plant.until(lambda p: sum(1 for k, _ in p.windows if k > k_step) >= 2, 80)
    after = [g for k, g in plant.windows if k > k_step]
    return (after[0], after[1]) if len(after) >= 2 else (None, None)


# ------------------------------------------------------------------------ cases
@cocotb.test()
async def reset_unknown_outputs(dut):
    """After reset with the divider stopped, every output is 0 or 1; then enabled, with the
    divider still stopped, calibration ends in cal_fail (no div clock), every output known."""
    rec = Recorder("reset_unknown_outputs", dut._log)
    dut.div.value = 0
    dut.wide.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.wr.value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ns")

    def unknown():
        bad = set()
        for name in OUTPUTS:
            v = getattr(dut, name).value
            for i, ch in enumerate(str(v)):
                if ch not in "01":
                    bad.add(f"{name}[{len(str(v)) - 1 - i}]")
        return bad

    bad = unknown()                                    # reset held, no clock edge yet
    rec.check("outputs known in reset before any clock edge", not bad, sorted(bad))
    clk = cocotb.start_soon(Clock(dut.clk_ref, 20, unit="ns").start())
    await Timer(100, unit="ns")
    b2 = unknown()
    rec.check("outputs known in reset with the clock running", not b2, sorted(b2))
    bad |= b2
    dut.rst_n.value = 1
    await Timer(200, unit="ns")
    b3 = unknown()
    rec.check("outputs known after reset, divider stopped", not b3, sorted(b3))
    bad |= b3
    # enable with the divider stopped: the band search must time out
    dut.addr.value = CTRL
    dut.wdata.value = EN
    dut.wr.value = 1
    await Timer(20, unit="ns")
    dut.wr.value = 0
    # the sequencer's bias wait (its parameter, read from the design), then 600 cycles
    await Timer(20 * (int(dut.u_seq.BIAS_CYCLES.value) + 600), unit="ns")
    b4 = unknown()
    rec.check("outputs known after enable with the divider stopped", not b4, sorted(b4))
    bad |= b4
    st = dut.u_seq.st_q.value
    rec.check("stopped divider: calibration ends in cal_fail, cause no div clock",
              st.is_resolvable and int(st) == S_FAIL and dut.cal_fail.value == 1
              and int(dut.u_seq.cause_q.value) == cal.CAUSE_NO_DIV_CLOCK,
              f"state {st}, cal_fail {dut.cal_fail.value}, cause {dut.u_seq.cause_q.value}")
    rec.figure("unknown_outputs", len(bad))
    clk.cancel()


@cocotb.test()
async def cold_start_n16_then_locked_cases(dut):
    """Cold start at N = 16 (tt), then in lock: N = 7 and 17 refused; div edges within
    +-100 ps of ref; wide just above and below its threshold; a late and an early divider
    (case 1); 1 ms of standby and a wake; a channel change to N = 8; the divider dying in
    lock (loss of lock, recalibration, cal_fail)."""
    rec = Recorder("cold_start_n16_then_locked_cases", dut._log)
    plant = await bring_up(dut, params("tt"), ndiv=16)
    try:
        locked = await wait_lock(rec, plant, "cold start N=16")
        check_calibration(rec, plant, 0, "cold start N=16")
        check_settled_counts(rec, plant, "cold start N=16")
        st = await plant.read(STATUS)
        rec.check("cold start N=16: status lock and cal_done, no cal_fail",
                  st is not None and st & (ST_CAL_DONE | 1) == (ST_CAL_DONE | 1)
                  and not st & ST_CAL_FAIL, f"status {st}")
        check_trim_sat(rec, plant, st, "cold start N=16")
        if not locked:
            return

        # ---- N outside 8 ... 16 refused, the loop undisturbed ----
        for bad_n in (7, 17):
            k0 = plant.k
            n_win = len(plant.windows)
            await plant.write(NDIV, bad_n)
            await plant.until(lambda p: len(p.windows) >= n_win + 4, 200)
            st = await plant.read(STATUS)
            nd = await plant.read(NDIV)
            rec.check(f"N = {bad_n} refused: error bit set, N still 16",
                      st is not None and st & ST_NERR and nd == 16
                      and int(dut.ndiv.value) == 16, f"status {st}, NDIV {nd}")
            rec.check(f"N = {bad_n} refused: lock held, no loss of lock, no recalibration",
                      plant.state() == S_LOCKED and dut.lock.value == 1 and not st & ST_LOL
                      and all(g for k, g in plant.windows if k > k0),
                      f"state {plant.state()}, windows {[g for k, g in plant.windows if k > k0]}")
            await plant.write(STATUS, ST_NERR)          # clear the error bit
        st = await plant.read(STATUS)
        rec.check("error bit clears on write", st is not None and not st & ST_NERR, f"status {st}")

        # ---- divider edges within +-100 ps of the reference edges (R6) ----
        k0 = plant.k
        n_err0 = len(plant.lp.phase_errors)
        for i in range(9):                  # the loop pulls each kick back within 16 cycles
            plant.move_reference(100e-12 if i % 2 else -100e-12)
            await plant.cycles(16)
        errs = [e * 1e12 for _, e in plant.lp.phase_errors[n_err0:]]
        wins = [g for k, g in plant.windows if k > k0]
        rec.check("div edges within +-100 ps of ref: every window good, lock held",
                  len(wins) >= 4 and all(wins) and dut.lock.value == 1,
                  f"windows {wins}, phase errors {min(errs):.0f} ... {max(errs):.0f} ps")
        rec.check("div edges within +-100 ps of ref: the edges did come that close",
                  errs and 60 <= max(abs(e) for e in errs) <= 130,
                  f"largest |phase error| {max(abs(e) for e in errs):.0f} ps")

        # ---- wide just above and just below its threshold ----
        thr = WIDE_S - plant.p.t_reset_s   # a pulse lasts the phase error plus the reset delay
        above = await window_with_step(plant, -(thr + 100e-12))
        rec.check("wide just above its threshold: that window bad, the next good",
                  above == (False, True), f"windows {above}, step {(thr + 100e-12) * 1e12:.0f} ps")
        below = await window_with_step(plant, +(thr + 100e-12))      # back (divider early)
        below = await window_with_step(plant, -(thr - 100e-12))
        rec.check("wide just below its threshold: that window good",
                  below[0] is True, f"windows {below}, step {(thr - 100e-12) * 1e12:.0f} ps")

        # ---- a late and an early divider (case 1): wide sticky until read ----
        late = await window_with_step(plant, -3e-9)
        rec.check("late divider (3 ns): the window is bad, the next good", late == (False, True),
                  f"windows {late}")
        early = await window_with_step(plant, +3e-9)
        rec.check("early divider (3 ns): the window is bad, the next good", early == (False, True),
                  f"windows {early}")
        st = await plant.read(STATUS)
        rec.check("single bad windows: no loss of lock", st is not None and not st & ST_LOL
                  and plant.state() == S_LOCKED, f"status {st}, state {plant.state()}")

        # ---- 1 ms standby and wake ----
        band0, trim0 = int(dut.band.value), int(dut.trim.value)
        await plant.write(CTRL, EN | STBY)
        ok = await plant.until(lambda p: p.state() == S_STANDBY, 20)
        await plant.cycles(2)
        pins = {n: int(getattr(dut, n).value) for n in
                ("en", "ring_on", "cp_en", "hold", "pfd_rst", "div_rst_b")}
        rec.check("standby: loop open, divider held, ring stopped, en on",
                  ok and pins == dict(en=1, ring_on=0, cp_en=0, hold=1, pfd_rst=1, div_rst_b=0),
                  str(pins))
        vint0 = plant.lp.vint
        await plant.cycles(50_000)                      # 1 ms
        vint1 = plant.lp.vint
        k_wake = plant.k
        await plant.write(CTRL, EN)
        ok = await plant.until(lambda p: p.dut.lock.value == 1, 2_000)
        relock = plant.k - k_wake
        rec.check("wake after 1 ms: lock again within 150 cycles (3 us)",
                  ok and relock <= 150, f"{relock} cycles; vint moved {1e3 * (vint1 - vint0):.2f} mV "
                  f"in standby")
        st = await plant.read(STATUS)
        rec.check("wake: no loss-of-lock flag, band and trim kept",
                  st is not None and not st & ST_LOL and int(dut.band.value) == band0
                  and int(dut.trim.value) == trim0, f"status {st}, band {int(dut.band.value)}, "
                  f"trim {int(dut.trim.value)} (were {band0}, {trim0})")
        await plant.cycles(64)
        errs = plant.phase_errors_ps(32)
        rec.check("wake: the model is in lock 64 cycles after the flag",
                  errs and max(abs(e) for e in errs) < WAKE_ERR_PS,
                  f"largest |error| {max(abs(e) for e in errs):.0f} ps")

        # ---- channel change: N = 16 -> 8 ----
        k0 = plant.k
        await plant.write(NDIV, 8)
        await plant.until(lambda p: p.state() != S_LOCKED, 10)
        await wait_lock(rec, plant, "channel change to N=8")
        check_calibration(rec, plant, k0, "channel change to N=8")
        st = await plant.read(STATUS)
        rec.check("channel change: no loss-of-lock flag", st is not None and not st & ST_LOL,
                  f"status {st}")
        check_model(rec, plant, "N=16 case")

        # ---- the divider dies in lock: loss of lock after 2 bad windows, recalibration ----
        states = []
        plant.hooks.append(lambda p: states.append(p.state())
                           if not states or states[-1] != p.state() else None)
        k0 = plant.k
        plant.dead = True
        ok = await plant.until(lambda p: p.state() == S_FAIL, 2_000)
        bad_windows = [g for k, g in plant.windows if k > k0]
        st = await plant.read(STATUS)
        c = await plant.read(CAUSE)
        rec.check("divider dies in lock: loss of lock after 2 bad windows, sticky",
                  ok and bad_windows[:2] == [False, False] and st is not None and st & ST_LOL
                  and 1 <= (st >> 5) & 3, f"windows {bad_windows[:3]}, status {st}")
        rec.check("divider dies in lock: recalibration, then cal_fail (no div clock)",
                  ok and S_BAND in states and c == cal.CAUSE_NO_DIV_CLOCK,
                  f"states {states}, cause {c}")
    finally:
        plant.stop()


async def cold_start(dut, case: str, corner: str, ndiv: int, early_standby: bool = False):
    """Cold start on the set `corner` (tb/params/); with early_standby, standby is requested
    with enable: it must wait for lock (then standby, and a wake that relocks)."""
    rec = Recorder(case, dut._log)
    plant = await bring_up(dut, params(corner), ndiv=ndiv)
    states = []
    plant.hooks.append(lambda p: states.append(p.state())
                       if not states or states[-1] != p.state() else None)
    try:
        label = f"cold start N={ndiv} ({plant.p.corner} {plant.p.temp:g} C)"
        if early_standby:
            await plant.write(CTRL, EN | STBY)
        await wait_lock(rec, plant, label, spec_lock=not early_standby)
        check_calibration(rec, plant, 0, label)
        check_settled_counts(rec, plant, label)
        st = await plant.read(STATUS)
        rec.check(f"{label}: cal_done, no cal_fail, no loss of lock",
                  st is not None and st & ST_CAL_DONE and not st & (ST_CAL_FAIL | ST_LOL),
                  f"status {st}")
        check_trim_sat(rec, plant, st, label)
        if early_standby:
            await plant.until(lambda p: p.state() == S_STANDBY, 20)
            first_locked = states.index(S_LOCKED) if S_LOCKED in states else None
            rec.check(f"{label}: standby requested early waits for lock, then is taken",
                      first_locked is not None and S_STANDBY in states
                      and S_STANDBY not in states[:first_locked], f"states {states}")
            await plant.cycles(500)
            k_wake = plant.k
            await plant.write(CTRL, EN)
            ok = await plant.until(lambda p: p.dut.lock.value == 1, 2_000)
            st = await plant.read(STATUS)
            rec.check(f"{label}: wake relocks within 150 cycles, no loss-of-lock flag",
                      ok and plant.k - k_wake <= 150 and st is not None and not st & ST_LOL,
                      f"{plant.k - k_wake} cycles, status {st}")
        check_model(rec, plant, label)
    finally:
        plant.stop()


@cocotb.test()
async def cold_start_n12_ss(dut):
    """Cold start at N = 12 on the ss (125 C) set."""
    await cold_start(dut, "cold_start_n12_ss", "ss", 12)


@cocotb.test()
async def cold_start_n8_ff_hot(dut):
    """Cold start at N = 8 (400 MHz, band 7 near cp_int's low clamp: review P2) on the ff
    125 C set (the leakiest corner, the wake row's), standby requested from the start."""
    await cold_start(dut, "cold_start_n8_ff_hot", "ff_hot", 8, early_standby=True)


async def expect_cal_fail(dut, rec: Recorder, plant: Plant, cause: int, label: str) -> bool:
    ok = await plant.until(lambda p: p.state() == S_FAIL, LOCK_LIMIT)
    await plant.cycles(200)
    c = await plant.read(CAUSE)
    st = await plant.read(STATUS)
    pins = {n: int(getattr(dut, n).value) for n in ("cal_fail", "cp_en", "pfd_rst", "hold", "lock")}
    flagged = (ok and c == cause and st is not None and st & ST_CAL_FAIL
               and pins == dict(cal_fail=1, cp_en=0, pfd_rst=1, hold=1, lock=0)
               and plant.state() == S_FAIL)
    rec.check(f"{label}: cal_fail with cause {cause}, loop left open", flagged,
              f"state {plant.state()}, cause {c}, status {st}, pins {pins}")
    return bool(flagged)


@cocotb.test()
async def dead_divider(dut):
    """The divider never toggles: the first count times out, cal_fail cause no div clock."""
    rec = Recorder("dead_divider", dut._log)
    plant = await bring_up(dut, params("tt"), ndiv=16, dead=True)
    try:
        await expect_cal_fail(dut, rec, plant, cal.CAUSE_NO_DIV_CLOCK, "dead divider")
        check_calibration(rec, plant, 0, "dead divider")
        check_model(rec, plant, "dead divider")
    finally:
        plant.stop()


@cocotb.test()
async def divider_at_3x_rate(dut):
    """The divider's output at 3 x the rate the logic expects (N = 8): counts up to about
    2000 in a window must not wrap, the search must follow cal.py, and no band holds."""
    rec = Recorder("divider_at_3x_rate", dut._log)
    plant = await bring_up(dut, div_rate_scale(params("tt"), 3.0), ndiv=8)
    try:
        await expect_cal_fail(dut, rec, plant, cal.CAUSE_NO_BAND, "divider at 3x")
        check_calibration(rec, plant, 0, "divider at 3x")
        top = max((m.count or 0) for m in plant.meas)
        rec.check("divider at 3x: the largest count is over 3 x WINDOW", top > 3 * cal.WINDOW,
                  f"largest count {top}")
        check_model(rec, plant, "divider at 3x")
    finally:
        plant.stop()


@cocotb.test()
async def no_band_holds_the_channel(dut):
    """Every band 0.6 x as fast (band 0 tops out near 690 MHz): N = 16 (800 MHz) cannot be
    reached. cal_fail (cause no band) and the loop left open: the figure cal_fail_flagged."""
    rec = Recorder("no_band_holds_the_channel", dut._log)
    plant = await bring_up(dut, freq_scale(params("tt"), 0.6), ndiv=16)
    try:
        flagged = await expect_cal_fail(dut, rec, plant, cal.CAUSE_NO_BAND, "no band")
        check_calibration(rec, plant, 0, "no band")
        check_model(rec, plant, "no band")
        rec.figure("cal_fail_flagged", 1 if flagged else 0)
    finally:
        plant.stop()


def overlap_params(base: dict, ndiv: int = 16) -> dict:
    """Bands linear in vint over the set's vcal_lo ... vcal_hi (the band search's presets),
    adjacent bands 3 and 4 overlapping by 15 % of their span S, with the channel (N = 16,
    800 MHz) in their overlap with 6.5 % of S to spare in band 3 (above its bottom) and 8.5 %
    in band 4 (below its top): neither has the 10 % margin, band 4 has the most room (second
    review, case 2). Each band's slope is the set's own Kvi at its 800 MHz lock point and vp
    moves the frequency by the set's own Kvp there (relative to f), so the loop closes as the
    fitted loop does; bands 0 ... 2 lie 0.85 S apart above band 3, bands 5 ... 7 at 0.6, 0.36,
    0.22 of band 4 (positive and falling, far from the channel)."""
    p = Params.from_dict(base)
    f_ch = ndiv * p.fref
    at = lock_point(p, ndiv)
    kvi, kvp_rel = at["kvi"], at["kvp"] / f_ch
    lo, hi = p.vcal_lo, p.vcal_hi
    span = kvi * (hi - lo)
    bottom = {3: f_ch - 0.065 * span, 4: f_ch + 0.085 * span - span}
    for b in (2, 1, 0):
        bottom[b] = bottom[b + 1] + 0.85 * span

    def band_f(b, v):
        if b <= 4:
            return bottom[b] + kvi * (v - lo)
        return (bottom[4] + kvi * (v - lo)) * 0.6 ** (b - 4)
    d = copy.deepcopy(base)
    vint, dvp = d["tuning"]["vint"], d["tuning"]["dvp"]
    d["tuning"]["f_hz"] = [[[band_f(b, v) * (1 + x * kvp_rel) for x in dvp] for v in vint]
                           for b in range(8)]
    d["div_fmax_hz"] = 20 * f_ch
    d["note"] = (f"tb/test_pll_ctrl.py overlap_params: synthetic bands for case 2 on the "
                 f"{p.corner} {p.temp:g} C set (Kvi {kvi / 1e6:.0f}, Kvp {at['kvp'] / 1e6:.0f} "
                 f"MHz/V at its {f_ch / 1e6:.0f} MHz lock point; span {span / 1e6:.0f} MHz), "
                 f"not a fit")
    return d


@cocotb.test()
async def case2_bands_overlap_15pct(dut):
    """Two bands overlap by 15 % with the channel in the overlap: no cal_fail, the band with
    the most room (band 4), lock."""
    rec = Recorder("case2_bands_overlap_15pct", dut._log)
    plant = await bring_up(dut, overlap_params(params("tt")), ndiv=16)
    try:
        await wait_lock(rec, plant, "case 2")
        res = check_calibration(rec, plant, 0, "case 2")
        rec.check("case 2: band 4 (the most room), no cal_fail",
                  res is not None and res[:2] == (4, False) and dut.cal_fail.value == 0
                  and int(dut.band.value) == 4, f"result {res}, band {int(dut.band.value)}")
        check_model(rec, plant, "case 2")
    finally:
        plant.stop()


@cocotb.test()
async def manual_mode_and_readback(dut):
    """Register defaults read back; manual band and trim: no calibration, lock at N = 16."""
    rec = Recorder("manual_mode_and_readback", dut._log)
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.wr.value = 0
    plant = Plant(dut, params("tt"))
    await plant.start()
    await plant.cycles(4)
    dut.rst_n.value = 1
    await plant.cycles(4)
    try:
        got = {name: await plant.read(a) for name, a in
               (("CTRL", CTRL), ("NDIV", NDIV), ("BAND", BAND), ("TRIM", TRIM),
                ("LOCKWIN", LOCKWIN), ("STATUS", STATUS), ("CAUSE", CAUSE), ("STATE", STATE),
                ("DCT", DCT), ("VREGWAIT", VREGWAIT), ("DCLO", DCLO), ("DCHI", DCHI),
                ("SETTLE", SETTLE))}
        want = dict(CTRL=0, NDIV=16, BAND=0, TRIM=cal.NOMINAL_CODE, LOCKWIN=1, STATUS=0,
                    CAUSE=0, STATE=0, DCT=40, VREGWAIT=10, DCLO=0, DCHI=0,
                    SETTLE=cal.SETTLE_CYCLES)
        rec.check("register defaults read back (SETTLE = model/cal.py SETTLE_CYCLES)",
                  got == want, f"read {got}")
        await plant.write(DCT, 0x5A)
        await plant.write(VREGWAIT, 0xA5)
        await plant.write(SETTLE, 0x3C)
        d1, v1, s1 = await plant.read(DCT), await plant.read(VREGWAIT), await plant.read(SETTLE)
        rec.check("DCT, VREGWAIT and SETTLE written and read back",
                  (d1, v1, s1) == (0x5A, 0xA5, 0x3C), f"{d1} {v1} {s1}")
        await plant.write(DCT, 40)
        await plant.write(VREGWAIT, 10)
        await plant.write(SETTLE, cal.SETTLE_CYCLES)
        await plant.write(BAND, 0)
        await plant.write(TRIM, 4)
        await plant.write(CTRL, EN | MANUAL)
        await wait_lock(rec, plant, "manual band 0, trim 4")
        b, t, c = await plant.read(BAND), await plant.read(TRIM), await plant.read(CTRL)
        rec.check("manual: band and trim driven from the registers, no band search, no trim",
                  (int(dut.band.value), int(dut.trim.value), b, t, c) == (0, 4, 0, 4, EN | MANUAL)
                  and not plant.bs_done and not plant.trims,
                  f"pins {int(dut.band.value)} {int(dut.trim.value)}, read {b} {t} {c}, "
                  f"{len(plant.bs_done)} searches")
        check_model(rec, plant, "manual")
    finally:
        plant.stop()


async def trim_at_the_dacs_end(dut, rec: Recorder, plant: Plant, code: int, label: str):
    """A trim whose aim lies outside the DAC: the code clamped to its end, the loop closed and
    locked there, trim_sat set (sticky, write 1 to clear), no cal_fail."""
    locked = await wait_lock(rec, plant, label)
    check_calibration(rec, plant, 0, label)
    t = await plant.read(TRIM)
    rec.check(f"{label}: the trim saturated, the loop locked at the clamped code {code}",
              locked and plant.trims and plant.trims[-1][1:3] == (code, True)
              and t == code and int(dut.trim.value) == code and plant.state() == S_LOCKED,
              f"trims {plant.trims}, TRIM {t}, pin {int(dut.trim.value)}, state {plant.state()}")
    st = await plant.read(STATUS)
    c = await plant.read(CAUSE)
    want = ST_TRIM_SAT | ST_CAL_DONE | ST_LOCK
    rec.check(f"{label}: status trim_sat, cal_done and lock, no cal_fail, cause 0",
              st is not None and st & want == want and not st & (ST_CAL_FAIL | ST_LOL)
              and dut.cal_fail.value == 0 and c == cal.CAUSE_NONE, f"status {st}, cause {c}")
    k0 = plant.k
    await plant.until(lambda p: sum(1 for k, _ in p.windows if k > k0) >= 8, 400)
    wins = [g for k, g in plant.windows if k > k0]
    rec.check(f"{label}: lock held at the clamped code (8 good windows, still locked)",
              len(wins) >= 8 and all(wins) and plant.state() == S_LOCKED and dut.lock.value == 1,
              f"windows {wins}, state {plant.state()}")
    dc = (await plant.read(DCHI)) << 8 | await plant.read(DCLO)
    dc = dc - (1 << 13) if dc & (1 << 12) else dc
    rec.check(f"{label}: DC register holds the count difference",
              plant.trims and dc == plant.trims[-1][3], f"DC {dc}, trims {plant.trims}")
    await plant.write(STATUS, ST_TRIM_SAT)
    st1 = await plant.read(STATUS)
    rec.check(f"{label}: trim_sat clears when written 1, lock kept",
              st1 is not None and not st1 & ST_TRIM_SAT and st1 & ST_LOCK
              and plant.state() == S_LOCKED, f"status {st1}")


@cocotb.test()
async def trim_out_of_range(dut):
    """Kvp scaled (tt set) so that the trim's aim lies at 24 units of Ip against the DAC's
    top of 18 (the scale from the set's own count difference, recorded): the code is clamped to 15, the loop locks
    there, trim_sat is set, no cal_fail."""
    rec = Recorder("trim_out_of_range", dut._log)
    d, k = kvp_for_units(params("tt"), 24.0)
    rec.figure("kvp_scale", {"label": "trim out of range", "scale": round(k, 4), "aim_units": 24.0})
    plant = await bring_up(dut, d, ndiv=16)
    try:
        await trim_at_the_dacs_end(dut, rec, plant, cal.TRIM_CODES - 1, "trim out of range")
        check_model(rec, plant, "trim out of range")
    finally:
        plant.stop()


BELOW_DAC_UNITS = 2.2     # the trim's aim in units of Ip: the DAC spans 3 ... 18, saturating below 2.5


@cocotb.test()
async def trim_below_the_dac(dut):
    """Kvp scaled (tt set) so that the trim's aim lies at 2.2 units of Ip against the DAC's
    lowest 3, past the half unit at which it saturates (the scale from the set's own count
    difference, recorded; a larger scale makes the scaled table's lowest vp column fall with
    vint in a band of the tt set): the code is clamped to 0, the loop locks there, trim_sat
    is set, no cal_fail."""
    rec = Recorder("trim_below_the_dac", dut._log)
    d, k = kvp_for_units(params("tt"), BELOW_DAC_UNITS)
    rec.figure("kvp_scale", {"label": "trim below the DAC", "scale": round(k, 4),
                             "aim_units": BELOW_DAC_UNITS})
    plant = await bring_up(dut, d, ndiv=16)
    try:
        await trim_at_the_dacs_end(dut, rec, plant, 0, "trim below the DAC")
        check_model(rec, plant, "trim below the DAC")
    finally:
        plant.stop()


@cocotb.test()
async def three_failed_recalibrations(dut):
    """The divider drops out each time lock is flagged (until the logic leaves lock): loss of
    lock, recalibration, lock again, three times; the fourth loss sets cal_fail, cause 4."""
    rec = Recorder("three_failed_recalibrations", dut._log)
    plant = await bring_up(dut, params("tt"), ndiv=16)

    def drop_out_in_lock(p):
        p.dead = p.state() == S_LOCKED and p.dut.lock.value == 1 or (p.dead and p.state() == S_LOCKED)
    plant.hooks.append(drop_out_in_lock)
    try:
        flagged = await expect_cal_fail(dut, rec, plant, cal.CAUSE_RECAL, "three recalibrations")
        st = await plant.read(STATUS)
        rec.check("three recalibrations: loss of lock flagged, three recalibrations counted",
                  flagged and st is not None and st & ST_LOL and (st >> 5) & 3 == 3,
                  f"status {st}")
        rec.check("three recalibrations: four band searches", len(plant.bs_done) == 4,
                  f"{len(plant.bs_done)} band searches")
        check_calibration(rec, plant, 0, "three recalibrations")
        check_model(rec, plant, "three recalibrations")
    finally:
        plant.stop()


# ------------------------------------------------------------------------ presets (review P1)
SHORT_SETTLE = 16          # freq_count's wait before register SETTLE (its old parameter)


async def run_to_outcome(plant: Plant, limit: int = LOCK_LIMIT) -> str:
    ok = await plant.until(lambda p: p.dut.lock.value == 1 or p.state() == S_FAIL, limit)
    return "lock" if ok and plant.dut.lock.value == 1 else "cal_fail" if ok else "neither"


@cocotb.test()
async def preset_settle_ss_cold(dut):
    """Review P1: ss -40 C, 1.71 V, N = 16 (800 MHz, band 0 near the top of vint), a cold start
    through band search, trim and lock on the fitted set, whose presets follow the fitted
    trajectory (the follower's slew, then its time constant: model/loop.py). With SETTLE at
    its reset value every band-search count must equal the count with vint settled at its
    preset (within 1.5 counts, the quantisation) and the logic must lock. Then a second cold
    start with SETTLE = 16 written first (the wait before the register): its counts at
    vcal_lo and vcal_hi start with vint still on its way (over 1 mV off), and their counts and
    the outcome (band, cal_fail) are recorded against the first run's."""
    rec = Recorder("preset_settle_ss_cold", dut._log)
    d = params("ss_cold")
    if not rec.check("P1: the ss -40 C set holds a fitted preset trajectory",
                     isinstance(d.get("preset"), dict), f"preset entry: {d.get('preset')!r:.120}"):
        return
    label = "P1 ss -40 C N=16, SETTLE reset value"
    plant = await bring_up(dut, d, ndiv=16)
    try:
        locked = await wait_lock(rec, plant, label)
        first = check_calibration(rec, plant, 0, label)
        errs = check_settled_counts(rec, plant, label)
        st = await plant.read(STATUS)
        rec.check(f"{label}: lock, cal_done, no cal_fail",
                  locked and st is not None and st & ST_CAL_DONE and not st & ST_CAL_FAIL,
                  f"status {st}, band search {first}")
        check_model(rec, plant, label)
        rec.figure("preset_counts", {"label": label, "settle": int(dut.u_fc.settle.value),
                                     "result": first, "counts": errs})
    finally:
        plant.stop()

    label = f"P1 ss -40 C N=16, SETTLE = {SHORT_SETTLE}"
    plant = await bring_up(dut, d, ndiv=16, settle=SHORT_SETTLE)
    try:
        outcome = await run_to_outcome(plant)
        second = check_calibration(rec, plant, 0, label)
        errs = plant.preset_count_errors()
        worst = max((abs(e[4]) for e in errs if e[1] != "vmid"), default=0.0)
        shift = max((abs(e[2] - e[3]) for e in errs if e[1] != "vmid"), default=0.0)
        rec.check(f"{label}: the counts at vcal_lo and vcal_hi start on the preset's way (vint "
                  f"over 1 mV from its level when the count starts: the wait SETTLE covers)",
                  worst > 1.0,
                  f"largest |vint - level| at a count's start {worst:.1f} mV, largest |count - "
                  f"settled| {shift:.1f}; (band, preset, count, settled, vint - level mV): {errs}")
        rec.figure("preset_counts", {"label": label, "settle": SHORT_SETTLE,
                                     "result": second, "outcome": outcome,
                                     "band_as_settled": first[0] if first else None,
                                     "counts": errs})
        check_model(rec, plant, label)
    finally:
        plant.stop()


# ------------------------------------------------------------------------ temperature drift
DRIFT_CYCLES = 50_000      # ff -40 C to ff 125 C in 1 ms (165 C/ms): far faster than a
                           # receiver's die moves; the loop's tracking error grows with the rate
DRIFT_STEP = 25            # a new parameter set every 25 cycles (0.08 C)


@cocotb.test()
async def drift_ff_cold_to_hot(dut):
    """Calibrated cold (ff -40 C) at N = 8 (400 MHz in band 7, whose lock point moves toward
    cp_int's low clamp as the process heats: 0.780 V cold, 0.768 V hot against a 0.755 V
    clamp in the fits of the CI run of 7bc2c25), then held locked while the plant moves to
    the ff 125 C fit in DRIFT_CYCLES (tb/plant.py Blend, a new set every DRIFT_STEP cycles).
    The design promises lock held: the integral path tracks (no loss of lock, no
    recalibration, every window good, the phase error within the specification's 300 ps,
    vint off the clamp), and after the move the loop stays locked at the hot set."""
    rec = Recorder("drift_ff_cold_to_hot", dut._log)
    cold, hot = params("ff"), params("ff_hot")
    label = "drift ff -40 C to 125 C, N=8"
    plant = await bring_up(dut, cold, ndiv=8)
    try:
        if not await wait_lock(rec, plant, f"{label}: cold start"):
            return
        check_calibration(rec, plant, 0, f"{label}: cold start")
        check_settled_counts(rec, plant, f"{label}: cold start")
        k0, n_bs, n_err0 = plant.k, len(plant.bs_done), len(plant.lp.phase_errors)
        lowest = {"margin": float("inf"), "at": None}
        lost = []

        def watch(p):
            m = p.lp.vint - p.p.vint_min
            if m < lowest["margin"]:
                lowest.update(margin=m, at=(p.k - k0, p.lp.vint, p.p.temp))
            if p.state() != S_LOCKED or p.dut.lock.value != 1:
                lost.append((p.k - k0, p.state()))
        plant.hooks.append(watch)
        plant.drift(cold, hot, DRIFT_CYCLES, DRIFT_STEP)
        await plant.cycles(DRIFT_CYCLES + 256)
        plant.hooks.remove(watch)
        errs = [e * 1e12 for _, e in plant.lp.phase_errors[n_err0:]]
        wins = [g for k, g in plant.windows if k > k0]
        st = await plant.read(STATUS)
        rec.check(f"{label}: the plant reached the hot set",
                  abs(plant.p.temp - hot["temp"]) < 0.5, f"temp {plant.p.temp:g} C")
        rec.check(f"{label}: lock held throughout, no loss of lock, no recalibration",
                  not lost and len(plant.bs_done) == n_bs and st is not None
                  and not st & (ST_LOL | ST_CAL_FAIL) and all(wins) and len(wins) > 1000,
                  f"left lock at {lost[:3]}, {len(plant.bs_done) - n_bs} band searches, "
                  f"{wins.count(False)} bad windows of {len(wins)}, status {st}")
        worst = max(abs(e) for e in errs) if errs else float("nan")
        rec.check(f"{label}: phase error within the specification's {SPEC_LOCK_PS:.0f} ps "
                  f"throughout", errs and worst <= SPEC_LOCK_PS,
                  f"largest |phase error| {worst:.0f} ps over {len(errs)} comparisons")
        rec.check(f"{label}: vint stays off cp_int's low clamp",
                  lowest["margin"] > 1e-3,
                  f"least vint - vint_min {1e3 * lowest['margin']:.2f} mV (cycle, vint, temp: "
                  f"{lowest['at']})")
        rec.figure("drift", {"label": label, "cycles": DRIFT_CYCLES,
                             "worst_err_ps": round(worst, 1),
                             "least_clamp_margin_mv": round(1e3 * lowest["margin"], 2),
                             "vint_end_v": round(plant.lp.vint, 4),
                             "state_end": plant.loop_state_text()})
        check_model(rec, plant, label)
    finally:
        plant.stop()
