{{ title }}
* device study {{ label }}, corner {{ corner.name }}: section {{ corner.section }}, {{ corner.vdd }} V, {{ corner.temp }} C
* models sha256 {{ model_hash }}
{% for line in section %}{{ line }}
{% endfor %}.option seed={{ seed }}
.temp {{ corner.temp }}
* gate and drain bias of every NMOS; a PMOS sees them mirrored from the supply
vgs gs 0 0
vds ds 0 {{ vds_lin }}
vsup sup 0 {{ corner.vdd }}
egp gp 0 sup gs 1
edp dp 0 sup ds 1
{% for device in devices %}{% if device.pmos %}vd_{{ device.name }} dp_{{ device.name }} dp 0
x{{ device.name }} dp_{{ device.name }} gp sup sup sky130_fd_pr__{{ device.device }} w={{ device.w }} l={{ device.l }}
{% else %}vd_{{ device.name }} ds ds_{{ device.name }} 0
x{{ device.name }} ds_{{ device.name }} gs 0 0 sky130_fd_pr__{{ device.device }} w={{ device.w }} l={{ device.l }}
{% endif %}{% endfor %}.option noinit klu
.control
set transients = 0
{% if draws %}* threshold draw of every device at this seed
op
{% for device in devices %}{% if device.card %}let threshold_{{ device.name }} = @{{ device.card }}[vth0]
{% else %}let threshold_{{ device.name }} = @{{ device.inner }}[delvto]
{% endif %}print threshold_{{ device.name }}
{% endfor %}destroy all
{% endif %}{% if alters %}* Shift every device's delvto and mulu0 from its own nominal. Instance parameters read as 0 until
* an analysis has set the circuit up, so an operating point comes first.
op
destroy all
{% for device, delvto, mulu0 in alters %}let nominal_delvto_{{ device.name }} = @{{ device.inner }}[delvto]
let nominal_mulu0_{{ device.name }} = @{{ device.inner }}[mulu0]
alter @{{ device.inner }}[delvto] = nominal_delvto_{{ device.name }} + {{ delvto }}
alter @{{ device.inner }}[mulu0] = nominal_mulu0_{{ device.name }} + {{ mulu0 }}
{% endfor %}{% if readback %}* read back the shift each device now holds; print gives 10 digits where echo gives 6
op
{% for device, delvto, mulu0 in alters %}let applied_{{ device.name }}_delvto = @{{ device.inner }}[delvto] - nominal_delvto_{{ device.name }}
let applied_{{ device.name }}_mulu0 = @{{ device.inner }}[mulu0] - nominal_mulu0_{{ device.name }}
print applied_{{ device.name }}_delvto
print applied_{{ device.name }}_mulu0
{% endfor %}destroy all
{% endif %}{% endif %}* Find each threshold on log10 of the drain current, which is near linear in the gate voltage around the
* criterion, so the sweep's linear interpolation errs by about 2 uV where it erred by 50 uV on the current.
* print gives 10 digits where echo gives 6.
* threshold at low drain bias
dc vgs 0 {{ corner.vdd }} {{ step }}
{% for device in devices %}let log_current_{{ device.name }} = log10(abs(i(vd_{{ device.name }})))
meas dc vt_lin_{{ device.name }} find v(gs) when log_current_{{ device.name }}={{ device.log_current }}
print vt_lin_{{ device.name }}
{% endfor %}destroy all
* threshold at high drain bias
alter vds dc = {{ corner.vdd }}
dc vgs 0 {{ corner.vdd }} {{ step }}
{% for device in devices %}let log_current_{{ device.name }} = log10(abs(i(vd_{{ device.name }})))
meas dc vt_sat_{{ device.name }} find v(gs) when log_current_{{ device.name }}={{ device.log_current }}
print vt_sat_{{ device.name }}
{% endfor %}destroy all
* on current
alter vgs dc = {{ corner.vdd }}
op
{% for device in devices %}let ion_{{ device.name }} = i(vd_{{ device.name }})
print ion_{{ device.name }}
{% endfor %}destroy all
* off current
alter vgs dc = 0
op
{% for device in devices %}let ioff_{{ device.name }} = i(vd_{{ device.name }})
print ioff_{{ device.name }}
{% endfor %}destroy all
echo "transients = $transients"
.endc
.end
