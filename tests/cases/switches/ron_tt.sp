* switch on-resistance at VDS = 1 mV
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param v=1.65
vdd vdd 0 3.3
vin a 0 {v}
vdn a dn 1m
vdp a dp 1m
xn dn vdd a 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xp dp 0 a vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.control
set num_threads=1
dc vin 0.65 2.65 0.05
let rn = 1m/i(vdn)
let rp = 1m/i(vdp)
let rtg = 1m/(i(vdn)+i(vdp))
wrdata ron_tt.dat rn rp rtg
.endc
.end
