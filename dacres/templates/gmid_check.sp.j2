* direct operating points of {{ device }}, corner {{ corner.name }}, {{ probes | length }} devices
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
* Over 1 mV of VDS a long device's drain current changes by 1e-5 of itself or less, so the solution
* is held to 1e-8 and the currents are printed with 12 digits.
.options reltol=1e-8 abstol=1e-17 vntol=1e-10

* BENCH
* Every device has its own sources, so that one alter moves all of them at once.
{% for probe in probes %}
{% set point = probe.point %}
vd{{ loop.index0 }} d{{ loop.index0 }} 0 {{ (sign * point.vds) | g }}
vg{{ loop.index0 }} g{{ loop.index0 }} 0 {{ (sign * point.vgs) | g }}
vb{{ loop.index0 }} b{{ loop.index0 }} 0 {{ (-sign * point.vsb) | g }}
x{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} 0 b{{ loop.index0 }} {{ device }} w={{ point.w_um | g }}u l={{ point.l_um | g }}u ng=1 m=1
{% endfor %}

.control
set numdgt=12

* AT THE BIAS
op
{% for probe in probes %}
let id_{{ loop.index0 }} = {{ -sign }} * i(vd{{ loop.index0 }})
let gm_model_{{ loop.index0 }} = @n.x{{ loop.index0 }}.n{{ device }}[gm]
let gds_model_{{ loop.index0 }} = @n.x{{ loop.index0 }}.n{{ device }}[gds]
print id_{{ loop.index0 }} gm_model_{{ loop.index0 }} gds_model_{{ loop.index0 }}
{% if probe.noise %}
* the model's own noise densities: white channel noise and flicker at 1 Hz
let sid_{{ loop.index0 }} = @n.x{{ loop.index0 }}.n{{ device }}[sid]
let sfl_{{ loop.index0 }} = @n.x{{ loop.index0 }}.n{{ device }}[sfl]
let ef_{{ loop.index0 }} = @n.x{{ loop.index0 }}.n{{ device }}[lp_ef]
print sid_{{ loop.index0 }} sfl_{{ loop.index0 }} ef_{{ loop.index0 }}
{% endif %}
{% endfor %}

* STEPS OF {{ (step * 1000) | g }} MV
{% for name, gate, drain in (("gate_up", step, 0), ("gate_down", -step, 0), ("drain_up", 0, step), ("drain_down", 0, -step)) %}
{% for probe in probes %}
alter vg{{ loop.index0 }} dc = {{ (sign * (probe.point.vgs + gate)) | g }}
alter vd{{ loop.index0 }} dc = {{ (sign * (probe.point.vds + drain)) | g }}
{% endfor %}
op
{% for probe in probes %}
let id_{{ name }}_{{ loop.index0 }} = {{ -sign }} * i(vd{{ loop.index0 }})
print id_{{ name }}_{{ loop.index0 }}
{% endfor %}
{% endfor %}
.endc
.end
