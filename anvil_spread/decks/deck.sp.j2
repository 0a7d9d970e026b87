{{ title }}
* {{ cell }} {{ label }}, corner {{ corner.name }}: section {{ corner.section }}, {{ corner.vdd }} V, {{ corner.temp }} C
* models sha256 {{ model_hash }}
{% for line in section %}{{ line }}
{% endfor %}.option seed={{ seed }}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }}
{{ netlist }}
xdut {{ dut_nodes }} {{ cell }}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {{ corner.vdd }}
vvpwr vpwr 0 {{ corner.vdd }}
{% for pin in inputs %}v{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}{% for pin in outputs %}cload_{{ pin }} {{ pin }} 0 1f
{% endfor %}.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
{% if options %}.option {{ options }}
{% endif %}.control
set transients = 0
{% for block in blocks %}{{ block }}
{% endfor %}echo "transients = $transients"
.endc
.end
