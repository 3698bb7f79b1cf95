* kit Monte Carlo of the reference with one unit cell and one unit cell drawn without mismatch,
* {{ count }} instances, corner {{ corner.name }}. Every instance draws its own mismatch while the
* netlist is parsed.
.lib cornerMOShv.lib mos_{{ corner.process }}_mismatch
.temp {{ corner.temp | g }}
.options reltol=1e-6 abstol=1e-14 vntol=1e-9
* The start holds VB and VC at the sizer's values: at tt a run of two references fell to dynamic gmin
* stepping without them (146 iterations, 1.14 s of analysis) and takes 22 iterations (0.26 s) with
* them, with the same currents to 1e-9 of each.

vdd vdd 0 {{ corner.vdd | g }}
{% for index in range(count) %}

* INSTANCE {{ index }}: reference of {{ cells }} cells, level shift, IREF drawn out of VC
{% for cell in range(cells) %}
xr{{ index }}s{{ cell }} rm{{ index }}_{{ cell }} vb{{ index }} vdd vdd sg13_hv_pmos {{ source }}
xr{{ index }}c{{ cell }} vb{{ index }} vc{{ index }} rm{{ index }}_{{ cell }} vdd sg13_hv_pmos {{ cascode }}
{% endfor %}
xr{{ index }}shift vc{{ index }} vc{{ index }} vb{{ index }} vb{{ index }} sg13_hv_pmos {{ shift }}
ir{{ index }} vc{{ index }} 0 {{ iref_ua | g }}u
.nodeset v(vb{{ index }})={{ vb | g }} v(vc{{ index }})={{ vc | g }}
* one unit cell
xu{{ index }}s um{{ index }} vb{{ index }} vdd vdd sg13_hv_pmos {{ source }}
xu{{ index }}c ud{{ index }} vc{{ index }} um{{ index }} vdd sg13_hv_pmos {{ cascode }}
vu{{ index }} ud{{ index }} 0 {{ vd | g }}
* one unit cell without mismatch, which spreads by the reference's VB and VC alone
xn{{ index }}s nm{{ index }} vb{{ index }} vdd vdd sg13_hv_pmos {{ source }} mm_ok=0
xn{{ index }}c nd{{ index }} vc{{ index }} nm{{ index }} vdd sg13_hv_pmos {{ cascode }} mm_ok=0
vn{{ index }} nd{{ index }} 0 {{ vd | g }}
{% endfor %}

.control
set numdgt=10
op
{% for index in range(count) %}
let unit_{{ index }} = i(vu{{ index }})
let nominal_{{ index }} = i(vn{{ index }})
print unit_{{ index }} nominal_{{ index }}
{% endfor %}
.endc
.end
