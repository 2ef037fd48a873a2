{{ header }}
* mdac_array: {{ 2 * (dac_units + feedback_units) }} MIM units of {{ "%.2f" | format(w_um) }} x {{ "%.2f" | format(l_um) }} um, top plates on the summing nodes, and {{ dummies }} dummy units on vss
.subckt mdac_array topp topn{% for k in range(1, dac_units + 1) %} bp{{ k }}{% endfor %}{% for k in range(1, feedback_units + 1) %} bpf{{ k }}{% endfor %}{% for k in range(1, dac_units + 1) %} bn{{ k }}{% endfor %}{% for k in range(1, feedback_units + 1) %} bnf{{ k }}{% endfor %} vss
{%- for side in ("p", "n") %}

* {{ side }} side
{%- for k in range(1, dac_units + 1) %}
XC{{ side }}{{ k }} top{{ side }} b{{ side }}{{ k }} {{ model }} w={{ "%.2f" | format(w_um) }} l={{ "%.2f" | format(l_um) }}
{%- endfor %}
{%- for k in range(1, feedback_units + 1) %}
XC{{ side }}f{{ k }} top{{ side }} b{{ side }}f{{ k }} {{ model }} w={{ "%.2f" | format(w_um) }} l={{ "%.2f" | format(l_um) }}
{%- endfor %}
{%- endfor %}

* dummies
{%- for k in range(1, dummies + 1) %}
XD{{ k }} vss vss {{ model }} w={{ "%.2f" | format(w_um) }} l={{ "%.2f" | format(l_um) }}
{%- endfor %}
.ends mdac_array
