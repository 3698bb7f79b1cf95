* gm/ID sweep of {{ device }}, L = {{ l_um | g }} um, W = {{ w_um | g }} um, corner {{ corner.name }}
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
* The table's quantities are ratios of small currents, so the solution is held far below the
* default tolerances.
.options reltol=1e-6 abstol=1e-16 vntol=1e-9

* BENCH
* The source is grounded. A PMOS is swept with negative gate and drain voltages and its body
* above the source.
vd d 0 0
vg g 0 dc 0 ac 1
vb b 0 0
xdut d g 0 b {{ device }} w={{ w_um | g }}u l={{ l_um | g }}u ng=1 m=1
hsense sense 0 vd 1

.control
set wr_singlescale
set appendwrite
save {% for quantity in quantities %}@{{ instance }}[{{ quantity }}] {% endfor %}

* DC GRID
{% for vsb in vsb_grid %}
{% for vds in vds_grid %}
alter vd dc = {{ (sign * vds) | g }}
alter vb dc = {{ (-sign * vsb) | g }}
dc vg 0 {{ (sign * vgs_stop) | g }} {{ (sign * vgs_step) | g }}
wrdata {{ sweep_file }}{% for quantity in quantities %} @{{ instance }}[{{ quantity }}]{% endfor %}

destroy all
{% endfor %}
{% endfor %}

* NOISE AT VDS = {{ noise_vds | g }} V, VSB = 0
save all
alter vd dc = {{ (sign * noise_vds) | g }}
alter vb dc = 0
{% for vgs in noise_vgs %}
alter vg dc = {{ (sign * vgs) | g }}
noise v(sense) vg lin 1 {{ noise_frequency | g }} {{ noise_frequency | g }} 1
echo "noise_point {{ loop.index0 }}" >> {{ noise_file }}
print all >> {{ noise_file }}
destroy all
{% endfor %}
echo "sweep_done = 1"
.endc
.end
