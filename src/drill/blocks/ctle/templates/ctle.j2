{%- import 'devices.j2' as d with context -%}
* ctle: source-degenerated sg13_lv_nmos pair, rppd loads, 3-bit cap_cmim peaking bank,
* 3-bit rppd gain trim, 5-bit current-steering offset trim. Rendered from params.json by
* drill.blocks.ctle.netlist ({{ 'LVS/CDL' if lvs else 'simulation' }} form); do not edit.
.subckt {{ name }} {{ pins | join(' ') }}
* bias: reference diode fed by the iref pin, mirrored into the two tails and the trim DAC
{{ d.nmos('ref', 'iref', 'iref', 'vss', p.ref, lvs) }}
{{ d.nmos('tail1', 's1', 'iref', 'vss', p.tail, lvs) }}
{{ d.nmos('tail2', 's2', 'iref', 'vss', p.tail, lvs) }}
* input pair and loads (outp is the drain of the inn device: outp-outn = +A (inp-inn))
{{ d.nmos('in1', 'outn', 'inp', 's1', p.pair, lvs) }}
{{ d.nmos('in2', 'outp', 'inn', 's2', p.pair, lvs) }}
{{ d.rppd('load1', 'vdd', 'outn', p.load, lvs, ohm.rl) }}
{{ d.rppd('load2', 'vdd', 'outp', p.load, lvs, ohm.rl) }}
* degeneration: base resistor and the gain trim (branch k: two halves and a middle switch)
{{ d.rppd('rs0', 's1', 's2', p.rs_base, lvs, ohm.rs0) }}
{%- for k in range(p.rs_trim.bits) %}
{{ d.rppd('rg%da' % k, 's1', 'rg%da' % k, p.rs_trim.half[k], lvs, ohm.half[k]) }}
{{ d.nmos('swg%d' % k, 'rg%da' % k, 'g%d' % k, 'rg%db' % k, p.rs_trim.switch[k], lvs) }}
{{ d.rppd('rg%db' % k, 'rg%db' % k, 's2', p.rs_trim.half[k], lvs, ohm.half[k]) }}
{%- endfor %}
* peaking bank, floating between the sources: bit k is ratios[k] cap_cmim units from s1
* to cb{k}_1, switched onto s2, and its mirror image from s2 to cb{k}_2 switched onto s1
* (a floating C is 2C per side in the differential half circuit: a quarter of the MIM of
* a grounded bank; hand_analysis.md section 3)
{%- for k in range(p.cap_bank.bits) %}
{%- for side in (1, 2) %}
{{ d.cmim('pk%d_%d' % (k, side), 's%d' % side, 'cb%d_%d' % (k, side), p.cap_bank.unit, lvs, p.cap_bank.ratios[k]) }}
{{ d.nmos('swpk%d_%d' % (k, side), 'cb%d_%d' % (k, side), 'pk%d' % k, 's%d' % (3 - side), p.cap_bank.switch_per_unit, lvs, m=p.cap_bank.ratios[k]) }}
{%- endfor %}
{%- endfor %}
* offset trim: bit k sinks 2^k unit currents from outp (os_k=1) or outn (os_k=0)
{%- for k in range(p.os_dac.bits) %}
{{ d.nmos('dac%d' % k, 'dn%d' % k, 'iref', 'vss', p.os_dac.unit, lvs, m=2 ** k) }}
{{ d.nmos('swp%d' % k, 'outp', 'os%d' % k, 'dn%d' % k, p.os_dac.switch, lvs, m=2 ** k) }}
{{ d.nmos('swn%d' % k, 'outn', 'osb%d' % k, 'dn%d' % k, p.os_dac.switch, lvs, m=2 ** k) }}
{{ d.pmos('invp%d' % k, 'osb%d' % k, 'os%d' % k, 'vdd', 'vdd', p.os_dac.inv_p, lvs) }}
{{ d.nmos('invn%d' % k, 'osb%d' % k, 'os%d' % k, 'vss', p.os_dac.inv_n, lvs) }}
{%- endfor %}
.ends {{ name }}
