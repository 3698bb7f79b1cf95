* kit Monte Carlo of {{ device }}: {{ count }} instances of W = {{ w_um | g }} um, L = {{ l_um | g }} um, m = {{ m }}, corner {{ corner.name }}
* Each instance draws its own mismatch from the kit's section mos_{{ corner.process }}_mismatch while the
* netlist is parsed; the seed is set before that. xnom is the same device without mismatch (mm_ok=0).
.lib cornerMOShv.lib mos_{{ corner.process }}_mismatch
.temp {{ corner.temp | g }}
.options reltol=1e-6 abstol=1e-14 vntol=1e-9

* BENCH
vg g 0 0
vnom dnom 0 {{ (sign * vds) | g }}
xnom dnom g 0 0 {{ device }} w={{ w_um | g }}u l={{ l_um | g }}u ng=1 m={{ m }} mm_ok=0
{% for index in range(count) %}
vd{{ index }} d{{ index }} 0 {{ (sign * vds) | g }}
x{{ index }} d{{ index }} g 0 0 {{ device }} w={{ w_um | g }}u l={{ l_um | g }}u ng=1 m={{ m }}
{% endfor %}

.control
set wr_singlescale
set appendwrite
{% for vgs in bias_vgs %}
alter vg dc = {{ (sign * vgs) | g }}
op
wrdata {{ current_file }} v(g) @n.xnom.n{{ device }}[gm] @n.xnom.n{{ device }}[ide] i(vnom){% for index in range(count) %} i(vd{{ index }}){% endfor %}

{% if draws and loop.first %}
* the values that each instance drew
wrdata {{ draws_file }}{% for index in range(count) %}{% for parameter in draw_parameters %} @n.x{{ index }}.n{{ device }}[{{ parameter }}]{% endfor %}{% endfor %}

{% endif %}
destroy all
{% endfor %}
echo "mc_done = 1"
.endc
.end
