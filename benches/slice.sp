one write and one read of word 0 in array_slice
* Word 0 is written with bit 0 high and bit 1 low, then read through the sense latches. The virtual
* supply is held at VDD, since the header is not in the slice. The run's time gives the simulator's
* speed on the extracted slice, from which the array benches are budgeted.

Vdd VDD 0 {vdd}
Vvirtual VVDD 0 {vdd}
Vref VREF 0 {0.5 * vdd}
Vsleep SLEEP 0 0
Vsel_w0 WWL_SEL0 0 {vdd}
Vsel_r0 RWL_SEL0 0 {vdd}
Vdin0 DIN0 0 {vdd}
Vdin1 DIN1 0 0
* write from 1 ns to 3 ns, precharge until 3.9 ns, read word line from 4 ns, sense at 5 ns
Vwe WE 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
Vpreb PREB 0 PWL(0 0 3.9n 0 3.95n {vdd})
Vre RE 0 PWL(0 0 4n 0 4.05n {vdd})
Vsae SAE 0 PWL(0 0 5n 0 5.05n {vdd})

Xslice WWL_SEL0 0 0 0 RWL_SEL0 0 0 0 DIN0 DIN1 DOUT0 DOUT1 WE RE PREB SLEEP SAE VREF
+ WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 RBL0 RBL1 VDD VVDD 0 array_slice

.control
set num_threads=1
tran 5p 7n
meas tran dout0 find v(DOUT0) at=7n
meas tran dout1 find v(DOUT1) at=7n
meas tran rbl0 find v(RBL0) at=5n
meas tran rbl1 find v(RBL1) at=5n
echo "dout0_v = $&dout0"
echo "dout1_v = $&dout1"
echo "rbl0_v = $&rbl0"
echo "rbl1_v = $&rbl1"
.endc
.end
