{#- sky130A device lines: sizes in um, drain and source areas from the 0.29 um diffusion end #}
{%- set switch_body = "VCM" %}

{%- macro fet(name, d, g, s, b, dev) -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ dev.w }} l={{ dev.l }} m={{ dev.fingers }} ad={{ (dev.w * 0.29) | number }} as={{ (dev.w * 0.29) | number }} pd={{ (2 * dev.w + 0.58) | number }} ps={{ (2 * dev.w + 0.58) | number }}
{%- endmacro %}

{%- macro resistor(name, a, b, body, dev) -%}
x{{ name }} {{ a }} {{ b }} {{ body }} {{ dev.model }} w={{ dev.w }} l={{ dev.l }}
{%- endmacro %}

{%- macro capacitor(name, top, bottom, dev, units) -%}
x{{ name }} {{ top }} {{ bottom }} {{ dev.model }} w={{ dev.w }} l={{ dev.l }} m={{ units }}
{%- endmacro %}
