Dilaro divider chain: maximum input frequency at the minimum and the nominal input amplitude
* The chain dilaro_presc45 -> dilaro_cml2cmos -> dilaro_counters (with dilaro_div2 on fb) is driven
* by an ideal differential sine of 0.25 V peak each side (the specified minimum tank swing), then of
* 0.5 V (the tank's nominal swing), 0.9 V common mode, with sel26 = 1 (N = 26: two of the six prescaler cycles per fb period are
* divide-by-5, so both moduli and the mc loop are exercised).
* A frequency passes when, after 15 ns of settling, the window of the next ten nominal fb periods
* (10 N / fin) holds exactly ten fb rising edges and each of the nine periods between them is
* within 1 ps of N / fin. Edges are counted from the sampled waveform first, so that a divider that
* stops or miscounts is a fail and not a failed measurement.
* The search: 3.85 and 4.15 GHz (the specified range) are checked, then fin rises from 4.25 GHz in
* 0.25 GHz steps to the first fail (at most 7 GHz), and the last pass and first fail are bisected
* to 25 MHz. Printed for each amplitude (a250mv_, a500mv_): pass flags at 3.85 and 4.15 GHz, fmax_ghz (the highest passing frequency
* found; 7 means the search reached its 7 GHz cap) and ffail_ghz (the lowest failing frequency above
* it; 0 when none was found below the cap).
* Bench stand-ins: ideal sine for the tank, ideal 50 uA into ibias, ideal sel26 level, 10 fF for
* the PFD's fb input.
.include header.spice
.include cells.spice
.param fin=4e9 amp=0.25 sel=1
Vp vddp 0 {vdd}
Vb vddb 0 {vdd}
Ib vddb ibias 50u
Vinp inp 0 sin(0.9 {amp} {fin} 0 0 0)
Vinn inn 0 sin(0.9 {amp} {fin} 0 0 180)
Vsel sel26 0 {sel*vdd}
Xp vddp 0 ibias inp inn mc outp outn 0 dilaro_presc45
Xc vddp 0 vddp outp outn clk dilaro_cml2cmos
Xn vddp 0 clk sel26 mc fb 0 dilaro_counters
Xd vddp 0 fb fbcnt 0 dilaro_div2
* ideal stand-in for the PFD's fb input
Cpfd fb 0 10f
.options method=trap
.control
foreach av 0.25 0.5
alterparam amp = $av
if $av = 0.25
  set an = a250mv
else
  set an = a500mv
end
let nn = 26
let tw0 = 15e-9
let fcur = 3.85e9
let stage = 0
let flo = 0
let fhi = 0
let pass385 = 0
let pass415 = 0
let done = 0
while done = 0
  alterparam fin = $&fcur
  reset
  let tstop = tw0 + 10.5 * nn / fcur
  let tstep = 4e-12
  tran 2p $&tstop 0 $&tstep
  * ---- count fb rising edges in [tw0, tw0 + 10 N / fin] from the samples ----
  let tw1 = tw0 + 10 * nn / fcur
  let hi = v(fb) gt 0.9
  let inw = (time gt tw0) * (time lt tw1)
  let np = length(hi)
  let up = hi[1,np-1] * (1 - hi[0,np-2]) * inw[1,np-1]
  let nedge = mean(up) * (np - 1)
  let ok = 0
  if abs(nedge - 10) < 0.5
    * ---- nine periods between those ten edges ----
    let ok = 1
    let tnom = nn / fcur
    let k = 1
    while k <= 10
      meas tran tr when v(fb)=0.9 rise=$&k td=$&tw0
      if k > 1
        if abs(tr - tprev - tnom) > 1e-12
          let ok = 0
        end
      end
      let tprev = tr
      let k = k + 1
    end
  end
  let fg = fcur / 1e9
  echo "amp $av V, fin $&fg GHz: $&nedge edges, pass $&ok"
  if stage = 0
    let pass385 = ok
    let fcur = 4.15e9
    let stage = 1
  else
    if stage = 1
      let pass415 = ok
      let flo = fcur
      let fcur = 4.25e9
      let stage = 2
      if ok = 0
        let done = 1
        let fhi = 4.15e9
        let flo = 0
      end
    else
      if stage = 2
        if ok = 1
          let flo = fcur
          let fcur = fcur + 0.25e9
          if fcur > 7.01e9
            let done = 1
            let fhi = 0
          end
        else
          let fhi = fcur
          let stage = 3
          let fcur = (flo + fhi) / 2
        end
      else
        if ok = 1
          let flo = fcur
        else
          let fhi = fcur
        end
        if fhi - flo < 0.03e9
          let done = 1
        else
          let fcur = (flo + fhi) / 2
        end
      end
    end
  end
end
let fmax_ghz = flo / 1e9
let ffail_ghz = fhi / 1e9
echo "{$an}_pass_3p85ghz = $&pass385"
echo "{$an}_pass_4p15ghz = $&pass415"
echo "{$an}_fmax_ghz = $&fmax_ghz"
echo "{$an}_ffail_ghz = $&ffail_ghz"
end
.endc
.end
