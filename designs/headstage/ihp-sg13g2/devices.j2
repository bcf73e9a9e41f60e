{#- ihp-sg13g2 device lines: sizes in metres, so every size carries u; the MOS models work out
    their own drain and source areas #}
{#- S1's body is the substrate. The kit's isolated p-well leaked more than the substrate with its
    body at VCM, and the thick-oxide switch leaks far below the leakage row from VSS. #}
{%- set switch_body = "VSS" %}

{%- macro fet(name, d, g, s, b, dev) -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ dev.w }}u l={{ dev.l }}u ng=1 m={{ dev.fingers }}
{%- endmacro %}

{%- macro resistor(name, a, b, body, dev) -%}
x{{ name }} {{ a }} {{ b }} {{ body }} {{ dev.model }} w={{ dev.w }}u l={{ dev.l }}u
{%- endmacro %}

{%- macro capacitor(name, top, bottom, dev, units) -%}
x{{ name }} {{ top }} {{ bottom }} {{ dev.model }} w={{ dev.w }}u l={{ dev.l }}u m={{ units }}
{%- endmacro %}
