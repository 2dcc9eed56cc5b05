fd block deck fd_sw_clear: timing of fd_sw's catcher clear against its word registers, tt unless --corner
* What it measures: fd_sw alone, clk_word (500 MHz, 20 ps edges behind 500 ohm), fd_en high, one
* 40 ps up pulse inside the first word and one 60 ps up pulse that starts 25 ps after the second
* rising edge of clk_word, inside the clear; outputs loaded with 2 fF each. Prints, from the
* second rising edge of clk_word (vdd/2 crossings): capture_ps = when the registers' local clock
* ckw rises, clear_start_ps and clear_end_ps = when clrn falls and rises (the catchers are held cleared in between),
* clear_width_ps, and up_word2 / up_word3 = fd_up read 50 ps before the second and third rising
* edges (the first pulse must read 1 in word 2; the one that overlaps the clear must read 1 in
* word 3).
* Needs no .nodeset/.ic.
Vdd vdd 0 {vdd}
Vclkw s_clkw 0 pulse(0 {vdd} 105p 20p 20p 980p 2000p)
Rclkw s_clkw clk_word 500
Ven s_en 0 {vdd}
Ren s_en en 500
Vup s_up 0 pwl(0 0 990p 0 1010p {vdd} 1030p {vdd} 1050p 0 2130p 0 2150p {vdd} 2190p {vdd} 2210p 0)
Rup s_up up 500
Vdn s_dn 0 0
Rdn s_dn dn 500
XW up dn en clk_word fu fdn frst vdd 0 fd_sw
Cfu fu 0 {2e-15*cap_scale}
Cfd fdn 0 {2e-15*cap_scale}
.control
tran 0.5p 6.3n 0 1p
meas tran tclk when v(clk_word)=0.35 rise=2
meas tran tc1 when v(xw.clrn)=0.35 fall=2
meas tran tc2 when v(xw.clrn)=0.35 rise=2
meas tran tm when v(xw.ckw)=0.35 rise=2
meas tran fu2 find v(fu) at=4.065n
meas tran fu3 find v(fu) at=6.065n
let capture_ps = (tm - tclk)*1e12
let clear_start_ps = (tc1 - tclk)*1e12
let clear_end_ps = (tc2 - tclk)*1e12
let clear_width_ps = (tc2 - tc1)*1e12
let up_word2 = fu2 gt 0.35
let up_word3 = fu3 gt 0.35
echo capture_ps = $&capture_ps
echo clear_start_ps = $&clear_start_ps
echo clear_end_ps = $&clear_end_ps
echo clear_width_ps = $&clear_width_ps
echo up_word2 = $&up_word2
echo up_word3 = $&up_word3
echo skacq_run_complete
.endc
.end
