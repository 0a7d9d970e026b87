{% import "search.sp.j2" as searching -%}
* {{ arc.key }}: {{ searches|length }} searches
{% set clock = arc.related_pin|lower %}{% set out = arc.output|lower %}{% set pin = arc.pin|lower -%}
{% for s in searches -%}
alter @v{{ clock }}[pwl] = [ {{ s.clock }} ]
{% for name, pwl in s.others %}alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}alter cload_{{ out }} = {{ s.load }}
{% call(reference) searching.search(s) -%}
let edge = {{ s.base }} {{ s.sign }} s_x
let edge_end = edge + {{ s.ramp }}
alter @v{{ pin }}[pwl] = [ {{ s.head }} $&edge {{ s.old }} $&edge_end {{ s.new }} 1 {{ s.new }} ]
let t_trig = {{ s.td }}
let t_stop = {{ s.stop }}
if edge_end + {{ s.tail }} > t_stop
  let t_stop = edge_end + {{ s.tail }}
end
let t_step = t_stop / {{ steps }}
let t_max = t_stop / {{ steps / 10 }}
tran $&t_step $&t_stop 0 $&t_max
{{ searching.judge(s, reference) }}
{%- endcall %}
{% endfor %}
