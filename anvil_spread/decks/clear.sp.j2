* {{ arc.key }}: {{ points|length }} points, {{ states|length }} side states each
{% set reset = arc.related_pin|lower %}{% set out = arc.pin|lower %}{% for point in points %}{% for state in point.states %}alter @v{{ reset }}[pwl] = [ {{ state.reset }} ]
{% for pin, pwl in state.pins %}alter @v{{ pin|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}alter cload_{{ out }} = {{ point.load }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
meas tran cf trig v({{ reset }}) val={{ th.input_fall }} td={{ point.start }} fall=1 targ v({{ out }}) val={{ th.output_fall }} td={{ point.start }} fall=1
meas tran ft trig v({{ out }}) val={{ th.slew_upper_fall }} td={{ point.start }} fall=1 targ v({{ out }}) val={{ th.slew_lower_fall }} td={{ point.start }} fall=1
echo "{{ point.name }}.{{ state.name }}.cell_fall = $&cf"
echo "{{ point.name }}.{{ state.name }}.fall_transition = $&ft"
destroy all
{% endfor %}{% endfor %}
