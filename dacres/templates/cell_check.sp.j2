* unit cell of the design at its predicted bias, corner {{ corner.name }}: current, VSD, output
* resistance and output noise of the cell, and the noise of its source device alone at the predicted VSD
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
.options reltol=1e-8 abstol=1e-16 vntol=1e-10

* BENCH: VB, VC and the drain are held at the predicted voltages; the currents are sensed by
* current-controlled voltage sources, which add no noise.
vdd vdd 0 {{ vdd | g }}
vb vb 0 dc {{ vb | g }} ac 1
vc vc 0 {{ vc | g }}

* THE CELL
xsource m vb vdd vdd sg13_hv_pmos {{ source }}
xcascode d vc m vdd sg13_hv_pmos {{ cascode }}
vd d 0 {{ vd | g }}
hsense sense 0 vd 1

* THE SOURCE DEVICE ALONE
xalone da vb vdd vdd sg13_hv_pmos {{ source }}
vda da 0 {{ (vdd - vsd) | g }}
hsensea sensea 0 vda 1

.control
set numdgt=10
op
let cell_ua = i(vd) * 1e6
let vsd = v(vdd) - v(m)
print cell_ua vsd
* the drain {{ (step * 1000) | g }} mV either side, for the cell's output resistance
alter vd dc = {{ (vd + step) | g }}
op
let cell_up_ua = i(vd) * 1e6
print cell_up_ua
alter vd dc = {{ (vd - step) | g }}
op
let cell_down_ua = i(vd) * 1e6
print cell_down_ua
alter vd dc = {{ vd | g }}
noise v(sense) vb lin 1 {{ frequency | g }} {{ frequency | g }} 1
let cell_noise = onoise_spectrum
print cell_noise
destroy all
noise v(sensea) vb lin 1 {{ frequency | g }} {{ frequency | g }} 1
let alone_noise = onoise_spectrum
print alone_noise
.endc
.end
