{{ header }}
* vco_core: cross-coupled npn13G2 pair, sg13_lv_nmos tail in segments, bias, 4-bit bank and
* emitter-follower buffer; la and lb go to the spiral, whose centre tap is at vdd
{%- set supply = supply | default({"pair": "vdd", "bank": "vdd", "buffer": "vdd"}) %}
{%- if supply.pair == "vdd" %}
.subckt vco_core la lb vdd vss en iref b0 b1 b2 b3 outp outn
{%- else %}
.subckt vco_core la lb {{ supply.pair }} {{ supply.bank }} {{ supply.buffer }} vss en iref b0 b1 b2 b3 outp outn
{%- endif %}

* pair, AC-coupled to the opposite collector
XQ1 la base1 tail vss npn13G2 Nx={{ p.pair_nx }}
XQ2 lb base2 tail vss npn13G2 Nx={{ p.pair_nx }}
XCC1 lb base1 cap_cmim w={{ um(p.couple_side) }} l={{ um(p.couple_side) }}
XCC2 la base2 cap_cmim w={{ um(p.couple_side) }} l={{ um(p.couple_side) }}
XRB1 base1 vbias vss rppd w={{ um(p.rb_width) }} l={{ um(p.rb_length) }}
XRB2 base2 vbias vss rppd w={{ um(p.rb_width) }} l={{ um(p.rb_length) }}

* base bias a fixed drop below vdd
XRD {{ supply.pair }} vbias vss rppd w={{ um(p.drop_width) }} l={{ um(p.drop_length) }}
XMD vbias ng vss vss sg13_lv_nmos w={{ um(p.bias_width) }} l={{ um(p.mirror_length) }} ng=1 m=1
XCVB vbias vss cap_cmim w={{ um(p.decap_side) }} l={{ um(p.decap_side) }}

* reference: a follower drives the tail gates (ng), which iref alone would take tens of ns to
* charge after en; the diode XMC holds the reference's drain near the tail's
XMC iref iref nref vss sg13_lv_nmos w={{ um(p.cascode_width) }} l=0.13u ng=1 m=1
XMR nref ng vss vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m=1
XMH {{ supply.pair }} iref ng vss sg13_lv_nmos w={{ um(p.helper_width) }} l=0.13u ng={{ p.helper_fingers }} m=1
XRH ng vss vss rppd w={{ um(p.helper_res_width) }} l={{ um(p.helper_res_length) }}

* the buffer's own reference, fed from vdd through a resistor
XMPB nrb enb {{ supply.buffer }} {{ supply.buffer }} sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XRBR nrb gbuf vss rppd w={{ um(p.buffer_res_width) }} l={{ um(p.buffer_res_length) }}
XMBR gbuf gbuf vss vss sg13_lv_nmos w={{ um(p.buffer_unit_width) }} l={{ um(p.buffer_length) }} ng=1 m={{ p.buffer_ref_units }}

* enable
XMIP enb en {{ supply.pair }} {{ supply.pair }} sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMEN iref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMENG ng enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMENB gbuf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* tail segments (b2 and b3 switch theirs in at the source)
XMT0 tail ng vss vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m={{ p.tail_units[0] }}
XMT2 tail ng st2 vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m={{ p.tail_units[1] }}
XMS2 st2 b2 vss vss sg13_lv_nmos w={{ um(p.tail_switch_width[0]) }} l=0.13u ng={{ p.tail_switch_fingers[0] }} m=1
XMT3 tail ng st3 vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m={{ p.tail_units[2] }}
XMS3 st3 b3 vss vss sg13_lv_nmos w={{ um(p.tail_switch_width[1]) }} l=0.13u ng={{ p.tail_switch_fingers[1] }} m=1

* pmos copy into a diode for the off-switch bias, whose voltage hardly moves with the copy's current
XMN1 pg ng vss vss sg13_lv_nmos w={{ um(p.copy_width) }} l={{ um(p.copy_length) }} ng=1 m=1
XMP1 pg pg {{ supply.bank }} {{ supply.bank }} sg13_lv_pmos w={{ um(p.pmos_width) }} l={{ um(p.pmos_length) }} ng=2 m=1
XMP2 voff pg {{ supply.bank }} {{ supply.bank }} sg13_lv_pmos w={{ um(p.pmos_width) }} l={{ um(p.pmos_length) }} ng=2 m=1
XMOFF voff voff vss vss sg13_lv_nmos w={{ um(p.off_width) }} l={{ um(p.off_length) }} ng=1 m=1
XCOFF voff vss cap_cmim w={{ um(p.off_decap_side) }} l={{ um(p.off_decap_side) }}

* buffer
XQB1 {{ supply.buffer }} la outp vss npn13G2 Nx={{ p.buffer_nx }}
XQB2 {{ supply.buffer }} lb outn vss npn13G2 Nx={{ p.buffer_nx }}
XMB1 outp gbuf vss vss sg13_lv_nmos w={{ um(p.buffer_unit_width) }} l={{ um(p.buffer_length) }} ng=1 m={{ p.buffer_units }}
XMB2 outn gbuf vss vss sg13_lv_nmos w={{ um(p.buffer_unit_width) }} l={{ um(p.buffer_length) }} ng=1 m={{ p.buffer_units }}

* fixed capacitance across the tank
XCF la lb cap_cmim w={{ um(p.fixed_side) }} l={{ um(p.fixed_side) }}

* bank: unit capacitors on each side of an sg13_lv_nmos switch; an off switch's drain and
* source are pulled to voff, an on switch's to vss
{%- for k in range(4) %}
{%- for u in range(2 ** k) %}
XCA{{ k }}_{{ u }} la bd{{ k }} cap_cmim w={{ um(p.unit_side) }} l={{ um(p.unit_side) }}
XCB{{ k }}_{{ u }} lb bs{{ k }} cap_cmim w={{ um(p.unit_side) }} l={{ um(p.unit_side) }}
{%- endfor %}
XMSW{{ k }} bd{{ k }} b{{ k }} bs{{ k }} vss sg13_lv_nmos w={{ um(p.switch_width * 2 ** k) }} l=0.13u ng={{ p.switch_fingers * 2 ** k }} m=1
XRBD{{ k }} bd{{ k }} bb{{ k }} vss rppd w={{ um(p.pull_width) }} l={{ um(p.pull_length) }}
XRBS{{ k }} bs{{ k }} bb{{ k }} vss rppd w={{ um(p.pull_width) }} l={{ um(p.pull_length) }}
XMBP{{ k }} bb{{ k }} b{{ k }} voff voff sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMBN{{ k }} bb{{ k }} b{{ k }} vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
{%- endfor %}
.ends vco_core
