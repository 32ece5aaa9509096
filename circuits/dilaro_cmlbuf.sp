* dilaro_cmlbuf: not designed yet (stub with the ports of the block table)
.subckt dilaro_cmlbuf vdd vss ibias inp inn outp outn
.ends dilaro_cmlbuf
