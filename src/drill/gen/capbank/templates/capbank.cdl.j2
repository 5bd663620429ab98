* {{ name }}: common-centroid cap_cmim array, ratios {{ ratios_text }}, unit {{ unit.name }} (W = {{ unit.side }} um)
* LVS netlist in the kit's CDL conventions (written by drill.gen.capbank; do not edit).
* Capacitor i: top plate T<i>, bottom plate B<i>; dummies, shields and the substrate tie on VSS.
.SUBCKT {{ name }} {{ pins | join(' ') }}
{% for d in units -%}
{{ d.name }} {{ d.plus }} {{ d.minus }} cap_cmim w={{ um(d.w) }} l={{ um(d.l) }} m=1
{% endfor -%}
{% if nonunits -%}
* Non-unit capacitors (slotted rectangle or stub). Neither kit extractor sizes a
* non-rectangular MIM plate: KLayout extracts w=l=0, Magic its bounding box (bw x bl).
* The true area and perimeter are listed here and checked by drill.check.rules_capbank.
{% for d in nonunits -%}
*   {{ d.name }} {{ d.style }}: A = {{ '%.4f' % d.area }} um^2, P = {{ '%.4f' % d.perimeter }} um
{{ d.name }} {{ d.plus }} {{ d.minus }} cap_cmim w=0 l=0 m=1 bw={{ um(d.bbox[0]) }} bl={{ um(d.bbox[1]) }}
{% endfor -%}
{% endif -%}
* Dummy units (both plates on VSS): the kit's KLayout LVS extracts no device whose plates
* share a net, so they are listed for the Magic/netgen comparison only.
{% for d in dummies -%}
*netgen: {{ d.name }} {{ d.plus }} {{ d.minus }} cap_cmim w={{ um(d.w) }} l={{ um(d.l) }} m=1
{% endfor -%}
RTAP VSS sub! ptap1 A={{ '%.4f' % tap[0] }}p P={{ '%.3f' % tap[1] }}u
.ENDS {{ name }}
