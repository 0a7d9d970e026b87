{{ title }}
* {{ cells.clock_gate }} with GATE high and SCE low clocking {{ cells.launch }} with SCE low, into {{ cells.capture }} D with DE high; corner {{ corner.name }}: section {{ corner.section }}, {{ corner.vdd }} V, {{ corner.temp }} C
* clock slew {{ slew }} ns as a {{ ramp }} ns ramp, wire {{ wire }} pF on gclk and on launch_q
* models sha256 {{ model_hash }}
{% for line in section %}{{ line }}
{% endfor %}.option seed={{ seed }}
.temp {{ corner.temp }}
{% for netlist in netlists %}{{ netlist }}
{% endfor %}xclock_gate {{ nodes.clock_gate }} {{ cells.clock_gate }}
xlaunch {{ nodes.launch }} {{ cells.launch }}
xcapture {{ nodes.capture }} {{ cells.capture }}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {{ corner.vdd }}
vvpwr vpwr 0 {{ corner.vdd }}
vclk clk 0 pwl({{ clock }})
vd d 0 pwl({{ data }})
vgate gate 0 {{ corner.vdd }}
vsce sce 0 0
vscd scd 0 0
vde de 0 {{ corner.vdd }}
cwire_gclk gclk 0 {{ wire_farads }}
cwire_launch_q launch_q 0 {{ wire_farads }}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.control
set transients = 0
tran {{ step }} {{ stop }} 0 {{ max_step }}
meas tran arrival_rise trig v(clk) val={{ th.input_rise }} td={{ first }} rise=1 targ v(launch_q) val={{ th.output_rise }} td={{ first }} rise=1
meas tran arrival_fall trig v(clk) val={{ th.input_rise }} td={{ second }} rise=1 targ v(launch_q) val={{ th.output_fall }} td={{ second }} fall=1
echo "arrival_rise = $&arrival_rise"
echo "arrival_fall = $&arrival_fall"
echo "transients = $transients"
.endc
.end
