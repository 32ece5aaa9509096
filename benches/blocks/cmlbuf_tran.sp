* dilaro_cmlbuf: differential output swing at 4.1 GHz, supply current, output common mode (transient)
* Bench sources (they stand for the neighbours): the tank is an ideal 4.1 GHz differential sine with
* common mode 0.95 V; buffer A sees +-0.5 V a side (1 V differential peak, the oscillator's typical swing),
* buffer B +-0.35 V a side (0.7 V differential peak, the oscillator's weakest band at the slow corner).
* The bias block is an ideal 50 uA source into each ibias; the lane serializer's clock input is 50 fF
* from each output to vss. Each buffer has its own supply source so that its current is measured alone.
.include header.spice
.include cells.spice
.param fin=4.1e9 vcm=0.95
VddA vdda 0 {vdd}
IbA vdda ibiasa dc 50u
VipA inpa 0 sin({vcm} 0.5 {fin} 0 0 0)
VinA inna 0 sin({vcm} 0.5 {fin} 0 0 180)
XbA vdda 0 ibiasa inpa inna outpa outna dilaro_cmlbuf
ClpA outpa 0 50f
ClnA outna 0 50f
VddB vddb 0 {vdd}
IbB vddb ibiasb dc 50u
VipB inpb 0 sin({vcm} 0.35 {fin} 0 0 0)
VinB innb 0 sin({vcm} 0.35 {fin} 0 0 180)
XbB vddb 0 ibiasb inpb innb outpb outnb dilaro_cmlbuf
ClpB outpb 0 50f
ClnB outnb 0 50f
.options method=trap
.tran 1p 5n 0 2p
.control
run
let voa = v(outpa)-v(outna)
let vob = v(outpb)-v(outnb)
meas tran voamax max voa from=3n to=5n
meas tran voamin min voa from=3n to=5n
meas tran vobmax max vob from=3n to=5n
meas tran vobmin min vob from=3n to=5n
meas tran idda avg i(vdda) from=3n to=5n
meas tran iddb avg i(vddb) from=3n to=5n
meas tran vocm avg v(outpa) from=3n to=5n
meas tran vcs avg v(xba.cs) from=3n to=5n
let swa = (voamax-voamin)/2
let swb = (vobmax-vobmin)/2
* the bench's 50 uA ibias source hangs on the buffer's own supply, so idd includes the reference branch
meas tran vsup avg v(vdda) from=3n to=5n
let ima = -idda*1e3
let pmw = -idda*vsup*1e3
echo "cmlbuf_vout_diff_peak_in1v = $&swa"
echo "cmlbuf_vout_diff_peak_in0p7v = $&swb"
echo "cmlbuf_idd_ma = $&ima"
echo "cmlbuf_power_mw = $&pmw"
echo "cmlbuf_out_cm_v = $&vocm"
echo "cmlbuf_tail_node_v = $&vcs"
.endc
.end
