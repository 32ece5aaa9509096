* dilaro_cmlbuf: small-signal input capacitance of one input at 4 GHz (AC)
* Bench sources: inputs biased at the tank common mode 0.95 V (the pair balanced, where the Miller part
* is largest); AC 1 V on inp with inn held; ideal 50 uA into ibias; 50 fF loads per output.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Ib vdd ibias dc 50u
Vip inp 0 dc 0.95 ac 1
Vin inn 0 dc 0.95
Xb vdd 0 ibias inp inn outp outn dilaro_cmlbuf
Clp outp 0 50f
Cln outn 0 50f
.ac lin 1 4e9 4e9
.control
run
let y = -i(vip)
let cin = imag(y)/(2*pi*4e9)*1e15
echo "cmlbuf_cin_ff = $&cin"
.endc
.end
