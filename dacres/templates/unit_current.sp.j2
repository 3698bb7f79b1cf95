* unit current cell at V_OUT, corner {{ corner.name }}
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
.include "{{ netlist }}"

* BENCH
vdd vdd 0 {{ corner.vdd | g }}
vc vc 0 {{ (corner.vdd - vc_below_vdd) | g }}
xreference vb vb vdd vdd sg13_hv_pmos {{ source }}
ireference vb 0 {{ unit_current_ua | g }}u
vout d 0 {{ v_out | g }}

* CELL UNDER TEST
xdut {{ pins | join(" ") }} dac10_unit

.control
op
let i_unit = i(vout) * 1e6
let vsd_source = v(vdd) - v(xdut.m)
let vb = v(vdd) - v(vb)
print i_unit vsd_source vb

* gm/ID of the reference from a 1 percent step of its current
alter ireference = {{ (1.01 * unit_current_ua) | g }}u
op
let gm_id_source = ln(1.01) / (v(vdd) - v(vb) - op1.vb)
print gm_id_source
.endc
.end
