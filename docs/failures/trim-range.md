# The gain trim cannot reach every channel at every corner (rows bandwidth_low, bandwidth_high)

**Seen (model bench, schematic fits):** after the logic's trim, every channel at the band the
band search keeps: tt 1.91 … 2.21 MHz (met); ff −40 °C 1.93 … 3.16 MHz with ctl_comp's former 20 pF plate and 2.01 … 3.25 MHz on
the final circuit (`signoff sim signoff/pll.toml model --corner ff`, 18:07Z): N = 8 (400 MHz)
locks in band 7 at vint 0.70 V where Kvp is 523 MHz/V and needs 0.35 × the nominal Ip, below
the DAC's lowest code (0.5 ×), and the trim flags the code outside the DAC; ss 125 °C (CI run of
commit 0d83d23, model bench): 1.65 … 2.28 MHz, but at N = 16 (800 MHz, band 0, Kvp
100 MHz/V) the channel needs 2.96 × (17.8 units of the DAC's 18) and the trim's count
difference is only 12, whose quantisation puts the ideal at 20 units: the logic flags the
code outside the DAC although the clamped code 15 gives 1.65 MHz.

**Seen on the drawn core (model bench, fits on the extracted ring core):** the core runs at
about 0.93 of the schematic at ss 125 °C, so 800 MHz now locks at vint 1.253 V in band 0,
higher on the tuning curve, where Kvp is 74 MHz/V (98 on the schematic): N = 16 needs 4.0 × the
nominal Ip, the DAC's top code gives 3 ×, and the bandwidth there is 1.19 MHz against
bandwidth_low's 1.5 (N = 15: 2.99 ×, 1.62 MHz, flagged by the trim). ss rows 1.19 … 2.12 MHz,
margin ≥ 64.1° (CI run of commit ac78258 on a clean clone, model bench at ss). bandwidth_low
is listed in `signoff/pending` with that figure; the cause and the way out are those below.

**Cause:** the bank sets little of the range (review L6), so the low channels lock near the
bottom of the slowest band and the high channels near the top of the fastest, where the small
TG's share of the conductance (Kvp) changes by over 4 : 1; across corners the needed Ip spans
about 0.36 … 4 × (11 : 1) while a linear 4-bit DAC of (F + code) units spans (F + 15)/F.

**Attempts:**
1. Ip = (5 + k)/10 × 64 µA (0.5 … 2 ×), the first loop's DAC: ss needs over 2 × (review L7).
2. Ip = (3 + k) × 10.8 µA (0.5 … 3 ×, analog/cp_prop.spice now): tt met; ff N = 8 and ss N = 16
   out of reach (figures above; model bench runs of the fits at 13:52Z tt and 14:37Z ff).
3. Ip = (2 + k) × 12.8 µA (0.4 … 3.4 ×), worked through with the model on the ff fit: ff N = 8
   comes inside (2 units, 0.4 ×), but ss still needs about 4 ×; not built.

**Way out (not built; with the drawn core the span is 0.35 … 4.0 ×, 11.4 : 1, so the
5-bit DAC below needs a larger unit, about (1 + code) × 8.4 µA: 0.13 … 4.2 ×):** the architecture leaves the trim's width open (trim[k:0]). What the
model bench's tables ask for (the column "Ip/64uA for 1.9 MHz" at the kept band of each
channel): tt 0.58 … 1.78 ×, ss 0.73 … 2.96 ×, ff −40 °C 0.35 … 1.17 × (model sim run of 18:07Z,
final circuit), 0.35 … 2.96 × in all. A linear 5-bit DAC Ip = (1 + code) × 6.48 µA (0.1 × a
step, 0.1 … 3.2 ×, nominal code 9 = 64.8 µA) covers that with one code to spare at each end;
its coarsest step is at the low end, 3 to 4 units for the 0.35 × that ff N = 8 needs, which
leaves the bandwidth within ±14 % of its aim (1.63 … 2.17 MHz for 1.9 MHz). The trim's own
count must then resolve under 10 % at ss N = 16 (a longer window than the count difference of
12 that sets trim_count_quantisation_ss). A DAC with geometric steps (each code about 1.17 ×
the last covers 11 : 1 in 16 codes at 8 % steps) needs a thermometer decoder in the pump. A
larger small TG, so that Kvp at the top of the band does not collapse (the ring cell's comment
has it at 0.22 of the large TG; 1/4 … 1/3 was the plan), narrows what the trim must span but
moves every oscillator row. None of these is built yet.

**Figures after cp_int's follower was mended (model bench, clean-clone CI run of d89661a, ring
core extracted):** ss N = 16 needs 4.01 × (bandwidth 1.18 MHz at the DAC's top code), ss
N = 15 now needs 3.12 × (1.55 MHz at the top code, the row met but the trim flags its code
outside the DAC), ff N = 8 needs 0.37 × (3.00 MHz). The way out above is unchanged.

**The cause above was wrong (third design review, M1).** vp rests at the bias's fixed vmid
(Rp ∥ Cp returns to vmid) while vint roams from about 0.6 to 1.3 V over bands, channels and
corners, so the small TG's overdrive differs from the large TG's by vint − vmid: Kvp/Kvi lies
near the width ratio (0.22 … 0.25) only where vint = vmid. Within tt alone Kvp runs from 518
MHz/V (N = 8, band 0) to 72 MHz/V (N = 16, band 6); at ss the gain is one-sided (−2.2 / +12.5
MHz for ∓0.1 V at vint 1.256 V); at ss −40 °C it is 27 MHz/V at 800 MHz (the review's figures).
The bank's small share of the range (the cause given above) is not what spreads the need; no
DAC width of the kind tried in the three attempts answers it. The fix is to rest vp on vint: Rp
∥ Cp returned to a unity-gain copy of vint at low impedance (`vint_buf`), with the model and the
tuning tables stepping vp about vint.

**A trim outside the DAC (review M2):** where the aim lies outside the DAC the logic now clamps
the code to the nearer end, closes the loop and sets the sticky status bit trim_sat (no
cal_fail); the model's rows judge that clamped loop and print the number of saturated cases
(`model/rows.py` trim_saturated). Before, the sequencer took a trim miss to its fail state and
gave no output at all for ss N = 15, 16 and ff N = 8.

**Figures now (model bench, clean-clone CI run of dadd327, fits on the extracted core, after the
model bench's tuning schedule in passes):** ss N = 16 needs 4.62 × (band 0, vint 1.248 V, Kvp
64 MHz/V; 1.035 MHz at the clamped code 15), ss N = 15 needs 3.38 × (1.42 MHz), ff N = 8 needs
0.36 × (band 7, Kvp 485 MHz/V; 3.03 MHz at code 0); ss −40 °C: N = 9 in band 1 reads 2.67 MHz
with 51.3° at code 1 (fc 1.39 MHz), N = 16 1.54 MHz at code 15. The three attempts above stand;
no fourth was made this round, since the cause is M1's.

**Fixed (vp resting on vint):** Rp ∥ Cp returns to `vint_buf`'s vret (`analog/pll_loop.spice`),
the model takes vp − vret across Rp ∥ Cp and a tuning table in vp − vint, vint's range starts at
0.75 V, and cp_int's Ii is 2.4 µA. In the clean-clone CI run of 7bc2c25 (fits on the extracted
core) no trim saturates at any corner; the rows read −3 dB 1.77 … 2.25 MHz and 60.4° or more at
tt, ss and ff, 1.92 … 2.27 MHz and 63.6° at ss −40 °C, 1.78 … 2.29 MHz and 62.2° at ff 125 °C;
over every band that reaches a channel with the band search's margin, 1.68 … 2.31 MHz and at
least 59.9°. The bandwidth and margin rows have left `signoff/pending`.

