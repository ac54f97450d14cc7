# The divider count had half a reference cycle at the slow corner

**Seen:** the first run of pll_ctrl through the stock OpenROAD flow (flow/, sky130hd, slow corner
ss 1.60 V 100 C and fast corner ff 1.95 V -40 C, 5 % derate; `make -C $FLOW_HOME
DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow NUM_CORES=2 finish`, 2026-12-22) routed with
0 violations and a worst hold slack of +0.112 ns (fast), but a worst setup slack of
**-3.732 ns** at the slow corner, 12 endpoints failing. The worst path started at
`u_fc.sync2[11]`, the second synchroniser stage of freq_count, clocked on ref's falling edge,
and ended at `u_ld.bad_q` on the rising edge: the serial Gray-to-binary XOR chain (div_cnt,
about 5 ns), lock_det's 12-bit subtraction `div_cnt - base_q` (about 5 ns) and the window
comparison (about 3 ns) in the 10 ns from the falling to the rising edge. The flow's repairs
(floorplan, after the tree, after global routing) moved it by under 1 ns: the logic itself is
about 13.5 ns long at that corner. The fast corner met it (+4.64 ns).

**Fix:** `rtl/freq_count.sv`: sync1 still samples the Gray count on ref's falling edge (10 ns
from the div edges of a locked loop); sync2 now takes sync1 on the next rising edge instead of
the next falling edge. A rising-edge register reads, at each rising edge, the sample that
sync1 took 30 ns before in both forms, so every count and decision keeps its cycle; the
conversion and what uses it get the whole 20 ns cycle. The cost is sync1's resolution time,
10 ns instead of 20 ns, still thousands of flip-flop time constants.

    -    always_ff @(negedge clk_ref or negedge rst_n)
    -        if (!rst_n) begin
    -            sync1 <= '0;
    -            sync2 <= '0;
    -        end else begin
    -            sync1 <= gray_q;
    -            sync2 <= sync1;
    -        end
    +    always_ff @(negedge clk_ref or negedge rst_n)
    +        if (!rst_n) sync1 <= '0;
    +        else        sync1 <= gray_q;
    +    always_ff @(posedge clk_ref or negedge rst_n)
    +        if (!rst_n) sync2 <= '0;
    +        else        sync2 <= sync1;

The logic bench after the change (`SIGNOFF_DIR=build/flow_logic/run1 python3 tb/run_logic.py`,
2026-12-22): failures = 0, cal_fail_flagged = 1, unknown_outputs = 0.

**Trials:**

| run | change | drc_violations | setup_slack_ns (corner) | hold_slack_ns (corner) |
|---|---|---|---|---|
| 1 | none (sync2 on the falling edge) | 0 | -3.732 (slow) | +0.112 (fast) |
| 2 | sync2 on the rising edge | 0 | +3.260 (slow) | +0.114 (fast) |
| 3 | as 2; the figure adds the route stage's antenna check (0 nets) | 0 | +3.260 (slow) | +0.114 (fast) |
| 4 | as 3; slow corner ss -40 C 1.60 V in place of ss 100 C 1.60 V | 0 | +1.735 (slow) | +0.099 (fast) |

Run 1: `make -C $FLOW_HOME DESIGN_CONFIG=/work/main/flow/config.mk WORK_HOME=build/flow
NUM_CORES=2 finish`, 2026-12-22 20:27 UTC, 10.5 min. Run 2: `signoff sim signoff/pll.toml flow
--out build/flow_sim -j 1` (flow/run_flow.py), 2026-12-22 20:40 UTC, 11.8 min. Each from the
routed layout with the flow's extracted parasitics (one RC corner, the platform's only rules);
the other corner's worst in run 2: setup +4.640 ns (fast), hold +0.328 ns (slow). The new
worst setup path ends at `u_ld.good_q[1]`, again lock_det's window count, now with a whole
cycle. Runs 3 (21:00 UTC, 11.0 min) and 4 (21:13 UTC, 8.6 min) the same way. Before run 4, an
OpenSTA session on run 3's routed layout (its SDC and SPEF, both ss views at 1.60 V loaded)
gave +3.26 ns at 100 C but only +0.06 ns at -40 C on the same path (the -40 C view loaded
second; in one session OpenSTA's figures for a corner move by a few tenths of a ns with the
order the corners are loaded: on run 4's layout 1.43 ns loaded second, 1.73 ns first, as the
flow loads it): the kit's ss cells are slower cold at 1.60 V, so the flow's slow corner became ss -40 C 1.60 V, and run 4 repaired
against it (+1.735 ns; the fast corner +4.644 ns setup; hold at the slow corner +0.155 ns).
Run 5 (21:27 UTC, the same files) gave run 4's report byte for byte, in 8.2 min (the flow
494 s wall, 775 s CPU on 2 threads).
