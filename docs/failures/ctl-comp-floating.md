# ctl_comp's complement floated at low control voltage

**Seen:** after the ring's enable, vi_b took tens of ns to come down from vring at low vint,
so the first oscillator periods were wrong (ring_vco start bench, tt).

**Cause:** the NMOS transconductor is nearly off at low vctl, leaving the PMOS diode's gate
with no path to discharge.

**Fix:** an xhigh_po resistor of about 450 kΩ from vctl_b to vss keeps a small current in the
diode; the complement is then 0.89 … 0.27 V for vctl 0.5 … 1.3 V at tt.
