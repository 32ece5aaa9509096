Dilaro divide-by-two (dilaro_div2) at 156.25 MHz
* clk is an ideal CMOS square of 156.25 MHz (the reference, a bench stand-in), 0 to vdd, 50 ps
* edges; q drives 20 fF (a stand-in for the logic's input pin and its route). After 20 ns the
* deck measures over 16 q periods: the mean q period against 2 / fclk (12.8 ns) and its largest
* single deviation, the q duty cycle, the delay from the clk rising edge (0.9 V) to q (0.9 V), and
* the supply current. The start state is left to the simulator's operating point; a divide-by-two
* has no wrong state, only a phase.
.include header.spice
.include cells.spice
.param fclk=156.25e6
Vd vdd2 0 {vdd}
Vck clk 0 pulse(0 {vdd} 1n 50p 50p {0.5/fclk-50p} {1/fclk})
Xd vdd2 0 clk q 0 dilaro_div2
Cload q 0 20f
.options method=trap
.tran 5p 240n 0 10p
.control
run
let tnom = 2 / 156.25e6
let tw0 = 20e-9
let k = 1
let errmax = 0
while k <= 17
  meas tran tr when v(q)=0.9 rise=$&k td=$&tw0
  if k = 1
    let tfirst = tr
  else
    let err = abs(tr - tprev - tnom)
    if err > errmax
      let errmax = err
    end
  end
  let tprev = tr
  let k = k + 1
end
let tmean_ns = (tprev - tfirst) / 16 * 1e9
let errmax_ps = errmax * 1e12
meas tran tf when v(q)=0.9 fall=1 td=$&tfirst
let duty = (tf - tfirst) / tnom
let tq = tfirst - 1.5e-9
meas tran tc when v(clk)=0.9 rise=1 td=$&tq
let clk_to_q_ps = (tfirst - tc) * 1e12
meas tran idd avg i(vd) from=$&tw0 to=$&tprev
let i_ua = -idd * 1e6
echo "div2_period_mean_ns = $&tmean_ns"
echo "div2_period_maxdev_ps = $&errmax_ps"
echo "div2_duty = $&duty"
echo "div2_clk_to_q_ps = $&clk_to_q_ps"
echo "div2_i_ua = $&i_ua"
.endc
.end
