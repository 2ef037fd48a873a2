* offsets: thresholds 1, 8 and 15 of mdac_comparator by bisection of the input, on ideal taps
{{ library }}
.include mdac_comparator.spice

.param vdd={{ vdd }} vcm={{ vcm }}
.param tp1={{ p1_fall }} tp1e={{ p1e_fall }} tlr={{ lat_rise }} tlf={{ lat_fall }} edge={{ edge }}

vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcm 0 {vcm}
vp1 p1 0 pwl(0 {vdd} {tp1-edge} {vdd} {tp1} 0)
vp1b p1b 0 pwl(0 0 {tp1-edge} 0 {tp1} {vdd})
vp1e p1e 0 pwl(0 {vdd} {tp1e-edge} {vdd} {tp1e} 0)
vp1eb p1eb 0 pwl(0 0 {tp1e-edge} 0 {tp1e} {vdd})
vlat lat 0 pwl(0 0 {tlr} 0 {tlr+edge} {vdd} {tlf} {vdd} {tlf+edge} 0)
{%- for k in thresholds %}
* threshold {{ k }}: ideal taps {{ taps[k][0] }} and {{ taps[k][1] }}
vtapp{{ k }} tapp{{ k }} 0 {{ vrefn + taps[k][0] / 34 * (vrefp - vrefn) }}
vtapn{{ k }} tapn{{ k }} 0 {{ vrefn + taps[k][1] / 34 * (vrefp - vrefn) }}
vinp{{ k }} vinp{{ k }} 0 {{ vcm + thresholds[k] / 2 }}
vinn{{ k }} vinn{{ k }} 0 {{ vcm - thresholds[k] / 2 }}
xc{{ k }} vinp{{ k }} vinn{{ k }} tapp{{ k }} tapn{{ k }} vcm p1 p1b p1e p1eb lat dout{{ k }} vdd vss mdac_comparator
{%- endfor %}

.options reltol=1e-5
.control
set num_threads=1
set numdgt=12
{%- for k in thresholds %}
let low{{ k }} = -{{ window }}
let high{{ k }} = {{ window }}
{%- endfor %}
let injection_cm_mv = 0
let step = 0
while step < {{ steps }}
{%- for k in thresholds %}
  let mid{{ k }} = (low{{ k }} + high{{ k }}) / 2
  let inp{{ k }} = {{ vcm }} + ({{ thresholds[k] }} + mid{{ k }}) / 2
  let inn{{ k }} = {{ vcm }} - ({{ thresholds[k] }} + mid{{ k }}) / 2
  alter vinp{{ k }} dc = $&inp{{ k }}
  alter vinn{{ k }} dc = $&inn{{ k }}
{%- endfor %}
  tran {{ tstep }} {{ tstop }}
{%- for k in thresholds %}
  meas tran d{{ k }} find v(dout{{ k }}) at={{ read_at }}
  let up{{ k }} = d{{ k }} gt {{ vdd / 2 }}
  let newlow{{ k }} = low{{ k }} + (1 - up{{ k }}) * (mid{{ k }} - low{{ k }})
  let newhigh{{ k }} = high{{ k }} + up{{ k }} * (mid{{ k }} - high{{ k }})
  set low{{ k }} = "$&newlow{{ k }}"
  set high{{ k }} = "$&newhigh{{ k }}"
{%- endfor %}
  meas tran plate_before find v(xc8.ap) at={{ plate_before }}
  meas tran plate_after find v(xc8.ap) at={{ plate_after }}
  let step_mv = (plate_after - plate_before) * 1000
  set injection = "$&step_mv"
  setplot const
  destroy all
{%- for k in thresholds %}
  let low{{ k }} = $low{{ k }}
  let high{{ k }} = $high{{ k }}
{%- endfor %}
  let injection_cm_mv = $injection
  let step = step + 1
end
{%- for k in thresholds %}
let offset_k{{ k }}_mv = (low{{ k }} + high{{ k }}) / 2 * 1000
print offset_k{{ k }}_mv
{%- endfor %}
print injection_cm_mv
.endc
.end
