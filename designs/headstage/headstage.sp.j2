* {{ title }}
* Integrating headstage: two-stage Miller OTA, C_F with a binary trim and a T-switch reset
{%- macro fet(name, d, g, s, b, dev) -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ dev.w }} l={{ dev.l }} m={{ dev.fingers }} ad={{ (dev.w * 0.29) | number }} as={{ (dev.w * 0.29) | number }} pd={{ (2 * dev.w + 0.58) | number }} ps={{ (2 * dev.w + 0.58) | number }}
{%- endmacro %}
{%- set bits = range(trim.bits) | reverse | list %}
.subckt headstage VDD VSS IN VCM OUT FB RST RSTB IBIAS{% for bit in bits %} TRIM[{{ bit }}]{% endfor %}

* bias from the reference current
{{ fet("mp0", "IBIAS", "IBIAS", "VDD", "VDD", bias) }}
{{ fet("mp5", "tail", "IBIAS", "VDD", "VDD", tail) }}

* input pair in its own n-well at the tail, IN on the diode side
{{ fet("mp1", "x0", "IN", "tail", "tail", pair) }}
{{ fet("mp2", "x1", "VCM", "tail", "tail", pair) }}

* mirror load
{{ fet("mn3", "x0", "x0", "VSS", "VSS", mirror) }}
{{ fet("mn4", "x1", "x0", "VSS", "VSS", mirror) }}

* second stage
{{ fet("mn6", "OUT", "x1", "VSS", "VSS", stage2) }}
{{ fet("mp7", "OUT", "IBIAS", "VDD", "VDD", load2) }}

* Miller compensation with nulling resistor
xrz x1 z VSS {{ rz.model }} w={{ rz.w }} l={{ rz.l }}
xcc z OUT {{ cc.model }} w={{ cc.w }} l={{ cc.l }} m={{ cc.units }}

* feedback capacitor, fixed part and binary trim units, top plates on the summing node
xcf IN FB {{ cf.model }} w={{ cf.w }} l={{ cf.l }} m={{ cf.units }}
{%- for bit in bits %}
xct{{ bit }} IN plate{{ bit }} {{ trim.model }} w={{ trim.w }} l={{ trim.l }} m={{ 2 ** bit }}
{%- endfor %}

* trim switches: a unit's plate goes to FB while its bit is set and to VCM while it is clear
{%- for bit in bits %}
{{ fet("mti%dn" % bit, "trimb%d" % bit, "TRIM[%d]" % bit, "VSS", "VSS", trim_n) }}
{{ fet("mti%dp" % bit, "trimb%d" % bit, "TRIM[%d]" % bit, "VDD", "VDD", trim_p) }}
{{ fet("mtf%dn" % bit, "FB", "TRIM[%d]" % bit, "plate%d" % bit, "VSS", trim_n) }}
{{ fet("mtf%dp" % bit, "FB", "trimb%d" % bit, "plate%d" % bit, "VDD", trim_p) }}
{{ fet("mtc%dn" % bit, "plate%d" % bit, "trimb%d" % bit, "VCM", "VSS", trim_n) }}
{{ fet("mtc%dp" % bit, "plate%d" % bit, "TRIM[%d]" % bit, "VCM", "VDD", trim_p) }}
{%- endfor %}

* reset T-switch, S1 in an isolated p-well at VCM, S2 a transmission gate
{{ fet("ms1", "IN", "RST", "mid", "VCM", switch) }}
{{ fet("ms2", "FB", "RST", "mid", "VSS", switch) }}
{{ fet("ms2p", "FB", "RSTB", "mid", "VDD", switch_p) }}
{{ fet("ms3", "mid", "RSTB", "VCM", "VSS", switch) }}
.ends headstage
