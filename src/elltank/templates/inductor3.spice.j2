* {{ header }}
* inductor3 series branch: two coupled halves, r and Cs ({{ g.turns }} turns, w {{ g.width }} um, s {{ g.spacing }} um, d {{ g.inner }} um)
* r follows rs_tm2, rs_tm1 and the temperature, with the skin effect taken at {{ "%.4g" % (m.freq / 1e9) }} GHz
.subckt inductor3 la lc lb b w={{ g.width }}u s={{ g.spacing }}u d={{ g.inner }}u nr_r={{ g.turns }}
.param rs2t = {rs_tm2 * (1 + {{ tc2 }} * (temper - {{ t0 }}))}
.param rs1t = {rs_tm1 * (1 + {{ tc1 }} * (temper - {{ t0 }}))}
.param dl2 = {sqrt(rs2t * {{ t2 }} / ({{ pi }} * {{ m.freq }} * {{ mu0 }}))}
.param dl1 = {sqrt(rs1t * {{ t1 }} / ({{ pi }} * {{ m.freq }} * {{ mu0 }}))}
.param rser = {{ '{' }}{{ sq2 }} * rs2t * {{ t2 }} / (dl2 * (1 - exp(-{{ t2 }} / dl2))) + {{ sq1 }} * rs1t * {{ t1 }} / (dl1 * (1 - exp(-{{ t1 }} / dl1))) + {{ rvia }}{{ '}' }}
Ra la na {rser / 2}
La na lc {{ m.l_half }}
Lb lc nb {{ m.l_half }}
Kab La Lb {{ m.coupling }}
Rb nb lb {rser / 2}
Cs la lb {{ m.cs }}
.ends inductor3
