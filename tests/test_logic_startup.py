# ==========================================================================================
# test_logic_startup.py: pll_ctrl's start-up in Icarus: vint's preset from en, the state
# lengths against model/cal.py, and the divider's time-out counted from its release
# ==========================================================================================
"""pll_ctrl's start-up sequence (rtl/seq.sv, rtl/freq_count.sv) in Icarus under cocotb.

1. From enable: the preset pins read vmid (1) from the edge at which en rises until the band
   search's first count has ended, and div_rst_b rises BIAS_CYCLES + VREG_CYCLES +
   VREGWAIT_RESET + 1 edges after en (model/cal.py: the three states, the ring state's
   vreg_wait + 1 cycles).
2. The first count after the divider's release: with SETTLE = 16 written, a divider whose
   first edge comes t after div_rst_b rises gives a count (no cal_fail) for t of 320, 330,
   400, 677 and 1200 ns (under TIMEOUT = 64 cycles of the running divider), and cal_fail with
   cause 2 (no divider clock) for 1400 ns; a divider held until the band state must not be
   judged on the cycles it was held.
A missing simulator fails.

The cocotb part (startup_cases) runs inside the simulator; pytest runs test_startup.
"""
import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import cal  # noqa: E402

SOURCES = ["pll_ctrl.sv", "regs.sv", "seq.sv", "band_search.sv", "gain_trim.sv", "lock_det.sv",
           "freq_count.sv"]
SETTLE_ADDR, CAUSE_ADDR, STATUS_ADDR = 0xC, 0x6, 0x5
ST_CAL_FAIL = 8
STARTS_NS = (320, 330, 400, 677, 1200, 1400)   # the divider's first edge after div_rst_b rises
DEAD_FROM_NS = 1280                            # TIMEOUT (64) cycles of 20 ns
DIV = {"on": False}                            # the divider toggles while on


def test_startup(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp (Icarus) not on PATH"
    from cocotb_tools.runner import get_runner
    res = tmp_path / "startup.json"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / s for s in SOURCES], hdl_toplevel="pll_ctrl",
                 build_args=["-g2012"], build_dir=tmp_path / "sim_build", always=True,
                 timescale=("1ns", "1ps"), log_file=tmp_path / "build.log")
    here = str(Path(__file__).resolve().parent)
    if here not in sys.path:
        sys.path.insert(0, here)
    runner.test(test_module="test_logic_startup", hdl_toplevel="pll_ctrl",
                build_dir=tmp_path / "sim_build", test_dir=tmp_path,
                results_xml=str(tmp_path / "results.xml"), log_file=tmp_path / "sim.log",
                extra_env={"STARTUP_RESULTS": str(res)})
    got = json.loads(res.read_text())
    seq = got["sequence"]
    assert seq["preset_not_vmid"] == [], f"preset off vmid at edges {seq['preset_not_vmid'][:5]}"
    assert seq["en_to_div_release"] == (cal.BIAS_CYCLES + cal.VREG_CYCLES
                                        + cal.VREGWAIT_RESET + 1)
    assert seq["first_count_ended"], "the band search's first count never ended"
    for start, outcome in zip(STARTS_NS, got["starts"]):
        if start < DEAD_FROM_NS:
            assert outcome == {"cal_fail": False, "counted": True}, (start, outcome)
        else:
            assert outcome == {"cal_fail": True, "counted": False, "cause": 2}, (start, outcome)


# ------------------------------------------------------------------ the simulator's side
try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge, RisingEdge, Timer
except ImportError:            # pytest's side without cocotb: the test above fails on it
    cocotb = None

if cocotb is not None:
    async def _write(dut, addr, data):
        await FallingEdge(dut.clk_ref)
        dut.addr.value, dut.wdata.value, dut.wr.value = addr, data, 1
        await FallingEdge(dut.clk_ref)
        dut.wr.value = 0

    async def _read(dut, addr):
        await FallingEdge(dut.clk_ref)
        dut.addr.value, dut.wr.value = addr, 0
        await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ps")
        return int(dut.rdata.value)

    async def _reset(dut):
        DIV["on"] = False
        dut.rst_n.value = 0
        await Timer(100, unit="ns")
        dut.rst_n.value = 1
        await Timer(100, unit="ns")

    async def _edge(dut):
        await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ps")

    async def _sequence(dut) -> dict:
        """Enable with a divider at fref from its release: the preset pins from en on, and the
        edges from en to div_rst_b."""
        await _reset(dut)
        await _write(dut, 0x0, 1)
        for _ in range(20):
            await _edge(dut)
            if int(dut.en.value):
                break
        n, off, released = 0, [], None
        for _ in range(cal.BIAS_CYCLES + cal.VREG_CYCLES + cal.VREGWAIT_RESET
                       + cal.SETTLE_CYCLES + cal.WINDOW + 100):
            if int(dut.preset.value) != 1:
                off.append(n)
            if released is None and int(dut.div_rst_b.value):
                released = n
                DIV["on"] = True
            if int(dut.u_fc.meas_done.value):
                return {"preset_not_vmid": off, "en_to_div_release": released,
                        "first_count_ended": True}
            await _edge(dut)
            n += 1
        return {"preset_not_vmid": off, "en_to_div_release": released,
                "first_count_ended": False}

    async def _late_divider(dut, start_ns: int) -> dict:
        """SETTLE = 16, enable; the divider's first edge start_ns after div_rst_b rises; the
        outcome of the band search's first count."""
        await _reset(dut)
        await _write(dut, SETTLE_ADDR, 16)
        await _write(dut, 0x0, 1)
        for _ in range(cal.BIAS_CYCLES + 400):
            await _edge(dut)
            if int(dut.div_rst_b.value):
                break
        else:
            raise AssertionError("div_rst_b never rose")
        done = []

        async def watch():
            while not done:
                await _edge(dut)
                if int(dut.u_fc.meas_done.value):
                    done.append(bool(int(dut.u_fc.meas_timeout.value)))
        task = cocotb.start_soon(watch())
        await Timer(start_ns - 1, unit="ns")
        DIV["on"] = True
        for _ in range(1000):
            if done:
                break
            await _edge(dut)
        else:
            task.cancel()
            raise AssertionError("the first count never ended")
        timeout = done[0]
        for _ in range(4):
            await _edge(dut)
        out = {"cal_fail": bool(await _read(dut, STATUS_ADDR) & ST_CAL_FAIL),
               "counted": not timeout}
        if out["cal_fail"]:
            out["cause"] = await _read(dut, CAUSE_ADDR) & 7
        return out

    async def _divider(dut):
        """A divider at fref (rising edges 5 ns after the reference's) while enable_div."""
        while True:
            await RisingEdge(dut.clk_ref)
            await Timer(5, unit="ns")
            if DIV["on"]:
                dut.div.value = 1
            await Timer(10, unit="ns")
            dut.div.value = 0

    @cocotb.test()
    async def startup_cases(dut):
        dut.addr.value, dut.wdata.value, dut.wr.value = 0, 0, 0
        dut.div.value, dut.wide.value = 0, 0
        DIV["on"] = False
        cocotb.start_soon(Clock(dut.clk_ref, 20, unit="ns").start())
        cocotb.start_soon(_divider(dut))
        out = {"sequence": await _sequence(dut), "starts": []}
        for start in STARTS_NS:
            out["starts"].append(await _late_divider(dut, start))
        with open(os.environ["STARTUP_RESULTS"], "w") as f:
            json.dump(out, f)
