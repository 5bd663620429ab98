* {{ name }}: shielded route on {{ layer }} ({{ length }} um){{ ', plane below' if below else '' }}
* wires only: LVS checks that every net is one piece and no two are shorted
.SUBCKT {{ name }} {{ pins | join(' ') }}
.ENDS
