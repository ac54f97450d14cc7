"""Register SETTLE of pll_ctrl (rtl/regs.sv 0xC) in Icarus under cocotb.

Its reset value must equal model/cal.py SETTLE_CYCLES (the RTL takes it from pll_ctrl's
parameter SETTLE_RESET), it must read back what is written, and freq_count must wait exactly
that many reference cycles from the edge at which a count's step reaches the pins (the
sequencer registers band, preset and cal_up/dn one cycle after the request) to the edge that
takes the count's base (SETTLE = 0 waits one cycle, as 1 does). The first count of a band search is timed at three
values. A missing simulator fails.

The cocotb part of this file (settle_cases) runs inside the simulator; pytest runs
test_settle_register_and_wait.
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
SETTLE_ADDR = 0xC
WRITTEN = (5, 0, 255)      # values written before a band search's first count is timed
M_COUNT = 2                # rtl/freq_count.sv: counting


def test_settle_register_and_wait(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp (Icarus) not on PATH"
    from cocotb_tools.runner import get_runner
    res = tmp_path / "settle.json"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / s for s in SOURCES], hdl_toplevel="pll_ctrl",
                 build_args=["-g2012"], build_dir=tmp_path / "sim_build", always=True,
                 timescale=("1ns", "1ps"), log_file=tmp_path / "build.log")
    here = str(Path(__file__).resolve().parent)
    if here not in sys.path:
        sys.path.insert(0, here)
    runner.test(test_module="test_logic_settle", hdl_toplevel="pll_ctrl",
                build_dir=tmp_path / "sim_build", test_dir=tmp_path,
                results_xml=str(tmp_path / "results.xml"), log_file=tmp_path / "sim.log",
                extra_env={"SETTLE_RESULTS": str(res)})
    got = json.loads(res.read_text())
    assert got["reset"] == cal.SETTLE_CYCLES, f"SETTLE resets to {got['reset']}"
    assert got["readback"] == list(WRITTEN)
    # the wait of the first count: reset value, then each written value (0 waits one cycle)
    assert got["waits"] == [cal.SETTLE_CYCLES] + [max(1, v) for v in WRITTEN]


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

    async def _first_wait(dut, settle):
        """Reset, write SETTLE (unless None), enable; cycles from the edge after the band
        search's first request (meas_start registered; the pins change there) to the edge
        that takes the count's base (freq_count counting from there)."""
        dut.rst_n.value = 0
        await Timer(100, unit="ns")
        dut.rst_n.value = 1
        await Timer(100, unit="ns")
        if settle is not None:
            await _write(dut, SETTLE_ADDR, settle)
        await _write(dut, 0x0, 1)                     # CTRL: enable
        for _ in range(5000):                         # the sequencer's bias wait first
            await RisingEdge(dut.clk_ref)
            await Timer(1, unit="ps")
            if int(dut.u_bs.meas_start.value):
                break
        else:
            raise AssertionError("no band-search count was requested")
        n = -1
        while int(dut.u_fc.mst_q.value) != M_COUNT:
            await RisingEdge(dut.clk_ref)
            await Timer(1, unit="ps")
            n += 1
            if n > 400:
                raise AssertionError("freq_count never started its count")
        return n

    @cocotb.test()
    async def settle_cases(dut):
        dut.addr.value, dut.wdata.value, dut.wr.value = 0, 0, 0
        dut.div.value, dut.wide.value = 0, 0
        dut.rst_n.value = 0
        cocotb.start_soon(Clock(dut.clk_ref, 20, unit="ns").start())
        cocotb.start_soon(Clock(dut.div, 20, unit="ns").start())   # a divider at fref
        await Timer(100, unit="ns")
        dut.rst_n.value = 1
        await Timer(100, unit="ns")
        out = {"reset": await _read(dut, SETTLE_ADDR), "readback": [], "waits": []}
        for v in WRITTEN:
            await _write(dut, SETTLE_ADDR, v)
            out["readback"].append(await _read(dut, SETTLE_ADDR))
        out["waits"].append(await _first_wait(dut, None))
        for v in WRITTEN:
            out["waits"].append(await _first_wait(dut, v))
        with open(os.environ["SETTLE_RESULTS"], "w") as f:
            json.dump(out, f)
