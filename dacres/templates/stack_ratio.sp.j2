* sub-unit stacks against the unit cell's source device, corner {{ corner.name }}
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}

* BENCH
vdd vdd 0 {{ corner.vdd | g }}
xreference vb vb vdd vdd sg13_hv_pmos {{ device }}
ireference vb 0 {{ current_ua | g }}u

* SOURCE DEVICE
xsource drain_source vb vdd vdd sg13_hv_pmos {{ device }}
vdrain_source drain_source 0 {{ (corner.vdd - vsd) | g }}
{% for count in stacks %}

* STACK OF {{ count }}
{% for stage in range(1, count + 1) %}
xs{{ count }}_{{ stage }} {{ "drain_" ~ count if loop.last else "s" ~ count ~ "_" ~ stage }} vb {{ "vdd" if loop.first else "s" ~ count ~ "_" ~ (stage - 1) }} vdd sg13_hv_pmos {{ device }}
{% endfor %}
vdrain_{{ count }} drain_{{ count }} 0 {{ (corner.vdd - vsd) | g }}
{% endfor %}

.control
option reltol=1e-8
op
let i_source = i(vdrain_source) * 1e6
print i_source
{% for count in stacks %}
let error_{{ count }} = i(vdrain_{{ count }}) / i(vdrain_source) * {{ count }} - 1
print error_{{ count }}
{% endfor %}
.endc
.end
