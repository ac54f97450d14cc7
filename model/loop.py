"""The edge-by-edge loop: the PLL as the logic sees it, and the logic bench's plant.

Every reference and divider edge is an event ("gelhold-synth: architecture", section "Model");
between events the state moves by closed forms where the equations allow:

  vint  (Cint, "Blocks": cint, cp_int)
        pumping (hold = 0, cp_en = 1):  dvint/dt = (Ii_up·up − Ii_dn·dn) / Cint, a ramp,
                                         stopped at vint_min … vint_max (cp_int's clamp)
        otherwise (held, or pumps parked): dvint/dt = droop_v_per_s (hold bench)
        preset (preset ≠ 0):            vint → V (vmid, vcal_lo, vcal_hi) by preset_vint: the
                                         follower's slew, then tau near V (preset bench)
  dvp   vp − vret, across Rp‖Cp (cp_prop into Rp‖Cp, returned to vint_buf's copy vret of vint,
        "Blocks": cp_prop, vint_buf; the loop filter of "Fully-Integrated DLL/PLL-Based CMOS
        Frequency Synthesizers for Wireless Systems", section 2.2.4). vp rests at vint and rides
        on it; vret = vint within 2 mV (1.77 mV at most in the pumps runs of the CI run of 7bc2c25,
        within vint_buf's 20 mV budget), so dvp = vp − vint:
        Cp·d(dvp)/dt = I − dvp/Rp,  I = Ip_up·up − Ip_dn·dn (+ the calibration current
        cal_dvp/Rp while cal_up or cal_dn): dvp = v∞ + (dvp0 − v∞)·exp(−t/(Rp·Cp)), v∞ = I·Rp
  dvpf  ctl_comp's pole on the vp path: tau_ctl·d(dvpf)/dt = dvp − dvpf (closed form: two
        exponentials; vint moves slowly against tau_ctl, so the pole acts on dvp alone)
  phase the oscillator's phase φ (cycles) = ∫ f dt, f = f(band, vint, dvpf): the tuning table
        is taken with vp = vint + dvp, so its slope in vint holds both gates' share; the ring
        is stopped (f = 0) below the table's first vint less RING_STOP_BELOW_V
        + kvring·Δvring(t), Δvring = −vring_dip·exp(−(t − t_ring_on)/vring_tau) after a
        restart; integrated by 4-point Gauss–Legendre on sub-steps of at most H_MAX, which are
        short against Rp·Cp, tau_ctl and the pulse lengths (the events bound the pulses).
        Where nothing moves but vint, slowly (dvp and dvpf settled, the dip gone), f = f0 + a·t
        and the phase f0·t + a·t²/2 is exact: calibration counts cost little. In a preset's
        tail within one table segment, the segment's cubic over vint's exponential is
        integrated in closed form (_flow_tail).

Discrete parts:
  PFD   tri-state ("Fully-Integrated …", section 2.2.2): ref's rising edge sets up, the
        divider's sets dn; when both are set they are reset t_reset after the later edge (both
        on for t_reset); an edge that comes while the reset is pending is lost; pfd_rst holds
        it reset. `wide` (analog/pfd.spice): set while the up-or-dn pulse has lasted over
        WIDE_S and ref is high, cleared when ref falls. A comparison (the pair that resets the
        detector) gives the phase error t(div) − t(ref) (positive: divider late), as
        benches/pllmeas.py defines it.
  divider  counts whole oscillator cycles: the first rising edge of div comes on the
        oscillator's edge number first_cycles(N) counted from div_rst_b's rise (the first edge
        after the release is edge 1), then every N edges; div reaches the detector and the
        logic t_div after that oscillator edge and stays high one oscillator cycle. Above
        div_fmax it swallows every other edge (a stand-in for an overrun divider, review R7).
        div_first_cycles is the figure at N = N_FIT (the loop's N); first_cycles(N) =
        div_first_cycles − N_FIT + N, since the divider's first edge comes on clock edge N
        at every N (analog/divider.spice).
  ring  ring_on = 0 (or en = 0) stops the oscillator and so the divider; ring_on's rise
        steps vint by wake.dvint_v (the start pulls Cint, docs/failures/ring-start-pulls-vint.md),
        starts the vring dip, and the first full-swing edge comes t_start later.
  calibration  cal_up / cal_dn drive vp to vret + cal_dvp(trim) through Rp; cp_prop's
        calibration switches are gated by its enable (analog/cp_prop.spice, XNCU, XNCD), so
        they act only while cp_en = 1 (a note is kept in Loop.notes otherwise).

Times in seconds, voltages in volts, frequencies in Hz.
"""
from __future__ import annotations

import math

import numpy as np

from model import cal
from model.params import DVP_USE, Params

WIDE_S = 1.5e-9          # `wide`: up or dn longer than this (architecture, "Blocks": pfd)
H_MAX = 2.5e-9           # longest integration sub-step
FLOW_SPAN = 4 * H_MAX    # longest span integrated in one go (so that finding the divider's
                         # edge never integrates far past it)
N_FIT = 16               # N at which div_first_cycles is measured (the loop bench's N)
RING_STOP_BELOW_V = 0.1  # below the tuning table's first vint less this the ring is taken as
                         # stopped (no phase): the benches show every band running at least
                         # 12.5 MHz only down to vlo − 0.1 V (architecture, cp_int, N1), and the
                         # table starts at vlo; nearer the table its first point's frequency
                         # stands (clipped, flagged). Only a start from power-up goes there.
_GX, _GW = np.polynomial.legendre.leggauss(4)
GX, GW = 0.5 * (_GX + 1.0), 0.5 * _GW          # nodes and weights on [0, 1]

CONTROLS = ("ndiv", "band", "trim", "en", "ring_on", "cp_en", "hold", "preset", "cal_up",
            "cal_dn", "pfd_rst", "div_rst_b")


class _Scalar:
    """math's versions of the numpy functions that _states uses, for one time."""
    exp = staticmethod(math.exp)
    minimum = staticmethod(min)
    maximum = staticmethod(max)
    where = staticmethod(lambda c, a, b: a if c else b)


KNEE_MIN_V = 1e-12       # a knee nearer than this (V) to vint is no knee: the tail from here


def preset_knee(v0: float, target: float, slew_up: float, slew_dn: float, tau: float):
    """(slew, knee): the rate of the step's direction (V/s) and the time (s) at which vint,
    from v0, comes within slew·tau of target (0 when it starts within)."""
    slew = slew_up if target >= v0 else slew_dn
    far = abs(target - v0) - slew * tau
    return slew, (far / slew if far > KNEE_MIN_V else 0.0)


def preset_within(v0: float, target: float, slew_up: float, slew_dn: float, tau: float,
                  tol: float) -> float:
    """The time (s) after which preset_vint stays within tol of target."""
    slew, knee = preset_knee(v0, target, slew_up, slew_dn, tau)
    r0 = slew * tau if knee > 0 else abs(target - v0)
    if r0 > tol:
        return knee + tau * math.log(r0 / tol)
    return max(0.0, (abs(target - v0) - tol) / slew)


def preset_vint(v0: float, target: float, slew_up: float, slew_dn: float, tau: float, u,
                xp=np):
    """vint at times u (s) after a preset toward target from v0 (V): at the slew rate of its
    direction while |target − v| > slew·tau, then target − v = ±slew·tau·exp(−(u − knee)/tau)
    (the derivative continuous at the knee). u an array (xp = numpy) or one time (_Scalar)."""
    slew, knee = preset_knee(v0, target, slew_up, slew_dn, tau)
    s = 1.0 if target >= v0 else -1.0
    r0 = slew * tau if knee > 0 else abs(target - v0)
    tail = target - s * r0 * xp.exp(-xp.maximum(u - knee, 0.0) / tau)
    if knee == 0:
        return tail
    return xp.where(u < knee, v0 + s * slew * u, tail)


class LoopModelError(RuntimeError):
    """A control value or request the loop model refuses."""


class Loop:
    """The loop from t = 0, in the running state: en, ring_on, cp_en, div_rst_b = 1; hold,
    preset, cal_up, cal_dn, pfd_rst = 0; the oscillator running and the PFD idle.

    Reference rising edges come at k·Tref + ref_offset (falling edges half a period later);
    the first that counts is the first after t = 0. div_phase0 (s): the first divider edge
    reaches the detector div_phase0 after that first reference edge, for the oscillator at its
    starting frequency f(band, vint0, dvp0) (0: a start in lock; > 0: divider late).
    dvp0 = vp − vint at the start (vp at rest on vint: 0)."""

    def __init__(self, p: Params, ndiv: int, band: int, trim: int, vint0: float,
                 dvp0: float = 0.0, ref_offset: float = 0.0, div_phase0: float = 0.0):
        if not isinstance(p, Params):
            raise LoopModelError("Loop needs a model.params.Params (Params.from_dict)")
        self.p = p
        self.tref = 1.0 / p.fref
        self.ctl = dict(ndiv=cal.N_MIN, band=0, trim=0, en=1, ring_on=1, cp_en=1, hold=0,
                        preset=0, cal_up=0, cal_dn=0, pfd_rst=0, div_rst_b=1)
        self._check(dict(ndiv=ndiv, band=band, trim=trim))
        self.ctl.update(ndiv=int(ndiv), band=int(band), trim=int(trim))
        for name, v in (("vint0", vint0), ("dvp0", dvp0), ("ref_offset", ref_offset),
                        ("div_phase0", div_phase0)):
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise LoopModelError(f"{name} must be a finite number, got {v!r}")
        self.t = 0.0
        self.vint = float(vint0)
        self.dvp = float(dvp0)
        self.dvpf = self.dvp
        self.ref_offset = float(ref_offset)
        # oscillator: phase phi (cycles), running, pending start, time of the last restart
        self.running = True
        self.phi = 0.0
        self.t_start_at: float | None = None
        self.t_ring_on = -math.inf
        # divider: counted phase psi (cycles) and the psi of its next edge
        self.released = True
        self.psi = 0.0
        f0 = p.freq(self.ctl["band"], self.vint, self.dvp)
        # the first edges strictly after the start (an edge at t = 0 has already passed)
        self.k_rise = math.floor(-self.ref_offset / self.tref + 1e-7) + 1
        self.k_fall = math.floor(-self.ref_offset / self.tref - 0.5 + 1e-7) + 1
        first = self._rise_time(self.k_rise)
        remaining = (first + div_phase0 - p.t_div_s) * f0
        if not 0.0 < remaining <= 2 * cal.N_MAX:
            raise LoopModelError(
                f"div_phase0 = {div_phase0:g} s puts the first divider edge "
                f"{remaining:.3g} oscillator cycles away; it must come after t_div and within "
                f"{2 * cal.N_MAX} cycles")
        # the oscillator's edges lie at whole cycles of phi: start phi so that the first
        # divider edge falls on one
        self.phi = self.psi = math.ceil(remaining) - remaining
        self.psi_target = float(math.ceil(remaining))
        self.div_level = 0
        self.div_queue: list[tuple[float, int]] = []      # div edges on their way (latency)
        # PFD
        self.up = self.dn = False
        self.t_up = self.t_dn = 0.0
        self.reset_at: float | None = None
        self.t_or: float | None = None                    # start of the up-or-dn pulse
        self.wide_check_at: float | None = None
        self.filtered = False
        self.wide = 0
        # records
        self.phase_errors: list[tuple[float, float]] = []
        self.clipped = False
        self.div_overrun = False
        self.notes: list[str] = []
        self._out: list[tuple[float, str, int]] = []
        self._f_cross = f0
        self._qcache = None                               # (band, dvp, vint, f, kvi)
        self._tcache: dict = {}                           # _tail_poly's cubics about a level

    # ------------------------------------------------------------------ controls
    def _check(self, kw: dict) -> None:
        for name, v in kw.items():
            if name not in CONTROLS:
                raise LoopModelError(f"unknown control {name!r}; known: {', '.join(CONTROLS)}")
            if isinstance(v, bool):
                v = int(v)
            if not isinstance(v, (int, np.integer)):
                raise LoopModelError(f"control {name} must be an integer, got {v!r}")
            ok = {"ndiv": range(cal.N_MIN, cal.N_MAX + 1), "band": range(8),
                  "trim": range(cal.TRIM_CODES), "preset": range(4)}.get(name, range(2))
            if v not in ok:
                raise LoopModelError(f"control {name} = {v} outside {ok.start} … {ok.stop - 1}")

    def set_controls(self, **kw) -> None:
        """Change controls at the present time (after the events at this time)."""
        self._check(kw)
        old = dict(self.ctl)
        self.ctl.update({k: int(v) for k, v in kw.items()})
        c = self.ctl
        if c["pfd_rst"] and not old["pfd_rst"]:
            self._pfd_clear()
        was_on = old["en"] and old["ring_on"]
        now_on = c["en"] and c["ring_on"]
        if now_on and not was_on:
            self._ring_start()
        elif was_on and not now_on:
            self.running = False
            self.t_start_at = None
        if not c["div_rst_b"] and old["div_rst_b"]:
            self.released = False
            self.div_queue = []
            if self.div_level:
                self.div_level = 0
                self._out.append((self.t, "div", 0))
        elif c["div_rst_b"] and not old["div_rst_b"]:
            self.released = True
            self.psi = self.phi
            self.psi_target = math.floor(self.phi + 1e-9) + self._first_cycles()
        if (c["cal_up"] or c["cal_dn"]) and not (c["cp_en"] and c["en"]):
            self._note("cal_up/cal_dn with cp_en = 0: cp_prop's calibration switches are "
                       "gated by its enable (analog/cp_prop.spice XNCU, XNCD); vp stays at vint")
        if c["cal_up"] and c["cal_dn"]:
            self._note("cal_up and cal_dn together: the two calibration currents cancel")

    def _note(self, text: str) -> None:
        if text not in self.notes:
            self.notes.append(text)

    def _first_cycles(self) -> int:
        return max(1, self.p.div_first_cycles - N_FIT + self.ctl["ndiv"])

    def _ring_start(self) -> None:
        """ring_on rises: the start pulls vint, vring dips, the first edge comes t_start later."""
        w = self.p.wake
        if w is None:
            raise LoopModelError("ring restart: these parameters hold no wake bench (a partial set)")
        self.vint += w.dvint_v
        self.t_ring_on = self.t
        self.running = False
        self.phi = 0.0
        # a divider that was not held keeps its count (the edges it has seen)
        self.psi = math.floor(self.psi + 1e-9)
        self.t_start_at = self.t + w.t_start_s

    def move_reference(self, dt: float) -> None:
        """Move every later reference edge by dt (s); dt < 0 advances the reference (a phase
        step that makes the divider late by −dt)."""
        self._resync()
        if self._rise_time(self.k_rise) + dt <= self.t or self._fall_time(self.k_fall) + dt <= self.t:
            raise LoopModelError("move_reference: the move would put a reference edge in the past")
        self.ref_offset += dt

    # ------------------------------------------------------------------ reference
    # Edges are counted by index (k_rise, k_fall: the next to act), so that an edge at the same
    # instant as another event is never skipped; an edge that nothing needs (PFD in reset, wide
    # low) passes unprocessed, and the index is brought up to date after each advance.
    def _first_after(self, t: float, half: float) -> int:
        # the first edge not before t: an edge a rounding error after t (a caller's t_end
        # computed another way) is still to come, so the tolerance only ever keeps an edge
        return math.floor((t - self.ref_offset) / self.tref - half - 1e-9) + 1

    def _rise_time(self, k: int) -> float:
        return k * self.tref + self.ref_offset

    def _fall_time(self, k: int) -> float:
        return (k + 0.5) * self.tref + self.ref_offset

    def _resync(self) -> None:
        self.k_rise = max(self.k_rise, self._first_after(self.t, 0.0))
        self.k_fall = max(self.k_fall, self._first_after(self.t, 0.5))

    def _ref_high(self, t: float) -> bool:
        return ((t - self.ref_offset) % self.tref) < self.tref / 2

    # ------------------------------------------------------------------ continuous state
    def _segment(self):
        """Constants of the present segment: vint's mode (preset, pump or droop, with its
        target or rate) and dvp's end value v∞ = I·Rp."""
        p, c = self.p, self.ctl
        on = c["en"] and c["cp_en"]
        trim = c["trim"]
        i = 0.0
        if on:
            i = self.up * p.ip_up_a[trim] - self.dn * p.ip_dn_a[trim]
            i += (c["cal_up"] * p.cal_dvp_up_v[trim] + c["cal_dn"] * p.cal_dvp_dn_v[trim]) / p.rp_ohm
        v_inf = i * p.rp_ohm
        if c["preset"]:
            if p.preset is None:
                raise LoopModelError("vint preset: these parameters hold no preset trajectory "
                                     "(a partial set)")
            key = cal.PRESETS[c["preset"] - 1]
            e = p.preset[key]
            mode = ("preset", (p.preset_level(key), e.slew_up_v_per_s, e.slew_dn_v_per_s, e.tau_s))
        elif on and not c["hold"]:
            mode = ("pump", (self.up * p.ii_up_a - self.dn * p.ii_dn_a) / p.cint_f)
        else:
            if p.droop_v_per_s is None:
                raise LoopModelError("vint held or pumps parked: these parameters hold no droop "
                                     "(a partial set)")
            mode = ("droop", p.droop_v_per_s)
        return mode, v_inf

    def _states(self, u, mode, v_inf, xp=np):
        """vint, dvp, dvpf at times self.t + u (closed forms of the module's equations); u an
        array (xp = numpy) or one time (xp = _Scalar)."""
        p = self.p
        kind, val = mode
        if kind == "preset":
            vint = preset_vint(self.vint, *val, u, xp)
        elif kind == "pump":
            vint = self.vint + val * u
            if val > 0:
                vint = xp.minimum(vint, max(self.vint, p.vint_max))
            elif val < 0:
                vint = xp.maximum(vint, min(self.vint, p.vint_min))
        else:
            vint = self.vint + val * u
        t1, t2 = p.rp_ohm * p.cp_f, p.tau_ctl_s
        if t1 == 0:
            dvp = v_inf + 0 * u
            dvpf = v_inf + (self.dvpf - v_inf) * (xp.exp(-u / t2) if t2 > 0 else 0 * u)
            return vint, dvp, dvpf
        e1 = xp.exp(-u / t1)
        dvp = v_inf + (self.dvp - v_inf) * e1
        if t2 == 0:
            return vint, dvp, dvp
        if abs(t1 - t2) < 1e-9 * t1:
            t2 = t1 * (1 + 1e-6)
        a = (self.dvp - v_inf) * t1 / (t1 - t2)
        b = self.dvpf - v_inf - a
        dvpf = v_inf + a * e1 + b * xp.exp(-u / t2)
        return vint, dvp, dvpf

    def _freq(self, u: np.ndarray, mode, v_inf):
        """Oscillator frequency and the divider's counting rate at times self.t + u."""
        p = self.p
        vint, _, dvpf = self._states(u, mode, v_inf)
        f, clipped = p.freq_fast(self.ctl["band"], vint, dvpf)
        if clipped:
            self.clipped = True
            f = np.where(vint < p.vint[0] - RING_STOP_BELOW_V, 0.0, f)
        w = p.wake
        if w is not None and w.vring_dip_v and w.kvring_hz_per_v and math.isfinite(self.t_ring_on):
            f = f - w.kvring_hz_per_v * w.vring_dip_v * np.exp(
                -(self.t + u - self.t_ring_on) / w.vring_tau_s)
        if p.div_fmax_hz is None:         # a partial set: the divider's limit not measured
            return f, f
        over = f > p.div_fmax_hz
        if over.any():
            self.div_overrun = True
        return f, np.where(over, 0.5 * f, f)

    def _quiet(self, mode, v_inf):
        """(f0, a, c) when the segment's frequency is f0 + a·u to well under 1 Hz: dvp and
        ctl_comp settled at their end value, no vring dip left, vint still or moving linearly
        (droop) by little; c is the divider's counting share (0.5 above div_fmax). None when
        the segment must be integrated."""
        p = self.p
        kind, val = mode
        if kind == "preset":
            if abs(self.vint - val[0]) > 1e-9:
                return None
            rate = 0.0
        elif kind == "pump":
            if val != 0.0:
                return None
            rate = 0.0
        else:
            rate = val
        if abs(self.dvp - v_inf) > 1e-9 or abs(self.dvpf - v_inf) > 1e-9:
            return None
        if self.vint < p.vint[0] - RING_STOP_BELOW_V:      # stopped: _freq's zero
            return None
        w = p.wake
        if w is not None and w.vring_dip_v and w.kvring_hz_per_v and math.isfinite(self.t_ring_on):
            if w.kvring_hz_per_v * w.vring_dip_v * math.exp(
                    -(self.t - self.t_ring_on) / w.vring_tau_s) > 1.0:
                return None
        band, dvp = self.ctl["band"], v_inf
        qc = self._qcache
        if qc is None or qc[0] != band or qc[1] != dvp or abs(self.vint - qc[2]) > 2e-5:
            f, kvi, _, clipped = p.surface(band, self.vint, dvp)
            if clipped[0]:
                self.clipped = True
            qc = self._qcache = (band, dvp, self.vint, float(f[0]), float(kvi[0]))
        f0 = qc[3] + qc[4] * (self.vint - qc[2])
        c = 1.0
        if p.div_fmax_hz is not None and f0 > p.div_fmax_hz:
            self.div_overrun = True
            c = 0.5
        return f0, qc[4] * rate, c

    def _flow(self, t1: float) -> bool:
        """Move the state from self.t toward t1 (at most FLOW_SPAN when the frequency must be
        integrated); stop early (returning True) where the divider reaches its next edge."""
        if t1 <= self.t:
            return False
        mode, v_inf = self._segment()
        tail = None
        if mode[0] == "preset":                  # the knee ends a span: no sub-step across it
            knee = preset_knee(self.vint, *mode[1])[1]
            if knee > 0:
                t1 = min(t1, self.t + knee)
            elif self.running:
                tail = self._tail_poly(mode, v_inf)
        if self.running:
            q = self._quiet(mode, v_inf)
            if q is not None:
                return self._flow_quiet(t1, q, mode, v_inf)
            if tail is not None:
                return self._flow_tail(t1, tail, mode, v_inf)
            t1 = min(t1, self.t + FLOW_SPAN)
            dt = t1 - self.t
            m = max(1, math.ceil(dt / H_MAX))
            h = dt / m
            u = ((np.arange(m)[:, None] + GX[None, :]) * h).ravel()
            f, fc = self._freq(u, mode, v_inf)
            dphi = (f.reshape(m, 4) @ GW) * h
            dpsi = (fc.reshape(m, 4) @ GW) * h
            cum = np.cumsum(dpsi)
            if self.released and self.psi + cum[-1] >= self.psi_target:
                j = int(np.argmax(self.psi + cum >= self.psi_target))
                u0 = j * h
                phi0 = self.phi + (np.sum(dphi[:j]) if j else 0.0)
                psi0 = self.psi + (cum[j - 1] if j else 0.0)
                uc = self._crossing(u0, h, psi0, mode, v_inf)
                ff, _ = self._freq(u0 + (uc - u0) * GX, mode, v_inf)
                self.phi = phi0 + float(ff @ GW) * (uc - u0)
                self.psi = self.psi_target
                self._move(self.t + uc, mode, v_inf)
                return True
            self.phi += float(np.sum(dphi))
            self.psi += float(cum[-1])
        self._move(t1, mode, v_inf)
        return False

    def _tail_poly(self, mode, v_inf):
        """(a, x0, tau, c) in a preset's tail, where vint − V = x0·exp(−u/tau) and the table's
        cubic in vint holds the whole way to V (one segment, inside the table and DVP_USE): f =
        Σ a_k·(vint − V)^k exactly; dvp and ctl_comp settled, no vring dip, the divider's
        share c the same at both ends. None otherwise (the span is integrated)."""
        p = self.p
        target, _, _, tau = mode[1]
        if abs(self.dvp - v_inf) > 1e-9 or abs(self.dvpf - v_inf) > 1e-9 or abs(v_inf) > DVP_USE:
            return None
        w = p.wake
        if w is not None and w.vring_dip_v and w.kvring_hz_per_v and math.isfinite(self.t_ring_on):
            if w.kvring_hz_per_v * w.vring_dip_v * math.exp(
                    -(self.t - self.t_ring_on) / w.vring_tau_s) > 1.0:
                return None
        x = p.vint
        lo, hi = min(self.vint, target), max(self.vint, target)
        k = min(int(np.searchsorted(x, lo, side="right")) - 1, x.size - 2)
        if not (0 <= k < x.size - 1 and x[k] <= lo and hi <= x[k + 1]):
            return None
        band = self.ctl["band"]
        key = (band, k, v_inf, target)
        a = self._tcache.get(key)
        if a is None:
            c = p._poly[band][k]                                 # (term, power) in (vint − x_k)/h
            hh = p.dvp[2]
            xx = min(max(v_inf, -hh), hh)
            g0, g1, g2, g3 = (float(v) for v in c[0] + v_inf * c[1] + xx * (2 * v_inf - xx) * c[2])
            h = float(x[k + 1] - x[k])
            uv = (target - float(x[k])) / h                      # the cubic about V, in vint − V
            a = (g0 + uv * (g1 + uv * (g2 + uv * g3)), (g1 + uv * (2 * g2 + 3 * uv * g3)) / h,
                 (g2 + 3 * uv * g3) / (h * h), g3 / (h * h * h))
            self._tcache[key] = a
        xv = self.vint - target
        f_ends = [a[0] + xv * (a[1] + xv * (a[2] + xv * a[3])), a[0]]
        share = 1.0
        if p.div_fmax_hz is not None:
            over = [f > p.div_fmax_hz for f in f_ends]
            if over[0] != over[1]:
                return None
            if over[0]:
                self.div_overrun = True
                share = 0.5
        return a, self.vint - target, tau, share

    def _flow_tail(self, t1: float, tail, mode, v_inf) -> bool:
        """_flow in a preset's tail (_tail_poly): the phase Σ a_k·x0^k·tau/k·(1 − e^(−k·u/tau))
        (a_0·u for k = 0), exact; the divider's edge by Newton steps on it to 1e-10 cycles."""
        a, x0, tau, share = tail

        def phase(u):
            e = math.exp(-u / tau)
            return a[0] * u + sum(a[k] * x0 ** k * tau / k * (1 - e ** k) for k in range(1, 4))

        def freq(u):
            xe = x0 * math.exp(-u / tau)
            return a[0] + xe * (a[1] + xe * (a[2] + xe * a[3]))

        dt = t1 - self.t
        dphi = phase(dt)
        if self.released and self.psi + share * dphi >= self.psi_target:
            need = (self.psi_target - self.psi) / share
            uc = min(dt, need / freq(0.0))
            for _ in range(50):
                err = phase(uc) - need
                if abs(err) < 1e-10:
                    break
                uc = min(dt, max(0.0, uc - err / freq(uc)))
            self.phi += phase(uc)
            self.psi = self.psi_target
            self._f_cross = freq(uc)
            self._move(self.t + uc, mode, v_inf)
            return True
        self.phi += dphi
        self.psi += share * dphi
        self._move(t1, mode, v_inf)
        return False

    def _flow_quiet(self, t1: float, q, mode, v_inf) -> bool:
        """_flow where f = f0 + a·u: phase f0·u + a·u²/2, and the divider's edge where that
        reaches the count still needed (the root 2·need / (f0 + √(f0² + 2·a·need)))."""
        f0, a, c = q
        dt = t1 - self.t
        dphi = f0 * dt + 0.5 * a * dt * dt
        if self.released and self.psi + c * dphi >= self.psi_target:
            need = (self.psi_target - self.psi) / c
            uc = 2 * need / (f0 + math.sqrt(max(0.0, f0 * f0 + 2 * a * need)))
            self.phi += need
            self.psi = self.psi_target
            self._f_cross = f0 + a * uc
            self._move(self.t + uc, mode, v_inf)
            return True
        self.phi += dphi
        self.psi += c * dphi
        self._move(t1, mode, v_inf)
        return False

    def _crossing(self, u0: float, h: float, psi0: float, mode, v_inf) -> float:
        """Time (from self.t) in [u0, u0 + h] where psi reaches psi_target: Newton steps on the
        Gauss–Legendre integral from u0, to 1e-7 cycles (0.1 fs at 1 GHz)."""
        need = self.psi_target - psi0
        _, fc = self._freq(u0 + h * GX, mode, v_inf)
        uc = u0 + h * min(1.0, max(0.0, need / (float(fc @ GW) * h)))
        for _ in range(20):
            span = uc - u0
            f, fc = self._freq(np.append(u0 + span * GX, uc), mode, v_inf)
            err = float(fc[:4] @ GW) * span - need
            self._f_cross = float(f[4])
            if abs(err) < 1e-7:
                break
            uc = min(u0 + h, max(u0, uc - err / float(fc[4])))
        return uc

    def _move(self, t_new: float, mode, v_inf) -> None:
        """The state at t_new (closed forms); the time lands on t_new exactly."""
        vint, dvp, dvpf = self._states(t_new - self.t, mode, v_inf, _Scalar)
        self.vint, self.dvp, self.dvpf = float(vint), float(dvp), float(dvpf)
        self.t = float(t_new)

    # ------------------------------------------------------------------ events
    def _next_event(self):
        """(time, kind) of the next discrete event after self.t."""
        cand = []
        if self.div_queue:
            cand.append((self.div_queue[0][0], "div"))
        if self.reset_at is not None:
            cand.append((self.reset_at, "reset"))
        if self.wide_check_at is not None:
            cand.append((self.wide_check_at, "wide_check"))
        if self.t_start_at is not None:
            cand.append((self.t_start_at, "start"))
        if not self.ctl["pfd_rst"] or self.filtered:
            cand.append((self._rise_time(self.k_rise), "ref_rise"))
        if self.wide:
            cand.append((self._fall_time(self.k_fall), "ref_fall"))
        return min(cand) if cand else (math.inf, "")

    def advance(self, t_end: float) -> list[tuple[float, str, int]]:
        """Run from the present time to t_end (events at t_end included); return the events
        on the logic's inputs in that interval, in time order: (t, "div" | "wide", 1 | 0)."""
        if not (isinstance(t_end, (int, float)) and math.isfinite(t_end)) or t_end < self.t:
            raise LoopModelError(f"advance: t_end {t_end!r} is before the present time {self.t!r}")
        for _ in range(10_000_000):
            tn, kind = self._next_event()
            t_to = min(tn, t_end)
            if self._flow(t_to):
                self._div_edge()
                continue
            if self.t < t_to:                    # stopped short: FLOW_SPAN
                continue
            if tn <= t_end:
                self._handle(kind)
                continue
            break
        else:
            raise LoopModelError("advance: too many events (a loop in the model)")
        self.t = float(t_end)
        self._resync()
        out, self._out = self._out, []
        return sorted(out, key=lambda e: e[0])

    def _div_edge(self) -> None:
        """The divider reaches its edge: div rises t_div later, for one oscillator cycle."""
        p = self.p
        f = self._f_cross
        t_rise = self.t + p.t_div_s
        self.div_queue.append((t_rise, 1))
        self.div_queue.append((t_rise + 1.0 / f, 0))
        self.div_queue.sort()
        self.psi_target += self.ctl["ndiv"]

    def _handle(self, kind: str) -> None:
        t = self.t
        if kind == "div":
            _, level = self.div_queue.pop(0)
            if level != self.div_level:
                self.div_level = level
                self._out.append((t, "div", level))
                if level and not self.ctl["pfd_rst"]:
                    self._pfd_div(t)
        elif kind == "reset":
            self.up = self.dn = False
            self.reset_at = None
            self.t_or = None
            self.wide_check_at = None
            self.filtered = False
        elif kind == "wide_check":
            self.wide_check_at = None
            if self.t_or is not None:
                self.filtered = True
                if self._ref_high(t) and not self.wide:
                    self._set_wide(t, 1)
        elif kind == "start":
            self.t_start_at = None
            self.running = True
            self.phi = 1.0            # the first full-swing edge
            if self.released:
                self.psi += 1.0
                if self.psi >= self.psi_target:
                    self._f_cross = self.frequency()
                    self._div_edge()
        elif kind == "ref_rise":
            self.k_rise += 1
            if not self.ctl["pfd_rst"]:
                self._pfd_ref(t)
            if self.filtered and not self.wide:
                self._set_wide(t, 1)
        elif kind == "ref_fall":
            self.k_fall += 1
            if self.wide:
                self._set_wide(t, 0)

    def _set_wide(self, t: float, level: int) -> None:
        if level:
            self.k_fall = max(self.k_fall, self._first_after(t, 0.5))
        self.wide = level
        self._out.append((t, "wide", level))

    def _pfd_ref(self, t: float) -> None:
        if self.reset_at is not None or self.up:
            return
        self.up, self.t_up = True, t
        if self.dn:
            self._pfd_both(t, t_ref=t, t_div=self.t_dn)
        else:
            self._pulse_start(t)

    def _pfd_div(self, t: float) -> None:
        if self.reset_at is not None or self.dn:
            return
        self.dn, self.t_dn = True, t
        if self.up:
            self._pfd_both(t, t_ref=self.t_up, t_div=t)
        else:
            self._pulse_start(t)

    def _pulse_start(self, t: float) -> None:
        self.t_or = t
        self.wide_check_at = t + WIDE_S

    def _pfd_both(self, t: float, t_ref: float, t_div: float) -> None:
        self.reset_at = t + self.p.t_reset_s
        self.phase_errors.append((t_ref, t_div - t_ref))

    def _pfd_clear(self) -> None:
        self.up = self.dn = False
        self.reset_at = None
        self.t_or = None
        self.wide_check_at = None
        self.filtered = False

    # ------------------------------------------------------------------ helpers
    def frequency(self) -> float:
        """The oscillator's frequency now (0 while stopped)."""
        if not self.running:
            return 0.0
        f, _ = self._freq(np.array([0.0]), *self._segment())
        return float(f[0])


def step_response(p: Params, ndiv: int, band: int, trim: int, vint0: float,
                  dvp0: float, step_s: float, steady: int, cycles: int) -> np.ndarray:
    """Phase errors (s) at each comparison: `steady` comparisons started in lock, then the
    reference advanced by step_s (the divider late by step_s) and `cycles` more comparisons,
    as the loop bench's step run does (row model_agreement)."""
    if steady < 1 or cycles < 1:
        raise LoopModelError("step_response: steady and cycles must be at least 1")
    lp = Loop(p, ndiv, band, trim, vint0, dvp0)
    tref = 1.0 / p.fref
    lp.advance((steady + 0.75) * tref)          # past the last steady comparison and ref's fall
    lp.move_reference(-step_s)
    lp.advance((steady + cycles + 0.75) * tref)
    errs = np.array([e for _, e in lp.phase_errors])
    if errs.size < steady + cycles:
        raise LoopModelError(f"step_response: {errs.size} comparisons, "
                             f"{steady + cycles} expected (the loop lost its divider edges)")
    return errs[:steady + cycles]
