{{ header }}
* vco_core: cross-coupled npn13G2 pair, sg13_lv_nmos tail in segments, bias, 4-bit bank and
* emitter-follower buffer; la and lb go to the spiral, whose centre tap is at vdd
.subckt vco_core la lb vdd vss en iref b0 b1 b2 b3 outp outn

* pair, AC-coupled to the opposite collector
XQ1 la base1 tail vss npn13G2 Nx={{ p.pair_nx }}
XQ2 lb base2 tail vss npn13G2 Nx={{ p.pair_nx }}
XCC1 lb base1 cap_cmim w={{ um(p.couple_side) }} l={{ um(p.couple_side) }}
XCC2 la base2 cap_cmim w={{ um(p.couple_side) }} l={{ um(p.couple_side) }}
XRB1 base1 vbias vss rppd w={{ um(p.rb_width) }} l={{ um(p.rb_length) }}
XRB2 base2 vbias vss rppd w={{ um(p.rb_width) }} l={{ um(p.rb_length) }}

* base bias a fixed drop below vdd
XRD vdd vbias vss rppd w={{ um(p.drop_width) }} l={{ um(p.drop_length) }}
XMD vbias iref vss vss sg13_lv_nmos w={{ um(p.bias_width) }} l={{ um(p.mirror_length) }} ng=1 m=1
XCVB vbias vss cap_cmim w={{ um(p.decap_side) }} l={{ um(p.decap_side) }}

* reference, enable and tail segments (b2 and b3 switch theirs in at the source)
XMR iref iref vss vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m=1
XMEN iref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMT0 tail iref vss vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m={{ p.tail_units[0] }}
XMT2 tail iref st2 vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m={{ p.tail_units[1] }}
XMS2 st2 b2 vss vss sg13_lv_nmos w={{ um(p.tail_switch_width[0]) }} l=0.13u ng={{ p.tail_switch_fingers[0] }} m=1
XMT3 tail iref st3 vss sg13_lv_nmos w={{ um(p.unit_width) }} l={{ um(p.mirror_length) }} ng=2 m={{ p.tail_units[2] }}
XMS3 st3 b3 vss vss sg13_lv_nmos w={{ um(p.tail_switch_width[1]) }} l=0.13u ng={{ p.tail_switch_fingers[1] }} m=1

* pmos copies for the off-switch bias and the buffer reference
XMN1 pg iref vss vss sg13_lv_nmos w={{ um(p.bias_width) }} l={{ um(p.mirror_length) }} ng=1 m=1
XMP1 pg pg vdd vdd sg13_lv_pmos w={{ um(p.pmos_width) }} l={{ um(p.mirror_length) }} ng=2 m=1
XMP2 voff pg vdd vdd sg13_lv_pmos w={{ um(p.pmos_width) }} l={{ um(p.mirror_length) }} ng=2 m=1
XROFF voff vss vss rppd w={{ um(p.off_width) }} l={{ um(p.off_length) }}
XCOFF voff vss cap_cmim w={{ um(p.decap_side) }} l={{ um(p.decap_side) }}
XMP3 gbuf pg vdd vdd sg13_lv_pmos w={{ um(p.pmos_width) }} l={{ um(p.mirror_length) }} ng=2 m=1
XMBR gbuf gbuf vss vss sg13_lv_nmos w={{ um(p.buffer_unit_width) }} l={{ um(p.buffer_length) }} ng=1 m=1

* buffer
XQB1 vdd la outp vss npn13G2 Nx={{ p.buffer_nx }}
XQB2 vdd lb outn vss npn13G2 Nx={{ p.buffer_nx }}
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
