capacitance of the SAE net of array_slice
* SAE carries a 1 V AC source at 1 MHz, once with SAE low and once high, with the read bitlines
* precharged. The imaginary part of its current gives the net's capacitance, gates and wiring together,
* and the load is the mean of the two states, since the tails and reset devices change their gate
* capacitance as SAE rises.

Vdd VDD 0 {vdd}
Vvirtual VVDD 0 {vdd}
Vref VREF 0 {0.5 * vdd}
Vsae SAE 0 dc 0 ac 1

Xslice 0 0 0 0 0 0 0 0 0 0 DOUT0 DOUT1 0 0 0 0 SAE VREF
+ WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 RBL0 RBL1 VDD VVDD 0 array_slice

.control
set num_threads=1
op
setplot const
let supply = op1.v(VDD)
ac lin 1 1meg 1meg
let farad = imag(-i(Vsae)) / (2 * pi * 1e6)
setplot const
let low = ac1.farad
alter Vsae dc = $&supply
ac lin 1 1meg 1meg
let farad = imag(-i(Vsae)) / (2 * pi * 1e6)
setplot const
let high = ac2.farad
let load = 1e15 * (low + high) / 2
echo "c_sae_ff = $&load"
.endc
.end
