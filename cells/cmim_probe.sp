.subckt cmim_probe PLUS MINUS
* the PCell and size of the bridge's XC
XC PLUS MINUS cap_cmim w=18.26u l=18.26u
.ends
