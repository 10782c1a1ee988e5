* array_slice, a short made-up extraction for the record tests
.subckt array_slice SAE VREF VSS
Cw0 SAE VREF 0.5e-15
Cw1 VREF SAE 0.1e-15
Cw2 SAE VSS 9.0e-15
.ends
