Dilaro divider chain: the working input window (ideal-sine amplitude sweep)
* The chain dilaro_presc45 -> dilaro_cml2cmos -> dilaro_counters (with dilaro_div2 on fb, as in the
* top) is driven by an ideal differential sine of amplitude amp peak each side, 0.9 V common mode
* (the prescaler is AC-coupled, so the common mode does not matter to it), for each case of
* (fin, N): 3.90625 GHz and 4.0625 GHz, N = 25 (sel26 = 0) and 26 (sel26 = 1), four cases named
* n25_f3906 ... n26_f4062 (dilaro/vco.py runs one case a deck by filling in the two foreach lines).
* A point passes when, after 12 ns of settling, the window of the next five nominal fb periods
* (5 N / fin) holds exactly five fb rising edges (counted from the samples, so that a divider that
* stops or miscounts fails rather than failing a measurement) and each of the four periods between
* them is within 1 ps of N / fin.
* The sweep: from 0.30 V down the grid 0.30 0.24 0.20 0.16 0.13 0.10 V to the first fail, and from
* 0.40 V up the grid 0.40 0.60 0.85 1.20 1.50 V to the first fail (the
* grid tops out at 1.5 V: 2.4 V peak at the tank node, beyond any swing the oscillator can make).
* The window is contiguous by construction (each half stops at its first fail). Printed per case:
*   CASE_amp_lo_v       the lowest passing amplitude (V peak each side)
*   CASE_amp_lo_fail_v  the first failing amplitude below it (0 = none down to 0.10 V)
*   CASE_amp_hi_v       the highest passing amplitude
*   CASE_amp_hi_fail_v  the first failing amplitude above it (0 = none up to 1.5 V)
* and one DIV_POINT line per simulated point. A case whose 0.30 V or 0.40 V point fails prints
* amp_lo_v = amp_hi_v = 0 for the half that failed.
* Bench stand-ins (not part of the IP): the tank is an ideal differential sine; the bias block is an
* ideal 50 uA into ibias; sel26 is an ideal register level; the PFD's fb input is a 10 fF capacitor.
.include header.spice
.include cells.spice
.param fin=3.90625e9 amp=0.3 sel=0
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
foreach ftag 3906 4062
 foreach nn 25 26
  set cs = n{$nn}_f{$ftag}
  if $ftag = 3906
    set fv = 3.90625e9
  else
    set fv = 4.0625e9
  end
  set sv = 0
  if $nn = 26
    set sv = 1
  end
  alterparam fin = $fv
  alterparam sel = $sv
  set lo_pass = 0
  set lo_fail = 0
  set hi_pass = 0
  set hi_fail = 0
  foreach half 0 1
    set going = 1
    if $half = 0
      set grid = ( 0.30 0.24 0.20 0.16 0.13 0.10 )
    else
      set grid = ( 0.40 0.60 0.85 1.20 1.50 )
    end
    foreach a $grid
      if $going = 1
        alterparam amp = $a
        reset
        let f = $fv
        let nn = $nn
        let tnom = nn / f
        let tw0 = 12e-9
        let tw1 = tw0 + 5 * tnom
        let tstop = tw0 + 5.5 * tnom
        tran 2p $&tstop 0 4p
        * ---- fb rising edges in [tw0, tw1], counted from the samples ----
        let vhalf = v(vddp)[0] / 2
        let hi = v(fb) gt vhalf
        let inw = (time gt tw0) * (time lt tw1)
        let np = length(hi)
        let up = hi[1,np-1] * (1 - hi[0,np-2]) * inw[1,np-1]
        let nedge = mean(up) * (np - 1)
        let ok = 0
        if abs(nedge - 5) < 0.5
          let ok = 1
          let j = 1
          while j <= 5
            meas tran tr when v(fb)=$&vhalf rise=$&j td=$&tw0
            if j > 1
              if abs(tr - tprev - tnom) > 1e-12
                let ok = 0
              end
            end
            let tprev = tr
            let j = j + 1
          end
        end
        echo "DIV_POINT case=$cs amp=$a edges=$&nedge pass=$&ok"
        if ok = 1
          if $half = 0
            set lo_pass = $a
          else
            set hi_pass = $a
          end
        else
          set going = 0
          if $half = 0
            set lo_fail = $a
          else
            set hi_fail = $a
          end
        end
        destroy all
      end
    end
  end
  echo "{$cs}_amp_lo_v = $lo_pass"
  echo "{$cs}_amp_lo_fail_v = $lo_fail"
  echo "{$cs}_amp_hi_v = $hi_pass"
  echo "{$cs}_amp_hi_fail_v = $hi_fail"
 end
end
.endc
.end
