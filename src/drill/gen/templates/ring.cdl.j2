* {{ name }}: {{ kind }} guard ring around {{ inner }} (clearance {{ clearance }} um)
{% if others %}
{{ others }}
{% endif %}
.SUBCKT {{ name }} {{ (pins + ring_pins) | join(' ') }}
* {{ inner }}, inlined: the substrate is one net with the ring
{% for line in inner_body %}
{{ line }}
{% endfor %}
{% for r in rings %}
{% if r.kind == 'ptap' %}
RGR{{ r.n }} {{ r.pin }} sub! ptap1 {{ r.params }}
{% else %}
RGR{{ r.n }} {{ r.pin }} gr_well{{ r.n }} ntap1 {{ r.params }}
{% endif %}
{% endfor %}
.ENDS
