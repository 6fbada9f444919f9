* vref decoupling

.subckt decap vref vss
* four 45 x 45 um MIM squares, 3.05 pF each, 12.2 pF in all (11 pF at cap bcs)
xc1 vref vss cap_cmim w=45u l=45u
xc2 vref vss cap_cmim w=45u l=45u
xc3 vref vss cap_cmim w=45u l=45u
xc4 vref vss cap_cmim w=45u l=45u
.ends decap
