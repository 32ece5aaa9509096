Dilaro divider release: dilaro_divsync -> dilaro_presc45 + dilaro_counters, the first fb edge after a reference edge
* Circuit, as the top wires it: dilaro_divsync samples div_rst on the reference's rising edge and drives
* drst (the counters' rst) and prst (the prescaler's rst); the chain dilaro_presc45 -> dilaro_cml2cmos ->
* dilaro_counters, with dilaro_div2 on fb (fb_cnt) and the PFD's fb input as 10 fF.
* Sequence (the logic's, on clk_logic, whose rising edges are the reference's falling edges): the
* divider runs free from the start; div_rst rises 0.5 ns after the reference falling edge at 29.8 ns
* and falls 0.5 ns after the one 12.8 ns later (one clk_logic cycle), at 43.1 ns; the releasing edge is
* the reference rising edge after that, at 45.8 ns. With hold = 1, div_rst is high from the start
* instead (a long hold, as at en_core = 0 or in standby, with the tank running; a copy with hold = 1,
* N = 25 only, at tt, run build/runs/divrel3-hold1-tt, released within 1 ps of the pulse's figures).
* Printed, per case CASE = n25 (3.90625 GHz, sel26 = 0) and n26 (4.0625 GHz, sel26 = 1), for each of
* eight phases of the input sine (0, 45, ..., 315 degrees: the release moved over one input period):
*   CASE_pK_release_to_fb_ps   the first fb rising edge (0.9 V) after the releasing reference edge
*                              (0.9 V), measured from that edge
*   CASE_pK_fb_vs_next_ref_ps  the same less one reference period: the first fb edge against the
*                              next reference rising edge
*   CASE_pK_period_dev_ps      the largest deviation of the three fb periods after the first edge from
*                              N / fin
* and per case: release_to_fb_ps (phase 0), _min_ps, _max_ps, spread_ps (max - min over the phases),
* fb_period_ok (1 when every one of the 24 periods is within a quarter input period of N / fin, so
* that N was counted), period_maxdev_ps; rel_delay_ps (reference edge to drst falling, 0.9 V),
* prst_width_ns (the prescaler's reset pulse); held: fb_held_min_v / fb_held_max_v and mc_held_min_v /
* mc_held_max_v (from 35.1 ns, about 2 ns after drst rises, to the release: both should sit at vdd),
* clk_held_swing_v and presc_held_max_v (the counters' clock, and the prescaler's output difference outp - outn, from
* 1.2 ns after prst rises to its fall: held in 100, outp - outn negative); worst of the phases for each.
* Bench stand-ins (not part of the IP): the tank is an ideal differential sine (0.5 V peak each side,
* 0.9 V common mode), the bias an ideal 50 uA into ibias, sel26 an ideal level, the reference an ideal
* 156.25 MHz clock (30 ps edges), div_rst an ideal level with 100 ps edges (the logic's buf_2 pin);
* the routes on drst and prst as 12 fF each (about 150 um; the top estimates 60 um, 5 fF), the PFD's
* fb input as 10 fF.
.include header.spice
.include cells.spice
.param fin=3.90625e9 amp=0.5 sel=0 ph=0 hold=0
.param tref=1n tper=6.4n
Vdd vdd 0 {vdd}
Vb vddb 0 {vdd}
Ib vddb ibias 50u
Vinp inp 0 sin(0.9 {amp} {fin} 0 0 {ph})
Vinn inn 0 sin(0.9 {amp} {fin} 0 0 {ph+180})
Vsel sel26 0 {sel*vdd}
Vref ref 0 pulse(0 {vdd} {tref} 30p 30p 3.17n {tper})
* div_rst: up 0.5 ns after the reference falling edge at tref + 30 ps + 3.17 ns + 4 periods, down two
* periods later (100 ps edges centred there)
.param tr0={tref+0.03n+3.17n+0.015n+4*tper+0.5n-0.05n}
.param tf0={tr0+2*tper}
Vdr div_rst 0 pwl(0 {hold*vdd} {tr0} {hold*vdd} {tr0+0.1n} {vdd} {tf0} {vdd} {tf0+0.1n} 0)
Xs vdd 0 ref div_rst drst prst dilaro_divsync
Xp vdd 0 ibias inp inn mc outp outn prst dilaro_presc45
Xc vdd 0 vdd outp outn clk dilaro_cml2cmos
Xn vdd 0 clk sel26 mc fb drst dilaro_counters
Xd vdd 0 fb fbcnt div_rst dilaro_div2
* stand-ins: the top's routes on drst and prst, the PFD's fb input
Cdr drst 0 12f
Cpr prst 0 12f
Cpfd fb 0 10f
* maximum step 3.5 ps (73 a period at 3.9 GHz): at 4 ps ngspice stopped at the reference pulse's sixth
* falling edge with a 5e-24 s step (a breakpoint coincidence, whatever the source's delay)
.options method=trap
.control
let vh = 0.9
let tfdr = 1n + 0.03n + 3.17n + 0.015n + 4 * 6.4n + 0.5n + 2 * 6.4n
let tstop = tfdr + 2.7n + 6.4n * 4.3
foreach nc 25 26
  set cs = n{$nc}
  if $nc = 25
    set fv = 3.90625e9
    set sv = 0
  else
    set fv = 4.0625e9
    set sv = 1
  end
  let nn = $nc
  alterparam fin = $fv
  alterparam sel = $sv
  let f = $fv
  let tin = 1 / f
  let tnom = nn / f
  let rmin = 1
  let rmax = 0
  let devmax = 0
  let fbmin = 9
  let fbmax = -9
  let mcmin = 9
  let mcmax = -9
  let cksw = 0
  let pmax = -9
  let rdmax = 0
  let pwmin = 1
  let r0 = 0
  let k = 0
  foreach pd 0 45 90 135 180 225 270 315
    alterparam ph = $pd
    reset
    tran 2p $&tstop 0 3.5p
    * ---- the releasing reference edge, drst's fall, prst's pulse ----
    meas tran trel when v(ref)=$&vh rise=1 td=$&tfdr
    meas tran tdrf when v(drst)=$&vh fall=1 td=$&tfdr
    let tq = tfdr - 1n
    meas tran tprr when v(prst)=$&vh rise=1 td=$&tq
    meas tran tprf when v(prst)=$&vh fall=1 td=$&tprr
    * ---- held: fb and mc from 35.1 ns (drst rises at the reference edge at 33.0 ns, and the counters reach
    * ---- their held state up to 0.35 ns after it at slow) to the release ----
    let ta = tfdr - 8n
    meas tran hfbmin min v(fb) from=$&ta to=$&trel
    meas tran hfbmax max v(fb) from=$&ta to=$&trel
    meas tran hmcmin min v(mc) from=$&ta to=$&trel
    meas tran hmcmax max v(mc) from=$&ta to=$&trel
    * ---- prescaler held: from 1.2 ns after prst rises to its fall ----
    let ta = tprr + 1.2n
    let vpo = v(outp) - v(outn)
    meas tran hpmax max vpo from=$&ta to=$&tprf
    meas tran hckmin min v(clk) from=$&ta to=$&tprf
    meas tran hckmax max v(clk) from=$&ta to=$&tprf
    * ---- the first fb edge and the three periods after it ----
    meas tran tfb1 when v(fb)=$&vh rise=1 td=$&trel
    meas tran tfb2 when v(fb)=$&vh rise=2 td=$&trel
    meas tran tfb3 when v(fb)=$&vh rise=3 td=$&trel
    meas tran tfb4 when v(fb)=$&vh rise=4 td=$&trel
    let r = tfb1 - trel
    let d1 = abs(tfb2 - tfb1 - tnom)
    let d2 = abs(tfb3 - tfb2 - tnom)
    let d3 = abs(tfb4 - tfb3 - tnom)
    let dv = d1
    if d2 > dv
      let dv = d2
    end
    if d3 > dv
      let dv = d3
    end
    let r_ps = r * 1e12
    let nx_ps = (r - 6.4n) * 1e12
    let dv_ps = dv * 1e12
    echo "{$cs}_p{$pd}_release_to_fb_ps = $&r_ps"
    echo "{$cs}_p{$pd}_fb_vs_next_ref_ps = $&nx_ps"
    echo "{$cs}_p{$pd}_period_dev_ps = $&dv_ps"
    if k = 0
      let r0 = r
    end
    if r < rmin
      let rmin = r
    end
    if r > rmax
      let rmax = r
    end
    if dv > devmax
      let devmax = dv
    end
    if hfbmin < fbmin
      let fbmin = hfbmin
    end
    if hfbmax > fbmax
      let fbmax = hfbmax
    end
    if hmcmin < mcmin
      let mcmin = hmcmin
    end
    if hmcmax > mcmax
      let mcmax = hmcmax
    end
    if hckmax - hckmin > cksw
      let cksw = hckmax - hckmin
    end
    if hpmax > pmax
      let pmax = hpmax
    end
    if tdrf - trel > rdmax
      let rdmax = tdrf - trel
    end
    if tprf - tprr < pwmin
      let pwmin = tprf - tprr
    end
    let k = k + 1
  end
  let ok = 0
  if devmax < tin / 4
    let ok = 1
  end
  let r0_ps = r0 * 1e12
  let rmin_ps = rmin * 1e12
  let rmax_ps = rmax * 1e12
  let spread_ps = (rmax - rmin) * 1e12
  let devmax_ps = devmax * 1e12
  let rd_ps = rdmax * 1e12
  let pw_ns = pwmin * 1e9
  echo "{$cs}_release_to_fb_ps = $&r0_ps"
  echo "{$cs}_release_to_fb_min_ps = $&rmin_ps"
  echo "{$cs}_release_to_fb_max_ps = $&rmax_ps"
  echo "{$cs}_spread_ps = $&spread_ps"
  echo "{$cs}_fb_period_ok = $&ok"
  echo "{$cs}_period_maxdev_ps = $&devmax_ps"
  echo "{$cs}_rel_delay_ps = $&rd_ps"
  echo "{$cs}_prst_width_ns = $&pw_ns"
  echo "{$cs}_fb_held_min_v = $&fbmin"
  echo "{$cs}_fb_held_max_v = $&fbmax"
  echo "{$cs}_mc_held_min_v = $&mcmin"
  echo "{$cs}_mc_held_max_v = $&mcmax"
  echo "{$cs}_clk_held_swing_v = $&cksw"
  echo "{$cs}_presc_held_max_v = $&pmax"
end
.endc
.end
