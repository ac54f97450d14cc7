* osc_div_behav: behavioural oscillator and divider for the loop bench's settling run (the
* two-run form of the locked-loop check). Bench-only: never part of the IP. Its parameters
* are fitted by benches/loop.py to the transistor oscillator at the same corner (run char_*):
*   f = fc + k1 (vint - vc) + k2 (vint - vc)^2 + kvp (vp - vmid)      (Hz)
* The phase is counted in oscillator cycles on a 1 F node; the divider's output rises each time
* the phase passes a multiple of ndiv (ph0 sets the first one), with an edge of about 100 ps.
.subckt osc_div_behav vint vp vmid div vss fc=800e6 vc=0.9 k1=500e6 k2=0 kvp=150e6 ndiv=16
+ vhi=1.8
Bph vss ph I = fc + k1*(V(vint)-vc) + k2*(V(vint)-vc)*(V(vint)-vc) + kvp*(V(vp)-V(vmid))
Cph ph vss 1
Bdiv div vss V = vhi/2*(1 + tanh(40*sin(2*pi*V(ph)/ndiv)))
.ends osc_div_behav
