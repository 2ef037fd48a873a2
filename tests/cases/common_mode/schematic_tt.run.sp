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
.param vid=0.1
.param cload=500f
.param period=5u
.param phi1=2.4u
.param decision=0.3u
.param phi2=2.2u
.param gap=0.1u
.param edge=1n
.param p1e_lead=10n
.param lat_delay=100n
.param lat_end=270n
.param release=5n
.param stop=30u
.param step=50n
vvss vss 0 0
vvdd vdd 0 {vdd}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vvcm vcm 0 {vcm}
iibias 0 ibias {ibias}
vp1 p1 0 pulse({vdd} 0 {phi1} {edge} {edge} {period - phi1 - 2*edge} {period})
vp1e p1e 0 pulse({vdd} 0 {phi1 - p1e_lead} {edge} {edge} {period - phi1 + p1e_lead - 2*edge} {period})
vp2 p2 0 pulse(0 {vdd} {phi1 + decision} {edge} {edge} {phi2 - edge} {period})
vlat lat 0 pulse(0 {vdd} {phi1 + lat_delay} {edge} {edge} {lat_end - lat_delay - edge} {period})
vcal cal 0 0
vvinp vinp 0 {vcm + vid/2}
vvinn vinn 0 {vcm - vid/2}
xdut vinp vinn voutp voutn vrefp vrefn vcm ibias p1 p1e p2 lat cal  0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss mdac_stage
clp voutp 0 {cload}
cln voutn 0 {cload}
bhold cmfbhold 0 v = (v(voutp) + v(voutn))/2 - v(vcm) + v(xdut.vb)
shold cmfbhold xdut.cmfb release 0 swhold
vrelease release 0 pwl(0 1 {release} 1 {release + edge} 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15
.options reltol=3e-06 klu
.control
set num_threads=1
save voutp voutn
tran 50n 30u 0 50n
let vocm = (v(voutp) + v(voutn))/2
meas tran vocm_p1_0_v find vocm at=2.389u
meas tran vocm_p2_0_v find vocm at=4.899u
meas tran vocm_p1_1_v find vocm at=7.389u
meas tran vocm_p2_1_v find vocm at=9.899u
meas tran vocm_p1_2_v find vocm at=12.389u
meas tran vocm_p2_2_v find vocm at=14.899u
meas tran vocm_p1_3_v find vocm at=17.389u
meas tran vocm_p2_3_v find vocm at=19.899u
meas tran vocm_p1_4_v find vocm at=22.389u
meas tran vocm_p2_4_v find vocm at=24.899u
meas tran vocm_p1_5_v find vocm at=27.389u
meas tran vocm_p2_5_v find vocm at=29.899u
.endc
.param vdd=3.3
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
