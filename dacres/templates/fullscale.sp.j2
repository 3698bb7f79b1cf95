{% extends "full_scale_bench.sp.j2" %}
{% block title %}full-scale current ifs in mA{% endblock %}
{% block control %}
op
let ifs = i(vsense) * 1e3
print ifs
{% endblock %}
