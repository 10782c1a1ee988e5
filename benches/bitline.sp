capacitance of a 16-row read bitline of bitcell_8t
* RBL is biased at 0.9 V through 1 GOhm with every read word line low and a checkerboard stored.
* A 1 A AC current at 1 MHz gives the admittance, whose imaginary part is the capacitance that the
* offset bench uses; the real part is the leakage of the read stacks.

Vdd VDD 0 {vdd}
Xrow0 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow1 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow2 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow3 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow4 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow5 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow6 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow7 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow8 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow9 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow10 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow11 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow12 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow13 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow14 0 0 VDD VDD RBL VDD 0 bitcell_8t
Xrow15 0 0 VDD VDD RBL VDD 0 bitcell_8t
.nodeset v(xrow0.q)=1.2 v(xrow0.qb)=0 v(xrow1.q)=0 v(xrow1.qb)=1.2 v(xrow2.q)=1.2 v(xrow2.qb)=0 v(xrow3.q)=0 v(xrow3.qb)=1.2 v(xrow4.q)=1.2 v(xrow4.qb)=0 v(xrow5.q)=0 v(xrow5.qb)=1.2 v(xrow6.q)=1.2 v(xrow6.qb)=0 v(xrow7.q)=0 v(xrow7.qb)=1.2 v(xrow8.q)=1.2 v(xrow8.qb)=0 v(xrow9.q)=0 v(xrow9.qb)=1.2 v(xrow10.q)=1.2 v(xrow10.qb)=0 v(xrow11.q)=0 v(xrow11.qb)=1.2 v(xrow12.q)=1.2 v(xrow12.qb)=0 v(xrow13.q)=0 v(xrow13.qb)=1.2 v(xrow14.q)=1.2 v(xrow14.qb)=0 v(xrow15.q)=0 v(xrow15.qb)=1.2
Vbias BIAS 0 0.9
Rbias BIAS RBL 1G
Iprobe 0 RBL dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let capacitance = 1e15 * imag(1 / v(RBL)) / (2 * pi * 1e6)
echo "c_rbl_ff = $&capacitance"
.endc
.end
