{% if part == "sweep" %}
* weights of each device of the sub-unit stacks and of the unit cell's source device, corner {{ corner.name }}
{% else %}
* copies of each device of the sub-unit stacks and of the unit cell's source device at its own terminals, corner {{ corner.name }}
{% endif %}
* Every device of every stack, and the lone source device (the stack of 1), has its own gate source
* and a current source across it. The sweep run is one dc sweep of vstate: point 0 is the nominal
* operating point; then, device after device, four points each: its gate {{ gate_step | g }} V higher, then as
* much lower, then a current of {{ current_step | g }} of its stack's current added across it, then taken away.
* The copies run takes the nominal operating point with four copies of each device whose terminals
* follow its own through ideal buffers, so that they carry its current without loading it: nominal
* (_n), W {{ (size_step * 100) | g }}% wider (_w), L {{ (size_step * 100) | g }}% longer (_l), and one (_b) whose mobility factor factuo is
* raised by {{ factuo_step | g }} before the operating point. The copies are a run of their own, so that the sweep
* does not solve them at every point.
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}

* BENCH
vdd vdd 0 {{ corner.vdd | g }}
vstate state 0 0
xreference vb vb vdd vdd sg13_hv_pmos {{ device }}
ireference vb 0 {{ current_ua | g }}u
{% for stack in stacks %}

* STACK OF {{ stack.count }}
{% for d in stack.devices %}
bg{{ d.name }} g{{ d.name }} vb v = pwl(v(state), -1, 0, {{ d.gate_point - 1 }}, 0, {{ d.gate_point }}, {{ gate_step | g }}, {{ d.gate_point + 1 }}, {{ -gate_step | g }}, {{ d.gate_point + 2 }}, 0, {{ points + 1 }}, 0)
x{{ d.name }} {{ d.drain }} g{{ d.name }} {{ d.source }} vdd sg13_hv_pmos {{ device }}
bi{{ d.name }} {{ d.source }} {{ d.drain }} i = pwl(v(state), -1, 0, {{ d.current_point - 1 }}, 0, {{ d.current_point }}, {{ stack.current_step_a | g }}, {{ d.current_point + 1 }}, {{ -stack.current_step_a | g }}, {{ d.current_point + 2 }}, 0, {{ points + 1 }}, 0)
{% if part == "copies" %}
es{{ d.name }} ps{{ d.name }} 0 {{ d.source }} 0 1
ed{{ d.name }} pd{{ d.name }} 0 {{ d.drain }} 0 1
{% for kind, size in (("n", device), ("w", wider), ("l", longer), ("b", device)) %}
xp{{ d.name }}_{{ kind }} px{{ d.name }}_{{ kind }} g{{ d.name }} ps{{ d.name }} vdd sg13_hv_pmos {{ size }}
vp{{ d.name }}_{{ kind }} px{{ d.name }}_{{ kind }} pd{{ d.name }} 0
{% endfor %}
{% endif %}
{% endfor %}
vdrain_{{ stack.count }} drain_{{ stack.count }} 0 {{ (corner.vdd - vsd) | g }}
{% endfor %}

.control
option reltol=1e-8
{% if part == "copies" %}
* source stepping in place of gmin stepping: at ff_cold the copies fell to gmin stepping, 13.5 s
* against 4.8 s this way
option gminsteps=0
{% endif %}
set numdgt=12
{% if part == "sweep" %}
dc vstate 0 {{ points - 1 }} 1
{% for stack in stacks %}
let i_{{ stack.count }} = i(vdrain_{{ stack.count }})
{% endfor %}
* w: d ln I / dV of the stack's current for the device's gate lowered; c: dI / dI of a current added
* across the device
{% for stack in stacks %}
{% for d in stack.devices %}
let w_{{ d.name }} = (i_{{ stack.count }}[{{ d.gate_point + 1 }}] - i_{{ stack.count }}[{{ d.gate_point }}]) / {{ (2 * gate_step) | g }} / i_{{ stack.count }}[0]
let c_{{ d.name }} = (i_{{ stack.count }}[{{ d.current_point }}] - i_{{ stack.count }}[{{ d.current_point + 1 }}]) / {{ (2 * stack.current_step_a) | g }}
print w_{{ d.name }} c_{{ d.name }}
{% endfor %}
{% endfor %}
{% else %}
{% for stack in stacks %}
{% for d in stack.devices %}
alter @n.xp{{ d.name }}_b.nsg13_hv_pmos[factuo] = {{ (1 + factuo_step) | g }}
{% endfor %}
{% endfor %}
op
{% for stack in stacks %}
print i(vdrain_{{ stack.count }})
{% for d in stack.devices %}
print i(vp{{ d.name }}_n) i(vp{{ d.name }}_w) i(vp{{ d.name }}_l) i(vp{{ d.name }}_b)
{% endfor %}
{% endfor %}
{% endif %}
.endc
.end
