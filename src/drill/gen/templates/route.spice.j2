* {{ name }}: shielded route on {{ layer }} ({{ length }} um); wires only, use the
* extracted netlist (drill pex) for its R and C.
.subckt {{ name }} {{ pins | join(' ') }}
.ends {{ name }}
