* run at tt, 3.3 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=3.3
.include cells.spice
.param vdd=3.3
.param ibias=0.5u
.param vcm=1.65
.param vrefp=2.65
.param vrefn=0.65
.param cload=500f
.param csense=72.05f
.param sense=1m
.param step=10n
.param settle=10u
.param finish=1010u
.param start=1
.param stop=1000000000
.param fit_low=1000
.param fit_high=1000000
.param white=0.33907m
.param flicker=0.02294m
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vron_dac_p_a ron_dac_p_a 0 {vrefp}
vron_dac_p_b ron_dac_p_b 0 {vrefp + sense}
xron_dac_p_p ron_dac_p_a vss ron_dac_p_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
vron_dac_n_a ron_dac_n_a 0 {vrefn}
vron_dac_n_b ron_dac_n_b 0 {vrefn + sense}
xron_dac_n_n ron_dac_n_a vdd ron_dac_n_b vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
vron_feedback_a ron_feedback_a 0 {vcm}
vron_feedback_b ron_feedback_b 0 {vcm + sense}
xron_feedback_n ron_feedback_a vdd ron_feedback_b vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xron_feedback_p ron_feedback_a vss ron_feedback_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 m=1
iibias 0 ibias {ibias}
vtrnoise sumn_ota sumn dc 0 ac 1 trnoise({white} {step} 0.88986 {flicker})
xdut sumn_ota sump outp outn cmfb ibias vdd vss mdac_ota
xarray sump sumn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bpf1 bpf2 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bnf1 bnf2 vss mdac_array
rdcp sump vcm 1t
rdcn sumn vcm 1t
rdacp1 bp1 vrefp 1k
rdacn1 bn1 vrefn 1k
rdacp2 bp2 vrefp 1k
rdacn2 bn2 vrefn 1k
rdacp3 bp3 vrefp 1k
rdacn3 bn3 vrefn 1k
rdacp4 bp4 vrefp 1k
rdacn4 bn4 vrefn 1k
rdacp5 bp5 vrefp 1k
rdacn5 bn5 vrefn 1k
rdacp6 bp6 vrefp 1k
rdacn6 bn6 vrefn 1k
rdacp7 bp7 vrefp 1k
rdacn7 bn7 vrefn 1k
rdacp8 bp8 vrefp 1k
rdacn8 bn8 vrefn 1k
rdacp9 bp9 vrefn 1k
rdacn9 bn9 vrefp 1k
rdacp10 bp10 vrefn 1k
rdacn10 bn10 vrefp 1k
rdacp11 bp11 vrefn 1k
rdacn11 bn11 vrefp 1k
rdacp12 bp12 vrefn 1k
rdacn12 bn12 vrefp 1k
rdacp13 bp13 vrefn 1k
rdacn13 bn13 vrefp 1k
rdacp14 bp14 vrefn 1k
rdacn14 bn14 vrefp 1k
rdacp15 bp15 vrefn 1k
rdacn15 bn15 vrefp 1k
rfbp1 bpf1 outp 1k
rfbp2 bpf2 outp 1k
rfbn1 bnf1 outn 1k
rfbn2 bnf2 outn 1k
clp outp 0 {cload}
cln outn 0 {cload}
csp outp cmfb {csense}
csn outn cmfb {csense}
vcmloop cmloop 0 1
vcmheld cmheld 0 0
bcmfb cmfb 0 v = v(cmheld) + v(cmloop)*{vdd/2}*(1 + tanh(1000*((v(outp) + v(outn))/2 - {vcm})/({vdd}/2)))
.control
set num_threads=1
op
let ron_dac_p_ohm = 1m/abs(i(vron_dac_p_b))
print ron_dac_p_ohm
let ron_dac_n_ohm = 1m/abs(i(vron_dac_n_b))
print ron_dac_n_ohm
let ron_feedback_ohm = 1m/abs(i(vron_feedback_b))
print ron_feedback_ohm
alter rfbp1 = ron_feedback_ohm
alter rfbn1 = ron_feedback_ohm
alter rfbp2 = ron_feedback_ohm
alter rfbn2 = ron_feedback_ohm
alter rdacp1 = ron_dac_p_ohm
alter rdacn1 = ron_dac_n_ohm
alter rdacp2 = ron_dac_p_ohm
alter rdacn2 = ron_dac_n_ohm
alter rdacp3 = ron_dac_p_ohm
alter rdacn3 = ron_dac_n_ohm
alter rdacp4 = ron_dac_p_ohm
alter rdacn4 = ron_dac_n_ohm
alter rdacp5 = ron_dac_p_ohm
alter rdacn5 = ron_dac_n_ohm
alter rdacp6 = ron_dac_p_ohm
alter rdacn6 = ron_dac_n_ohm
alter rdacp7 = ron_dac_p_ohm
alter rdacn7 = ron_dac_n_ohm
alter rdacp8 = ron_dac_p_ohm
alter rdacn8 = ron_dac_n_ohm
alter rdacp9 = ron_dac_n_ohm
alter rdacn9 = ron_dac_p_ohm
alter rdacp10 = ron_dac_n_ohm
alter rdacn10 = ron_dac_p_ohm
alter rdacp11 = ron_dac_n_ohm
alter rdacn11 = ron_dac_p_ohm
alter rdacp12 = ron_dac_n_ohm
alter rdacn12 = ron_dac_p_ohm
alter rdacp13 = ron_dac_n_ohm
alter rdacn13 = ron_dac_p_ohm
alter rdacp14 = ron_dac_n_ohm
alter rdacn14 = ron_dac_p_ohm
alter rdacp15 = ron_dac_n_ohm
alter rdacn15 = ron_dac_p_ohm
op
let cmfb_v = v(cmfb)
print cmfb_v
alter vcmheld dc = cmfb_v
alter vcmloop dc = 0
op
let vocm_v = (v(outp) + v(outn))/2
print vocm_v
noise v(outp, outn) vtrnoise dec 20 1 1000000000
setplot previous
let frequency_hz = real(frequency)
let output_s = onoise_spectrum^2
let input_s = inoise_spectrum^2
let gain_s = output_s/input_s
let record = 1010u - 10u
let x_record = pi*frequency_hz*record
let window = 1 - (sin(x_record)/x_record)^2
let seen_s = output_s*window
let dln = ln(10)/20
let noise_power = mean(seen_s*frequency_hz)*length(frequency_hz)*dln
let noise_out_uvrms = sqrt(noise_power)*1e6
print noise_out_uvrms
let stat_sigma_pct = 50*sqrt(mean(seen_s^2*frequency_hz)*length(frequency_hz)*dln/(record*noise_power^2))
print stat_sigma_pct
let alpha = 0.88986
let low = floor(20*log10(1000/1) + 0.5)
let high = floor(20*log10(1000000/1) + 0.5)
let low_f = frequency_hz[low]
let high_f = frequency_hz[high]
let low_s = input_s[low]
let high_s = input_s[high]
let flicker_s = (low_s - high_s)/(low_f^(-alpha) - high_f^(-alpha))
let white_s = high_s - flicker_s*high_f^(-alpha)
let density_nv = sqrt(white_s)*1e9
let flicker_nv = sqrt(flicker_s)*1e9
print low_f high_f density_nv flicker_nv
let white_v = sqrt(white_s/(2*10n))
let flicker_v = sqrt(flicker_s*(2*pi*10n)^alpha/(2*10n))
alter @vtrnoise[trnoise] = [ $&white_v 10n $&alpha $&flicker_v ]
let x_step = pi*frequency_hz*10n
let source_s = (white_s + flicker_s*frequency_hz^(-alpha))*(sin(x_step)/x_step)^4*gain_s*window
let source_out_uvrms = sqrt(mean(source_s*frequency_hz)*length(frequency_hz)*dln)*1e6
print source_out_uvrms
tran 10n 1010u 0 10n
let out = v(outp) - v(outn)
meas tran out_mean avg out from=10u to=1010u
meas tran out_rms rms out from=10u to=1010u
let tran_out_uvrms = sqrt(out_rms^2 - out_mean^2)*1e6
print tran_out_uvrms
.endc
.param vdd=3.3
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
