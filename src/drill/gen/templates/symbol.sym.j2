v {xschem version=3.4.7 file_version=1.2
* {{ title }}: written by drill-cells
}
G {}
K {type=primitive
format="{{ fmt }}"
lvs_format="{{ fmt }}"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 {{ -h/2 }} 40 {{ -h/2 }} {}
L 4 -40 {{ h/2 }} 40 {{ h/2 }} {}
L 4 -40 {{ -h/2 }} -40 {{ h/2 }} {}
L 4 40 {{ -h/2 }} 40 {{ h/2 }} {}
{% for p in pins %}
L 4 {{ p.x }} {{ p.y }} {{ p.x_in }} {{ p.y }} {}
B 5 {{ p.x - 2.5 }} {{ p.y - 2.5 }} {{ p.x + 2.5 }} {{ p.y + 2.5 }} {name={{ p.name }} dir=inout}
T {{ '{' }}{{ p.name }}{{ '}' }} {{ p.tx }} {{ p.y - 6 }} 0 {{ 0 if p.side < 0 else 1 }} 0.2 0.2 {}
{% endfor %}
T {@symname} -40 {{ -h/2 - 25 }} 0 0 0.2 0.2 {}
T {@name} -40 {{ h/2 + 5 }} 0 0 0.2 0.2 {}
