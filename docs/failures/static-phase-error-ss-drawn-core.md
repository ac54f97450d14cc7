# Static phase error at ss on the drawn core (row static_phase_error)

**Seen:** CI run of commit ac78258 (clean clone, 01:59Z), loop bench at ss, ring core extracted:
settle_ss_300 settled (its last-16-cycle mean moved 0.0 ps) at an offset of 182.9 ps against the
row's 150 ps; on the schematic the same run gave 90.3 ps (CI run of 55d76ce). tt 62.6 ps and
ff 18.5 ps, also on the drawn core, are met.

**Cause (not yet shown):** the drawn core runs at about 0.93 of the schematic at ss, so 800 MHz
locks at vint 1.253 V (char_ss of that run) instead of about 1.19 V, near the top of cp_int's
range (its clamp at about 1.39 V at tt). Where the integral pump's up and dn currents part there,
the loop holds a phase offset whose net charge per cycle is zero; the pumps' balance at that
vint has not been measured.

**Fix:** none yet; no attempt recorded. Listed in `signoff/pending`. The first step is the pump
bench's up/dn currents of cp_int at vint 1.25 V, ss 125 °C; the ways out are a pump whose
compliance reaches further, or the oscillator's speed back at ss so that the lock point moves
down (the same lever as bandwidth_low at ss, `docs/failures/trim-range.md`).
