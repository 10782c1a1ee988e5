retention of bitcell_8t, butterfly at falling supply steps
* The cell supply falls from 0.70 V in 10 mV steps. The top step lies above the 0.6 V limit, so a
* cell that fails there still gives a failing figure, and the hold bench covers VDD. At each step Q,
* then QB, is forced through 1 mOhm while the other path is opened, with both word lines low and both
* write bitlines at 0 V as they are left in sleep (the worse case for a stored 1). RBL floats. The
* post script takes the lowest supply of the unbroken run from the top at which both lobes of the
* butterfly hold a square of 2 mV.

Xdut 0 0 0 0 RBL VVDD 0 bitcell_8t
Vvvdd VVDD 0 {vdd}

Rq xdut.q FQ 1e-3
Vq FQ 0 0
Rqb xdut.qb FQB 1e12
Vqb FQB 0 0

.control
set num_threads=1
set appendwrite
let level = 0.7
let step = 0
while step < 66
  alter Vvvdd dc = $&level
  alter Rq 1e-3
  alter Rqb 1e12
  dc Vq 0 $&level 0.002
  wrdata retention_q.txt v(xdut.qb) v(VVDD)
  alter Rq 1e12
  alter Rqb 1e-3
  dc Vqb 0 $&level 0.002
  wrdata retention_qb.txt v(xdut.q) v(VVDD)
  setplot const
  destroy all
  let level = level - 0.01
  let step = step + 1
end
.endc
.end
