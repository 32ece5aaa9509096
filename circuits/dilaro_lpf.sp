* dilaro_lpf: not designed yet (stub with the ports of the block table)
.subckt dilaro_lpf vdd vss acq preset vpreset vctrl vc3
.ends dilaro_lpf
