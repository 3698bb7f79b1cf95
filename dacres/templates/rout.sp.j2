{% extends "full_scale_bench.sp.j2" %}
{% block title %}output resistance rout_dc in MOhm, the slope of I(OUTP) against V(OUTP) at V_OUT{% endblock %}
{% block control %}
* central difference over V_OUT +- {{ rout_step_mv }} mV, the points after the start
dc vstate 0 {{ start + 2 }} 1
let current = i(vsense)
let rout_dc = {{ rout_span }} / (current[{{ start }}] - current[{{ start + 2 }}]) / 1e6
print rout_dc
{% endblock %}
