* vco startup bench: en rises in 100 ps at 1 ns, with the tank's thermal noise as the only stimulus
Xdut vdd vss en iref b0 b1 b2 b3 outp outn vco
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 1n 0 1.1n {vdd})
Iref 0 iref {iref_design}
.param bit0=0 bit1=0 bit2=0 bit3=0
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Cp outp 0 {cload}
Cn outn 0 {cload}

* differential noise current across the tank: 4kT/Rp with Rp = 600 ohm at 233 K lies below the
* tank's own thermal noise at every corner and code; a 10 ps gaussian sample of 1.036 uA gives it
Inoise xdut.la xdut.lb dc 0 trrandom(2 10p 0 1.036u 0)

.control
set wr_singlescale
set wr_vecnames
foreach bit 0 1
  alterparam bit0 = $bit
  alterparam bit1 = $bit
  alterparam bit2 = $bit
  alterparam bit3 = $bit
  reset
  tran 2p 26n 0 2p
  linearize
  wrdata startup_$bit v(en) v(outp) v(outn) v(xdut.xcore.ng) i(vdd)
  destroy all
end
.endc
.end
