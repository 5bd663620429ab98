{%- import 'devices.j2' as d with context -%}
{#- CML latch: tail from the mirror, clock pair (transparent side ck_t, hold side ck_h),
    tracking pair on inputs ip/in, cross-coupled pair, rppd loads from `top`.
    op is high when ip was high (op = drain of the in-side tracking device). -#}
{%- macro latch(n, ip, in_, op, on, ck_t, ck_h, top='vdd', tr=p.track, cx=p.cross, tl=p.tail, rl=p.load, rl_ohm=ohm.load) -%}
* latch {{ n }}: transparent while {{ ck_t }} is high
{{ d.nmos(n ~ '_tl', n ~ '_t', 'iref', 'vss', tl, lvs) }}
{{ d.nmos(n ~ '_ck1', n ~ '_st', ck_t, n ~ '_t', p.clock, lvs) }}
{{ d.nmos(n ~ '_ck2', n ~ '_sx', ck_h, n ~ '_t', p.clock, lvs) }}
{{ d.nmos(n ~ '_tr1', on, ip, n ~ '_st', tr, lvs) }}
{{ d.nmos(n ~ '_tr2', op, in_, n ~ '_st', tr, lvs) }}
{{ d.nmos(n ~ '_cx1', on, op, n ~ '_sx', cx, lvs) }}
{{ d.nmos(n ~ '_cx2', op, on, n ~ '_sx', cx, lvs) }}
{{ d.rppd(n ~ '_rl1', top, on, rl, lvs, rl_ohm) }}
{{ d.rppd(n ~ '_rl2', top, op, rl, lvs, rl_ohm) }}
{%- endmacro -%}
{#- CML XOR (Gilbert cell): b on the bottom pair, a on the two top pairs; op = a xor b. -#}
{%- macro xor(n, ap, an, bp, bn, op, on) -%}
* xor {{ n }}: {{ op }} = ({{ ap }} xor {{ bp }})
{{ d.nmos(n ~ '_tl', n ~ '_t', 'iref', 'vss', p.tail, lvs) }}
{{ d.nmos(n ~ '_b1', n ~ '_x1', bp, n ~ '_t', p.xor_bottom, lvs) }}
{{ d.nmos(n ~ '_b2', n ~ '_x2', bn, n ~ '_t', p.xor_bottom, lvs) }}
{{ d.nmos(n ~ '_a1', op, ap, n ~ '_x1', p.xor_top, lvs) }}
{{ d.nmos(n ~ '_a2', on, an, n ~ '_x1', p.xor_top, lvs) }}
{{ d.nmos(n ~ '_a3', on, ap, n ~ '_x2', p.xor_top, lvs) }}
{{ d.nmos(n ~ '_a4', op, an, n ~ '_x2', p.xor_top, lvs) }}
{{ d.rppd(n ~ '_rl1', 'vdd', on, p.load, lvs, ohm.load) }}
{{ d.rppd(n ~ '_rl2', 'vdd', op, p.load, lvs, ohm.load) }}
{%- endmacro -%}
* bbpd: full-rate bang-bang (Alexander) phase detector from CML latches. Rendered from
* params.json by drill.blocks.bbpd.netlist ({{ 'LVS/CDL' if lvs else 'simulation' }} form); do not edit.
* Data sampled on the rising clock edge (FF d1), edge on the falling edge (FF e1), both
* retimed on the rising edge (d2, e2): q1 = D(n), q3 = D(n-1), q4 = E(n-1/2).
* up = q3 xor q4 (clock late), dn = q1 xor q4 (clock early); qp/qn = q1.
.subckt {{ name }} {{ pins | join(' ') }}
* bias: reference diode fed by the iref pin; every tail mirrors it
{{ d.nmos('ref', 'iref', 'iref', 'vss', p.ref, lvs) }}
* the two samplers (the only latches on the line) use larger pairs for their offset and
* twice the tail current at half the load for a faster regeneration
{{ latch('d1m', 'dp', 'dn', 'd1mp', 'd1mn', 'clkn', 'clkp', tr=p.sampler_track, cx=p.sampler_cross, tl=p.sampler_tail, rl=p.sampler_load, rl_ohm=ohm.sampler_load) }}
{{ latch('d1s', 'd1mp', 'd1mn', 'qp', 'qn', 'clkp', 'clkn') }}
{{ latch('d2m', 'qp', 'qn', 'd2mp', 'd2mn', 'clkn', 'clkp') }}
{{ latch('d2s', 'd2mp', 'd2mn', 'q3p', 'q3n', 'clkp', 'clkn') }}
{{ latch('e1m', 'dp', 'dn', 'e1mp', 'e1mn', 'clkp', 'clkn', tr=p.sampler_track, cx=p.sampler_cross, tl=p.sampler_tail, rl=p.sampler_load, rl_ohm=ohm.sampler_load) }}
{{ latch('e1s', 'e1mp', 'e1mn', 'q2p', 'q2n', 'clkn', 'clkp') }}
{{ latch('e2m', 'q2p', 'q2n', 'e2mp', 'e2mn', 'clkn', 'clkp') }}
{{ latch('e2s', 'e2mp', 'e2mn', 'q4p', 'q4n', 'clkp', 'clkn', 'e2top') }}
* the edge word's level shift: one rppd carries e2s's tail current, lowering q4's common
* mode so it can drive the XORs' bottom pairs under the top pairs
{{ d.rppd('shift', 'vdd', 'e2top', p.shift, lvs, ohm.shift) }}
{{ xor('xup', 'q3p', 'q3n', 'q4p', 'q4n', 'upp', 'upn') }}
{{ xor('xdn', 'qp', 'qn', 'q4p', 'q4n', 'dnp', 'dnn') }}
.ends {{ name }}
