{#- The threshold ladder: segment k runs from tap k-1 up to tap k, r1 on the upper tap, the body on vss. Tap 0 is
    vrefn and tap 34 vrefp. -#}
{%- macro ladder(model, l_um, segments=34, low="vrefn", high="vrefp", prefix="tap", body="vss") -%}
{%- for k in range(1, segments + 1) %}
XRL{{ k }} {{ low if k == 1 else prefix ~ (k - 1) }} {{ high if k == segments else prefix ~ k }} {{ body }} {{ model }} l={{ "%.2f" | format(l_um) }}
{%- endfor %}
{%- endmacro %}
