* {{ arc.key }}: {{ searches|length }} bisections of {{ steps }} steps
{% set clock = arc.related_pin|lower %}{% set out = arc.output|lower %}{% set data = arc.pin|lower %}{% for search in searches %}* {{ search.name }}
alter @v{{ clock }}[pwl] = [ {{ search.clock }} ]
{% for pin, pwl in search.side %}alter @v{{ pin|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}alter cload_{{ out }} = {{ load }}
set fail = 0
let offset = {{ margin }}
let edge = {{ search.base }} {{ search.sign }} offset
let edge_end = edge + {{ search.ramp }}
alter @v{{ data }}[pwl] = [ {{ search.data_head }} $&edge {{ search.old }} $&edge_end {{ search.new }} 1 {{ search.new }} ]
tran {{ search.step }} {{ search.stop }} 0 {{ search.max_step }}
let final = v({{ out }})[length(v({{ out }})) - 1]
if final {{ search.captured }} {{ th.output_rise }}
  meas tran delay trig v({{ clock }}) val={{ th.input_rise }} td={{ search.start }} {{ search.clock_edge }}=1 targ v({{ out }}) val={{ th.output_rise }} td={{ search.start }} {{ search.output_edge }}=LAST
  set reference = "$&delay"
else
  set fail = 1
end
destroy all
set low = {{ low }}
set high = {{ high }}
let step = 0
while step < {{ steps }}
  let offset = ($low + $high) / 2
  let edge = {{ search.base }} {{ search.sign }} offset
  let edge_end = edge + {{ search.ramp }}
  alter @v{{ data }}[pwl] = [ {{ search.data_head }} $&edge {{ search.old }} $&edge_end {{ search.new }} 1 {{ search.new }} ]
  tran {{ search.step }} {{ search.stop }} 0 {{ search.max_step }}
  let final = v({{ out }})[length(v({{ out }})) - 1]
  set pass = 0
  if final {{ search.captured }} {{ th.output_rise }}
    meas tran delay trig v({{ clock }}) val={{ th.input_rise }} td={{ search.start }} {{ search.clock_edge }}=1 targ v({{ out }}) val={{ th.output_rise }} td={{ search.start }} {{ search.output_edge }}=LAST
    if delay <= {{ 1 + pushout }} * $reference
      set pass = 1
    end
  end
  if $pass = 1
    set high = "$&offset"
  else
    set low = "$&offset"
  end
  destroy all
  let step = step + 1
end
if $fail = 1
  echo "{{ search.name }} = reference-failed"
else
  if $high = {{ high }}
    echo "{{ search.name }} = above-bracket"
  else
    if $low = {{ low }}
      echo "{{ search.name }} = below-bracket"
    else
      echo "{{ search.name }} = $high"
    end
  end
end
{% endfor %}
