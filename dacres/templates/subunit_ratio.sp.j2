* sub-unit source candidates against the source device, corner {{ corner.name }}
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}

* BENCH
vdd vdd 0 {{ corner.vdd | g }}
xreference vb vb vdd vdd sg13_hv_pmos {{ source }}
ireference vb 0 {{ unit_current_ua | g }}u

* SOURCE DEVICE
xsource drain_source vb vdd vdd sg13_hv_pmos {{ source }}
vdrain_source drain_source 0 {{ (corner.vdd - vsd) | g }}
{% for candidate in candidates %}

* CANDIDATE {{ candidate.name | upper }}
{% for stage in range(1, candidate.count + 1) %}
x{{ candidate.name }}_{{ stage }} {{ "drain_" ~ candidate.name if loop.last else candidate.name ~ "_" ~ stage }} vb {{ "vdd" if loop.first else candidate.name ~ "_" ~ (stage - 1) }} vdd sg13_hv_pmos {{ candidate.parameters }}
{% endfor %}
vdrain_{{ candidate.name }} drain_{{ candidate.name }} 0 {{ (corner.vdd - vsd) | g }}
{% endfor %}

.control
op
let i_source = i(vdrain_source) * 1e6
{% for candidate in candidates %}
let ratio_{{ candidate.name }} = i(vdrain_{{ candidate.name }}) / i(vdrain_source)
{% endfor %}
print i_source{% for candidate in candidates %} ratio_{{ candidate.name }}{% endfor %}

.endc
.end
