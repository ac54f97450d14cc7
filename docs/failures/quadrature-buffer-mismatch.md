# Quadrature under mismatch: the output buffers' spread (stretch row, not mended)

**Seen:** the quadrature row (largest error of the four output spacings from 90 deg, at most
2 deg, 10 mismatch samples at tt; stretch, gates nothing) misses:
`signoff sim signoff/pll.toml quad --corner tt --samples 10 --out build/quad/sim -j 1`,
2026-12-22, extracted ring core, other blocks from their schematics, 24 min 19 s:

| sample | vint (V) | f in window (MHz) | spacings (deg) | error (deg) | ring's own error (deg) |
|---|---|---|---|---|---|
| 1 | 1.0027 | 800.3 | 89.09 89.48 89.14 92.28 | 2.28 | 0.18 |
| 2 | 1.0121 | 798.2 | 80.93 95.61 86.79 96.68 | 9.07 | 0.28 |
| 3 | 1.0207 | 799.0 | 90.76 92.07 86.90 90.27 | 3.10 | 0.27 |
| 4 | 1.0202 | 797.8 | 89.50 89.45 90.87 90.18 | 0.87 | 0.57 |
| 5 | 1.0021 | 782.7 | 89.58 91.61 88.07 90.74 | 1.93 | 0.10 |
| 6 | 1.0191 | 797.8 | 88.84 89.73 91.04 90.39 | 1.16 | 0.40 |
| 7 | 1.0093 | 798.6 | 89.13 88.53 91.21 91.13 | 1.47 | 0.14 |
| 8 | 1.0219 | 796.7 | 85.10 95.44 87.64 91.83 | 5.44 | 0.16 |
| 9 | 1.0298 | 797.3 | 87.48 91.20 87.18 94.14 | 4.14 | 0.35 |
| 10 | 1.0372 | 802.1 | 92.22 87.86 87.95 91.98 | 2.22 | 0.20 |

Worst 9.07 deg (sample 2), 4.5 times the limit; 6 of 10 samples over 2 deg. Without mismatch
the error is 0.61 deg at tt, 0.64 at ss, 0.39 at ff (`--samples 0` runs of the same date).

**Cause:** the four buf_cml2cmos, not the ring. The ring's own spacings (zero crossings of the
pairs the buffers compare, quad_ring_error_deg) stay within 0.57 deg in every sample. A
buffer's rising edge comes about 285 ps (82 deg at 800 MHz) after its input pair crosses, so a
few per cent of spread is degrees: 24 buffers, each with its own mismatch, on one pair of
ideal 0 ... 1.45 V inputs with 300 ps edges (development run build/quad/dev/mc, tt, seed 7)
spread 274.7 ... 293.9 ps, sigma 4.9 ps = 1.4 deg a buffer. Delay moved by 10 mV on one gate
(build/quad/dev/bufsens2, tt): the input NMOS on in_p (XMI1, 1.5/0.15) 2.1 ps, the first
inverter's PMOS (XA1P, 0.6/0.15) 1.0 ps, the second inverter's NMOS (XB1N, 0.8/0.15) 0.8 ps,
the output PMOS (XC1P) 0.6 ps, the rest 0.4 ps or less. Small devices in a slow, ratioed level
shift (the weak PMOS latch against the NMOS pair, then a skewed first inverter).

**Not tried:** larger input pair and first inverters, or a shorter buffer delay. The row is a
stretch row; this note records the cause only.

**Also seen:** in two samples the frequency moved inside the measurement window while the
spacings stayed (largest change between the window's halves 0.12 deg): sample 5 fell from 799
to 780 MHz between 26 and 35 ns, sample 6 from 801 to 788 MHz after 60 ns, where the ring's
peak level (vring) rose 27 mV over the window; sample 1 moved under 2 MHz and 3 mV. The
regulator had not settled in those samples 70 ns after the ring's start; not looked into.
