* {{ title }}
{% for line in models.lines %}
{{ line }}
{% endfor %}
.include "{{ netlist }}"
.temp {{ temp }}
.options {{ options }}

* SUPPLY
vpwr vpwr 0 {{ vdd }}

.control
save {{ vectors | join(' ') }}
op
write {{ raw }} {{ vectors | join(' ') }}
destroy all
quit
.endc
.end
