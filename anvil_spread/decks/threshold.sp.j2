* threshold draw of every transistor at this seed
op
{% for entry in entries %}{% if entry.card %}let threshold_{{ loop.index }} = @{{ entry.card }}[vth0]
echo "threshold.{{ entry.name }} = $&threshold_{{ loop.index }}"
{% else %}echo "threshold.{{ entry.name }} = $&{{ '@' ~ entry.inner }}[delvto]"
{% endif %}{% endfor %}destroy all
