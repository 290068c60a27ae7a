* supply of the block: bias generator and, in benches that have it, the choke
vdd    vdd   0     {{ supply }}

* compliant reference sinks: an ideal current mirrored by nfet_01v8
* devices that lose current once their pin falls below about 0.2 V
iri    0     ri    {{ generator.iref_ua }}u
xrid   ri    ri    0     0     {{ sink.model }} w={{ sink.w_um }} l={{ sink.l_um }}
xrio   iref  ri    0     0     {{ sink.model }} w={{ sink.w_um }} l={{ sink.l_um }}
bpi    0     pi    i = {{ generator.iptat_ua }}u * (temper + 273.15) / 300.15
xpid   pi    pi    0     0     {{ sink.model }} w={{ sink.w_um }} l={{ sink.l_um }}
xpio   iptat pi    0     0     {{ sink.model }} w={{ sink.w_um }} l={{ sink.l_um }}

* code levels from the rail, each set by a 0 or 1 selector source
{% for name in ["bm0", "bm1", "bm2", "bm3", "ba0", "ba1", "ba2", "ba3", "auxen"] -%}
{{ "vs" ~ name }}{{ " " * (8 - name | length) }}{{ "s" ~ name }}{{ " " * (7 - name | length) }}0       0
{{ "b" ~ name }}{{ " " * (9 - name | length) }}{{ name }}{{ " " * (8 - name | length) }}0       v = v(vdd) * v(s{{ name }})
{% endfor %}
xdut   in out vdd 0 iref iptat bm0 bm1 bm2 bm3 ba0 ba1 ba2 ba3 auxen ds_preamp
