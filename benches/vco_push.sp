* vco pushing bench: the frequency at vdd - 50 mV and vdd + 50 mV, codes 0, 8 and 15, each from
* two 5 ns windows after 10 ns of settling
Xdut vdd vss en iref b0 b1 b2 b3 outp outn vco
.param dv=0
Vdd vdd 0 {vdd+dv}
Vss vss 0 0
Ven en 0 {vdd+dv}
Iref 0 iref {iref_design}
.param bit0=0 bit1=0 bit2=0 bit3=0
Vb0 b0 0 {(vdd+dv)*bit0}
Vb1 b1 0 {(vdd+dv)*bit1}
Vb2 b2 0 {(vdd+dv)*bit2}
Vb3 b3 0 {(vdd+dv)*bit3}
Cp outp 0 {cload}
Cn outn 0 {cload}

* the kick: the operating point is solved with 10 mV across the tank, then let go
.ic v(xdut.la)={vdd+dv+0.005} v(xdut.lb)={vdd+dv-0.005}

.control
set wr_singlescale
set wr_vecnames
foreach code 0 8 15
  if $code = 0
    alterparam bit3 = 0
  else
    alterparam bit3 = 1
  end
  if $code = 15
    alterparam bit0 = 1
    alterparam bit1 = 1
    alterparam bit2 = 1
  else
    alterparam bit0 = 0
    alterparam bit1 = 0
    alterparam bit2 = 0
  end
  foreach side 1 2
    if $side = 1
      alterparam dv = -0.05
    else
      alterparam dv = 0.05
    end
    reset
    tran 2p 20n 10n 2p
    linearize
    wrdata push_{$side}_{$code} v(outp) v(outn) v(xdut.la) v(xdut.lb) v(xdut.xcore.tail) v(xdut.xcore.vbias) v(xdut.xcore.voff) v(xdut.xcore.gbuf) i(vdd)
    destroy all
  end
end
.endc
.end
