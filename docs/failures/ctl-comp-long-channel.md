# ctl_comp's complement moved when its devices grew (review L2)

**Seen:** scaling ctl_comp's NMOS and PMOS up at the same W/L for less flicker noise (review
L2) no longer gave vctl_b ≈ vring − vctl: the two lvt thresholds move differently at long L.

**Fix:** the PMOS at W/L 4 against the NMOS's 0.93 (NMOS lvt 2.6/2.8 × 3, PMOS lvt 8/2 × 3,
87 … 96 × the first cut's area) with about 4 × the current, since above about 300 kHz the
NMOS's thermal noise leads (`analog/ctl_comp.spice`, `benches/blocks/ctl_comp_dc.sp`). Both
copies together: 1.88 ps of the jitter at tt (jitter bench, schematic, ring_vco before its
standby rework) against the 2 ps budget; the vp path passes 164 … 281 MHz.
