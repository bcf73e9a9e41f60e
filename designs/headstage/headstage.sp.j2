* {{ title }}
* Integrating headstage: two-stage Miller OTA with a class-AB output, C_F with a binary trim and a T-switch reset
{%- import kit ~ "/devices.j2" as device %}
{%- set bits = range(trim.bits) | reverse | list %}
.subckt headstage VDD VSS IN VCM OUT FB RST RSTB IBIAS{% for bit in bits %} TRIM[{{ bit }}]{% endfor %}

* bias from the reference current
{{ device.fet("mp0", "IBIAS", "IBIAS", "VDD", "VDD", bias) }}
{{ device.fet("mp5", "tail", "IBIAS", "VDD", "VDD", tail) }}

* input pair in its own n-well at the tail, IN on the diode side
{{ device.fet("mp1", "x0", "IN", "tail", "tail", pair) }}
{{ device.fet("mp2", "x1", "VCM", "tail", "tail", pair) }}

* mirror load
{{ device.fet("mn3", "x0", "x0", "VSS", "VSS", mirror) }}
{{ device.fet("mn4", "x1", "x0", "VSS", "VSS", mirror) }}

* second stage, class AB: mn6 from x1, and mp7's quasi-floating gate fg follows x1 through cb
{{ device.fet("mn6", "OUT", "x1", "VSS", "VSS", stage2) }}
{{ device.fet("mp7", "OUT", "fg", "VDD", "VDD", load2) }}
{{ device.capacitor("cb", "fg", "x1", cb, cb.units) }}

* fg rests at IBIAS's voltage through rb, so mp7 mirrors the bias at rest
{{ device.resistor("rb", "IBIAS", "fg", "VSS", rb) }}

* Miller compensation with nulling resistor
{{ device.resistor("rz", "x1", "z", "VSS", rz) }}
{{ device.capacitor("cc", "z", "OUT", cc, cc.units) }}

* feedback capacitor, fixed part and binary trim units, top plates on the summing node
{{ device.capacitor("cf", "IN", "FB", cf, cf.units) }}
{%- for bit in bits %}
{{ device.capacitor("ct%d" % bit, "IN", "plate%d" % bit, trim, 2 ** bit) }}
{%- endfor %}

* trim switches: a unit's plate goes to FB while its bit is set and to VCM while it is clear
{%- for bit in bits %}
{{ device.fet("mti%dn" % bit, "trimb%d" % bit, "TRIM[%d]" % bit, "VSS", "VSS", trim_n) }}
{{ device.fet("mti%dp" % bit, "trimb%d" % bit, "TRIM[%d]" % bit, "VDD", "VDD", trim_p) }}
{{ device.fet("mtf%dn" % bit, "FB", "TRIM[%d]" % bit, "plate%d" % bit, "VSS", trim_n) }}
{{ device.fet("mtf%dp" % bit, "FB", "trimb%d" % bit, "plate%d" % bit, "VDD", trim_p) }}
{{ device.fet("mtc%dn" % bit, "plate%d" % bit, "trimb%d" % bit, "VCM", "VSS", trim_n) }}
{{ device.fet("mtc%dp" % bit, "plate%d" % bit, "TRIM[%d]" % bit, "VCM", "VDD", trim_p) }}
{%- endfor %}

* reset T-switch with S2 a transmission gate, S1's body set per kit in devices.j2
{#- S1 takes [switch_in] where a kit has one, because on SG13G2 only a thick-oxide device may sit on IN #}
{{ device.fet("ms1", "IN", "RST", "mid", device.switch_body, switch_in if switch_in is defined else switch) }}
{{ device.fet("ms2", "FB", "RST", "mid", "VSS", switch) }}
{{ device.fet("ms2p", "FB", "RSTB", "mid", "VDD", switch_p) }}
{{ device.fet("ms3", "mid", "RSTB", "VCM", "VSS", switch) }}
.ends headstage
