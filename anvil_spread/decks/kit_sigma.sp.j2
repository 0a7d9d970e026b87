{{ title }}
* the kit's threshold mismatch expressions at each geometry, corner {{ corner.name }}: section {{ corner.section }}
* models sha256 {{ model_hash }}
{% for line in section %}{{ line }}
{% endfor %}{% for entry in entries %}* {{ entry.device }} {{ entry.parameter }}, W {{ entry.w }} by L {{ entry.l }} um
vnominal_{{ loop.index }} nominal_{{ loop.index }} 0 {{ '{' }}{{ entry.nominal }}{{ '}' }}
vsigma_{{ loop.index }} sigma_{{ loop.index }} 0 {{ '{' }}({{ entry.drawn }})-({{ entry.nominal }}){{ '}' }}
{% endfor %}.control
set transients = 0
op
* print takes the run's numdgt of 10 digits, where echo gives 6
{% for entry in entries %}let kit_{{ loop.index }}_nominal = v(nominal_{{ loop.index }})
let kit_{{ loop.index }}_sigma = v(sigma_{{ loop.index }})
print kit_{{ loop.index }}_nominal kit_{{ loop.index }}_sigma
{% endfor %}destroy all
echo "transients = $transients"
.endc
.end
