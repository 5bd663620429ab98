{#- One line per kit device, in simulation (X...) or LVS/CDL (M/R/C, kit xschem lvs_format) form. -#}
{%- macro um(x) %}{{ '%g' | format(x) }}u{% endmacro -%}
{%- macro nmos(name, d, g, s, dev, lvs, m=1, b='vss') -%}
{%- set dev = faulted(name, dev) -%}
{%- if lvs %}M{{ name }} {{ d }} {{ g }} {{ s }} {{ 'sub!' if b == 'vss' else b }} sg13_lv_nmos w={{ um(dev.w) }} l={{ um(dev.l) }} ng={{ dev.ng }} m={{ m }}
{%- else %}X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_nmos w={{ um(dev.w) }} l={{ um(dev.l) }} ng={{ dev.ng }} m={{ m }}{% endif %}
{%- endmacro -%}
{%- macro pmos(name, d, g, s, b, dev, lvs) -%}
{%- set dev = faulted(name, dev) -%}
{%- if lvs %}M{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_pmos w={{ um(dev.w) }} l={{ um(dev.l) }} ng={{ dev.ng }} m=1
{%- else %}X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_pmos w={{ um(dev.w) }} l={{ um(dev.l) }} ng={{ dev.ng }} m=1{% endif %}
{%- endmacro -%}
{%- macro rppd(name, p, n, dev, lvs, ohm) -%}
{%- set dev = faulted(name, dev) -%}
{%- if lvs %}R{{ name }} {{ p }} {{ n }} {{ '%.4g' | format(ohm) }} $SUB=sub! $[rppd] w={{ um(dev.w) }} l={{ um(dev.l) }} b=0 m={{ dev.m | default(1) }}
{%- else %}X{{ name }} {{ p }} {{ n }} vss rppd w={{ um(dev.w) }} l={{ um(dev.l) }} m={{ dev.m | default(1) }} b=0{% endif %}
{%- endmacro -%}
{%- macro cmim(name, p, n, dev, lvs, m) -%}
{%- set dev = faulted(name, dev) -%}
{%- if lvs %}C{{ name }} {{ p }} {{ n }} cap_cmim w={{ um(dev.w) }} l={{ um(dev.l) }} m={{ m }}
{%- else %}X{{ name }} {{ p }} {{ n }} cap_cmim w={{ um(dev.w) }} l={{ um(dev.l) }} m={{ m }}{% endif %}
{%- endmacro -%}
