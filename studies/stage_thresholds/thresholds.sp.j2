* thresholds: effective thresholds {{ thresholds | join(", ") }} of mdac_stage at {{ corner }}, one conversion each, by bisection
{{ library }}
.include cells/mdac_ota.spice
.include cells/mdac_array.spice
.include cells/mdac_comparator.spice
.include cells/mdac_stage.spice

.param vdd={{ vdd }} ibias={{ ibias }} vcm={{ vcm }} vrefp={{ "%.6g" | format(vrefp) }} vrefn={{ "%.6g" | format(vrefn) }} cload={{ cload }}
.param period={{ period_us }}u phi1={{ phi1_us }}u decision={{ t.decision_us }}u phi2={{ t.phi2_us }}u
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

* Conversion n holds the input vid_n, which the bisection alters between runs; win_n is 1 in its period and steps
* in the gaps.
{%- for k in thresholds %}
vvid{{ loop.index }} vid{{ loop.index }} 0 0
vwin{{ loop.index }} win{{ loop.index }} 0 pwl(0 {{ 1 if loop.first else 0 }}
{%- if not loop.first %} {{ "%.6g" | format(edges[loop.index0]) }}u 0 {{ "%.6g" | format(edges[loop.index0] + t.edge_ns * 1e-3) }}u 1{% endif %}
{%- if not loop.last %} {{ "%.6g" | format(edges[loop.index]) }}u 1 {{ "%.6g" | format(edges[loop.index] + t.edge_ns * 1e-3) }}u 0{% endif %})
{%- endfor %}
bvid vid 0 v = {% for k in thresholds %}{{ " + " if not loop.first }}v(vid{{ loop.index }})*v(win{{ loop.index }}){% endfor %}
bvinp vinp 0 v = {{ vcm }} + v(vid)/2
bvinn vinn 0 v = {{ vcm }} - v(vid)/2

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
set numdgt=12
{%- for k in thresholds %}
let low{{ loop.index }} = -{{ window }}
let high{{ loop.index }} = {{ window }}
{%- endfor %}
let step = 0
while step < {{ steps }}
{%- for k in thresholds %}
  let input = {{ ideal[k] }} + (low{{ loop.index }} + high{{ loop.index }}) / 2
  alter vvid{{ loop.index }} dc = $&input
{%- endfor %}
  tran 10n {{ "%.6g" | format(stop_us) }}u
{%- for k in thresholds %}
  meas tran d{{ loop.index }} find v(dout{{ k }}) at={{ "%.6g" | format(reads[loop.index0]) }}u
  let middle = (low{{ loop.index }} + high{{ loop.index }}) / 2
  let above = d{{ loop.index }} gt {{ vdd / 2 }}
  let newlow = low{{ loop.index }} + (1 - above) * (middle - low{{ loop.index }})
  let newhigh = high{{ loop.index }} + above * (middle - high{{ loop.index }})
  set low{{ loop.index }} = "$&newlow"
  set high{{ loop.index }} = "$&newhigh"
{%- endfor %}
  setplot const
  destroy all
{%- for k in thresholds %}
  let low{{ loop.index }} = $low{{ loop.index }}
  let high{{ loop.index }} = $high{{ loop.index }}
{%- endfor %}
  let step = step + 1
end
{%- for k in thresholds %}
let shift_k{{ k }}_mv = (low{{ loop.index }} + high{{ loop.index }}) / 2 * 1000
print shift_k{{ k }}_mv
{%- endfor %}
.endc
.end
