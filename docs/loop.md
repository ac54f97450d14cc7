# Loop values

The loop's components follow from the oscillator gains measured on the transistor schematic
(`benches/vco.sp` at tt, vp at rest, real bias and regulator), not from the plan's guesses.

## Equations

Pump gain Ix/2π per radian, oscillator gains Kvp, Kvi in Hz/V, N = 16:

    G(s) = [Kvp·Ip·Rp / (1 + s·Rp·Cp) + Kvi·Ii / (s·Cint)] / (N·s)
    fc ≈ Kvp·Ip·Rp / (2π·N)        ωz = Kvi·Ii / (Kvp·Ip·Rp·Cint)        ωp = 1 / (Rp·Cp)

Targets (architecture, design review R1): fc ≈ 1.25 MHz, fz ≈ fc/6, fp ≈ 6·fc, giving a
closed-loop −3 dB bandwidth of about 1.9 MHz and about 66° of margin with the sampling delay.

## Values

| quantity | measured or chosen | source |
|---|---|---|
| Kvp at 800 MHz, tt | 348 MHz/V (band 0, vint 0.9 V, vp 0.8 … 1.0 V) | vco bench (benches/vco.sp), tt, schematic |
| Kvi at 800 MHz, tt | 1334 MHz/V from the five-point table, about 1600 MHz/V locally | vco bench, tt, schematic |
| Ip·Rp | 2π·16·1.25 MHz / 348 MHz/V = 0.36 V | chosen |
| Ip | 64 µA (trim code 5; 0.5 … 2 × by the trim) | cp_prop `unit_m = 16` |
| Rp | 5.6 kΩ: four res_xhigh_po strips, w = 0.69 µm (Rref's width), l = 7.2 µm | cp_prop `rp_l` |
| Cp | 3.75 pF (MIM 43 × 43 µm): fp = 7.5 MHz | cp_prop `cp_w` |
| Cint | 40 pF MIM | cint |
| Ii | 4.0 µA: Kvi·Ii/Cint = ωz·Kvp·Ip·Rp with fz = fc/6 | cp_int `ii_m = 10` |

The oscillator's gains move with corner and band (Kvp 265 MHz/V at ss 125 °C; Kvi 925 …
1540 MHz/V from ss to ff), so the crossover moves with them until the gain trim (R2,
control logic, not built yet) sets Ip per band and channel. The bandwidth and margin rows are
the model bench's, which is not built yet (`signoff/pending`).
