* {{ arc.key }}: {{ points|length }} points
{% set clock = arc.related_pin|lower %}{% set out = arc.pin|lower %}{% for point in points %}alter @v{{ clock }}[pwl] = [ {{ point.clock }} ]
alter @v{{ arc.data|lower }}[pwl] = [ {{ point.data }} ]
{% for pin, pwl in point.side %}alter @v{{ pin|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}alter cload_{{ out }} = {{ point.load }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
meas tran cr trig v({{ clock }}) val={{ point.clock_threshold }} td={{ point.first }} {{ point.clock_edge }}=1 targ v({{ out }}) val={{ th.output_rise }} td={{ point.first }} rise=1
meas tran rt trig v({{ out }}) val={{ th.slew_lower_rise }} td={{ point.first }} rise=1 targ v({{ out }}) val={{ th.slew_upper_rise }} td={{ point.first }} rise=1
meas tran cf trig v({{ clock }}) val={{ point.clock_threshold }} td={{ point.second }} {{ point.clock_edge }}=1 targ v({{ out }}) val={{ th.output_fall }} td={{ point.second }} fall=1
meas tran ft trig v({{ out }}) val={{ th.slew_upper_fall }} td={{ point.second }} fall=1 targ v({{ out }}) val={{ th.slew_lower_fall }} td={{ point.second }} fall=1
echo "{{ point.name }}.cell_rise = $&cr"
echo "{{ point.name }}.rise_transition = $&rt"
echo "{{ point.name }}.cell_fall = $&cf"
echo "{{ point.name }}.fall_transition = $&ft"
destroy all
{% endfor %}
