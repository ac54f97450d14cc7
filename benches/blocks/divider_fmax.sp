divider_fmax: highest clk frequency at which the divider still divides by N (N = 16 and N = 8)
* clk: pulse source (40 ps edges) through 50 ohm into a kit sky130_fd_sc_hd__buf_2, as in divider_n.sp;
* div loaded with a kit gate plus 5 fF of wire. For each N the clock frequency steps up from 1.0 GHz
* in 0.2 GHz steps, then 0.1 GHz below the first failure; a step passes when div's first four periods (after the first edge) are each
* N clk periods within a quarter period. The sweep stops at the failure (0.1 GHz resolution).
* Prints fmax_n16, fmax_n8 = last passing frequency (Hz), ffail_n16, ffail_n8 = first failing one.
* Run: benches/sim_block.sh benches/blocks/divider_fmax.sp tt|ss|ff (results: analog/divider.spice).
* The kit's standard cells come with the models (benches/sim_block.sh, signoff's [spice] include).
.include $ROOT/analog/divider.spice
.param fclk=800e6 tclk={1/fclk} b0=0 b1=0 b2=0 b3=0 b4=1
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0.3n 40p 40p {tclk/2-40p} {tclk})
Rs clks clka 50
Xbuf clka 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Vrst rst_b 0 pwl(0 0 2n 0 2.05n {vdd})
Vn0 n0 0 {vdd*b0}
Vn1 n1 0 {vdd*b1}
Vn2 n2 0 {vdd*b2}
Vn3 n3 0 {vdd*b3}
Vn4 n4 0 {vdd*b4}
Xdiv vdd 0 clk n0 n1 n2 n3 n4 rst_b div divider
Xload div 0 0 vdd vdd nc_load sky130_fd_sc_hd__buf_2 ; kit gate at the PFD input
Cwire div 0 5f ; wire load estimate to the PFD
.options method=trap
.save v(vdd) v(div)
.control
op
let vtmp = v(vdd)
let vhtmp = v(vdd)/2
set vddv = "$&vtmp"
set vh = "$&vhtmp"
setplot const
let nlist = vector(2)
let nlist[0] = 16
let nlist[1] = 8
let k = 0
let fstart = 1.0e9
while k < 2
  let nn = nlist[k]
  if nn = 16
    alter vn3 dc = 0
    alter vn4 dc = $vddv
  else
    alter vn3 dc = $vddv
    alter vn4 dc = 0
  end
  let f = fstart
  let fpass = 0
  let ffail = 0
  let fstep = 0.2e9
  let done = 0
  while done = 0
    let tc = 1/f
    let pw = tc/2-40e-12
    alter @vclk[pulse] = [ 0 $vddv 0.3e-9 40e-12 40e-12 $&pw $&tc ]
    let tstep = tc/40
    let tstop = 2.5e-9 + (6*nn+2)*tc
    tran $&tstep $&tstop 0 $&tstep
    let t1 = 0
    let t2 = 0
    let t5 = 0
    meas tran t1 when v(div)=$vh rise=1
    meas tran t2 when v(div)=$vh rise=2
    meas tran t5 when v(div)=$vh rise=5
    let ok = 1
    if t1 = 0
      let ok = 0
    end
    if t5 = 0
      let ok = 0
    end
    let r1 = (t2-t1)/tc
    let r2 = (t5-t2)/tc/3
    if abs(r1-nn) > 0.25
      let ok = 0
    end
    if abs(r2-nn) > 0.25
      let ok = 0
    end
    echo "f = $&f N = $&nn ratio1 = $&r1 ratio3 = $&r2 ok = $&ok"
    if ok = 1
      let fpass = f
      let f = f + fstep
      if ffail > 0
        let done = 1
      end
    else
      let ffail = f
      let f = f - 0.1e9
      if fstep < 0.15e9
        let done = 1
      end
      if f <= fpass
        let done = 1
      end
      let fstep = 0.1e9
    end
    if f > 4.05e9
      let done = 1
    end
  end
  echo "fmax_n$&nn = $&fpass"
  echo "ffail_n$&nn = $&ffail"
  let k = k + 1
end
.endc
.end
