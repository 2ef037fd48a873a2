* run at tt, 3.3 V, 27 C
* Test input: the deck that signoff ran for ota_gain_schematic_tt.run.log, its kit includes left out.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1
.temp 27
.param vdd=3.3
.include cells.spice
.param vdd=3.3
.param ibias=1.7u
.param cload=800f
.param vcm=1.65
vvdd vdd 0 {vdd}
vvss vss 0 0
iibias 0 ibias {ibias}
xdut inp inn outp outn cmfb ibias vdd vss mdac_ota
clp outp 0 {cload}
cln outn 0 {cload}
vprbp inn outp dc 0 ac 0.5
vprbn inp outn dc 0 ac 0.5 180
iprbp 0 outp dc 0 ac 0
iprbn 0 outn dc 0 ac 0 180
bcmfb cmfb 0 v = {vdd/2}*(1 + tanh(1000*((v(outp) + v(outn))/2 - {vcm})/{vdd/2}))
.control
set num_threads=1
op
let vocm_v = (v(outp) + v(outn))/2
let current_ua = (-i(vvdd) + @iibias[dc])*1e6
print vocm_v
print current_ua
echo "ota_gain: mosfet operating points begin"
show m : id vds vdsat
echo "ota_gain: mosfet operating points end"
ac dec 20 0.1 1g
let a = v(outp) - v(outn)
alter vprbp acmag = 0
alter vprbn acmag = 0
alter iprbp acmag = 0.5
alter iprbn acmag = 0.5
ac dec 20 0.1 1g
let b = i(vprbp) - i(vprbn)
let t = (ac1.a - b)/(b - ac1.a - 1)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
let dc_gain_db = t_db[0]
print dc_gain_db
if real(t[0]) <= 0
echo "ota_gain: the loop gain at 0.1 Hz is not positive: the feedback sense is wrong"
echo "ugf_hz = failed"
echo "pm_deg = failed"
else
meas ac ugf_hz when t_db=0 fall=1
meas ac t_deg_at_ugf find t_deg when t_db=0 fall=1
let pm_deg = 180 + t_deg_at_ugf
print pm_deg
end
.endc
.end
