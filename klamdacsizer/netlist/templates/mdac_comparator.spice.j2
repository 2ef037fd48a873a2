{{ header }}
* mdac_comparator: switched-capacitor threshold subtraction into a StrongARM latch on lat, held by a NOR set-reset latch
.subckt mdac_comparator {{ ports }}
* dout is high when vinp - vinn > tapp - tapn. The input capacitors are written one instance per array unit, so that
* each unit keeps its own mismatch draw. The pair's gates leave the latch-side plates as lat rises and the latch
* fires two inverters later, so that its kick stays off the ladder taps, which two comparators share.
* input capacitors, latch-side plate (c0) on ap/an, bottom plate (c1) on bp/bn
{%- for unit in range(1, cin_units + 1) %}
XCP{{ unit }} ap bp {{ cap_model }} w={{ cap_w }} l={{ cap_l }}
XCN{{ unit }} an bn {{ cap_model }} w={{ cap_w }} l={{ cap_l }}
{%- endfor %}
{%- for group, devices in groups %}
* {{ group }}
{%- for d in devices %}
{%- for name in fingers(d.name, d.m) %}
X{{ name }} {{ d.nets }} {{ d.model }} w={{ d.w }} l={{ d.l }} m=1
{%- endfor %}
{%- endfor %}
{%- endfor %}
.ends mdac_comparator
