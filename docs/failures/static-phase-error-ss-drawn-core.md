# Static phase error at ss on the drawn core (row static_phase_error)

**Seen:** CI run of commit ac78258 (clean clone, 01:59Z), loop bench at ss, ring core extracted:
settle_ss_300 settled (its last-16-cycle mean moved 0.0 ps) at an offset of 182.9 ps against the
row's 150 ps; on the schematic the same run gave 90.3 ps (CI run of 55d76ce). tt 62.6 ps and
ff 18.5 ps, also on the drawn core, were met.

**Cause (shown by a DC sweep, 2026-12-21):** not the pumps' currents. cp_mismatch.sp at ss
125 °C gives cp_int's up current 4.03 µA at vcp 1.30 V and dn 4.19 µA (4 % apart: about 10 ps
of offset with the detector's 250 ps overlap). The cause is cp_int's vdump follower, the 5T OTA
that holds the steering nodes at vcp while a source is switched away. Its NMOS low-Vt input's
drain (od) sits one regular PMOS Vgs below vdd, so at high vcp that input leaves saturation and
vdump falls below vcp: −32 mV at vcp 1.25 V at ss, −26 mV at tt, −8 mV at 1.05 V (DC sweep of
cp_int alone, vcp forced, up and dn steered to vdump). At each up and each dn turn-on the
steering node (the cascode's drain, some 10 fF) moves from vdump to vcp and takes
C·(vcp − vdump) from cint every cycle, which the loop can only return by holding the up pulse
longer: the offset scales with the follower's error, about 6 ps a mV at both ss (183 ps at
−32 mV) and tt (63 ps at about −10 mV). On the drawn core 800 MHz locks at vint 1.253 V at ss
(1.19 V on the schematic), where the follower's error has grown fast.

**Fix (attempt 1):** the follower's PMOS loads are low-Vt (`sky130_fd_pr__pfet_01v8_lvt`, same
W/L), which lifts od by 0.1 to 0.2 V so that the input stays saturated up to the clamp. DC sweep
of vdump − vcp over vcp 0.45 … 1.30 V: tt +11 … −4 mV, ss +9 … −7 mV (−5.6 mV at 1.25 V), ff
+12 … −4 mV (before: −26, −32, −16 mV at 1.25 V). 
**Result:** clean-clone CI runs of commits 854653a (06:48Z) and d89661a (08:25Z), loop bench,
ring core extracted, the same settled offsets in both: tt 31.3 ps (62.6 before), ss 89.3 ps
(182.9 before; settle_ss ran its 300 cycles and settled, its last-16 mean moving 0.0 ps), ff
16.5 ps (18.5 before). The row is met at every corner and left `signoff/pending`. The rest of
the offset at ss (some 90 ps against about 35 ps that the follower's remaining −5.6 mV would
give at 6 ps a mV) is not yet taken apart.
