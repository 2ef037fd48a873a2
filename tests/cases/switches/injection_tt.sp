* charge injection of minimum switches opening onto a floating node, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 3.3
vcm src 0 1.65
vlo lo 0 0.65
vg g 0 pwl(0 3.3 10n 3.3 11n 0)
vgb gb 0 pwl(0 0 10n 0 11n 3.3)
* transmission gate onto 50 fF at 1.65 V
xn1 src g a 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xp1 src gb a vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
ca a 0 50f
* the same gate onto the summing node, 856 fF
xn2 src g b 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xp2 src gb b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
cb b 0 856f
* nfet alone onto 49 fF at 0.65 V
xn3 lo g c 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
cc c 0 49f
* nfet and pfet of the gate alone onto 50 fF at 1.65 V
xn4 src g d 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
cd d 0 50f
xp5 src gb e vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
ce e 0 50f
.control
set num_threads=1
tran 10p 40n
meas tran a0 find v(a) at=9n
meas tran a1 find v(a) at=40n
meas tran b0 find v(b) at=9n
meas tran b1 find v(b) at=40n
meas tran c0 find v(c) at=9n
meas tran c1 find v(c) at=40n
meas tran d0 find v(d) at=9n
meas tran d1 find v(d) at=40n
meas tran e0 find v(e) at=9n
meas tran e1 find v(e) at=40n
let plate_mv = (a1 - a0)*1000
let sum_mv = (b1 - b0)*1000
let dac_n_mv = (c1 - c0)*1000
let plate_n_mv = (d1 - d0)*1000
let plate_p_mv = (e1 - e0)*1000
print plate_mv sum_mv dac_n_mv plate_n_mv plate_p_mv
.endc
.end
