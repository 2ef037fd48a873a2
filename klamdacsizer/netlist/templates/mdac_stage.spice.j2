{{ header }}
* mdac_stage: 4-bit flip-around MDAC stage with its array, OTA, SC CMFB, replica reference, ladder, comparators and DAC control
{%- from "ladder.spice.j2" import ladder as ladder_segments %}
{%- set n = models.nfet %}
{%- set p = models.pfet %}
{%- macro fet(name, kind, d, g, s, size) -%}
{%- for finger in fingers(name, size.fingers) -%}
{%- if not loop.first %}
{% endif -%}
X{{ finger }} {{ d }} {{ g }} {{ s }} {{ "vss" if kind == "nfet" else "vdd" }} {{ n if kind == "nfet" else p }} w={{ "%.3f" | format(size.w_finger_um) }} l={{ "%.3f" | format(size.l_um) }} m=1
{%- endfor -%}
{%- endmacro %}
{%- macro gate(name, a, b, on, off, switch) -%}
{%- if switch.nfet %}
{{ fet(name ~ "N", "nfet", a, on, b, switch.nfet) }}
{%- endif %}
{%- if switch.pfet %}
{{ fet(name ~ "P", "pfet", a, off, b, switch.pfet) }}
{%- endif %}
{%- endmacro %}
{%- macro inverter(name, a, y, nsize, psize) %}
{{ fet(name ~ "N", "nfet", y, a, "vss", nsize) }}
{{ fet(name ~ "P", "pfet", y, a, "vdd", psize) }}
{%- endmacro %}
{%- macro nand(name, a, b, y) %}
{{ fet(name ~ "NA", "nfet", y, a, name | lower ~ "_x", logic.nfet) }}
{{ fet(name ~ "NB", "nfet", name | lower ~ "_x", b, "vss", logic.nfet) }}
{{ fet(name ~ "PA", "pfet", y, a, "vdd", logic.pfet) }}
{{ fet(name ~ "PB", "pfet", y, b, "vdd", logic.pfet) }}
{%- endmacro %}
{%- macro nor(name, a, b, y) %}
{{ fet(name ~ "NA", "nfet", y, a, "vss", logic.nfet) }}
{{ fet(name ~ "NB", "nfet", y, b, "vss", logic.nfet) }}
{{ fet(name ~ "PA", "pfet", y, a, name | lower ~ "_x", logic.pfet) }}
{{ fet(name ~ "PB", "pfet", name | lower ~ "_x", b, "vdd", logic.pfet) }}
{%- endmacro %}
{%- set dac = range(1, dac_units + 1) %}
{%- set feedback = range(1, feedback_units + 1) %}
.subckt mdac_stage vinp vinn voutp voutn vrefp vrefn vcm ibias p1 p1e p2 lat cal
+ {% for k in dac %}dcal{{ k }} {% endfor %}
+ {% for k in dac %}dout{{ k }} {% endfor %}vdd vss

* core
xota sumn sump voutp voutn cmfb ibias vdd vss mdac_ota
xarray sump sumn {% for k in dac %}bp{{ k }} {% endfor %}{% for j in feedback %}bpf{{ j }} {% endfor %}
+ {% for k in dac %}bn{{ k }} {% endfor %}{% for j in feedback %}bnf{{ j }} {% endfor %}vss mdac_array

* summing nodes to vcm while p1e is high
{{- gate("SSP", "sump", "vcm", "p1e", "p1eb", switches.summing) }}
{{- gate("SSN", "sumn", "vcm", "p1e", "p1eb", switches.summing) }}

* bottom plates on the input in p1
{%- for k in dac %}
{{- gate("SIP" ~ k, "bp" ~ k, "vinp", "p1", "p1b", switches.input) }}
{{- gate("SIN" ~ k, "bn" ~ k, "vinn", "p1", "p1b", switches.input) }}
{%- endfor %}
{%- for j in feedback %}
{{- gate("SIPF" ~ j, "bpf" ~ j, "vinp", "p1", "p1b", switches.input) }}
{{- gate("SINF" ~ j, "bnf" ~ j, "vinn", "p1", "p1b", switches.input) }}
{%- endfor %}

* feedback plates on the outputs in p2
{%- for j in feedback %}
{{- gate("SFP" ~ j, "bpf" ~ j, "voutp", "p2", "p2b", switches.feedback) }}
{{- gate("SFN" ~ j, "bnf" ~ j, "voutn", "p2", "p2b", switches.feedback) }}
{%- endfor %}

* DAC units on the references in p2: p side unit k on vrefp when s_k, n side on vrefn
{%- for k in dac %}
{{ fet("SRPP" ~ k, "pfet", "bp" ~ k, "gpp" ~ k, "vrefp", switches.vrefp.pfet) }}
{{ fet("SRPN" ~ k, "nfet", "bp" ~ k, "gnp" ~ k, "vrefn", switches.vrefn.nfet) }}
{{ fet("SRNP" ~ k, "pfet", "bn" ~ k, "gpn" ~ k, "vrefp", switches.vrefp.pfet) }}
{{ fet("SRNN" ~ k, "nfet", "bn" ~ k, "gnn" ~ k, "vrefn", switches.vrefn.nfet) }}
{%- endfor %}

* code s_k = cal ? dcal_k : dout_k, and the gate drives; a pfet switch is on with its gate low
{%- for k in dac %}
{{- gate("MXD" ~ k, "dout" ~ k, "mx" ~ k, "calb", "cal", logic.switches_mux) }}
{{- gate("MXC" ~ k, "dcal" ~ k, "mx" ~ k, "cal", "calb", logic.switches_mux) }}
{{- inverter("IB" ~ k, "mx" ~ k, "sb" ~ k, logic.nfet, logic.pfet) }}
{{- inverter("IS" ~ k, "sb" ~ k, "s" ~ k, logic.nfet, logic.pfet) }}
{{- nand("GPP" ~ k, "p2", "s" ~ k, "gpp" ~ k) }}
{{- nand("GPN" ~ k, "p2", "sb" ~ k, "gpn" ~ k) }}
{{- nor("GNP" ~ k, "p2b", "s" ~ k, "gnp" ~ k) }}
{{- nor("GNN" ~ k, "p2b", "sb" ~ k, "gnn" ~ k) }}
{%- endfor %}

* clock complements
{%- for name, clock in clocks.items() %}
{{- inverter("I" ~ name | upper, clock, name, logic.drivers[name][0], logic.drivers[name][1]) }}
{%- endfor %}

* SC CMFB: Cc from each output to cmfb; Cs refreshed to (vcm, vb) in p2 and across (output, cmfb) in p1
XCCP cmfb voutp {{ capacitor }} w={{ "%.2f" | format(cmfb.cc_side_um) }} l={{ "%.2f" | format(cmfb.cc_side_um) }}
XCCN cmfb voutn {{ capacitor }} w={{ "%.2f" | format(cmfb.cc_side_um) }} l={{ "%.2f" | format(cmfb.cc_side_um) }}
XCSP csp_t csp_b {{ capacitor }} w={{ "%.2f" | format(cmfb.cs_side_um) }} l={{ "%.2f" | format(cmfb.cs_side_um) }}
XCSN csn_t csn_b {{ capacitor }} w={{ "%.2f" | format(cmfb.cs_side_um) }} l={{ "%.2f" | format(cmfb.cs_side_um) }}
{%- set tg = {"nfet": cmfb.gate_nfet, "pfet": cmfb.gate_pfet} %}
{%- set single = {"nfet": cmfb.switch_nfet, "pfet": none} %}
{{- gate("SCOP", "csp_b", "voutp", "p1", "p1b", tg) }}
{{- gate("SCON", "csn_b", "voutn", "p1", "p1b", tg) }}
{{- gate("SCMP", "csp_b", "vcm", "p2", "p2b", tg) }}
{{- gate("SCMN", "csn_b", "vcm", "p2", "p2b", tg) }}
{{- gate("SCFP", "csp_t", "cmfb", "p1", "p1b", single) }}
{{- gate("SCFN", "csn_t", "cmfb", "p1", "p1b", single) }}
* When p1 falls the two switches above leave nearly their whole channels on cmfb, and the dummy takes up about one.
{{ fet("SCFD", "nfet", "cmfb", "p1b", "cmfb", cmfb.dummy_nfet) }}
{{- gate("SCBP", "csp_t", "vb", "p2", "p2b", single) }}
{{- gate("SCBN", "csn_t", "vb", "p2", "p2b", single) }}

* replica of the sinks: their finger width and current density, mirrored from ibias
{{ fet("MR1", "nfet", "rp", "ibias", "vss", cmfb.mirror_nfet) }}
{{ fet("MR2", "pfet", "rp", "rp", "vdd", cmfb.mirror_diode) }}
{{ fet("MR3", "pfet", "vb", "rp", "vdd", cmfb.mirror_out) }}
{{ fet("MR4", "nfet", "vb", "vb", "vss", cmfb.replica) }}

* threshold ladder, tap j = vrefn + j/{{ ladder.segments }} (vrefp - vrefn)
{{- ladder_segments(ladder.model, ladder.l_um, ladder.segments) }}

* comparators: k takes taps 2k+1 and {{ ladder.segments - 1 }}-2k
{%- for k in dac %}
xcmp{{ k }} vinp vinn tap{{ 2 * k + 1 }} tap{{ ladder.segments - 1 - 2 * k }} vcm p1 p1b p1e p1eb lat dout{{ k }} vdd vss mdac_comparator
{%- endfor %}
.ends mdac_stage
