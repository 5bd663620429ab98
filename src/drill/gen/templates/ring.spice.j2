* {{ name }}: {{ kind }} guard ring around {{ inner }}; simulation subcircuit.
{% if sub_pin %}
* The p-tap ring's tie resistance (kit ptap1 model) goes to the block's pin {{ sub_pin }}.
{% else %}
* No substrate node is modelled: the ring pins are ports only (give --sub-pin to model the tie).
{% endif %}
.subckt {{ name }} {{ (pins + ring_pins) | join(' ') }}
X1 {{ pins | join(' ') }} {{ inner }}
{% if sub_pin %}
{% for r in rings if r.kind == 'ptap' %}
XRGR{{ r.n }} {{ r.pin }} {{ sub_pin }} ptap1
{% endfor %}
{% endif %}
.ends {{ name }}
