* sensitivities of {{ device }} to the parameters that the kit draws for mismatch, corner {{ corner.name }}
* Every instance is nominal (mm_ok=0). Each geometry has three: the nominal one (_n), one with
* W {{ (step * 100) | g }}% wider (_w) and one with L {{ (step * 100) | g }}% longer (_l). The second sweep raises the
* mobility factor factuo of each _n instance by {{ factuo_step | g }}.
.lib cornerMOShv.lib mos_{{ corner.process }}_mismatch
.temp {{ corner.temp | g }}
.options reltol=1e-7 abstol=1e-14 vntol=1e-9

* BENCH
vg g 0 0
{% for geometry in geometries %}

* {{ geometry.name }}: W = {{ geometry.w_um | g }} um, L = {{ geometry.l_um | g }} um
vd_{{ geometry.name }}_n d_{{ geometry.name }}_n 0 {{ (sign * vds) | g }}
x{{ geometry.name }}_n d_{{ geometry.name }}_n g 0 0 {{ device }} w={{ geometry.w_um | g }}u l={{ geometry.l_um | g }}u ng=1 m=1 mm_ok=0
vd_{{ geometry.name }}_w d_{{ geometry.name }}_w 0 {{ (sign * vds) | g }}
x{{ geometry.name }}_w d_{{ geometry.name }}_w g 0 0 {{ device }} w={{ (geometry.w_um * (1 + step)) | g }}u l={{ geometry.l_um | g }}u ng=1 m=1 mm_ok=0
vd_{{ geometry.name }}_l d_{{ geometry.name }}_l 0 {{ (sign * vds) | g }}
x{{ geometry.name }}_l d_{{ geometry.name }}_l g 0 0 {{ device }} w={{ geometry.w_um | g }}u l={{ (geometry.l_um * (1 + step)) | g }}u ng=1 m=1 mm_ok=0
{% endfor %}

.control
set wr_singlescale
{% for geometry in geometries %}
save i(vd_{{ geometry.name }}_n) i(vd_{{ geometry.name }}_w) i(vd_{{ geometry.name }}_l) @n.x{{ geometry.name }}_n.n{{ device }}[gm] @n.x{{ geometry.name }}_n.n{{ device }}[ide]
{% endfor %}

* NOMINAL SWEEP
dc vg 0 {{ (sign * vgs_stop) | g }} {{ (sign * vgs_step) | g }}
{% for geometry in geometries %}
wrdata {{ geometry.name }}_{{ nominal_file }} @n.x{{ geometry.name }}_n.n{{ device }}[gm] @n.x{{ geometry.name }}_n.n{{ device }}[ide] i(vd_{{ geometry.name }}_n) i(vd_{{ geometry.name }}_w) i(vd_{{ geometry.name }}_l)
{% endfor %}
destroy all

* MOBILITY RAISED
{% for geometry in geometries %}
alter @n.x{{ geometry.name }}_n.n{{ device }}[factuo] = {{ (1 + factuo_step) | g }}
{% endfor %}
dc vg 0 {{ (sign * vgs_stop) | g }} {{ (sign * vgs_step) | g }}
{% for geometry in geometries %}
wrdata {{ geometry.name }}_{{ mobility_file }} i(vd_{{ geometry.name }}_n)
{% endfor %}
echo "sensitivity_done = 1"
.endc
.end
