write trip of bitcell_8t, WWL ramped slowly against each stored state
* The cell starts with Q high. WWL ramps from 0 to VDD over 200 ns with WBL low and WBLB high, which
* writes a 0, falls, and ramps again with the bitlines swapped, which writes the 1 back. The ramps are
* slow enough for the cell to follow them as in a DC sweep. The post script takes the WWL level at
* which Q and QB cross in each ramp, and the margin is VDD less the higher of the two.

Xdut WWL 0 WBL WBLB VDD VDD 0 bitcell_8t
Vdd VDD 0 {vdd}
Vwwl WWL 0 PWL(0 0 1n 0 201n {vdd} 202n 0 205n 0 405n {vdd})
Vwbl WBL 0 PWL(0 0 203n 0 203.1n {vdd})
Vwblb WBLB 0 PWL(0 {vdd} 203n {vdd} 203.1n 0)
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1
tran 100p 405n
wrdata write.txt v(WWL) v(xdut.q) v(xdut.qb) v(VDD)
.endc
.end
