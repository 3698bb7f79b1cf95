* one finger of {{ device }}, W = {{ w_um | g }} um, L = {{ l_um | g }} um, corner {{ corner.name }}
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
.options reltol=1e-8 abstol=1e-17 vntol=1e-10

* BENCH
vd d 0 {{ (sign * vds) | g }}
vg g 0 0
vb b 0 {{ (-sign * vsb) | g }}
xdut d g 0 b {{ device }} w={{ w_um | g }}u l={{ l_um | g }}u ng=1 m=1

.control
set wr_singlescale
set numdgt=12
save @n.xdut.n{{ device }}[ide] @n.xdut.n{{ device }}[gm]
dc vg 0 {{ (sign * vgs_stop) | g }} {{ (sign * vgs_step) | g }}
wrdata {{ sweep_file }} @n.xdut.n{{ device }}[ide] @n.xdut.n{{ device }}[gm]
echo "finger_done = 1"
.endc
.end
