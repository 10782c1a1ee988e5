hold SNM butterfly of bitcell_8t, word lines low
* Q and QB are forced in turn through 1 mOhm while the other path is opened to 1 TOhm,
* so one cell with one mismatch sample gives both halves of the butterfly.

Xdut WWL RWL WBL WBLB RBL VDD 0 bitcell_8t
Vdd VDD 0 {vdd}
Vwwl WWL 0 0
Vrwl RWL 0 0
Vwbl WBL 0 {vdd}
Vwblb WBLB 0 {vdd}
Vrbl RBL 0 {vdd}

Rq xdut.q FQ 1e-3
Vq FQ 0 0
Rqb xdut.qb FQB 1e12
Vqb FQB 0 0

.control
op
let top = v(VDD)
set supply = $&top
dc Vq 0 $supply 0.005
wrdata hold_q.txt v(xdut.qb)
alter Rq 1e12
alter Rqb 1e-3
dc Vqb 0 $supply 0.005
wrdata hold_qb.txt v(xdut.q)
.endc
.end
