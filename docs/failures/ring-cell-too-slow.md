# The ring cell could not reach the band plan's top frequency

**Seen:** the first cut of `ring_cell` (NMOS input pair, PMOS cross-coupled latch, no other
pull-up, TGs between cells) topped out at 503 MHz at tt and 368 MHz at ss 125 °C in the vco
bench (vring 1.45 V), against ≥ 880 MHz needed at ss 125 °C. A lumped four-cell ring with the
TGs shorted and no load ran at about 700 MHz at tt and 515 MHz at ss: the cell itself was the
limit, not the TGs or the bank.

**Cause:** each rising output needs the input NMOS to overpower a fully-on latch PMOS while its
gate rises slowly through the previous TG, so the cell switches only when its input is near
1.1 V of the 1.45 V swing; SKY130's PMOS thresholds leave little overdrive at 1.45 V.

**Fix:** a PMOS input pair in each cell, driven by the opposite input, so each side is a
CMOS inverter with the cross-coupled latch still sharpening the edge. Result (vco bench,
schematic): fastest band's top 1155 MHz at tt, 926 MHz at ss 125 °C, 933 MHz at ss −40 °C;
slowest band's bottom 260 MHz at ff −40 °C. The tuning stays the TGs' (section 4.1.3 of
"Fully-Integrated DLL/PLL-Based CMOS Frequency Synthesizers for Wireless Systems").

**Left over:** Kvi is steep (about 1.3 GHz/V at 800 MHz, tt) and S-shaped, and each band spans
about 4:1, so the bank shifts the bands by only about 5% each (see the README's open items).
