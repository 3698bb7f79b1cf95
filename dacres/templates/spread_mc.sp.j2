* kit Monte Carlo of {{ count }} sources, each {{ "one source device" if stack == 1 else "a stack of " ~ stack ~ " source devices" }}, corner {{ corner.name }}
* Every instance draws its own mismatch while the netlist is parsed; the reference device is drawn
* without mismatch (mm_ok=0), so that the spread is the sources' own.
.lib cornerMOShv.lib mos_{{ corner.process }}_mismatch
.temp {{ corner.temp | g }}
* Source stepping in place of gmin stepping: at ff_cold an operating point of twelve stacks of 32
* took 2185 iterations of gmin stepping and 27 s, and 3.5 s this way, with the same currents to 1e-8.
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 gminsteps=0

* BENCH
vdd vdd 0 {{ corner.vdd | g }}
xreference vb vb vdd vdd sg13_hv_pmos {{ device }} mm_ok=0
ireference vb 0 {{ current_ua | g }}u
{% for index in range(count) %}

{% for stage in range(1, stack + 1) %}
x{{ index }}_{{ stage }} {{ "d" ~ index if loop.last else "n" ~ index ~ "_" ~ stage }} vb {{ "vdd" if loop.first else "n" ~ index ~ "_" ~ (stage - 1) }} vdd sg13_hv_pmos {{ device }}
{% endfor %}
vd{{ index }} d{{ index }} 0 {{ (corner.vdd - vsd) | g }}
{% endfor %}

.control
set numdgt=10
op
{% for index in range(count) %}
let i_{{ index }} = i(vd{{ index }})
print i_{{ index }}
{% endfor %}
.endc
.end
