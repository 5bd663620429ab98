{%- import 'devices.j2' as d with context -%}
{%- macro latch(x, inp, inn, qp, qn, ck_track, ck_hold) -%}
{%- set L = lat[x] -%}
* latch {{ x }}: tracks {{ inp }}/{{ inn }} while {{ ck_track }} is high, holds while {{ ck_hold }} is high
{{ d.nmos(x ~ '_tail', x ~ '_s', 'iref', 'vss', p.unit, lvs, m=L.tail_units) }}
{{ d.nmos(x ~ '_ckt', x ~ '_a', ck_track, x ~ '_s', L.clk, lvs) }}
{{ d.nmos(x ~ '_ckh', x ~ '_b', ck_hold, x ~ '_s', L.clk, lvs) }}
{{ d.nmos(x ~ '_inp', qn, inp, x ~ '_a', L.pair, lvs) }}
{{ d.nmos(x ~ '_inn', qp, inn, x ~ '_a', L.pair, lvs) }}
{{ d.nmos(x ~ '_hp', qn, qp, x ~ '_b', L.hold, lvs) }}
{{ d.nmos(x ~ '_hn', qp, qn, x ~ '_b', L.hold, lvs) }}
{%- for k in range(L.loads) %}
{{ d.rppd(x ~ '_rp' ~ ('' if k == 0 else k + 1), 'vdd', qp, L.load, lvs, ohm.latch[x]) }}
{{ d.rppd(x ~ '_rn' ~ ('' if k == 0 else k + 1), 'vdd', qn, L.load, lvs, ohm.latch[x]) }}
{%- endfor %}
{%- endmacro -%}
{%- macro buffer(x, inp, inn, op, on, s) -%}
{{ d.nmos(x ~ '_tail', x ~ '_s', 'iref', 'vss', p.unit, lvs, m=s.tail_units) }}
{{ d.nmos(x ~ '_inp', on, inp, x ~ '_s', s.pair, lvs) }}
{{ d.nmos(x ~ '_inn', op, inn, x ~ '_s', s.pair, lvs) }}
{{ d.rppd(x ~ '_rp', 'vdd', op, s.load, lvs, ohm[x]) }}
{{ d.rppd(x ~ '_rn', 'vdd', on, s.load, lvs, ohm[x]) }}
{%- endmacro -%}
* cml_driver: 5 Gb/s CML driver, two-tap de-emphasis. Rendered from params.json by
* drill.blocks.cml_driver.netlist ({{ 'LVS/CDL' if lvs else 'simulation' }} form); do not edit.
.subckt {{ name }} {{ pins | join(' ') }}
* bias: reference diode fed by the iref pin; every tail is a multiple of the unit device
{{ d.nmos('ref', 'iref', 'iref', 'vss', p.unit, lvs, m=p.ref_units) }}
* FF1 retimes the data (captures on the clkp rising edge): q1 = d[n]
{{ latch('m1', 'dp', 'dn', 'm1p', 'm1n', 'clkn', 'clkp') }}
{{ latch('s1', 'm1p', 'm1n', 'q1p', 'q1n', 'clkp', 'clkn') }}
* FF2 delays the main pre-driver's output (gm = q1, one buffer later) by one UI: q2 = d[n-1];
* q1 then loads only the main pre-driver
{{ latch('m2', 'gmp', 'gmn', 'm2p', 'm2n', 'clkn', 'clkp') }}
{{ latch('s2', 'm2p', 'm2n', 'q2p', 'q2n', 'clkp', 'clkn') }}
* pre-drivers: CML buffers sized for the output pairs' gate load
{{ buffer('pm', 'q1p', 'q1n', 'gmp', 'gmn', p.pre_main) }}
{{ buffer('pp', 'q2p', 'q2n', 'gpp', 'gpn', p.pre_post) }}
* main tap: d[n] = 1 pulls outn down (outp - outn > 0)
{{ d.nmos('mtail', 'sm', 'iref', 'vss', p.unit, lvs, m=p.main.tail_units) }}
{{ d.nmos('mainp', 'outn', 'gmp', 'sm', p.main.pair, lvs) }}
{{ d.nmos('mainn', 'outp', 'gmn', 'sm', p.main.pair, lvs) }}
* post tap subtracts the delayed bit: d[n-1] = 1 pulls outp down; leg k on when de_k = 1
{%- for k in range(p.post.bits) %}
{{ d.nmos('ptail%d' % k, 'pl%d' % k, 'iref', 'vss', p.unit, lvs, m=p.post.tail_units[k]) }}
{{ d.nmos('psw%d' % k, 'sp', 'de%d' % k, 'pl%d' % k, p.post.switch[k], lvs) }}
{%- endfor %}
{{ d.nmos('postp', 'outp', 'gpp', 'sp', p.post.pair, lvs) }}
{{ d.nmos('postn', 'outn', 'gpn', 'sp', p.post.pair, lvs) }}
* on-chip back-terminations to vdd
{{ d.rppd('rtp', 'vdd', 'outp', p.term, lvs, ohm.term) }}
{{ d.rppd('rtn', 'vdd', 'outn', p.term, lvs, ohm.term) }}
.ends {{ name }}
