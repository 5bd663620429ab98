* {{ name }}: matched pair, style {{ style }}, {{ dummies }} dummies per row end
{% for r in rows %}
* row {{ loop.index }}: {{ r }}
{% endfor %}
.SUBCKT {{ name }} D1 D2 G1 G2 S B
M1 D1 G1 S {{ bulk }} {{ dev }} w={{ w }} l={{ l }} ng={{ ng }} m=1
M2 D2 G2 S {{ bulk }} {{ dev }} w={{ w }} l={{ l }} ng={{ ng }} m=1
MD S B S {{ bulk }} {{ dev }} w={{ wd }} l={{ l }} ng={{ ngd }} m=1
R1 B {{ bulk }} {{ tap }} {{ tap_params }}
.ENDS
