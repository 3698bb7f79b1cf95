* switch pair drop at the largest source current, corner {{ corner.name }}
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
.include "{{ netlist }}"

* BENCH
vdd vdd 0 {{ corner.vdd | g }}
isource_tied vdd s_tied {{ current_ua | g }}u
isource_well vdd s_well {{ current_ua | g }}u
voutp_tied outp_tied 0 {{ v_out | g }}
voutn_tied outn_tied 0 {{ v_out | g }}
voutp_well outp_well 0 {{ v_out | g }}
voutn_well outn_well 0 {{ v_out | g }}

* PAIRS UNDER TEST
xtied {{ tied | join(" ") }} dac10_switch
xwell {{ well | join(" ") }} dac10_switch

.control
op
let vsd_tied = v(s_tied) - v(outp_tied)
let vsd_well = v(s_well) - v(outp_well)
let i_off_tied = i(voutn_tied) * 1e9
let i_off_well = i(voutn_well) * 1e9
print vsd_tied vsd_well i_off_tied i_off_well
.endc
.end
