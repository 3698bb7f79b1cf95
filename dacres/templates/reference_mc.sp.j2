* kit Monte Carlo of the reference with one unit cell and a copy of the reference's cells,
* {{ count }} instances, corner {{ corner.name }}. Every instance draws its own mismatch while the
* netlist is parsed.
.lib cornerMOShv.lib mos_{{ corner.process }}_mismatch
.temp {{ corner.temp | g }}
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 gminsteps=0

vdd vdd 0 {{ corner.vdd | g }}
{% for index in range(count) %}

* INSTANCE {{ index }}: reference of {{ cells }} cells, level shift, IREF drawn out of VC
{% for cell in range(cells) %}
xr{{ index }}s{{ cell }} rm{{ index }}_{{ cell }} vb{{ index }} vdd vdd sg13_hv_pmos {{ source }}
xr{{ index }}c{{ cell }} vb{{ index }} vc{{ index }} rm{{ index }}_{{ cell }} vdd sg13_hv_pmos {{ cascode }}
{% endfor %}
xr{{ index }}shift vc{{ index }} vc{{ index }} vb{{ index }} vb{{ index }} sg13_hv_pmos {{ shift }}
ir{{ index }} vc{{ index }} 0 {{ iref_ua | g }}u
* one unit cell
xu{{ index }}s um{{ index }} vb{{ index }} vdd vdd sg13_hv_pmos {{ source }}
xu{{ index }}c ud{{ index }} vc{{ index }} um{{ index }} vdd sg13_hv_pmos {{ cascode }}
vu{{ index }} ud{{ index }} 0 {{ vd | g }}
* a copy of the reference's cells, as one source
{% for cell in range(cells) %}
xk{{ index }}s{{ cell }} km{{ index }}_{{ cell }} vb{{ index }} vdd vdd sg13_hv_pmos {{ source }}
xk{{ index }}c{{ cell }} kd{{ index }} vc{{ index }} km{{ index }}_{{ cell }} vdd sg13_hv_pmos {{ cascode }}
{% endfor %}
vk{{ index }} kd{{ index }} 0 {{ vd | g }}
{% endfor %}

.control
set numdgt=10
op
{% for index in range(count) %}
let unit_{{ index }} = i(vu{{ index }})
let copy_{{ index }} = i(vk{{ index }})
print unit_{{ index }} copy_{{ index }}
{% endfor %}
.endc
.end
