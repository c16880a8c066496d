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
cload_{{ pin | lower }} {{ pin | lower }} 0 {{ load }}
{% endfor %}

xdut {{ ports | join(' ') | lower }} {{ cell }}
{% for net, volts in nodeset %}
.nodeset v(xdut.{{ net | lower }})={{ volts }}
{% endfor %}

{% macro run(point) %}
{% if point.pulse %}
* one transient with a pulse x wide from crossing to crossing, its first edge starting at the same time at every width
setplot const
let first = {{ point.base }} + {{ point.lead }}
let second = first + x - {{ point.second_lead }}
let top = {{ point.base }} + {{ point.ramp }}
let pw[{{ point.slot }}] = {{ point.base }}
let pw[{{ point.slot + 1 }}] = {{ point.old }}
if second lt top
  * the ramps meet below the far rail
  let share = (second - {{ point.base }} + {{ point.ramp }}) / (2 * {{ point.ramp }})
  let pw[{{ point.slot + 2 }}] = {{ point.base }} + share * {{ point.ramp }}
  let pw[{{ point.slot + 3 }}] = {{ point.old }} + share * ({{ point.new }} - {{ point.old }})
  let pw[{{ point.slot + 4 }}] = second + {{ point.ramp }}
  let pw[{{ point.slot + 5 }}] = {{ point.old }}
  let pw[{{ point.slot + 6 }}] = second + 2 * {{ point.ramp }}
  let pw[{{ point.slot + 7 }}] = {{ point.old }}
else
  let pw[{{ point.slot + 2 }}] = top
  let pw[{{ point.slot + 3 }}] = {{ point.new }}
  let pw[{{ point.slot + 4 }}] = second
  let pw[{{ point.slot + 5 }}] = {{ point.new }}
  let pw[{{ point.slot + 6 }}] = second + {{ point.ramp }}
  let pw[{{ point.slot + 7 }}] = {{ point.old }}
end
let wend = second + {{ point.ramp }} + {{ point.settle }}
let wstart = {{ 'first' if point.origin == 'first' else 'first + x' }} + {{ point.deadline_delay }}
let tstop = wend + {{ point.tail }}
alter @v{{ point.pin | lower }}[pwl] = pw
{% else %}
* one transient with the constrained edge at skew x, the earlier edge starting at the same time at every skew
setplot const
let tref = {{ point.base }} + {{ point.reference_lead }}
let other = {{ point.base }} + {{ point.lead }} - ({{ point.sign }}) * x
if other gt tref
  let tref = other
end
let edge = tref + ({{ point.sign }}) * x
let rstart = tref - {{ point.reference_lead }}
let rend = rstart + {{ point.related_ramp }}
let pw[{{ point.slot }}] = edge - {{ point.lead }}
let pw[{{ point.slot + 2 }}] = edge + {{ point.trail }}
let rw[{{ point.reference_slot }}] = rstart
let rw[{{ point.reference_slot + 2 }}] = rend
let wend = edge + {{ point.trail }}
if wend lt rend
  let wend = rend
end
let wend = wend + {{ point.settle }}
{% if point.kind == "switch" %}
let wstart = {{ 'edge' if point.origin == 'pin' else 'tref' }} + {{ point.deadline_delay }}
{% else %}
let wstart = edge - {{ point.lead }}
if wstart gt rstart
  let wstart = rstart
end
{% endif %}
let tstop = wend + {{ point.tail }}
alter @v{{ point.pin | lower }}[pwl] = pw
alter @v{{ point.reference | lower }}[pwl] = rw
{% endif %}
tran {{ point.step }} $&tstop 0 {{ point.step }}
* the extreme of the samples inside the window, and the window's ends interpolated
meas tran extreme {{ point.extreme }} v({{ point.output | lower }}) from=$&wstart to=$&wend
meas tran first find v({{ point.output | lower }}) at=$&wstart
meas tran last find v({{ point.output | lower }}) at=$&wend
let verdict = extreme {{ point.compare }} {{ point.level }} and first {{ point.compare }} {{ point.level }} and last {{ point.compare }} {{ point.level }}
set verdict = "$&verdict"
* the operating point must hold the stored value that .nodeset picked
let opbad = 0
{% for net, level in point.storage %}
meas tran opnet find v(xdut.{{ net | lower }}) at=0
if opnet {{ 'lt' if level == '1' else 'gt' }} {{ half }}
  let opbad = 1
end
{% endfor %}
set opbad = "$&opbad"
if phase eq 30
  write {{ point.inside }} {{ vectors | join(' ') }}
end
if phase eq 31
  write {{ point.outside }} {{ vectors | join(' ') }}
end
destroy all
setplot const
let pass = $verdict
let opwrong = $opbad
let runs = runs + 1
{% endmacro %}
.control
set numdgt=15
save {{ vectors | join(' ') }}
setplot const
let previous = 0
let previousvoid = 1
{% for point in points %}

* POINT {{ loop.index0 }}
{% for pin, pairs in point.sources %}
alter @v{{ pin | lower }}[pwl] = [ {{ pairs }} ]
{% endfor %}
setplot const
{% if point.pulse %}
let pw = vector({{ point.prefix | length + 10 }})
{% for value in point.prefix %}
let pw[{{ loop.index0 }}] = {{ value }}
{% endfor %}
let pw[{{ point.slot + 8 }}] = 1
let pw[{{ point.slot + 9 }}] = {{ point.old }}
{% else %}
let pw = vector({{ point.prefix | length + 6 }})
{% for value in point.prefix %}
let pw[{{ loop.index0 }}] = {{ value }}
{% endfor %}
let pw[{{ point.slot + 1 }}] = {{ point.old }}
let pw[{{ point.slot + 3 }}] = {{ point.new }}
let pw[{{ point.slot + 4 }}] = 1
let pw[{{ point.slot + 5 }}] = {{ point.new }}
let rw = vector({{ point.reference_prefix | length + 6 }})
{% for value in point.reference_prefix %}
let rw[{{ loop.index0 }}] = {{ value }}
{% endfor %}
let rw[{{ point.reference_slot + 1 }}] = {{ point.reference_old }}
let rw[{{ point.reference_slot + 3 }}] = {{ point.reference_new }}
let rw[{{ point.reference_slot + 4 }}] = 1
let rw[{{ point.reference_slot + 5 }}] = {{ point.reference_new }}
{% endif %}
let runs = 0
let voidcode = 0
let anypass = 0
let doublings = 0
let insidepass = 0
let outsidepass = 0
let lo = 0
let hi = 0
{% if point.seed %}
let lo = {{ point.seed[0] }}
let hi = {{ point.seed[1] }}
let width = hi - lo
let phase = 1
{% else %}
let phase = 10
{% if point.neighbour %}
if previousvoid eq 0
  let lo = previous - {{ point.neighbour }}
  let hi = previous + {{ point.neighbour }}
  let width = hi - lo
  let phase = 1
end
{% endif %}
{% endif %}
if phase eq 10
  let x = {{ limit }}
end
if phase eq 1
  let x = lo
end
while phase lt 99
{{ run(point) }}
  if opwrong
    let voidcode = 6
    let phase = 99
  end
  * COARSE SCAN DOWN FROM THE LIMIT
  if phase eq 10
    if pass
      let anypass = 1
      let hi = x
      let x = x - {{ coarse }}
      if x lt {{ point.least }}
        * the least value searched is run once before the point is void
        if hi gt {{ point.least }}
          let x = {{ point.least }}
        else
          let voidcode = 2
          let phase = 99
        end
      end
    else
      if anypass eq 0
        let voidcode = 1
        let phase = 99
      else
        let lo = x
        let phase = 20
      end
    end
  end

  * BOTH ENDS OF A SEEDED BRACKET
  if phase eq 2
    if lopass eq 0 and pass eq 1
      let phase = 20
    end
    if lopass eq 1 and pass eq 0
      let voidcode = 5
      let phase = 99
    end
    if lopass eq 1 and pass eq 1
      let phase = 3
    end
    if lopass eq 0 and pass eq 0
      let phase = 4
    end
  end
  if phase eq 1
    let lopass = pass
    let phase = 2
    let x = hi
  end

  * WIDENING
  if phase eq 13
    if pass
      let phase = 3
    else
      let phase = 20
    end
  end
  if phase eq 14
    if pass
      let phase = 20
    else
      let phase = 4
    end
  end
  if phase eq 3
    let doublings = doublings + 1
    let width = 2 * width
    let hi = lo
    let lo = lo - width
    let x = lo
    let phase = 13
    if doublings gt {{ doublings }} or lo lt {{ point.least }}
      let voidcode = 3
      let phase = 99
    end
  end
  if phase eq 4
    let doublings = doublings + 1
    let width = 2 * width
    let lo = hi
    let hi = hi + width
    let x = hi
    let phase = 14
    if doublings gt {{ doublings }} or hi gt {{ limit }}
      let voidcode = 4
      let phase = 99
    end
  end

  * HALVING AND CONFIRMATION
  if phase eq 31
    let outsidepass = pass
    let phase = 99
  end
  if phase eq 30
    let insidepass = pass
    let x = hi - {{ confirm }}
    let phase = 31
  end
  if phase eq 21
    if pass
      let hi = x
    else
      let lo = x
    end
    let phase = 20
  end
  if phase eq 20
    if hi - lo gt {{ resolution }}
      let x = (lo + hi) / 2
      let phase = 21
    else
      let x = hi + {{ confirm }}
      let phase = 30
    end
  end
end
* print gives every digit, where echo gives six
echo "catra point {{ loop.index0 }}"
print voidcode hi lo runs insidepass outsidepass
let previous = hi
let previousvoid = voidcode
destroy all
{% endfor %}
quit
.endc
.end
