* ngspice_reading/comments.sp: comments as ngspice 45 cuts them (R1..R7 read, 1k each: 7 mA; no R9)
V1 1 0 1
R1 1 0 1k $R9 1 0 1
R2 1 0 1k	$R9 1 0 1
R3 1 0 1k,$R9 1 0 1
R4 1 0 1k;R9 1 0 1
R5 1 0 1k //R9 1 0 1
R6 1 0 1k
+ $ R9 1 0 1
 *R9 1 0 1
#R9 1 0 1
 $R9 1 0 1
R7 1 0 1k
.control
op
print i(v1)
.endc
.end
