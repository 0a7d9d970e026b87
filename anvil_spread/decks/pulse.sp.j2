{% import "search.sp.j2" as searching -%}
* {{ arc.key }} on {{ arc.pin }}: {{ searches|length }} searches
{% set out = arc.output|lower %}{% set pin = arc.pin|lower -%}
{% for s in searches -%}
{% for name, pwl in s.others %}alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}alter cload_{{ out }} = {{ s.load }}
{% call(reference) searching.search(s) -%}
* A pulse narrower than its ramp is a triangle whose two edges still cross the threshold s_x apart.
let t_open = {{ s.open }}
let t_end = t_open + s_x + {{ s.ramp }}
if s_x >= {{ s.ramp }}
  let t_top = t_open + {{ s.ramp }}
  let t_close = t_open + s_x
  alter @v{{ pin }}[pwl] = [ {{ s.head }} $&t_open {{ s.rest }} $&t_top {{ s.level }} $&t_close {{ s.level }} $&t_end {{ s.rest }} 1 {{ s.rest }} ]
else
  let t_peak = t_open + ({{ s.ramp }} + s_x) / 2
  let v_peak = {{ s.rest }} + ({{ s.level }} - {{ s.rest }}) * ({{ s.ramp }} + s_x) / (2 * {{ s.ramp }})
  alter @v{{ pin }}[pwl] = [ {{ s.head }} $&t_open {{ s.rest }} $&t_peak $&v_peak $&t_end {{ s.rest }} 1 {{ s.rest }} ]
end
let t_trig = {{ s.td }}
let t_stop = t_end + {{ s.tail }}
let t_step = t_stop / {{ steps }}
let t_max = t_stop / {{ steps / 10 }}
tran $&t_step $&t_stop 0 $&t_max
{{ searching.judge(s, reference) }}
{%- endcall %}
{% endfor %}
