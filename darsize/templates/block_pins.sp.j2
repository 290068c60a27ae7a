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

* KLU, with a 1e15 ohm shunt at every node: on the RC extraction the
* substrate and well pieces of vss and vdd hang on resistors of up to
* 7e12 ohm, where KLU alone finds the matrix singular and the default
* solver took 467 s for the operating points that KLU solves in 58 s
* (doc/rc_extraction.rst, section 7); 8 pS over the block's nodes moves
* no figure. The noise bench keeps the default solver, since ngspice 45
* runs no noise analysis on KLU.
.options {% if klu | default(true) %}klu {% endif %}rshunt=1e15
