offset of sense_latch by binary search of the RBL level at which it flips
* RBL floats on the capacitance of a 16-row bitline. It is precharged to the searched level and
* released 100 ps before SAE rises. VREF comes from the supply through one latch's share of the
* array's divider and decoupling capacitor. The share of the capacitor equals the bitline, so the
* kickback of the input pair moves both inputs alike and what is left enters the flip level.

* c_rbl_ff of the bitline bench on the extracted bitcell_8t at tt_27
.param c_bitline = 17.2f
.param vref_ratio = 0.5
.param divider_share = 150k
* written by python -m pecan.records from the extracted sense_latch and array_slice (runs/records.toml):
* the extra wiring of the VREF line and its shields over the RBL input, taken off the VREF share, and the
* SAE to VREF coupling of one strip of the slice beyond the latch's own
.param c_vref_trim = 2.1246f
.param c_sae_vref = 0.0006f

Xdut RBL VREF SAE DOUT VDD 0 sense_latch
Vdd VDD 0 {vdd}

* the bit the hold stage keeps from the read before, 0 and then 1 in one run
.param held = 0
.nodeset v(DOUT)={held}

* REFERENCE
Rtop VDD VREF {divider_share / vref_ratio}
Rbottom VREF 0 {divider_share / (1 - vref_ratio)}
Cvref VREF 0 {c_bitline - c_vref_trim}
Csae SAE VREF {c_sae_vref}

* BITLINE
Crbl RBL 0 {c_bitline}
Vlevel LEVEL 0 0
Srelease LEVEL RBL HOLD 0 release
.model release sw vt=0.5 vh=0.1 ron=100 roff=1e15
Vhold HOLD 0 PWL(0 1 0.5n 1 0.52n 0)
Vsae SAE 0 PWL(0 0 0.6n 0 0.62n {vdd})

.control
set num_threads=1
op
setplot const
let reference = op1.v(VREF)
let supply = op1.v(VDD)
destroy op1

* Each held bit is searched in turn, the same mismatch sample kept through alterparam and reset. The window
* ends give the latch's sense, and a window that does not bracket the flip gives no figure for that bit.
let bit = 0
while bit < 2
  if bit eq 1
    alterparam held = $&supply
    reset
  end
  alter Vlevel dc = $&reference - 0.3
  tran 10p 3n
  meas tran dout find v(DOUT) at=3n
  setplot const
  let bottom = tran1.dout gt supply / 2
  destroy tran1
  alter Vlevel dc = $&reference + 0.3
  tran 10p 3n
  meas tran dout find v(DOUT) at=3n
  setplot const
  let top = tran1.dout gt supply / 2
  destroy tran1

  if bottom eq top
    echo "offset: the latch gives the same output at both ends of the window, held bit $&bit"
  else
    * eleven halvings of the 600 mV window leave 0.3 mV
    let low = reference - 0.3
    let high = reference + 0.3
    let step = 0
    while step < 11
      let middle = (low + high) / 2
      alter Vlevel dc = $&middle
      tran 10p 3n
      meas tran dout find v(DOUT) at=3n
      setplot const
      if (tran1.dout gt supply / 2) eq top
        let high = middle
      else
        let low = middle
      end
      destroy tran1
      let step = step + 1
    end
    let offset = ((low + high) / 2 - reference) * 1000
    if bit eq 0
      echo "offset_held0_mv = $&offset"
    else
      echo "offset_held1_mv = $&offset"
    end
  end
  let bit = bit + 1
end
.endc
.end
