* {{ name }}: current mirror 1:{{ ratio }}{{ ' (diode-connected reference)' if diode else '' }}
* row: {{ row }}   (R reference, O output, D dummy; two fingers per letter)
.SUBCKT {{ name }} {{ pins }}
M1 D1 {{ g }} S {{ bulk }} {{ dev }} w={{ w1 }} l={{ l }} ng={{ ng1 }} m=1
M2 D2 {{ g }} S {{ bulk }} {{ dev }} w={{ w2 }} l={{ l }} ng={{ ng2 }} m=1
MD S B S {{ bulk }} {{ dev }} w={{ wd }} l={{ l }} ng={{ ngd }} m=1
R1 B {{ bulk }} {{ tap }} {{ tap_params }}
.ENDS
