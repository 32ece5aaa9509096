Dilaro divider chain: dilaro_presc45 -> dilaro_cml2cmos -> dilaro_counters (-> dilaro_div2 on fb)
* What it measures, for fin = 3.90625 and 4.0625 GHz with sel26 = 0 and 1 (four runs):
*   the fb period over 20 consecutive periods after 30 ns of settling, against N / fin (N = 25 or
*   26): its mean, and the largest deviation of any single period (ps);
*   the latency of the fb rising edge after the input's rising zero crossing that causes it, split
*   into prescaler (input edge to outp - outn crossing), CML-to-CMOS (to the counters' clk at
*   0.9 V) and counters (clk to fb at 0.9 V);
*   the effective input capacitance of each side (the quadrature part of the fundamental input
*   current over the drive amplitude);
*   the average supply current of each block over the measuring window.
* Bench stand-ins (not part of the IP): the VCO tank is an ideal differential sine, 0.9 V common
* mode, amp peak each side (0.5 V here; benches/blocks/div_fmax.sp uses the 0.25 V minimum); the
* bias block is an ideal 50 uA into ibias; sel26 is an ideal register level; the PFD's fb input
* is a 10 fF capacitor; fb also drives the real dilaro_div2 (fb_cnt), as in the top.
* Each block has its own ideal supply so that its current can be read.
.include header.spice
.include cells.spice
.param fin=3.90625e9 amp=0.5 sel=0
Vp vddp 0 {vdd}
Vc vddc 0 {vdd}
Vn vddn 0 {vdd}
Vd vddd 0 {vdd}
Vb vddb 0 {vdd}
Ib vddb ibias 50u
Vinp inp 0 sin(0.9 {amp} {fin} 0 0 0)
Vinn inn 0 sin(0.9 {amp} {fin} 0 0 180)
Vsel sel26 0 {sel*vdd}
Xp vddp 0 ibias inp inn mc outp outn 0 dilaro_presc45
Xc vddc 0 vddc outp outn clk dilaro_cml2cmos
Xn vddn 0 clk sel26 mc fb 0 dilaro_counters
Xd vddd 0 fb fbcnt 0 dilaro_div2
* ideal stand-in for the PFD's fb input
Cpfd fb 0 10f
.options method=trap
.control
foreach ftag 3906 4062
  if $ftag = 3906
    set fv = 3.90625e9
  else
    set fv = 4.0625e9
  end
  foreach sv 0 1
    set cn = f{$ftag}_s{$sv}
    alterparam fin = $fv
    alterparam sel = $sv
    reset
    let f = $fv
    let nn = 25 + $sv
    let tnom = nn / f
    let tw0 = 30e-9
    let tstop = tw0 + 21.5 * tnom
    let tstep = 4e-12
    tran 2p $&tstop 0 $&tstep
    * ---- fb periods: 21 rising edges after tw0 ----
    let k = 1
    let errmax = 0
    let tfirst = 0
    while k <= 21
      meas tran tr when v(fb)=0.9 rise=$&k td=$&tw0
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
    let tmean = (tprev - tfirst) / 20
    * ---- latency of the last measured fb edge ----
    let tq = tprev - 4 / f
    meas tran tck when v(clk)=0.9 rise=1 td=$&tq
    let vpo = v(outp) - v(outn)
    let tq2 = tck - 4 / f
    meas tran tpo when vpo=0 rise=1 td=$&tq2
    let tin = floor(tpo * f) / f
    let lat_presc = tpo - tin
    let lat_c2c = tck - tpo
    let lat_cnt = tprev - tck
    let lat = tprev - tin
    * ---- input capacitance: quadrature fundamental of the input current ----
    let tend = tw0 + 20 * tnom
    let icp = -i(vinp) * cos(2 * pi * f * time)
    let icn = -i(vinn) * cos(2 * pi * f * time + pi)
    meas tran qcp integ icp from=$&tw0 to=$&tend
    meas tran qcn integ icn from=$&tw0 to=$&tend
    let cinp = 2 * qcp / (tend - tw0) / (2 * pi * f * 0.5)
    let cinn = 2 * qcn / (tend - tw0) / (2 * pi * f * 0.5)
    * ---- supply currents ----
    meas tran ipre avg i(vp) from=$&tw0 to=$&tend
    meas tran ic2c avg i(vc) from=$&tw0 to=$&tend
    meas tran icnt avg i(vn) from=$&tw0 to=$&tend
    meas tran idv2 avg i(vd) from=$&tw0 to=$&tend
    let vsup = mean(v(vddp))
    echo "{$cn}_n = $&nn"
    let tmean_ps = tmean * 1e12
    let tnom_ps = tnom * 1e12
    let errmax_ps = errmax * 1e12
    let lat_ps = lat * 1e12
    let lat_presc_ps = lat_presc * 1e12
    let lat_c2c_ps = lat_c2c * 1e12
    let lat_cnt_ps = lat_cnt * 1e12
    let cinp_ff = cinp * 1e15
    let cinn_ff = cinn * 1e15
    let ipre_ma = -ipre * 1e3
    let ic2c_ma = -ic2c * 1e3
    let icnt_ma = -icnt * 1e3
    let idv2_ma = -idv2 * 1e3
    let p_chain_mw = (ipre_ma + ic2c_ma + icnt_ma) * vsup
    echo "{$cn}_period_mean_ps = $&tmean_ps"
    echo "{$cn}_period_nominal_ps = $&tnom_ps"
    echo "{$cn}_period_maxdev_ps = $&errmax_ps"
    echo "{$cn}_latency_ps = $&lat_ps"
    echo "{$cn}_latency_presc_ps = $&lat_presc_ps"
    echo "{$cn}_latency_c2c_ps = $&lat_c2c_ps"
    echo "{$cn}_latency_counters_ps = $&lat_cnt_ps"
    echo "{$cn}_cin_inp_ff = $&cinp_ff"
    echo "{$cn}_cin_inn_ff = $&cinn_ff"
    echo "{$cn}_i_presc_ma = $&ipre_ma"
    echo "{$cn}_i_c2c_ma = $&ic2c_ma"
    echo "{$cn}_i_counters_ma = $&icnt_ma"
    echo "{$cn}_i_div2_ma = $&idv2_ma"
    echo "{$cn}_p_chain_mw = $&p_chain_mw"
      end
end
.endc
.end
