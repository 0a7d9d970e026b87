* leakage power: {{ states|length }} states, every source's power at the end of a long hold
{% for state in states %}{% for pin, pwl in state.pins %}alter @v{{ pin|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}tran {{ step }} {{ stop }} 0 {{ max_step }}
let power = -({% for source, node in sources %}{{ '' if loop.first else ' + ' }}v({{ node }}) * i({{ source }}){% endfor %})
let leak = power[length(power) - 1]
echo "{{ state.name }}.leakage_power = $&leak"
destroy all
{% endfor %}
