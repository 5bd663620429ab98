* {{ name }}: rppd string, units {{ units | join(':') }} in {{ connect }}; simulation subcircuit
.subckt {{ name }} {{ pins }}
{% for dev, a, b in devices %}
XR{{ dev }} {{ a }} {{ b }} B rppd w={{ w }} l={{ l }} b=0 m=1
{% endfor %}
XRDUM B B B rppd w={{ w }} l={{ l }} b=0 m={{ n_dum }}
.ends {{ name }}
