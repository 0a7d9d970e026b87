* threshold shift of every transistor at this seed
op
{% for instance in instances %}echo "delvto.{{ instance.name }} = $&{{ '@' ~ instance.inner }}[delvto]"
{% endfor %}destroy all
