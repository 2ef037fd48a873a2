* an ngspice library whose corner includes a file that opens with a continuation line
.lib tt
.include parameters.spice
.endl tt
