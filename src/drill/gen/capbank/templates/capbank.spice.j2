* {{ name }}: simulation subcircuit, kit cap_cmim model (cornerCAP.lib), written by drill.gen.capbank
* ratios {{ ratios_text }}, unit {{ unit.name }} (W = {{ unit.side }} um, {{ '%.2f' % unit_ff }} fF at cap_typ)
* A non-unit plate is given as the rectangle with its drawn area and perimeter (the model is
* area + perimeter), so the model sees exactly what is drawn. Routing parasitics: extract.
.subckt {{ name }} {{ pins | join(' ') }}
{% for c in caps -%}
* C{{ c.index }} = {{ '%.4g' % c.ratio }} units: {{ c.units }} unit(s){% if c.nonunit %} + {{ c.nonunit.style }} R={{ '%.4f' % c.nonunit.R }}{% endif %}
{% if c.units -%}
XC{{ c.index }}U T{{ c.index }} B{{ c.index }} cap_cmim w={{ um(unit.side) }} l={{ um(unit.side) }} m={{ c.units }}
{% endif -%}
{% if c.nonunit -%}
XC{{ c.index }}N T{{ c.index }} B{{ c.index }} cap_cmim w={{ um(c.nonunit.w_eq) }} l={{ um(c.nonunit.l_eq) }} m=1
{% endif -%}
{% endfor -%}
XDUM VSS VSS cap_cmim w={{ um(unit.side) }} l={{ um(unit.side) }} m={{ n_dummies }}
.ends {{ name }}
