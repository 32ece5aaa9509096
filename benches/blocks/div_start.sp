Dilaro divider chain: falls into the right count from any power-up state (no reset pin)
* Six copies of the chain dilaro_presc45 -> dilaro_cml2cmos -> dilaro_counters (+ dilaro_div2 on
* fb) run side by side from one ideal differential sine (4.0625 GHz, 0.5 V peak each side, 0.9 V
* common mode) and one ideal 50 uA bias each. Each copy starts (.ic, released after the initial
* operating point) from its own state of the program counter (Q1 Q2 Q3, including both states of
* the plain Johnson counter's parasitic loop, 010 and 101) and of the prescaler (A B C, both latches
* of each flip-flop set alike, including the inserted divide-by-5 states and the unused 111 and
* 101 ones), with sel26 = 1 for the first three and 0 for the last three:
*   s1: counters 010, prescaler 000, sel26 = 1 (N = 26)
*   s2: counters 101, prescaler 111, sel26 = 1 (N = 26)
*   s3: counters 111, prescaler 101, sel26 = 1 (N = 26)
*   s4: counters 000, prescaler 010, sel26 = 0 (N = 25)
*   s5: counters 011, prescaler 011, sel26 = 0 (N = 25)
*   s6: counters 110, prescaler 001, sel26 = 0 (N = 25)
* For each copy it prints the deviation from N / fin of each of its first twelve fb periods
* (ps) and settled_at, the first period from which every later one of the twelve is within 1 ps.
* Bench stand-ins: ideal sine for the tank, ideal 50 uA into ibias, ideal sel26 levels, 10 fF for
* each PFD input.
.include header.spice
.include cells.spice
.param fin=4.0625e9 amp=0.5
Vdd vdd 0 {vdd}
Vinp inp 0 sin(0.9 {amp} {fin} 0 0 0)
Vinn inn 0 sin(0.9 {amp} {fin} 0 0 180)
Vs1 selhi 0 {vdd}
Vs0 sello 0 0
* ---- copy s1 ----
Ib1 vdd ib1 50u
Xp1 vdd 0 ib1 inp inn mc1 op1 on1 0 dilaro_presc45
Xc1 vdd 0 vdd op1 on1 clk1 dilaro_cml2cmos
Xn1 vdd 0 clk1 selhi mc1 fb1 0 dilaro_counters
Xd1 vdd 0 fb1 fbc1 0 dilaro_div2
Cpfd1 fb1 0 10f
* ---- copy s2 ----
Ib2 vdd ib2 50u
Xp2 vdd 0 ib2 inp inn mc2 op2 on2 0 dilaro_presc45
Xc2 vdd 0 vdd op2 on2 clk2 dilaro_cml2cmos
Xn2 vdd 0 clk2 selhi mc2 fb2 0 dilaro_counters
Xd2 vdd 0 fb2 fbc2 0 dilaro_div2
Cpfd2 fb2 0 10f
* ---- copy s3 ----
Ib3 vdd ib3 50u
Xp3 vdd 0 ib3 inp inn mc3 op3 on3 0 dilaro_presc45
Xc3 vdd 0 vdd op3 on3 clk3 dilaro_cml2cmos
Xn3 vdd 0 clk3 selhi mc3 fb3 0 dilaro_counters
Xd3 vdd 0 fb3 fbc3 0 dilaro_div2
Cpfd3 fb3 0 10f
* ---- copy s4 ----
Ib4 vdd ib4 50u
Xp4 vdd 0 ib4 inp inn mc4 op4 on4 0 dilaro_presc45
Xc4 vdd 0 vdd op4 on4 clk4 dilaro_cml2cmos
Xn4 vdd 0 clk4 sello mc4 fb4 0 dilaro_counters
Xd4 vdd 0 fb4 fbc4 0 dilaro_div2
Cpfd4 fb4 0 10f
* ---- copy s5 ----
Ib5 vdd ib5 50u
Xp5 vdd 0 ib5 inp inn mc5 op5 on5 0 dilaro_presc45
Xc5 vdd 0 vdd op5 on5 clk5 dilaro_cml2cmos
Xn5 vdd 0 clk5 sello mc5 fb5 0 dilaro_counters
Xd5 vdd 0 fb5 fbc5 0 dilaro_div2
Cpfd5 fb5 0 10f
* ---- copy s6 ----
Ib6 vdd ib6 50u
Xp6 vdd 0 ib6 inp inn mc6 op6 on6 0 dilaro_presc45
Xc6 vdd 0 vdd op6 on6 clk6 dilaro_cml2cmos
Xn6 vdd 0 clk6 sello mc6 fb6 0 dilaro_counters
Xd6 vdd 0 fb6 fbc6 0 dilaro_div2
Cpfd6 fb6 0 10f
.ic v(xn1.q1b)=1.8 v(xn1.q2b)=0 v(xn1.q3b)=1.8 v(xp1.m1p)=1.4 v(xp1.m1n)=1.8 v(xp1.ap)=1.4 v(xp1.an)=1.8 v(xp1.m2p)=1.4 v(xp1.m2n)=1.8 v(xp1.bp)=1.4 v(xp1.bn)=1.8 v(xp1.m3p)=1.4 v(xp1.m3n)=1.8 v(xp1.cp)=1.4 v(xp1.cn)=1.8
.ic v(xn2.q1b)=0 v(xn2.q2b)=1.8 v(xn2.q3b)=0 v(xp2.m1p)=1.8 v(xp2.m1n)=1.4 v(xp2.ap)=1.8 v(xp2.an)=1.4 v(xp2.m2p)=1.8 v(xp2.m2n)=1.4 v(xp2.bp)=1.8 v(xp2.bn)=1.4 v(xp2.m3p)=1.8 v(xp2.m3n)=1.4 v(xp2.cp)=1.8 v(xp2.cn)=1.4
.ic v(xn3.q1b)=0 v(xn3.q2b)=0 v(xn3.q3b)=0 v(xp3.m1p)=1.8 v(xp3.m1n)=1.4 v(xp3.ap)=1.8 v(xp3.an)=1.4 v(xp3.m2p)=1.4 v(xp3.m2n)=1.8 v(xp3.bp)=1.4 v(xp3.bn)=1.8 v(xp3.m3p)=1.8 v(xp3.m3n)=1.4 v(xp3.cp)=1.8 v(xp3.cn)=1.4
.ic v(xn4.q1b)=1.8 v(xn4.q2b)=1.8 v(xn4.q3b)=1.8 v(xp4.m1p)=1.4 v(xp4.m1n)=1.8 v(xp4.ap)=1.4 v(xp4.an)=1.8 v(xp4.m2p)=1.8 v(xp4.m2n)=1.4 v(xp4.bp)=1.8 v(xp4.bn)=1.4 v(xp4.m3p)=1.4 v(xp4.m3n)=1.8 v(xp4.cp)=1.4 v(xp4.cn)=1.8
.ic v(xn5.q1b)=1.8 v(xn5.q2b)=0 v(xn5.q3b)=0 v(xp5.m1p)=1.4 v(xp5.m1n)=1.8 v(xp5.ap)=1.4 v(xp5.an)=1.8 v(xp5.m2p)=1.8 v(xp5.m2n)=1.4 v(xp5.bp)=1.8 v(xp5.bn)=1.4 v(xp5.m3p)=1.8 v(xp5.m3n)=1.4 v(xp5.cp)=1.8 v(xp5.cn)=1.4
.ic v(xn6.q1b)=0 v(xn6.q2b)=0 v(xn6.q3b)=1.8 v(xp6.m1p)=1.4 v(xp6.m1n)=1.8 v(xp6.ap)=1.4 v(xp6.an)=1.8 v(xp6.m2p)=1.4 v(xp6.m2n)=1.8 v(xp6.bp)=1.4 v(xp6.bn)=1.8 v(xp6.m3p)=1.8 v(xp6.m3n)=1.4 v(xp6.cp)=1.8 v(xp6.cn)=1.4
.options method=trap
.control
tran 2p 90n 0 4p
let f = 4.0625e9
* ---- s1 ----
let tnom = 26 / f
let k = 1
let settled = 1
while k <= 13
  meas tran tr when v(fb1)=0.9 rise=$&k
  if k > 1
    let dev_ps = (tr - tprev - tnom) * 1e12
    let j = k - 1
    set jj = "$&j"
    echo "s1_period{$jj}_dev_ps = $&dev_ps"
    if abs(dev_ps) > 1
      let settled = k
    end
  end
  let tprev = tr
  let k = k + 1
end
echo "s1_settled_at = $&settled"
* ---- s2 ----
let tnom = 26 / f
let k = 1
let settled = 1
while k <= 13
  meas tran tr when v(fb2)=0.9 rise=$&k
  if k > 1
    let dev_ps = (tr - tprev - tnom) * 1e12
    let j = k - 1
    set jj = "$&j"
    echo "s2_period{$jj}_dev_ps = $&dev_ps"
    if abs(dev_ps) > 1
      let settled = k
    end
  end
  let tprev = tr
  let k = k + 1
end
echo "s2_settled_at = $&settled"
* ---- s3 ----
let tnom = 26 / f
let k = 1
let settled = 1
while k <= 13
  meas tran tr when v(fb3)=0.9 rise=$&k
  if k > 1
    let dev_ps = (tr - tprev - tnom) * 1e12
    let j = k - 1
    set jj = "$&j"
    echo "s3_period{$jj}_dev_ps = $&dev_ps"
    if abs(dev_ps) > 1
      let settled = k
    end
  end
  let tprev = tr
  let k = k + 1
end
echo "s3_settled_at = $&settled"
* ---- s4 ----
let tnom = 25 / f
let k = 1
let settled = 1
while k <= 13
  meas tran tr when v(fb4)=0.9 rise=$&k
  if k > 1
    let dev_ps = (tr - tprev - tnom) * 1e12
    let j = k - 1
    set jj = "$&j"
    echo "s4_period{$jj}_dev_ps = $&dev_ps"
    if abs(dev_ps) > 1
      let settled = k
    end
  end
  let tprev = tr
  let k = k + 1
end
echo "s4_settled_at = $&settled"
* ---- s5 ----
let tnom = 25 / f
let k = 1
let settled = 1
while k <= 13
  meas tran tr when v(fb5)=0.9 rise=$&k
  if k > 1
    let dev_ps = (tr - tprev - tnom) * 1e12
    let j = k - 1
    set jj = "$&j"
    echo "s5_period{$jj}_dev_ps = $&dev_ps"
    if abs(dev_ps) > 1
      let settled = k
    end
  end
  let tprev = tr
  let k = k + 1
end
echo "s5_settled_at = $&settled"
* ---- s6 ----
let tnom = 25 / f
let k = 1
let settled = 1
while k <= 13
  meas tran tr when v(fb6)=0.9 rise=$&k
  if k > 1
    let dev_ps = (tr - tprev - tnom) * 1e12
    let j = k - 1
    set jj = "$&j"
    echo "s6_period{$jj}_dev_ps = $&dev_ps"
    if abs(dev_ps) > 1
      let settled = k
    end
  end
  let tprev = tr
  let k = k + 1
end
echo "s6_settled_at = $&settled"
.endc
.end
