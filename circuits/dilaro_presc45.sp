* dilaro_presc45: not designed yet (stub with the ports of the block table)
.subckt dilaro_presc45 vdd vss ibias inp inn mc outp outn
.ends dilaro_presc45
