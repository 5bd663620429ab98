* {{ name }}: matched pair ({{ style }}), simulation subcircuit; dummies included (off)
.subckt {{ name }} D1 D2 G1 G2 S B
XM1 D1 G1 S B {{ dev }} w={{ w }} l={{ l }} ng={{ ng }} m=1
XM2 D2 G2 S B {{ dev }} w={{ w }} l={{ l }} ng={{ ng }} m=1
XMD S B S B {{ dev }} w={{ wd }} l={{ l }} ng={{ ngd }} m=1
.ends {{ name }}
