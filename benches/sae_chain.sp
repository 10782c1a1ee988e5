delay of sae_chain from RE to SAE into the SAE net of the array
* RE steps up in 10 ps and SAE drives the array's SAE load of sixteen strips, a capacitor that
* python -m pecan.records writes from the slice's SAE net (runs/records.toml). The figure is the delay
* from RE at half the supply to SAE at half the supply.

* written by python -m pecan.records from the SAE load of array_slice scaled to sixteen strips
.param c_sae = 177.4160f

Vdd VDD 0 {vdd}
Vre RE 0 PWL(0 0 100p 0 110p {vdd})
Xchain RE SAE VDD 0 sae_chain
Cload SAE 0 {c_sae}

.control
set num_threads=1
tran 1p 6n
meas tran t_re when v(RE)=0.6 rise=1
meas tran t_sae when v(SAE)=0.6 rise=1
let chain = (t_sae - t_re) * 1e12
echo "chain_ps = $&chain"
.endc
.end
