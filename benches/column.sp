column read of 16 bitcell_8t on one read bitline, with its precharge and sense latch
* Two columns side by side. In column 0 row 0 stores a 0 (QB high, read driver on) and discharges RBL0,
* while rows 1 to 15 store a 1, so their read drivers are off. In column 1 row 0 stores a 1 and RBL1 must
* hold, while rows 1 to 15 store a 0, so their read drivers are on and leak through the access devices.
* Each bitline carries its write driver's precharge and a sense latch's input with SAE low.
* c_cell is the drain junction and wire of one cell on RBL from the drawn cell, which the schematic
* netlist does not hold; the deck that runs this bench sets it, with t_read and vref_ratio.

Vdd VDD 0 {vdd}
Vsleep SLEEP 0 0
Vwe WE 0 0
Vsae SAE 0 0
Vref VREF 0 {vref_ratio * vdd}
* precharge released 100 ps before the read word line starts to rise
Vpreb PREB 0 PWL(0 0 0.9n 0 0.95n {vdd})
Vrwl RWL 0 PWL(0 0 1n 0 1.1n {vdd})

Xdrv0 0 WE PREB SLEEP WBL0 WBLB0 RBL0 VDD 0 write_driver
Xsa0 RBL0 VREF SAE DOUT0 VDD 0 sense_latch
Cwire0 RBL0 0 {16 * c_cell}
Xc0r0 0 RWL WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r1 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r2 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r3 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r4 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r5 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r6 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r7 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r8 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r9 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r10 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r11 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r12 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r13 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r14 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t
Xc0r15 0 0 WBL0 WBLB0 RBL0 VDD 0 bitcell_8t

Xdrv1 0 WE PREB SLEEP WBL1 WBLB1 RBL1 VDD 0 write_driver
Xsa1 RBL1 VREF SAE DOUT1 VDD 0 sense_latch
Cwire1 RBL1 0 {16 * c_cell}
Xc1r0 0 RWL WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r1 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r2 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r3 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r4 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r5 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r6 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r7 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r8 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r9 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r10 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r11 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r12 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r13 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r14 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t
Xc1r15 0 0 WBL1 WBLB1 RBL1 VDD 0 bitcell_8t

.ic v(xc0r0.q)=0 v(xc0r0.qb)={vdd} v(xc1r0.q)={vdd} v(xc1r0.qb)=0
+ v(xc0r1.q)={vdd} v(xc0r1.qb)=0 v(xc1r1.q)=0 v(xc1r1.qb)={vdd}
+ v(xc0r2.q)={vdd} v(xc0r2.qb)=0 v(xc1r2.q)=0 v(xc1r2.qb)={vdd}
+ v(xc0r3.q)={vdd} v(xc0r3.qb)=0 v(xc1r3.q)=0 v(xc1r3.qb)={vdd}
+ v(xc0r4.q)={vdd} v(xc0r4.qb)=0 v(xc1r4.q)=0 v(xc1r4.qb)={vdd}
+ v(xc0r5.q)={vdd} v(xc0r5.qb)=0 v(xc1r5.q)=0 v(xc1r5.qb)={vdd}
+ v(xc0r6.q)={vdd} v(xc0r6.qb)=0 v(xc1r6.q)=0 v(xc1r6.qb)={vdd}
+ v(xc0r7.q)={vdd} v(xc0r7.qb)=0 v(xc1r7.q)=0 v(xc1r7.qb)={vdd}
+ v(xc0r8.q)={vdd} v(xc0r8.qb)=0 v(xc1r8.q)=0 v(xc1r8.qb)={vdd}
+ v(xc0r9.q)={vdd} v(xc0r9.qb)=0 v(xc1r9.q)=0 v(xc1r9.qb)={vdd}
+ v(xc0r10.q)={vdd} v(xc0r10.qb)=0 v(xc1r10.q)=0 v(xc1r10.qb)={vdd}
+ v(xc0r11.q)={vdd} v(xc0r11.qb)=0 v(xc1r11.q)=0 v(xc1r11.qb)={vdd}
+ v(xc0r12.q)={vdd} v(xc0r12.qb)=0 v(xc1r12.q)=0 v(xc1r12.qb)={vdd}
+ v(xc0r13.q)={vdd} v(xc0r13.qb)=0 v(xc1r13.q)=0 v(xc1r13.qb)={vdd}
+ v(xc0r14.q)={vdd} v(xc0r14.qb)=0 v(xc1r14.q)=0 v(xc1r14.qb)={vdd}
+ v(xc0r15.q)={vdd} v(xc0r15.qb)=0 v(xc1r15.q)=0 v(xc1r15.qb)={vdd}

* the read word line is at 50% at 1.05 ns
.csparam t_sense = {1.05n + t_read}

.control
set num_threads=1
tran 5p $&t_sense
meas tran low find v(RBL0) at=$&t_sense
meas tran high find v(RBL1) at=$&t_sense
setplot const
let difference = 1000 * (tran1.high - tran1.low) / 2
echo "rbl_low_v = $&tran1.low"
echo "rbl_high_v = $&tran1.high"
echo "swing_mv = $&difference"
.endc
.end
