"""The logic bench's plant: pll_ctrl's outputs drive the loop model, whose edges drive its inputs.

model.loop.Loop is the PLL as the logic sees it. This adapter owns the reference clock: at
every reference edge it lets the logic settle, hands the logic's outputs that changed to the
model (set_controls), advances the model to the next edge and drives the divider and `wide`
edges that the model returns at their own times (picosecond resolution), so div edges may fall
anywhere against ref, as they do on the chip. Rising reference edges come at k·Tref after the
plant's start (the model's reference, ref_offset 0), falling edges half a period later.

The plant starts with vint where the case puts it: a cold start from power-up at the level the
parameter set's preset run found on Cint at en (vint_powerup_v), so the start-up sequence must
preset it before the band search counts.

Faults of the plant, for the bench's cases: dead = True drops every divider edge (a dead
divider); a parameter set scaled by div_rate_scale() makes the divider run at a multiple of the
rate the logic expects. The plant also records what the bench checks against: the divider's
rising edges counted at every falling reference edge (where the logic samples its Gray
counter), and every WINDOW-cycle count and trim result the logic produced, read from its
blocks at the cycle it produced them.
"""
from __future__ import annotations

import copy
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import cal  # noqa: E402
from model import linear as ml  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.params import DVP_USE, Params  # noqa: E402

TREF_PS = 20_000            # 50 MHz reference
SETTLE_PS = 1               # the logic's outputs are read this long after a clock edge
PRESET_NAMES = {1: "vmid", 2: "lo", 3: "hi"}

# register map (rtl/regs.sv)
CTRL, NDIV, BAND, TRIM, LOCKWIN, STATUS, CAUSE, STATE, DCT, VREGWAIT, DCLO, DCHI, SETTLE = range(13)
EN, STBY, CALIB, MANUAL = 1, 2, 4, 8
ST_LOCK, ST_LOL, ST_CAL_DONE, ST_CAL_FAIL, ST_NERR, ST_TRIM_SAT = 1, 2, 4, 8, 16, 128
# seq states (rtl/seq.sv)
S_OFF, S_BAND, S_LOCK_NOM, S_TRIM, S_WAIT_LOCK, S_LOCKED, S_STANDBY, S_FAIL = 0, 4, 6, 7, 9, 10, 12, 14

CONTROL_PINS = ("ndiv", "band", "trim", "en", "ring_on", "cp_en", "hold", "preset", "cal_up",
                "cal_dn", "pfd_rst", "div_rst_b")


def load_params(path) -> dict:
    """The parameter dict of a JSON file (checked by Params.from_dict when the plant starts)."""
    import json
    return json.loads(Path(path).read_text())


def div_rate_scale(d: dict, k: float) -> dict:
    """A parameter dict whose divider output runs k times as fast for the same controls: the
    oscillator table and the divider's maximum scaled by k (a divider dividing by N/k)."""
    d = copy.deepcopy(d)
    d["tuning"]["f_hz"] = [[[f * k for f in row] for row in band] for band in d["tuning"]["f_hz"]]
    d["div_fmax_hz"] *= k
    d["note"] = f"{d.get('note', '')}; scaled by tb/plant.py div_rate_scale({k:g})"
    return d


def freq_scale(d: dict, k: float) -> dict:
    """A parameter dict whose oscillator runs k times as fast in every band (divider unchanged)."""
    d = copy.deepcopy(d)
    d["tuning"]["f_hz"] = [[[f * k for f in row] for row in band] for band in d["tuning"]["f_hz"]]
    d["note"] = f"{d.get('note', '')}; scaled by tb/plant.py freq_scale({k:g})"
    return d


def kvp_scale(d: dict, k: float) -> dict:
    """A parameter dict whose proportional gain Kvp is k times as large (the table's vp columns
    moved k times as far from its dvp = 0 column, vp = vint)."""
    d = copy.deepcopy(d)
    d["tuning"]["f_hz"] = [[[row[1] + k * (row[0] - row[1]), row[1], row[1] + k * (row[2] - row[1])]
                            for row in band] for band in d["tuning"]["f_hz"]]
    d["note"] = f"{d.get('note', '')}; scaled by tb/plant.py kvp_scale({k:g})"
    return d


def settled_count(p: Params, band: int, ndiv: int, vint: float) -> float:
    """The divider's edges in a WINDOW-cycle count with vint settled at vint (vp at rest on
    it): WINDOW·f / (N·fref), before the count's quantisation."""
    return cal.WINDOW * p.freq(band, vint) / (ndiv * p.fref)


def lock_point(p: Params, ndiv: int) -> dict:
    """The band that model/cal.py's band search keeps for N on counts with vint settled at
    each preset, and that band's lock point: vint, Kvi, Kvp there."""
    level = {"vmid": p.vmid, "lo": p.vcal_lo, "hi": p.vcal_hi}
    r = cal.band_search(lambda b, pre: int(settled_count(p, b, ndiv, level[pre])))
    v = p.vint_for(r.band, ndiv * p.fref)
    if r.fail or v is None:
        raise ValueError(f"{p.corner} {p.temp:g} C: no band holds N = {ndiv} (band search "
                         f"{r.band}, fail {r.fail})")
    return {"band": r.band, "vint": v, "kvi": p.kvi(r.band, v), "kvp": p.kvp(r.band, v)}


def calibration_dc(p: Params, ndiv: int) -> float:
    """The gain trim's count difference (cal_up − cal_dn at NOMINAL_CODE) at N's lock point,
    before quantisation: WINDOW·(f(vint, +step) − f(vint, −step)) / (N·fref)."""
    lp = lock_point(p, ndiv)
    c = cal.NOMINAL_CODE
    f_up = p.freq(lp["band"], lp["vint"], p.cal_dvp(c, "up"))
    f_dn = p.freq(lp["band"], lp["vint"], p.cal_dvp(c, "dn"))
    return cal.WINDOW * (f_up - f_dn) / (ndiv * p.fref)


def kvp_for_units(base: dict, units: float, ndiv: int = 16, dct: int = 40) -> tuple[dict, float]:
    """The set with Kvp scaled (kvp_scale) so that the gain trim's ideal unit count
    u* = (F + NOMINAL_CODE)·dct / dc lands at `units` at N's lock point (Ip is F + code units;
    the DAC spans F ... F + 15 and the trim saturates beyond half a unit outside it); returns
    (set, scale). dc is linear in the scale: kvp_scale moves the vp columns' offsets."""
    dc1 = calibration_dc(Params.from_dict(base), ndiv)
    if dc1 <= 0:
        raise ValueError(f"kvp_for_units: no calibration count difference at N = {ndiv} ({dc1})")
    k = (cal.DAC_FIXED_UNITS + cal.NOMINAL_CODE) * dct / (units * dc1)
    return kvp_scale(base, k), k


class Blend:
    """Parameter dicts between two fits of one process at two temperatures: at(x) is the dict
    a fraction x (0 ... 1) of the way from cold to hot, every number interpolated linearly and
    the tuning tables first resampled on the union of their vint points (each through its own
    curve, model/params.py), so that a blend of two rising tables rises too. A stand-in for
    the plant between two fitted temperatures (the fits' corner and div_first_cycles must
    agree)."""

    def __init__(self, cold: dict, hot: dict):
        if cold["corner"] != hot["corner"] or cold["div_first_cycles"] != hot["div_first_cycles"]:
            raise ValueError("Blend: the two parameter sets differ in corner or div_first_cycles")
        self.cold, self.hot = cold, hot
        pc, ph = Params.from_dict(cold), Params.from_dict(hot)
        self.dvp = pc.dvp.tolist()
        if self.dvp != ph.dvp.tolist():
            raise ValueError("Blend: the two tuning tables differ in their vp points")
        lo, hi = max(pc.vint[0], ph.vint[0]), min(pc.vint[-1], ph.vint[-1])
        self.grid = [v for v in sorted(set(pc.vint.tolist()) | set(ph.vint.tolist()))
                     if lo <= v <= hi]
        self.fc, self.fh = ([[[q.freq(b, v, dv) for dv in self.dvp] for v in self.grid]
                             for b in range(8)] for q in (pc, ph))

    def at(self, x: float) -> dict:
        def mix(a, b):
            if a is None or b is None:
                return a if b is None else b
            if isinstance(a, dict):
                return {k: mix(a[k], b[k]) for k in a}
            if isinstance(a, list):
                return [mix(u, w) for u, w in zip(a, b)]
            if isinstance(a, (int, float)) and not isinstance(a, bool):
                return (1 - x) * a + x * b
            return a
        cold, hot = self.cold, self.hot
        d = {k: mix(v, hot.get(k)) for k, v in cold.items()
             if k not in ("tuning", "note", "runs", "corner", "div_first_cycles")}
        f = [[[(1 - x) * a + x * b for a, b in zip(ra, rb)] for ra, rb in zip(ba, bb)]
             for ba, bb in zip(self.fc, self.fh)]
        d.update(corner=cold["corner"], div_first_cycles=cold["div_first_cycles"],
                 runs=list(cold["runs"]) + list(hot["runs"]),
                 tuning={"vint": self.grid, "dvp": self.dvp, "f_hz": f},
                 note=f"tb/plant.py Blend: {x:.4f} of the way from the {cold['temp']:g} C fit "
                      f"to the {hot['temp']:g} C fit")
        return d


@dataclass
class Meas:
    """One WINDOW-cycle count of the logic, as its blocks gave it."""
    k_done: int            # reference cycle (rising edge index) at which it was registered
    kind: str              # "band" (band_search) or "trim" (gain_trim)
    band: int
    preset: str            # "vmid" | "lo" | "hi" for band counts; "up" | "dn" for trim counts
    count: int | None      # None: timed out (no div clock)
    expected: int          # the plant's own count of divider edges over the same window
    settle: int = -1       # register SETTLE (freq_count's wait) when the count ended
    vint_start: float = float("nan")  # the model's vint when the count's window opened (V)


class Plant:
    def __init__(self, dut, params: dict, dead: bool = False, vint0: float | None = None):
        self.dut = dut
        self.p = Params.from_dict(params)
        self.dead = dead
        self.vint0 = vint0              # vint at the start (V); None: vmid
        self.lp: Loop | None = None
        self.k = 0                      # rising edges so far
        self.div_rises = 0              # divider rising edges delivered (or dropped, if dead)
        self.cum_fall: list[int] = []   # div_rises before each falling edge j (at (j+½)·Tref)
        self.meas: list[Meas] = []
        self.trims: list[tuple[int, int, bool, int]] = []   # (k, code, sat, dc) at gt done
        self.bs_done: list[tuple[int, int, bool, int]] = []  # (k, band, fail, cause) at bs done
        self.windows: list[tuple[int, bool]] = []            # (k, good) at each lock window
        self.trim_starts: list[tuple[int, list]] = []       # (k, last phase errors, s) at trim start
        self.ctl: dict = {}
        self.model_errors: list[str] = []
        self.t0_ps = 0
        self._task = None
        self.hooks = []                 # callables(plant) run at every rising edge
        self._pending_move = 0.0        # reference phase step (s) for the next rising edge
        self.trace: list[tuple] = []    # (k, vint, dvp, wide rises so far) at every rising edge
        self.wide_rises = 0
        self.ctl_changes: list[tuple[int, dict]] = []        # (k, controls that changed)

    # ---------------------------------------------------------------- start and clock
    async def start(self):
        d = self.dut
        d.clk_ref.value = 0
        d.div.value = 0
        d.wide.value = 0
        await Timer(1, unit="ns")
        now = cocotb.utils.get_sim_time(unit="ps")
        self.t0_ps = (now // TREF_PS + 1) * TREF_PS
        await Timer(self.t0_ps - now, unit="ps")
        self.lp = Loop(self.p, int(self._read("ndiv", cal.N_MAX) or cal.N_MAX), 7, cal.NOMINAL_CODE,
                       self.p.vmid)
        if self.vint0 is not None:
            # Loop starts running at vmid; the logic's reset outputs (ring_on = 0, div_rst_b =
            # 0, hold = 1) stop it at once below, so only vint's start needs setting
            self.lp.vint = float(self.vint0)
        self.ctl = {}
        self._apply_controls()
        self._task = cocotb.start_soon(self._drive())

    def stop(self):
        if self._task is not None:
            self._task.cancel()
            self._task = None

    def _read(self, name, default=None):
        v = getattr(self.dut, name).value
        return int(v) if v.is_resolvable else default

    def _apply_controls(self):
        new = {}
        for name in CONTROL_PINS:
            v = self._read(name)
            if v is None:
                self.model_errors.append(f"t = {self.lp.t:.4g} s: output {name} is unknown")
                continue
            if name == "ndiv" and not cal.N_MIN <= v <= cal.N_MAX:
                self.model_errors.append(f"t = {self.lp.t:.4g} s: ndiv {v} outside 8 ... 16")
                continue
            if self.ctl.get(name) != v:
                new[name] = v
        if new:
            self.lp.set_controls(**new)
            self.ctl.update(new)
            self.ctl_changes.append((self.k, new))

    async def _drive(self):
        d = self.dut
        edge = 0                            # half-period index from t0: even = rising
        while True:
            edge += 1
            # the model's own edge times (k·Tref + ref_offset, (k + ½)·Tref + ref_offset):
            # a time computed otherwise may land a rounding error before an edge
            k_ref, fall = divmod(edge, 2)
            t_model = (k_ref + 0.5 * fall) * self.lp.tref + self.lp.ref_offset
            t_edge_ps = self.t0_ps + int(round(t_model * 1e12))
            try:
                events = self.lp.advance(t_model)
            except Exception as exc:        # the model refused: recorded, the run goes on
                self.model_errors.append(f"model at {t_model:.4g} s: {exc}")
                events = []
            for te, kind, level in events:
                target = self.t0_ps + int(round(te * 1e12))
                now = cocotb.utils.get_sim_time(unit="ps")
                if target > now:
                    await Timer(target - now, unit="ps")
                if kind == "div":
                    if level:
                        self.div_rises += 1
                    if not self.dead:
                        d.div.value = level
                elif kind == "wide":
                    d.wide.value = level
                    self.wide_rises += int(level)
            now = cocotb.utils.get_sim_time(unit="ps")
            if t_edge_ps > now:
                await Timer(t_edge_ps - now, unit="ps")
            rising = (edge % 2 == 0)
            if not rising:
                self.cum_fall.append(self.div_rises)
            d.clk_ref.value = 1 if rising else 0
            await Timer(SETTLE_PS, unit="ps")
            if rising:
                self.k += 1
                self._observe()
                for h in list(self.hooks):
                    h(self)
                if self._pending_move:
                    dt, self._pending_move = self._pending_move, 0.0
                    try:
                        self.lp.move_reference(dt)
                    except Exception as exc:
                        self.model_errors.append(f"move_reference({dt:g}): {exc}")
            try:
                self._apply_controls()
            except Exception as exc:
                self.model_errors.append(f"set_controls at {t_model:.4g} s: {exc}")

    # ---------------------------------------------------------------- observation
    def _observe(self):
        """Record the logic's counts, trim results and lock windows registered at this edge."""
        d = self.dut
        k = self.k
        self.trace.append((k, self.lp.vint, self.lp.dvp, self.wide_rises))
        if int(d.u_fc.meas_done.value):
            timeout = bool(int(d.u_fc.meas_timeout.value))
            count = None if timeout else int(d.u_fc.meas_count.value)
            # the count registered at rising edge k spans rising edges k - WINDOW ... k; the
            # Gray counter is sampled at the falling edge 1.5 cycles before each
            j1, j0 = k - 2, k - 2 - cal.WINDOW
            expected = (self.cum_fall[j1] - self.cum_fall[j0]
                        if j0 >= 0 and j1 < len(self.cum_fall) else -1)
            settle = int(d.u_fc.settle.value)
            # vint where the window opened: the rising edge that took base_q came WINDOW
            # cycles before this one, its sample 1.5 cycles before that; vint half a cycle
            # after the sample
            ks = k - cal.WINDOW - 1
            vs = self.trace[ks - self.trace[0][0]][1] if self.trace and ks >= self.trace[0][0] \
                else float("nan")
            if int(d.u_bs.busy.value):
                pre = PRESET_NAMES.get(int(d.u_bs.preset.value), "?")
                self.meas.append(Meas(k, "band", int(d.u_bs.band.value), pre, count, expected,
                                      settle, vs))
            else:
                pre = "up" if int(d.u_gt.cal_up.value) else "dn" if int(d.u_gt.cal_dn.value) else "?"
                self.meas.append(Meas(k, "trim", int(d.band.value), pre, count, expected,
                                      settle, vs))
        if int(d.u_seq.gt_start.value):
            self.trim_starts.append((k, [e for _, e in self.lp.phase_errors[-16:]]))
        if int(d.u_gt.done.value):
            self.trims.append((k, int(d.u_gt.code.value), bool(int(d.u_gt.sat.value)),
                               d.u_gt.dc.value.to_signed()))
        if int(d.u_bs.done.value):
            self.bs_done.append((k, int(d.u_bs.band.value), bool(int(d.u_bs.fail.value)),
                                 int(d.u_bs.cause.value)))
        if int(d.u_ld.win_end.value):
            self.windows.append((k, bool(int(d.u_ld.win_good.value))))

    def count_waits(self, since_k: int = 0) -> list[tuple[Meas, int]]:
        """(count, cycles from the last change of band, preset, cal_up or cal_dn on the pins
        to the rising edge that took the count's base) for every count after since_k that
        ran its whole window; the window's first sample is 1.5 cycles before that edge."""
        moves = [k for k, new in self.ctl_changes
                 if {"band", "preset", "cal_up", "cal_dn"} & set(new)]
        out = []
        for m in self.meas:
            if m.k_done <= since_k or m.count is None:   # a time-out ends its window early
                continue
            ks = m.k_done - cal.WINDOW              # the edge that took the window's base
            before = [k for k in moves if k < ks]
            out.append((m, ks - before[-1] if before else -1))
        return out

    def preset_count_errors(self, since_k: int = 0) -> list[tuple]:
        """(band, preset, count, settled count, vint where the window opened less the preset's
        level in mV) for every band-search count after since_k that ran its window: the count
        against the one with vint settled at the preset (settled_count)."""
        p, n = self.p, self.ctl.get("ndiv", cal.N_MAX)
        out = []
        for m in self.meas:
            if m.kind != "band" or m.k_done <= since_k or m.count is None:
                continue
            level = {"vmid": p.vmid, "lo": p.vcal_lo, "hi": p.vcal_hi}[m.preset]
            out.append((m.band, m.preset, m.count, round(settled_count(p, m.band, n, level), 2),
                        round(1e3 * (m.vint_start - level), 2)))
        return out

    # ---------------------------------------------------------------- the plant's drift
    def set_params(self, params: dict):
        """Give the running loop model another parameter set (its Loop reads its Params at
        every step; the cache of its quiet path is cleared with it)."""
        self.p = Params.from_dict(params)
        self.lp.p = self.p
        if hasattr(self.lp, "_qcache"):
            self.lp._qcache = None

    def drift(self, cold: dict, hot: dict, cycles: int, every: int = 25):
        """From the next rising edge, move the plant from the cold set to the hot one in
        `cycles` reference cycles, linearly (Blend), a new set every `every` cycles;
        returns the hook (removed by itself at the end). self.drift_x is the fraction done."""
        k0 = self.k
        self.drift_x = 0.0
        blend = Blend(cold, hot)

        def hook(p):
            n = p.k - k0
            if n % every == 0 and n > 0:
                x = min(1.0, n / cycles)
                p.set_params(blend.at(x))
                p.drift_x = x
                if x >= 1.0:
                    p.hooks.remove(hook)
        self.hooks.append(hook)
        return hook

    # ---------------------------------------------------------------- helpers for the cases
    def move_reference(self, dt: float):
        """Step the reference's phase by dt (s) at the next rising edge: the logic's clock and
        the model's reference move together; dt < 0 makes the divider late by -dt."""
        self._pending_move += dt

    async def cycles(self, n: int):
        for _ in range(n):
            await RisingEdge(self.dut.clk_ref)
        await Timer(SETTLE_PS + 1, unit="ps")

    async def until(self, cond, max_cycles: int) -> bool:
        """Wait (at most max_cycles reference cycles) for cond(plant) to hold after an edge."""
        for _ in range(max_cycles):
            await RisingEdge(self.dut.clk_ref)
            await Timer(SETTLE_PS + 1, unit="ps")
            if cond(self):
                return True
        return False

    async def write(self, addr: int, data: int):
        d = self.dut
        await FallingEdge(d.clk_ref)
        d.addr.value = addr
        d.wdata.value = data
        d.wr.value = 1
        await FallingEdge(d.clk_ref)
        d.wr.value = 0

    async def read(self, addr: int) -> int | None:
        d = self.dut
        await FallingEdge(d.clk_ref)
        d.addr.value = addr
        d.wr.value = 0
        await RisingEdge(d.clk_ref)      # rdata is registered at this edge
        await Timer(SETTLE_PS + 1, unit="ps")
        v = d.rdata.value
        return int(v) if v.is_resolvable else None

    def state(self) -> int:
        v = self.dut.u_seq.st_q.value
        return int(v) if v.is_resolvable else -1

    def phase_errors_ps(self, last: int) -> list[float]:
        return [e * 1e12 for _, e in self.lp.phase_errors[-last:]]

    def loop_state(self, last: int = 32) -> dict:
        """The loop's state now, as figures: band, trim and N driven; vint and vp − vint, and
        whether vint sits within 1 mV of cp_int's clamp or vp − vint beyond the model's ±DVP_USE
        (the proportional path saturated); Kvi and Kvp at this point; `wide` pulses and the
        phase errors over the last `last` cycles (mean, and their change a cycle, ps); and
        the linear loop at this point (model/linear.py): −3 dB bandwidth, phase margin, zero
        Kvi·Ii/(2π·Kvp·Ip·Rp·Cint) and the time constant of the integral path's tail."""
        p, lp, c = self.p, self.lp, self.ctl
        band, trim, n = c.get("band", 0), c.get("trim", cal.NOMINAL_CODE), c.get("ndiv", cal.N_MAX)
        st = {"band": band, "trim": trim, "ndiv": n, "vint_v": lp.vint, "dvp_v": lp.dvp,
              "vint_at_clamp": lp.vint <= p.vint_min + 1e-3 or lp.vint >= p.vint_max - 1e-3,
              "vint_off_table": lp.vint < p.vint[0] or lp.vint > p.vint[-1],
              "prop_saturated": abs(lp.dvp) > DVP_USE}
        f, kvi, kvp, _ = p.surface(band, lp.vint, lp.dvp)
        st.update(f_mhz=float(f[0]) / 1e6, kvi_mhz_per_v=float(kvi[0]) / 1e6,
                  kvp_mhz_per_v=float(kvp[0]) / 1e6)
        old = [t for t in self.trace if t[0] <= self.k - last]
        st["wide_pulses"] = self.wide_rises - (old[-1][3] if old else 0)
        errs = self.phase_errors_ps(last)
        st["err_mean_ps"] = sum(errs) / len(errs) if errs else float("nan")
        st["err_rate_ps_per_cycle"] = ((errs[-1] - errs[0]) / (len(errs) - 1)
                                       if len(errs) > 1 else float("nan"))
        lv = ml.LoopValues(kvp=float(kvp[0]), kvi=float(kvi[0]),
                           ip=0.5 * (p.ip(trim, "up") + p.ip(trim, "dn")),
                           ii=0.5 * (p.ii_up_a + p.ii_dn_a), rp=p.rp_ohm, cp=p.cp_f,
                           cint=p.cint_f, ndiv=n, fref=p.fref, tau_ctl=p.tau_ctl_s)
        try:
            st.update(bw_mhz=ml.bw_3db_hz(lv) / 1e6, pm_deg=ml.phase_margin_deg(lv),
                      zero_khz=ml.zero_hz(lv) / 1e3)
            st["tail_cycles"] = p.fref / (2 * math.pi * ml.zero_hz(lv))
        except ml.LoopError as exc:
            st["linear"] = str(exc)
        return st

    def loop_state_text(self, last: int = 32) -> str:
        st = self.loop_state(last)
        text = (f"band {st['band']}, trim {st['trim']}, N {st['ndiv']}; vint {st['vint_v']:.4f} V"
                f"{' (at the clamp)' if st['vint_at_clamp'] else ''}"
                f"{' (off the tuning table)' if st['vint_off_table'] else ''}, vp - vint "
                f"{1e3 * st['dvp_v']:.2f} mV{' (saturated)' if st['prop_saturated'] else ''}; "
                f"Kvi {st['kvi_mhz_per_v']:.0f}, Kvp {st['kvp_mhz_per_v']:.0f} MHz/V; "
                f"{st['wide_pulses']} wide pulses in the last {last} cycles; phase error mean "
                f"{st['err_mean_ps']:.0f} ps, moving {st['err_rate_ps_per_cycle']:+.2f} ps a cycle")
        if "bw_mhz" in st:
            text += (f"; linear loop here: -3 dB {st['bw_mhz']:.2f} MHz, margin "
                     f"{st['pm_deg']:.1f} deg, zero {st['zero_khz']:.0f} kHz (integral tail "
                     f"{st['tail_cycles']:.0f} cycles)")
        return text
