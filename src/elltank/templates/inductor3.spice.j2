* {{ header }}
* inductor3 series branch: two coupled halves, r and Cs ({{ g.turns }} turns, w {{ g.width }} um, s {{ g.spacing }} um, d {{ g.inner }} um)
* r follows rs_tm2, rs_tm1 and the temperature, with the skin effect taken at {{ "%.4g" % (m.freq / 1e9) }} GHz
.subckt inductor3 la lc lb b w={{ g.width }}u s={{ g.spacing }}u d={{ g.inner }}u nr_r={{ g.turns }}
.param rs_tm2_t = {rs_tm2 * (1 + {{ tempco_tm2 }} * (temper - {{ t0 }}))}
.param rs_tm1_t = {rs_tm1 * (1 + {{ tempco_tm1 }} * (temper - {{ t0 }}))}
.param skin_tm2 = {sqrt(rs_tm2_t * {{ thickness_tm2 }} / ({{ pi }} * {{ m.freq }} * {{ mu0 }}))}
.param skin_tm1 = {sqrt(rs_tm1_t * {{ thickness_tm1 }} / ({{ pi }} * {{ m.freq }} * {{ mu0 }}))}
.param rser = {{ '{' }}{{ squares_tm2 }} * rs_tm2_t * {{ thickness_tm2 }} / (skin_tm2 * (1 - exp(-{{ thickness_tm2 }} / skin_tm2))) + {{ squares_tm1 }} * rs_tm1_t * {{ thickness_tm1 }} / (skin_tm1 * (1 - exp(-{{ thickness_tm1 }} / skin_tm1))) + {{ rvia }}{{ '}' }}
Ra la na {rser / 2}
La na lc {{ m.l_half }}
Lb lc nb {{ m.l_half }}
Kab La Lb {{ m.coupling }}
Rb nb lb {rser / 2}
Cs la lb {{ m.cs }}
.ends inductor3
