* {{ name }}: rppd string, units {{ units | join(':') }} in {{ connect }}
* row: {{ row }}   (letter = resistor, D = dummy tied to B)
.SUBCKT {{ name }} {{ pins }}
{% for dev, a, b in devices %}
R{{ dev }} {{ a }} {{ b }} {{ r }} $SUB=sub! $[rppd] w={{ w }} l={{ l }} b=0 m=1
{% endfor %}
RDUM B B {{ r }} $SUB=sub! $[rppd] w={{ w }} l={{ l }} b=0 m={{ n_dum }}
R1 B sub! {{ tap }} {{ tap_params }}
.ENDS
