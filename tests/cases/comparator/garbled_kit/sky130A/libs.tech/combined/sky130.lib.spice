* a combined library whose corner includes a sheet resistance that is not a number
.lib tt
.include garbled_parameters.spice
.endl tt
