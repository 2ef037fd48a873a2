* smoke: {{ inputs | length }} conversions of mdac_stage at {{ corner }}, one DC input each
{{ library }}
.include cells/mdac_ota.spice
.include cells/mdac_array.spice
.include cells/mdac_comparator.spice
.include cells/mdac_stage.spice

.param vdd={{ vdd }} ibias={{ ibias }} vcm={{ vcm }} vrefp={{ vrefp }} vrefn={{ vrefn }} cload={{ cload }}
.param period={{ t.period_us }}u phi1={{ t.phi1_us }}u decision={{ t.decision_us }}u phi2={{ t.phi2_us }}u
.param edge={{ t.edge_ns }}n p1e_lead={{ t.p1e_lead_ns }}n lat_delay={{ t.lat_delay_ns }}n lat_end={{ t.lat_end_ns }}n

vvdd vdd 0 {vdd}
vvss vss 0 0
iibias 0 ibias {ibias}
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vp1 p1 0 pulse({vdd} 0 {phi1} {edge} {edge} {period - phi1 - 2*edge} {period})
vp1e p1e 0 pulse({vdd} 0 {phi1 - p1e_lead} {edge} {edge} {period - phi1 + p1e_lead - 2*edge} {period})
vp2 p2 0 pulse(0 {vdd} {phi1 + decision} {edge} {edge} {phi2 - edge} {period})
vlat lat 0 pulse(0 {vdd} {phi1 + lat_delay} {edge} {edge} {lat_end - lat_delay - edge} {period})
vcal cal 0 0
* the input steps in the gap before each conversion
{%- for side, sign in (("p", 1), ("n", -1)) %}
vvin{{ side }} vin{{ side }} 0 pwl(0 {{ vcm + sign * inputs[0] / 2 }}
{%- for vid in inputs[1:] %} {{ loop.index * t.period_us - t.gap_us / 2 }}u {{ vcm + sign * inputs[loop.index0] / 2 }} {{ loop.index * t.period_us - t.gap_us / 2 + t.edge_ns * 1e-3 }}u {{ vcm + sign * vid / 2 }}
{%- endfor %})
{%- endfor %}

xdut vinp vinn voutp voutn vrefp vrefn vcm ibias p1 p1e p2 lat cal
+ {% for k in range(1, 16) %}0 {% endfor %}
+ {% for k in range(1, 16) %}dout{{ k }} {% endfor %}vdd vss mdac_stage
clp voutp 0 {cload}
cln voutn 0 {cload}

* CMFB start: the SC loop's steady state cmfb = vocm - vcm + vb, held until 5 ns
bhold cmfbhold 0 v = (v(voutp) + v(voutn))/2 - v(vcm) + v(xdut.vb)
shold cmfbhold xdut.cmfb release 0 swhold
vrelease release 0 pwl(0 1 5n 1 6n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
set num_threads=1
op
let vocm_op_v = (v(voutp) + v(voutn))/2
print vocm_op_v
tran {{ step_ns }}n {{ inputs | length * t.period_us }}u 0 {{ step_ns }}n
let vod = v(voutp) - v(voutn)
let vocm = (v(voutp) + v(voutn))/2
{%- for vid in inputs %}
{%- set at = (loop.index0 * t.period_us + t.phi1_us + t.decision_us + t.phi2_us - 0.01) %}
meas tran residue{{ loop.index }}_v find vod at={{ "%.4f" | format(at) }}u
meas tran vocm{{ loop.index }}_v find vocm at={{ "%.4f" | format(at) }}u
{%- for k in range(1, 16) %}
meas tran dout{{ loop.index }}_{{ k }}_v find v(dout{{ k }}) at={{ "%.4f" | format(at) }}u
{%- endfor %}
{%- endfor %}
.endc
.end
