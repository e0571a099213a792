* vco step bench: from the settled operating point at one bank code, the code steps in 100 ps at 20 ns
Xdut vdd vss en iref b0 b1 b2 b3 outp outn vco
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Iref 0 iref {iref_design}
.param from0=0 from1=0 from2=0 from3=0 to0=0 to1=0 to2=0 to3=0
Vb0 b0 0 pwl(0 {vdd*from0} 20n {vdd*from0} 20.1n {vdd*to0})
Vb1 b1 0 pwl(0 {vdd*from1} 20n {vdd*from1} 20.1n {vdd*to1})
Vb2 b2 0 pwl(0 {vdd*from2} 20n {vdd*from2} 20.1n {vdd*to2})
Vb3 b3 0 pwl(0 {vdd*from3} 20n {vdd*from3} 20.1n {vdd*to3})
Cp outp 0 {cload}
Cn outn 0 {cload}

* the kick: the operating point is solved with 10 mV across the tank, then let go
.ic v(xdut.la)={vdd+0.005} v(xdut.lb)={vdd-0.005}

.control
set wr_singlescale
set wr_vecnames

* 15 to 0
alterparam from0 = 1
alterparam from1 = 1
alterparam from2 = 1
alterparam from3 = 1
alterparam to0 = 0
alterparam to1 = 0
alterparam to2 = 0
alterparam to3 = 0
reset
tran 2p 80n 10n 2p
linearize
wrdata step_15_00 v(b0) v(b1) v(b2) v(b3) v(outp) v(outn) v(xdut.xcore.voff) v(xdut.xcore.bd0) v(xdut.xcore.bd3) v(xdut.xcore.bs3)
destroy all

* 0 to 15
alterparam from0 = 0
alterparam from1 = 0
alterparam from2 = 0
alterparam from3 = 0
alterparam to0 = 1
alterparam to1 = 1
alterparam to2 = 1
alterparam to3 = 1
reset
tran 2p 80n 10n 2p
linearize
wrdata step_00_15 v(b0) v(b1) v(b2) v(b3) v(outp) v(outn) v(xdut.xcore.voff) v(xdut.xcore.bd0) v(xdut.xcore.bd3) v(xdut.xcore.bs3)
destroy all

* 7 to 8
alterparam from0 = 1
alterparam from1 = 1
alterparam from2 = 1
alterparam from3 = 0
alterparam to0 = 0
alterparam to1 = 0
alterparam to2 = 0
alterparam to3 = 1
reset
tran 2p 80n 10n 2p
linearize
wrdata step_07_08 v(b0) v(b1) v(b2) v(b3) v(outp) v(outn) v(xdut.xcore.voff) v(xdut.xcore.bd0) v(xdut.xcore.bd3) v(xdut.xcore.bs3)
destroy all

* 8 to 7
alterparam from0 = 0
alterparam from1 = 0
alterparam from2 = 0
alterparam from3 = 1
alterparam to0 = 1
alterparam to1 = 1
alterparam to2 = 1
alterparam to3 = 0
reset
tran 2p 80n 10n 2p
linearize
wrdata step_08_07 v(b0) v(b1) v(b2) v(b3) v(outp) v(outn) v(xdut.xcore.voff) v(xdut.xcore.bd0) v(xdut.xcore.bd3) v(xdut.xcore.bs3)
destroy all
.endc
.end
