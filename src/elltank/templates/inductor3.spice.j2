* {{ header }}
* inductor3 series branch: two coupled halves, each with half of an R-L ladder per metal and half the via arrays, and Cs ({{ g.turns }} turns, w {{ g.width }} um, s {{ g.spacing }} um, d {{ g.inner }} um)
* the ladders hold r(f) and the internal L(f) of the cross-section solve from 0.05 to 50 GHz at rs_tm2 {{ reference_tm2 }} and rs_tm1 {{ reference_tm1 }} ohm/sq
* every ladder resistance scales with its metal's sheet resistance at the corner and temperature, which keeps r(f) exact for the solve
.subckt inductor3 la lc lb b w={{ g.width }}u s={{ g.spacing }}u d={{ g.inner }}u nr_r={{ g.turns }}
.param k_tm2 = {rs_tm2 * (1 + {{ tempco_tm2 }} * (temper - {{ t0 }})) / {{ reference_tm2 }}}
.param k_tm1 = {rs_tm1 * (1 + {{ tempco_tm1 }} * (temper - {{ t0 }})) / {{ reference_tm1 }}}
{% for line in half_a -%}
{{ line }}
{% endfor -%}
La na lc {{ m.l_half }}
Lb lc nb {{ m.l_half }}
Kab La Lb {{ m.coupling }}
{% for line in half_b -%}
{{ line }}
{% endfor -%}
Cs la lb {{ m.cs }}
.ends inductor3
