"""cocotb module of tests/test_gain_trim_rtl.py: rtl/gain_trim.sv alone, fed the counts of
each trial as freq_count would give them, against model/cal.py trim_code on the same counts.

The trials are read from $GAIN_TRIM_TRIALS (JSON list of [count_up, count_dn, dct]); the
results, one [dc, code, sat] a trial, are written to $GAIN_TRIM_RESULTS.
"""
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

MAX_CYCLES = 64            # a trim takes 2 counts, a calculation and 16 search steps


@cocotb.test()
async def sweep(dut):
    trials = json.loads(open(os.environ["GAIN_TRIM_TRIALS"]).read())
    out = []
    dut.rst_n.value = 0
    dut.abort.value = 0
    dut.start.value = 0
    dut.dct.value = 0
    dut.meas_done.value = 0
    dut.meas_count.value = 0
    dut.meas_timeout.value = 0
    cocotb.start_soon(Clock(dut.clk_ref, 20, unit="ns").start())
    await Timer(50, unit="ns")
    dut.rst_n.value = 1
    for c_up, c_dn, dct in trials:
        await FallingEdge(dut.clk_ref)
        dut.dct.value = dct
        dut.start.value = 1
        counts = [c_up, c_dn]
        result = None
        # at each falling edge: read what the last rising edge registered, then drive
        for _ in range(MAX_CYCLES):
            await FallingEdge(dut.clk_ref)
            dut.start.value = 0
            dut.meas_done.value = 0
            if int(dut.done.value):
                result = [dut.dc.value.to_signed(), int(dut.code.value), int(dut.sat.value)]
                break
            if int(dut.meas_start.value):       # the count ends one cycle later
                dut.meas_done.value = 1
                dut.meas_count.value = counts.pop(0)
        out.append(result)
    with open(os.environ["GAIN_TRIM_RESULTS"], "w") as f:
        json.dump(out, f)
