rise of sae_driver into the SAE net of the array
* IN steps up in 10 ps and OUT drives the array's SAE load of sixteen strips, a capacitor that
* python -m pecan.records writes from the slice's SAE net (runs/records.toml). The figure is the 10% to
* 90% rise of OUT.

* written by python -m pecan.records from the SAE load of array_slice scaled to sixteen strips
.param c_sae = 177.4160f

Vdd VDD 0 {vdd}
Vin IN 0 PWL(0 0 100p 0 110p {vdd})
Xdriver IN OUT VDD 0 sae_driver
Cload OUT 0 {c_sae}

.control
set num_threads=1
tran 1p 1n
meas tran t10 when v(OUT)=0.12 rise=1
meas tran t90 when v(OUT)=1.08 rise=1
let rise = (t90 - t10) * 1e12
echo "rise_ps = $&rise"
.endc
.end
