* {{ method }}: shift every transistor's delvto and mulu0 from its own nominal
* Instance parameters read as 0 until an analysis has set the circuit up, so an operating point comes first.
op
destroy all
{% for entry in entries %}let nominal_delvto_{{ loop.index }} = @{{ entry.inner }}[delvto]
let nominal_mulu0_{{ loop.index }} = @{{ entry.inner }}[mulu0]
alter @{{ entry.inner }}[delvto] = nominal_delvto_{{ loop.index }} + {{ entry.delvto }}
alter @{{ entry.inner }}[mulu0] = nominal_mulu0_{{ loop.index }} + {{ entry.mulu0 }}
{% endfor %}* read back the shift each transistor holds; print gives 10 digits where echo gives 6
op
{% for entry in entries %}let shift_{{ entry.name|lower }}_delvto = @{{ entry.inner }}[delvto] - nominal_delvto_{{ loop.index }}
let shift_{{ entry.name|lower }}_mulu0 = @{{ entry.inner }}[mulu0] - nominal_mulu0_{{ loop.index }}
print shift_{{ entry.name|lower }}_delvto
print shift_{{ entry.name|lower }}_mulu0
{% endfor %}destroy all
