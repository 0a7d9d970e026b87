* pin capacitance: charge over swing, {{ pins|length }} pins
{% for pin in pins %}{% for other, pwl in pin.others %}alter @v{{ other|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}alter @v{{ pin.name|lower }}[pwl] = [ {{ pin.wave }} ]
tran {{ step }} {{ pin.stop }} 0 {{ max_step }}
* meas integ misreads the current at sharp breakpoints, so the running integral is sampled instead
let charge = integ(i(v{{ pin.name|lower }}))
meas tran before find charge at={{ pin.rise_from }}
meas tran between find charge at={{ pin.rise_to }}
meas tran after find charge at={{ pin.fall_to }}
let crise = (before - between) / {{ vdd }}
let cfall = (after - between) / {{ vdd }}
echo "{{ pin.name }}.rise_capacitance = $&crise"
echo "{{ pin.name }}.fall_capacitance = $&cfall"
destroy all
{% endfor %}
