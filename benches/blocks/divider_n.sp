divider_n: divide ratio and first-edge count for every N = 8..16 at 800 MHz
* clk: 800 MHz pulse source through 50 ohm into a kit sky130_fd_sc_hd__buf_2 (as lo_i_p feeds it),
* div loaded with a kit gate (~5 fF) plus 5 fF of wire, as at the PFD's input.
* rst_b starts rising at trst = 6.344 ns - (N-8) x 0.1 ns: 0.3 ... 1.1 ns before clk's rise at 6.64 ns,
* so the releases cover both clk phases, clear of the setup window measured below.
* Setup window: N = 8, rst_b released d = 250 ... 50 ps before that clk rise; prints su<d>_first
* (8 when that clk edge still counts as edge 1, 9 when it does not).
* Prints for each N:  n<N>_ratio = div period / clk period (mean of 3 periods),
*   n<N>_first = number of clk rising edges (at the buffer output, 0.9 V) from rst_b's rise up to
*   and including the one that makes div's first rising edge (expected: N),
*   n<N>_lat = time from that clk edge to div's rise (s).
* Also: div_power_n16 (W, divider's own supply, 800 MHz, N = 16) and div_standby_i_clklow,
* div_standby_i_clkhigh (A, rst_b = 0, clk stopped low / high).
* Run: benches/sim_block.sh benches/blocks/divider_n.sp tt|ss|ff (results: analog/divider.spice header).
* The kit's standard cells come with the models (benches/sim_block.sh, signoff's [spice] include).
.include $ROOT/analog/divider.spice
.param fclk=800e6 tclk={1/fclk} trst=10e-9 b0=0 b1=0 b2=0 b3=1 b4=0 clklo=0 clkhi=1
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd} ; the divider's own supply, for its power
Vclk clks 0 pulse({vdd*clklo} {vdd*clkhi} 0.3n 40p 40p {tclk/2-40p} {tclk})
Rs clks clka 50
Xbuf clka 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Vrst rst_b 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Vn0 n0 0 {vdd*b0}
Vn1 n1 0 {vdd*b1}
Vn2 n2 0 {vdd*b2}
Vn3 n3 0 {vdd*b3}
Vn4 n4 0 {vdd*b4}
Xdiv vddd 0 clk n0 n1 n2 n3 n4 rst_b div divider
Xload div 0 0 vdd vdd nc_load sky130_fd_sc_hd__buf_2 ; kit gate at the PFD input (about 5 fF with its pin)
Cwire div 0 5f ; wire load estimate to the PFD
.options method=trap
.save v(vdd) v(clk) v(div) v(rst_b) i(Vddd)
.control
alterparam trst=6.344e-09
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
tran 20p 6.1096e-08 0 20p
let vh = v(vdd)[0]/2
let tr1 = 0
let td1 = 0
let td4 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=6.344e-09
meas tran td1 when v(div)=$&vh rise=1
meas tran td4 when v(div)=$&vh rise=4
let ratio = (td4-td1)/3/1.25e-09
let first = floor((td1-tc1)/1.25e-09)+1
let lat = td1-tc1-(first-1)*1.25e-09
echo "n8_ratio = $&ratio"
echo "n8_first = $&first"
echo "n8_lat = $&lat"
alterparam trst=6.244e-09
alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
tran 20p 6.7483e-08 0 20p
let vh = v(vdd)[0]/2
let tr1 = 0
let td1 = 0
let td4 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=6.244e-09
meas tran td1 when v(div)=$&vh rise=1
meas tran td4 when v(div)=$&vh rise=4
let ratio = (td4-td1)/3/1.25e-09
let first = floor((td1-tc1)/1.25e-09)+1
let lat = td1-tc1-(first-1)*1.25e-09
echo "n9_ratio = $&ratio"
echo "n9_first = $&first"
echo "n9_lat = $&lat"
alterparam trst=6.144e-09
alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
tran 20p 7.387e-08 0 20p
let vh = v(vdd)[0]/2
let tr1 = 0
let td1 = 0
let td4 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=6.144e-09
meas tran td1 when v(div)=$&vh rise=1
meas tran td4 when v(div)=$&vh rise=4
let ratio = (td4-td1)/3/1.25e-09
let first = floor((td1-tc1)/1.25e-09)+1
let lat = td1-tc1-(first-1)*1.25e-09
echo "n10_ratio = $&ratio"
echo "n10_first = $&first"
echo "n10_lat = $&lat"
alterparam trst=6.044e-09
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
tran 20p 8.0257e-08 0 20p
let vh = v(vdd)[0]/2
let tr1 = 0
let td1 = 0
let td4 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=6.044e-09
meas tran td1 when v(div)=$&vh rise=1
meas tran td4 when v(div)=$&vh rise=4
let ratio = (td4-td1)/3/1.25e-09
let first = floor((td1-tc1)/1.25e-09)+1
let lat = td1-tc1-(first-1)*1.25e-09
echo "n11_ratio = $&ratio"
echo "n11_first = $&first"
echo "n11_lat = $&lat"
alterparam trst=5.944e-09
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=1
alterparam b4=0
reset
tran 20p 8.6644e-08 0 20p
let vh = v(vdd)[0]/2
let tr1 = 0
let td1 = 0
let td4 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=5.944e-09
meas tran td1 when v(div)=$&vh rise=1
meas tran td4 when v(div)=$&vh rise=4
let ratio = (td4-td1)/3/1.25e-09
let first = floor((td1-tc1)/1.25e-09)+1
let lat = td1-tc1-(first-1)*1.25e-09
echo "n12_ratio = $&ratio"
echo "n12_first = $&first"
echo "n12_lat = $&lat"
alterparam trst=5.844e-09
alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam b3=1
alterparam b4=0
reset
tran 20p 9.3031e-08 0 20p
let vh = v(vdd)[0]/2
let tr1 = 0
let td1 = 0
let td4 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=5.844e-09
meas tran td1 when v(div)=$&vh rise=1
meas tran td4 when v(div)=$&vh rise=4
let ratio = (td4-td1)/3/1.25e-09
let first = floor((td1-tc1)/1.25e-09)+1
let lat = td1-tc1-(first-1)*1.25e-09
echo "n13_ratio = $&ratio"
echo "n13_first = $&first"
echo "n13_lat = $&lat"
alterparam trst=5.744e-09
alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=0
reset
tran 20p 9.9418e-08 0 20p
let vh = v(vdd)[0]/2
let tr1 = 0
let td1 = 0
let td4 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=5.744e-09
meas tran td1 when v(div)=$&vh rise=1
meas tran td4 when v(div)=$&vh rise=4
let ratio = (td4-td1)/3/1.25e-09
let first = floor((td1-tc1)/1.25e-09)+1
let lat = td1-tc1-(first-1)*1.25e-09
echo "n14_ratio = $&ratio"
echo "n14_first = $&first"
echo "n14_lat = $&lat"
alterparam trst=5.644e-09
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=0
reset
tran 20p 1.05805e-07 0 20p
let vh = v(vdd)[0]/2
let tr1 = 0
let td1 = 0
let td4 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=5.644e-09
meas tran td1 when v(div)=$&vh rise=1
meas tran td4 when v(div)=$&vh rise=4
let ratio = (td4-td1)/3/1.25e-09
let first = floor((td1-tc1)/1.25e-09)+1
let lat = td1-tc1-(first-1)*1.25e-09
echo "n15_ratio = $&ratio"
echo "n15_first = $&first"
echo "n15_lat = $&lat"
alterparam trst=5.544e-09
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
reset
tran 20p 1.12192e-07 0 20p
let vh = v(vdd)[0]/2
let tr1 = 0
let td1 = 0
let td4 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=5.544e-09
meas tran td1 when v(div)=$&vh rise=1
meas tran td4 when v(div)=$&vh rise=4
let ratio = (td4-td1)/3/1.25e-09
let first = floor((td1-tc1)/1.25e-09)+1
let lat = td1-tc1-(first-1)*1.25e-09
echo "n16_ratio = $&ratio"
echo "n16_first = $&first"
echo "n16_lat = $&lat"
meas tran ivdd avg i(Vddd) from=3.2192e-08 to=1.12192e-07
let pwr = -ivdd*vh*2
echo "div_power_n16 = $&pwr"
alterparam trst=6.369e-09
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
tran 20p 2.0369e-08 0 20p
let vh = v(vdd)[0]/2
let td1 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=5.969e-09
meas tran td1 when v(div)=$&vh rise=1
let first = floor((td1-tc1)/1.25e-09)+1
let dd = tc1-tr1
echo "su250_first = $&first"
echo "su250_rst_to_clk = $&dd"
alterparam trst=6.419e-09
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
tran 20p 2.0419e-08 0 20p
let vh = v(vdd)[0]/2
let td1 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=6.019e-09
meas tran td1 when v(div)=$&vh rise=1
let first = floor((td1-tc1)/1.25e-09)+1
let dd = tc1-tr1
echo "su200_first = $&first"
echo "su200_rst_to_clk = $&dd"
alterparam trst=6.469e-09
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
tran 20p 2.0469e-08 0 20p
let vh = v(vdd)[0]/2
let td1 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=6.069e-09
meas tran td1 when v(div)=$&vh rise=1
let first = floor((td1-tc1)/1.25e-09)+1
let dd = tc1-tr1
echo "su150_first = $&first"
echo "su150_rst_to_clk = $&dd"
alterparam trst=6.494e-09
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
tran 20p 2.0494e-08 0 20p
let vh = v(vdd)[0]/2
let td1 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=6.094e-09
meas tran td1 when v(div)=$&vh rise=1
let first = floor((td1-tc1)/1.25e-09)+1
let dd = tc1-tr1
echo "su125_first = $&first"
echo "su125_rst_to_clk = $&dd"
alterparam trst=6.519e-09
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
tran 20p 2.0519e-08 0 20p
let vh = v(vdd)[0]/2
let td1 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=6.119e-09
meas tran td1 when v(div)=$&vh rise=1
let first = floor((td1-tc1)/1.25e-09)+1
let dd = tc1-tr1
echo "su100_first = $&first"
echo "su100_rst_to_clk = $&dd"
alterparam trst=6.544e-09
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
tran 20p 2.0544e-08 0 20p
let vh = v(vdd)[0]/2
let td1 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=6.144e-09
meas tran td1 when v(div)=$&vh rise=1
let first = floor((td1-tc1)/1.25e-09)+1
let dd = tc1-tr1
echo "su75_first = $&first"
echo "su75_rst_to_clk = $&dd"
alterparam trst=6.569e-09
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
tran 20p 2.0569e-08 0 20p
let vh = v(vdd)[0]/2
let td1 = 0
let tc1 = 0
meas tran tr1 when v(rst_b)=$&vh rise=1
meas tran tc1 when v(clk)=$&vh rise=1 td=6.169e-09
meas tran td1 when v(div)=$&vh rise=1
let first = floor((td1-tc1)/1.25e-09)+1
let dd = tc1-tr1
echo "su50_first = $&first"
echo "su50_rst_to_clk = $&dd"
* standby: clock stopped high, then low; rst_b low throughout
alterparam trst=1
alterparam clklo=0
alterparam clkhi=0
reset
tran 20p 20n 0 20p
meas tran istb avg i(Vddd) from=15n to=20n
let istb = -istb
echo "div_standby_i_clklow = $&istb"
alterparam clklo=1
alterparam clkhi=1
reset
tran 20p 20n 0 20p
meas tran istb avg i(Vddd) from=15n to=20n
let istb = -istb
echo "div_standby_i_clkhigh = $&istb"
.endc
.end
