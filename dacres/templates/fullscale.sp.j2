{% extends "full_scale_bench.sp.j2" %}
{% block title %}full-scale current ifs in mA{% endblock %}
{% block control %}
dc vstate 0 {{ start }} 1
let ifs = i(vsense)[{{ start }}] * 1e3
print ifs
{% endblock %}
