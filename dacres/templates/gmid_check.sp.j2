* direct operating point of {{ point.device }}, W = {{ point.w_um | g }} um, L = {{ point.l_um | g }} um, corner {{ corner.name }}
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
.options reltol=1e-6 abstol=1e-16 vntol=1e-9

* BENCH
vd d 0 {{ (sign * point.vds) | g }}
vg g 0 {{ (sign * point.vgs) | g }}
vb b 0 {{ (-sign * point.vsb) | g }}
xdut d g 0 b {{ point.device }} w={{ point.w_um | g }}u l={{ point.l_um | g }}u ng=1 m=1

* gm and gds follow from steps of {{ (step * 1000) | g }} mV on the terminal drain current
.control
op
let id_direct = {{ -sign }} * i(vd)
print id_direct

* the model's own noise densities at this bias: white channel noise and flicker at 1 Hz
let sid_direct = @n.xdut.n{{ point.device }}[sid]
let sfl_direct = @n.xdut.n{{ point.device }}[sfl]
let ef_direct = @n.xdut.n{{ point.device }}[lp_ef]
print sid_direct sfl_direct ef_direct

alter vg dc = {{ (sign * (point.vgs + step)) | g }}
op
let id_gate_up = {{ -sign }} * i(vd)
print id_gate_up
alter vg dc = {{ (sign * (point.vgs - step)) | g }}
op
let id_gate_down = {{ -sign }} * i(vd)
print id_gate_down
alter vg dc = {{ (sign * point.vgs) | g }}
alter vd dc = {{ (sign * (point.vds + step)) | g }}
op
let id_drain_up = {{ -sign }} * i(vd)
print id_drain_up
alter vd dc = {{ (sign * (point.vds - step)) | g }}
op
let id_drain_down = {{ -sign }} * i(vd)
print id_drain_down
.endc
.end
