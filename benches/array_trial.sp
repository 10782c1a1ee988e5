one write and one read of word 0 in array_16x16
* Word 0 is written with odd bits high and even bits low and read back through the sense latches, with
* SAE from the array's own chain started by RE. The figure is the count of bits read wrong. The supply and
* the sources tied to it rise over the first 0.5 ns, because the operating point of the whole array with
* the supply up converged in one trial run to a solution with every inner node near 0 V.

Vdd VDD 0 PWL(0 0 0.5n {vdd})
Vref VREF 0 PWL(0 0 0.5n {0.5 * vdd})
Vselw SELW 0 PWL(0 0 0.5n {vdd})
Vselr SELR 0 PWL(0 0 0.5n {vdd})
* write from 1 ns to 3 ns, precharge until 3.9 ns, read enable from 4 ns
Vwe WE 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
Vpreb PREB 0 PWL(0 0 3.9n 0 3.95n {vdd})
Vre RE 0 PWL(0 0 4n 0 4.05n {vdd})

Xarray SELW 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 SELR 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 VDD 0 VDD 0 VDD
+ 0 VDD 0 VDD 0 VDD 0 VDD DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11
+ DOUT12 DOUT13 DOUT14 DOUT15 WE RE PREB 0 SAE VREF WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9
+ WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDD VVDD
+ 0 array_16x16

.control
set num_threads=1
tran 5p 8n
let errors = 0
meas tran d0 find v(DOUT0) at=8n
if d0 gt 0.6
  let errors = errors + 1
end
meas tran d1 find v(DOUT1) at=8n
if d1 lt 0.6
  let errors = errors + 1
end
meas tran d2 find v(DOUT2) at=8n
if d2 gt 0.6
  let errors = errors + 1
end
meas tran d3 find v(DOUT3) at=8n
if d3 lt 0.6
  let errors = errors + 1
end
meas tran d4 find v(DOUT4) at=8n
if d4 gt 0.6
  let errors = errors + 1
end
meas tran d5 find v(DOUT5) at=8n
if d5 lt 0.6
  let errors = errors + 1
end
meas tran d6 find v(DOUT6) at=8n
if d6 gt 0.6
  let errors = errors + 1
end
meas tran d7 find v(DOUT7) at=8n
if d7 lt 0.6
  let errors = errors + 1
end
meas tran d8 find v(DOUT8) at=8n
if d8 gt 0.6
  let errors = errors + 1
end
meas tran d9 find v(DOUT9) at=8n
if d9 lt 0.6
  let errors = errors + 1
end
meas tran d10 find v(DOUT10) at=8n
if d10 gt 0.6
  let errors = errors + 1
end
meas tran d11 find v(DOUT11) at=8n
if d11 lt 0.6
  let errors = errors + 1
end
meas tran d12 find v(DOUT12) at=8n
if d12 gt 0.6
  let errors = errors + 1
end
meas tran d13 find v(DOUT13) at=8n
if d13 lt 0.6
  let errors = errors + 1
end
meas tran d14 find v(DOUT14) at=8n
if d14 gt 0.6
  let errors = errors + 1
end
meas tran d15 find v(DOUT15) at=8n
if d15 lt 0.6
  let errors = errors + 1
end
meas tran sae_at when v(SAE)=0.6 cross=last
let sae_ns = (sae_at - 4.025e-9) * 1e9
echo "bit_errors = $&errors"
echo "sae_after_re_ns = $&sae_ns"
.endc
.end
