v {xschem version=3.4.5 file_version=1.2}
G {type=primitive
format="@name {% for p in pins %}@@{{ p }} {% endfor %}{{ name }}"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -{{ half }} 40 -{{ half }} {}
L 4 -40 {{ half }} 40 {{ half }} {}
L 4 -40 -{{ half }} -40 {{ half }} {}
L 4 40 -{{ half }} 40 {{ half }} {}
{% for p in left -%}
B 5 -62.5 {{ p.y - 2.5 }} -57.5 {{ p.y + 2.5 }} {name={{ p.name }} dir=inout}
L 7 -60 {{ p.y }} -40 {{ p.y }} {}
T {{ '{' }}{{ p.name }}{{ '}' }} -35 {{ p.y - 6 }} 0 0 0.2 0.2 {}
{% endfor -%}
{% for p in right -%}
B 5 57.5 {{ p.y - 2.5 }} 62.5 {{ p.y + 2.5 }} {name={{ p.name }} dir=inout}
L 7 40 {{ p.y }} 60 {{ p.y }} {}
T {{ '{' }}{{ p.name }}{{ '}' }} 35 {{ p.y - 6 }} 0 1 0.2 0.2 {}
{% endfor -%}
T {@symname} -35 -{{ half + 20 }} 0 0 0.25 0.25 {}
T {@name} -35 {{ half + 5 }} 0 0 0.2 0.2 {}
