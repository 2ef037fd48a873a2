* loaded: the 15 comparators on one kit ladder, tap errors at lat rise with the input on thresholds 1, 8 and 15
{% from "ladder.spice.j2" import ladder %}
{{ library }}
.include mdac_comparator.spice

.param vdd={{ vdd }} vcm={{ vcm }} vrefp={{ vrefp }} vrefn={{ vrefn }}
.param tp1={{ p1_fall }} tp1e={{ p1e_fall }} tlr={{ lat_rise }} tlf={{ lat_fall }} edge={{ edge }}

vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vp1 p1 0 pwl(0 {vdd} {tp1-edge} {vdd} {tp1} 0)
vp1b p1b 0 pwl(0 0 {tp1-edge} 0 {tp1} {vdd})
vp1e p1e 0 pwl(0 {vdd} {tp1e-edge} {vdd} {tp1e} 0)
vp1eb p1eb 0 pwl(0 0 {tp1e-edge} 0 {tp1e} {vdd})
vlat lat 0 pwl(0 0 {tlr} 0 {tlr+edge} {vdd} {tlf} {vdd} {tlf+edge} 0)
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}

* ladder
{{- ladder(model, l_um) }}

* comparators
{%- for k in thresholds %}
xc{{ k }} vinp vinn tap{{ taps[k][0] }} tap{{ taps[k][1] }} vcm p1 p1b p1e p1eb lat dout{{ k }} vdd vss mdac_comparator
{%- endfor %}

.options reltol=1e-5
.control
set num_threads=1
set numdgt=12
{%- for k in inputs %}
alter vinp dc = {{ vcm + thresholds[k] / 2 }}
alter vinn dc = {{ vcm - thresholds[k] / 2 }}
tran 1n {{ lat_read }}
meas tran up find v(tap{{ taps[k][0] }}) at={{ unloaded_read }}
meas tran un find v(tap{{ taps[k][1] }}) at={{ unloaded_read }}
meas tran lp find v(tap{{ taps[k][0] }}) at={{ lat_read }}
meas tran ln find v(tap{{ taps[k][1] }}) at={{ lat_read }}
{%- if loop.first %}
meas tran ladder_a find i(vvrefp) at=1u
let current_ua = -ladder_a * 1e6
print current_ua
{%- endif %}
let shift_k{{ k }}_mv = ((lp - up) - (ln - un)) * 1000
print shift_k{{ k }}_mv
destroy all
{%- endfor %}
.endc
.end
