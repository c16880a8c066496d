* {{ title }}
{% for line in models.lines %}
{{ line }}
{% endfor %}
.include "{{ netlist }}"
.temp {{ temp }}
.options {{ options }}

* SUPPLIES
{% for pin, volts in supplies %}
v{{ pin | lower }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}

* INPUT SOURCES AND OUTPUT LOADS
{% for pin in inputs %}
v{{ pin | lower }} {{ pin | lower }} 0 pwl(0 0 1 0)
{% endfor %}
{% for pin in outputs %}
cload_{{ pin | lower }} {{ pin | lower }} 0 1f
{% endfor %}

xdut {{ ports | join(' ') | lower }} {{ cell }}
{% if storage_nets %}

* STORED VALUE OF THE OPERATING POINT
{% for net in storage_nets %}
.param ns{{ loop.index0 }}={{ points[0].nodeset[loop.index0] }}
.nodeset v(xdut.{{ net | lower }})={ns{{ loop.index0 }}}
{% endfor %}
{% endif %}

.control
save {{ vectors | join(' ') }}
{% for point in points %}
* point {{ loop.index0 }}
{% if point.reset %}
* alterparam reaches .nodeset only through a reset, which also undoes every alter
{% for volts in point.nodeset %}
alterparam ns{{ loop.index0 }}={{ volts }}
{% endfor %}
reset
save {{ vectors | join(' ') }}
{% endif %}
{% for pin, pairs in point.sources %}
alter @v{{ pin | lower }}[pwl] = [ {{ pairs }} ]
{% endfor %}
{% for pin, farads in point.loads %}
alter cload_{{ pin | lower }} = {{ farads }}
{% endfor %}
tran {{ point.tstep }} {{ point.tstop }} 0 {{ point.tmax }}
write {{ point.raw }} {{ vectors | join(' ') }}
destroy all
{% endfor %}
quit
.endc
.end
