* written from the VCO parameters (elltank 0.1.0)
* vco_core: cross-coupled npn13G2 pair, sg13_lv_nmos tail in segments, bias, 4-bit bank and
* emitter-follower buffer; la and lb go to the spiral, whose centre tap is at vdd
.subckt vco_core la lb vdd vss en iref b0 b1 b2 b3 outp outn

* pair, AC-coupled to the opposite collector; XCT holds the tail node still at twice the
* frequency, so that the tail devices keep their drain voltage through the cycle
XQ1 la base1 tail vss npn13G2 Nx=2
XQ2 lb base2 tail vss npn13G2 Nx=2
XCT tail vss cap_cmim w=30u l=30u
XCC1 lb base1 cap_cmim w=14u l=14u
XCC2 la base2 cap_cmim w=14u l=14u
XRB1 base1 vbias vss rppd w=0.5u l=9.6u
XRB2 base2 vbias vss rppd w=0.5u l=9.6u

* base bias a fixed drop below vdd; XMDS starves the drop when vbias sags, so that the bias
* cannot latch with vbias low, XMR in triode and the tail gates high
XRD vdd vbias vss rppd w=1u l=12u
XMD vbias ng md vss sg13_lv_nmos w=0.625u l=0.5u ng=1 m=1
XMDS md vbias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XCVB vbias vss cap_cmim w=20u l=20u

* reference loop: the replica XQR holds XMR's drain one Vbe under vbias, as the pair holds the
* tail's, so the mirror ratio does not move with vdd; XMSC opens its collector while en is low,
* when iref is held at vss, and is a pmos so that the collector stays near iref when on
XMSC nc enb iref vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XQR nc vbias nref vss npn13G2 Nx=1
XMR nref nr vss vss sg13_lv_nmos w=5u l=0.5u ng=2 m=1
XMH1 vdd iref nr vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMG1 nr nr vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1

* tail gate drive, the loop's follower and half-unit diode scaled up; the diode pulls
* ng down as hard as the follower pulls it up, so the gates settle without overshoot
XMH2 vdd iref ng vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1
XMG2 ng ng vss vss sg13_lv_nmos w=5u l=0.5u ng=2 m=8

* the buffer's own reference, fed from vdd through a resistor; the switch sits below the
* resistor, so that its drain never follows the falling enb below vss
XRBR vdd nrb vss rppd w=0.5u l=25u
XMPB gbuf enb nrb vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMBR gbuf gbuf vss vss sg13_lv_nmos w=1u l=0.2u ng=1 m=4

* enable
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMEN iref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMENG ng enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMENR nr enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMENB gbuf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* tail segments (b2 and b3 switch theirs in at the source)
XMT0 tail ng vss vss sg13_lv_nmos w=5u l=0.5u ng=2 m=31
XMT2 tail ng st2 vss sg13_lv_nmos w=5u l=0.5u ng=2 m=5
XMS2 st2 b2 vss vss sg13_lv_nmos w=80u l=0.13u ng=8 m=1
XMT3 tail ng st3 vss sg13_lv_nmos w=5u l=0.5u ng=2 m=10
XMS3 st3 b3 vss vss sg13_lv_nmos w=160u l=0.13u ng=16 m=1

* off bias: a copy of the tail current through the pmos mirror into the diode XMOFF under the
* replica XMOR; the follower XMOF drives voff one replica drop below, sunk by a tail unit
XMN1 pg ng vss vss sg13_lv_nmos w=5u l=4u ng=1 m=1
XMP1 pg pg vdd vdd sg13_lv_pmos w=64u l=1u ng=4 m=1
XMP2 vofg pg vdd vdd sg13_lv_pmos w=64u l=1u ng=4 m=1
XMOR vofg vofg vofr vss sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMOFF vofr vofr vss vss sg13_lv_nmos w=3u l=2u ng=1 m=1
XMOF vdd vofg voff vss sg13_lv_nmos w=80u l=0.13u ng=4 m=1
XMOS voff ng vss vss sg13_lv_nmos w=5u l=0.5u ng=2 m=2
XCOFF voff vss cap_cmim w=20u l=20u

* buffer
XQB1 vdd la outp vss npn13G2 Nx=1
XQB2 vdd lb outn vss npn13G2 Nx=1
XMB1 outp gbuf vss vss sg13_lv_nmos w=1u l=0.2u ng=1 m=80
XMB2 outn gbuf vss vss sg13_lv_nmos w=1u l=0.2u ng=1 m=80

* fixed capacitance across the tank
XCF la lb cap_cmim w=13.5u l=13.5u

* bank: unit capacitors on each side of an sg13_lv_nmos switch. An off switch's drain and
* source are pulled to voff, an on switch's to vss, through resistors that scale as 1/Ci, so
* that every cell settles with the same time constant
XCA0_0 la bd0 cap_cmim w=9.13u l=9.13u
XCB0_0 lb bs0 cap_cmim w=9.13u l=9.13u
XMSW0 bd0 b0 bs0 vss sg13_lv_nmos w=78.145u l=0.13u ng=4 m=1
XRBD0 bd0 bb0 vss rppd w=0.5u l=42.2u
XRBS0 bs0 bb0 vss rppd w=0.5u l=42.2u
XMBI0 nb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMBJ0 nb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMBV0 bb0 nb0 voff vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMBN0 bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCA1_0 la bd1 cap_cmim w=9.13u l=9.13u
XCB1_0 lb bs1 cap_cmim w=9.13u l=9.13u
XCA1_1 la bd1 cap_cmim w=9.13u l=9.13u
XCB1_1 lb bs1 cap_cmim w=9.13u l=9.13u
XMSW1 bd1 b1 bs1 vss sg13_lv_nmos w=156.29u l=0.13u ng=8 m=1
XRBD1 bd1 bb1 vss rppd w=0.5u l=21.1u
XRBS1 bs1 bb1 vss rppd w=0.5u l=21.1u
XMBI1 nb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMBJ1 nb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMBV1 bb1 nb1 voff vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMBN1 bb1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2 m=1
XCA2_0 la bd2 cap_cmim w=9.13u l=9.13u
XCB2_0 lb bs2 cap_cmim w=9.13u l=9.13u
XCA2_1 la bd2 cap_cmim w=9.13u l=9.13u
XCB2_1 lb bs2 cap_cmim w=9.13u l=9.13u
XCA2_2 la bd2 cap_cmim w=9.13u l=9.13u
XCB2_2 lb bs2 cap_cmim w=9.13u l=9.13u
XCA2_3 la bd2 cap_cmim w=9.13u l=9.13u
XCB2_3 lb bs2 cap_cmim w=9.13u l=9.13u
XMSW2 bd2 b2 bs2 vss sg13_lv_nmos w=312.58u l=0.13u ng=16 m=1
XRBD2 bd2 bb2 vss rppd w=0.5u l=10.55u
XRBS2 bs2 bb2 vss rppd w=0.5u l=10.55u
XMBI2 nb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMBJ2 nb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMBV2 bb2 nb2 voff vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XMBN2 bb2 b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=4 m=1
XCA3_0 la bd3 cap_cmim w=9.13u l=9.13u
XCB3_0 lb bs3 cap_cmim w=9.13u l=9.13u
XCA3_1 la bd3 cap_cmim w=9.13u l=9.13u
XCB3_1 lb bs3 cap_cmim w=9.13u l=9.13u
XCA3_2 la bd3 cap_cmim w=9.13u l=9.13u
XCB3_2 lb bs3 cap_cmim w=9.13u l=9.13u
XCA3_3 la bd3 cap_cmim w=9.13u l=9.13u
XCB3_3 lb bs3 cap_cmim w=9.13u l=9.13u
XCA3_4 la bd3 cap_cmim w=9.13u l=9.13u
XCB3_4 lb bs3 cap_cmim w=9.13u l=9.13u
XCA3_5 la bd3 cap_cmim w=9.13u l=9.13u
XCB3_5 lb bs3 cap_cmim w=9.13u l=9.13u
XCA3_6 la bd3 cap_cmim w=9.13u l=9.13u
XCB3_6 lb bs3 cap_cmim w=9.13u l=9.13u
XCA3_7 la bd3 cap_cmim w=9.13u l=9.13u
XCB3_7 lb bs3 cap_cmim w=9.13u l=9.13u
XMSW3 bd3 b3 bs3 vss sg13_lv_nmos w=625.16u l=0.13u ng=32 m=1
XRBD3 bd3 bb3 vss rppd w=0.5u l=5.275u
XRBS3 bs3 bb3 vss rppd w=0.5u l=5.275u
XMBI3 nb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMBJ3 nb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMBV3 bb3 nb3 voff vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMBN3 bb3 b3 vss vss sg13_lv_nmos w=4u l=0.13u ng=8 m=1
.ends vco_core
