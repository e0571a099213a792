* vco tune bench: the 16 bank codes, each from the settled operating point with en high
Xdut vdd vss en iref b0 b1 b2 b3 outp outn vco
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Iref 0 iref {iref_design}
.param bit0=0 bit1=0 bit2=0 bit3=0
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Cp outp 0 {cload}
Cn outn 0 {cload}

* the kick: the operating point is solved with 10 mV across the tank, then let go
.ic v(xdut.la)={vdd+0.005} v(xdut.lb)={vdd-0.005}
.save all @q.xdut.xcore.xqb1.qnpn13g2[ic] @q.xdut.xcore.xqb2.qnpn13g2[ic] @n.xdut.xcore.xmpb.nsg13_lv_pmos[ids] @n.xdut.xcore.xmt0.nsg13_lv_nmos[ids] @n.xdut.xcore.xmt2.nsg13_lv_nmos[ids] @n.xdut.xcore.xmt3.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alterparam bit0 = $b0
        alterparam bit1 = $b1
        alterparam bit2 = $b2
        alterparam bit3 = $b3
        reset
        tran 2p 20n 14n 2p
        linearize
        wrdata tune_$b3$b2$b1$b0 v(xdut.la) v(xdut.lb) v(xdut.xcore.base1) v(xdut.xcore.base2) v(xdut.xcore.tail) v(xdut.xcore.vbias) v(xdut.xcore.enb) v(xdut.xcore.st2) v(xdut.xcore.st3) v(xdut.xcore.pg) v(xdut.xcore.voff) v(xdut.xcore.vofg) v(xdut.xcore.vofr) v(xdut.xcore.nb0) v(xdut.xcore.nb1) v(xdut.xcore.nb2) v(xdut.xcore.nb3) v(xdut.xcore.gbuf) v(xdut.xcore.ng) v(xdut.xcore.nref) v(xdut.xcore.nr) v(xdut.xcore.nc) v(xdut.xcore.md) v(xdut.xcore.nrb) v(xdut.xcore.bd0) v(xdut.xcore.bd1) v(xdut.xcore.bd2) v(xdut.xcore.bd3) v(xdut.xcore.bs0) v(xdut.xcore.bs1) v(xdut.xcore.bs2) v(xdut.xcore.bs3) v(xdut.xcore.bb0) v(xdut.xcore.bb1) v(xdut.xcore.bb2) v(xdut.xcore.bb3) v(vdd) v(vss) v(en) v(iref) v(b0) v(b1) v(b2) v(b3) v(outp) v(outn) i(vdd) @q.xdut.xcore.xqb1.qnpn13g2[ic] @q.xdut.xcore.xqb2.qnpn13g2[ic] @n.xdut.xcore.xmpb.nsg13_lv_pmos[ids] @n.xdut.xcore.xmt0.nsg13_lv_nmos[ids] @n.xdut.xcore.xmt2.nsg13_lv_nmos[ids] @n.xdut.xcore.xmt3.nsg13_lv_nmos[ids]
        destroy all
      end
    end
  end
end
.endc
.end
