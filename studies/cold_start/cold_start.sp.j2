* cold start of mdac_stage at {{ corner }}: supplies, references, vcm and ibias ramped from 0 over {{ ramp_us }} us, no CMFB start held
{{ library }}
.include cells/mdac_ota.spice
.include cells/mdac_array.spice
.include cells/mdac_comparator.spice
.include cells/mdac_stage.spice

{% for name, value in conditions.items() -%}
.param {{ name }}={{ value }}
{% endfor -%}
.param ramp={{ ramp_us }}u

* supplies and references
vvss vss 0 0
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvrefp vrefp 0 pwl(0 0 {ramp} {vrefp})
vvrefn vrefn 0 pwl(0 0 {ramp} {vrefn})
vvcm vcm 0 pwl(0 0 {ramp} {vcm})
iibias 0 ibias pwl(0 0 {ramp} {ibias})
vvinp vinp 0 pwl(0 0 {ramp} {vcm + vid/2})
vvinn vinn 0 pwl(0 0 {ramp} {vcm - vid/2})

* clocks
* Each clock is a unit pulse scaled by the ramping supply, so no gate is driven above vdd while it rises.
vp1u p1u 0 pulse(1 0 {phi1} {edge} {edge} {period - phi1 - 2*edge} {period})
vp1eu p1eu 0 pulse(1 0 {phi1 - p1e_lead} {edge} {edge} {period - phi1 + p1e_lead - 2*edge} {period})
vp2u p2u 0 pulse(0 1 {phi1 + decision} {edge} {edge} {phi2 - edge} {period})
vlatu latu 0 pulse(0 1 {phi1 + lat_delay} {edge} {edge} {lat_end - lat_delay - edge} {period})
bp1 p1 0 v = v(p1u)*v(vdd)
bp1e p1e 0 v = v(p1eu)*v(vdd)
bp2 p2 0 v = v(p2u)*v(vdd)
blat lat 0 v = v(latu)*v(vdd)
vcal cal 0 0

xdut vinp vinn voutp voutn vrefp vrefn vcm ibias p1 p1e p2 lat cal
+ {% for k in range(1, 16) %}0 {% endfor %}
+ {% for k in range(1, 16) %}dout{{ k }} {% endfor %}vdd vss mdac_stage
clp voutp 0 {cload}
cln voutn 0 {cload}

.control
set num_threads=1
set numdgt=8
tran 10n {{ "%.6g" | format(stop_us) }}u 0 10n
let vocm = (v(voutp) + v(voutn))/2
{%- for end in ends %}
meas tran vocm_{{ loop.index }}_v find vocm at={{ "%.6g" | format(end) }}u
let error_{{ loop.index }}_mv = (vocm_{{ loop.index }}_v - {{ vcm }})*1e3
print error_{{ loop.index }}_mv
{%- endfor %}
.endc
.end
