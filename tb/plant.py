"""The logic bench's plant: pll_ctrl's outputs drive the loop model, whose edges drive its inputs.

model.loop.Loop is the PLL as the logic sees it. This adapter owns the reference clock: at
every reference edge it lets the logic settle, hands the logic's outputs that changed to the
model (set_controls), advances the model to the next edge and drives the divider and `wide`
edges that the model returns at their own times (picosecond resolution), so div edges may fall
anywhere against ref, as they do on the chip. Rising reference edges come at k·Tref after the
plant's start (the model's reference, ref_offset 0), falling edges half a period later.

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
from model.loop import Loop  # noqa: E402
from model.params import Params  # noqa: E402

TREF_PS = 20_000            # 50 MHz reference
SETTLE_PS = 1               # the logic's outputs are read this long after a clock edge
PRESET_NAMES = {1: "vmid", 2: "lo", 3: "hi"}

# register map (rtl/regs.sv)
CTRL, NDIV, BAND, TRIM, LOCKWIN, STATUS, CAUSE, STATE, DCT, VREGWAIT, DCLO, DCHI = range(12)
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


@dataclass
class Meas:
    """One WINDOW-cycle count of the logic, as its blocks gave it."""
    k_done: int            # reference cycle (rising edge index) at which it was registered
    kind: str              # "band" (band_search) or "trim" (gain_trim)
    band: int
    preset: str            # "vmid" | "lo" | "hi" for band counts; "up" | "dn" for trim counts
    count: int | None      # None: timed out (no div clock)
    expected: int          # the plant's own count of divider edges over the same window


class Plant:
    def __init__(self, dut, params: dict, dead: bool = False):
        self.dut = dut
        self.p = Params.from_dict(params)
        self.dead = dead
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
        if int(d.u_fc.meas_done.value):
            timeout = bool(int(d.u_fc.meas_timeout.value))
            count = None if timeout else int(d.u_fc.meas_count.value)
            # the count registered at rising edge k spans rising edges k - WINDOW ... k; the
            # Gray counter is sampled at the falling edge 1.5 cycles before each
            j1, j0 = k - 2, k - 2 - cal.WINDOW
            expected = (self.cum_fall[j1] - self.cum_fall[j0]
                        if j0 >= 0 and j1 < len(self.cum_fall) else -1)
            if int(d.u_bs.busy.value):
                pre = PRESET_NAMES.get(int(d.u_bs.preset.value), "?")
                self.meas.append(Meas(k, "band", int(d.u_bs.band.value), pre, count, expected))
            else:
                pre = "up" if int(d.u_gt.cal_up.value) else "dn" if int(d.u_gt.cal_dn.value) else "?"
                self.meas.append(Meas(k, "trim", int(d.band.value), pre, count, expected))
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
