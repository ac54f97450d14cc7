# PFD reset pulse just under its budget at ff

**Seen:** the PFD's shortest up pulse is 148.5 ps at ff 1.89 V −40 °C (pfd_reset bench), against
the architecture's 150 … 250 ps (192 ps at tt, 241 ps at ss).

**Cause:** the reset delay is an RC of a res_xhigh_po and a gate, plus gates; the kit's
resistor showed no temperature dependence here, so the gates' 2.2 × spread from ss to ff sets
the spread.

**Fix:** open. A delay from a bias current that tracks the gates would need a bias port on the
PFD. No specification row judges this budget directly; the static phase error and spur rows
do, and stand as the README reports.
