{% extends "full_scale_bench.sp.j2" %}
{% block title %}output current noise in_1mhz in pA/rtHz at {{ noise_mhz }} MHz{% endblock %}
{% block outputs %}
iref iref vss {{ iref_ua }}u
voutp hold vss dc {{ v_out }} ac 1
voutn outn vss {{ v_out }}
{% endblock %}
{% block bench %}
* The CCVS turns the current in vsense into V(sense) at 1 V per A and adds no noise of its own.
hsense sense 0 vsense 1
{% endblock %}
{% block start %}
* START
* Node 0 is VDD, so ngspice's first guess, every node at 0 V, puts the core at VDD. The noise
* analysis finds its own operating point and can take none from a sweep before it, and Newton
* from that guess fails on the stacks of series devices; noopiter sends it straight to ngspice's
* gmin stepping, and to source stepping where that fails (note Core schematic and the Monte Carlo
* bench, section Cost).
{% include "core_nodeset.sp.j2" %}
.options noopiter
{% endblock %}
{% block options %}
* ngspice's noise analysis takes no KLU. pivrel 1e-2 in place of ngspice's 1e-3 cut the start at
* fs_cold from 32 to 19 s.
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 pivrel=1e-2
{% endblock %}
{% block control %}
noise v(sense) voutp lin 1 {{ noise_hz }} {{ noise_hz }}
setplot noise1
let in_1mhz = onoise_spectrum * 1e12
print in_1mhz
{% endblock %}
