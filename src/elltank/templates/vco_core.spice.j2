{{ header }}
* vco_core: cross-coupled npn13G2 pair, sg13_lv_nmos tail in segments, bias, 4-bit bank and
* emitter-follower buffer; la and lb go to the spiral, whose centre tap is at vdd
{%- set supply = supply | default({"pair": "vdd", "bank": "vdd", "buffer": "vdd"}) %}
{%- set ca, cb = ("lac", "lbc") if series else ("la", "lb") %}
{%- if supply.pair == "vdd" %}
.subckt vco_core la lb vdd vss en iref b0 b1 b2 b3 outp outn
{%- else %}
.subckt vco_core la lb {{ supply.pair }} {{ supply.bank }} {{ supply.buffer }} vss en iref b0 b1 b2 b3 outp outn
{%- endif %}

* pair, AC-coupled to the opposite collector; XCT holds the tail node still at twice the
* frequency, so that the tail devices keep their drain voltage through the cycle
XQ1 la base1 tail vss npn13G2 Nx={{ p.pair_nx }}
XQ2 lb base2 tail vss npn13G2 Nx={{ p.pair_nx }}
XCT tail vss cap_cmim w={{ um(p.tail_cap_side) }} l={{ um(p.tail_cap_side) }}
XCC1 {{ cb }} base1 cap_cmim w={{ um(p.couple_side) }} l={{ um(p.couple_side) }}
XCC2 {{ ca }} base2 cap_cmim w={{ um(p.couple_side) }} l={{ um(p.couple_side) }}
XRB1 base1 vbias vss rppd w={{ um(p.rb_width) }} l={{ um(p.rb_length) }}
XRB2 base2 vbias vss rppd w={{ um(p.rb_width) }} l={{ um(p.rb_length) }}

* base bias a fixed drop below vdd; XMDS starves the drop when vbias sags, so that the bias
* cannot latch with vbias low, XMR in triode and the tail gates high
XRD {{ supply.pair }} vbias vss rppd w={{ um(p.drop_width) }} l={{ um(p.drop_length) }}
XMD vbias ng md vss sg13_lv_nmos w={{ um(p.bias_width) }} l={{ um(p.mirror_length) }} ng=1 m=1
XMDS md vbias vss vss sg13_lv_nmos w={{ um(p.limit_width) }} l={{ um(p.limit_length) }} ng=1 m=1
XCVB vbias vss cap_cmim w={{ um(p.decap_side) }} l={{ um(p.decap_side) }}

* reference loop: the replica XQR holds XMR's drain one Vbe under vbias, as the pair holds the
* tail's, so the mirror ratio does not move with vdd; XMSC opens its collector while en is low,
* when iref is held at vss, and is a pmos so that the collector stays near iref when on
XMSC nc enb iref {{ supply.pair }} sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XQR nc vbias nref vss npn13G2 Nx={{ p.replica_nx }}
XMR nref nr vss vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m=1
XMH1 {{ supply.pair }} iref nr vss sg13_lv_nmos w={{ um(p.follower_width) }} l=0.13u ng=1 m=1
XMG1 nr nr vss vss sg13_lv_nmos w={{ um(p.unit_width / 2) }} l={{ um(p.mirror_length) }} ng=1 m=1

* tail gate drive, the loop's follower and half-unit diode scaled up; the diode pulls
* ng down as hard as the follower pulls it up, so the gates settle without overshoot
XMH2 {{ supply.pair }} iref ng vss sg13_lv_nmos w={{ um(2 * p.follower_width * p.pulldown_units) }} l=0.13u ng={{ 2 * p.pulldown_units }} m=1
XMG2 ng ng vss vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m={{ p.pulldown_units }}

* the buffer's own reference, fed from vdd through a resistor; the switch sits below the
* resistor, so that its drain never follows the falling enb below vss
XRBR {{ supply.buffer }} nrb vss rppd w={{ um(p.buffer_res_width) }} l={{ um(p.buffer_res_length) }}
XMPB gbuf enb nrb {{ supply.buffer }} sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMBR gbuf gbuf vss vss sg13_lv_nmos w={{ um(p.buffer_unit_width) }} l={{ um(p.buffer_length) }} ng=1 m={{ p.buffer_ref_units }}

* enable
XMIP enb en {{ supply.pair }} {{ supply.pair }} sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMEN iref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMENG ng enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMENR nr enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMENB gbuf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* tail segments (b2 and b3 switch theirs in at the source)
XMT0 tail ng vss vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m={{ p.tail_units[0] }}
XMT2 tail ng st2 vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m={{ p.tail_units[1] }}
XMS2 st2 b2 vss vss sg13_lv_nmos w={{ um(p.tail_switch_width[0]) }} l=0.13u ng={{ p.tail_switch_fingers[0] }} m=1
XMT3 tail ng st3 vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m={{ p.tail_units[2] }}
XMS3 st3 b3 vss vss sg13_lv_nmos w={{ um(p.tail_switch_width[1]) }} l=0.13u ng={{ p.tail_switch_fingers[1] }} m=1

* off bias: a copy of the tail current through the pmos mirror into the diode XMOFF under the
* replica XMOR; the follower XMOF drives voff one replica drop below, sunk by a tail unit
XMN1 pg ng vss vss sg13_lv_nmos w={{ um(p.copy_width) }} l={{ um(p.copy_length) }} ng=1 m=1
XMP1 pg pg {{ supply.bank }} {{ supply.bank }} sg13_lv_pmos w={{ um(p.pmos_width) }} l={{ um(p.pmos_length) }} ng=4 m=1
XMP2 vofg pg {{ supply.bank }} {{ supply.bank }} sg13_lv_pmos w={{ um(p.pmos_width) }} l={{ um(p.pmos_length) }} ng=4 m=1
XMOR vofg vofg vofr vss sg13_lv_nmos w={{ um(p.replica_width) }} l=0.13u ng=1 m=1
XMOFF vofr vofr vss vss sg13_lv_nmos w={{ um(p.off_width) }} l={{ um(p.off_length) }} ng=1 m=1
XMOF {{ supply.bank }} vofg voff vss sg13_lv_nmos w={{ um(p.replica_width * p.off_follower_ratio) }} l=0.13u ng={{ p.off_follower_ratio }} m=1
XMOS voff ng vss vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m={{ p.off_sink_units }}
XCOFF voff vss cap_cmim w={{ um(p.off_decap_side) }} l={{ um(p.off_decap_side) }}

* buffer
XQB1 {{ supply.buffer }} la outp vss npn13G2 Nx={{ p.buffer_nx }}
XQB2 {{ supply.buffer }} lb outn vss npn13G2 Nx={{ p.buffer_nx }}
XMB1 outp gbuf vss vss sg13_lv_nmos w={{ um(p.buffer_unit_width) }} l={{ um(p.buffer_length) }} ng=1 m={{ p.buffer_units }}
XMB2 outn gbuf vss vss sg13_lv_nmos w={{ um(p.buffer_unit_width) }} l={{ um(p.buffer_length) }} ng=1 m={{ p.buffer_units }}

* fixed capacitance across the tank
XCF {{ ca }} {{ cb }} cap_cmim w={{ um(p.fixed_side) }} l={{ um(p.fixed_side) }}

* bank: unit capacitors on each side of an sg13_lv_nmos switch. An off switch's drain and
* source are pulled to voff, an on switch's to vss, through resistors that scale as 1/Ci, so
* that every cell settles with the same time constant
{%- for k in range(4) %}
{%- for u in range(2 ** k) %}
XCA{{ k }}_{{ u }} {{ ca }} bd{{ k }} cap_cmim w={{ um(p.unit_side) }} l={{ um(p.unit_side) }}
XCB{{ k }}_{{ u }} {{ cb }} bs{{ k }} cap_cmim w={{ um(p.unit_side) }} l={{ um(p.unit_side) }}
{%- endfor %}
XMSW{{ k }} bd{{ k }} b{{ k }} bs{{ k }} vss sg13_lv_nmos w={{ um(p.switch_width * 2 ** k) }} l=0.13u ng={{ p.switch_fingers * 2 ** k }} m=1
XRBD{{ k }} bd{{ k }} bb{{ k }} vss rppd w={{ um(p.pull_width) }} l={{ um(p.pull_length / 2 ** k) }}
XRBS{{ k }} bs{{ k }} bb{{ k }} vss rppd w={{ um(p.pull_width) }} l={{ um(p.pull_length / 2 ** k) }}
XMBI{{ k }} nb{{ k }} b{{ k }} {{ supply.bank }} {{ supply.bank }} sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMBJ{{ k }} nb{{ k }} b{{ k }} vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMBV{{ k }} bb{{ k }} nb{{ k }} voff vss sg13_lv_nmos w={{ um(p.pull_up_width * 2 ** k) }} l=0.13u ng={{ 2 ** k }} m=1
XMBN{{ k }} bb{{ k }} b{{ k }} vss vss sg13_lv_nmos w={{ um(p.pull_down_width * 2 ** k) }} l=0.13u ng={{ 2 ** k }} m=1
{%- if bank %}
Cwx{{ k }} bd{{ k }} bs{{ k }} {{ bank[0] * 2 ** k }}
Cwd{{ k }} bd{{ k }} vss {{ bank[1] * 2 ** k }}
Cws{{ k }} bs{{ k }} vss {{ bank[1] * 2 ** k }}
{%- endif %}
{%- endfor %}
{%- if series %}
* the layout's wiring resistance in series with the tank's capacitors, weighted by the
* capacitance that it feeds
Rsa la lac {{ series[0] }}
Rsb lb lbc {{ series[1] }}
{%- endif %}
.ends vco_core
