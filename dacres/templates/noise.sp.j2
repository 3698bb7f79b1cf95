{% extends "full_scale_bench.sp.j2" %}
{% block title %}output current noise in_1mhz in pA/rtHz at {{ noise_mhz }} MHz{% endblock %}
{% block bench %}
* The CCVS turns the current in vsense into V(sense) at 1 V per A and adds no noise of its own.
hsense sense 0 vsense 1
{% endblock %}
{% block control %}
noise v(sense) voutp lin 1 {{ noise_hz }} {{ noise_hz }}
setplot noise1
let in_1mhz = onoise_spectrum * 1e12
print in_1mhz
{% endblock %}
