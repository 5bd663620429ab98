* {{ name }}: current mirror 1:{{ ratio }}, simulation subcircuit; dummies included (off)
.subckt {{ name }} {{ pins }}
XM1 D1 {{ g }} S B {{ dev }} w={{ w1 }} l={{ l }} ng={{ ng1 }} m=1
XM2 D2 {{ g }} S B {{ dev }} w={{ w2 }} l={{ l }} ng={{ ng2 }} m=1
XMD S B S B {{ dev }} w={{ wd }} l={{ l }} ng={{ ngd }} m=1
.ends {{ name }}
