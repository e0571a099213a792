* vco band-select bench: the logic searches the bank for {ftarget} through d_cosim, fed by a comparator on the buffer outputs
Xdut vdd vss en iref b0 b1 b2 b3 outp outn vco
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Iref 0 iref {iref_design}
Cp outp 0 {cload}
Cn outn 0 {cload}

* the kick of the tune bench
.ic v(xdut.la)={vdd+0.005} v(xdut.lb)={vdd-0.005}

* reference clock of 250 MHz, reset over the first edge and start over the third
Vclk clk_a 0 pulse(0 1 2n 20p 20p 1.98n 4n)
Vrst rst_a 0 pwl(0 1 5n 1 5.02n 0)
Vstart start_a 0 pwl(0 0 9n 0 9.02n 1 13n 1 13.02n 0)

* target count: ftarget over the window of 8 reference cycles, rounded
.param window = 32n
.param mtarget = {floor(ftarget*window + 0.5)}
Vt8 t8_a 0 {floor(mtarget/256) - 2*floor(mtarget/512)}
Vt7 t7_a 0 {floor(mtarget/128) - 2*floor(mtarget/256)}
Vt6 t6_a 0 {floor(mtarget/64) - 2*floor(mtarget/128)}
Vt5 t5_a 0 {floor(mtarget/32) - 2*floor(mtarget/64)}
Vt4 t4_a 0 {floor(mtarget/16) - 2*floor(mtarget/32)}
Vt3 t3_a 0 {floor(mtarget/8) - 2*floor(mtarget/16)}
Vt2 t2_a 0 {floor(mtarget/4) - 2*floor(mtarget/8)}
Vt1 t1_a 0 {floor(mtarget/2) - 2*floor(mtarget/4)}
Vt0 t0_a 0 {mtarget - 2*floor(mtarget/2)}

* comparator on the differential output, and the logic's other inputs
Acmp [%vd(outp outn)] [vco_d] comparator
.model comparator adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
Ain [clk_a rst_a start_a t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a] [clk_d rst_d start_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] logic_in
.model logic_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p

* Verilator orders the clocks first, so the inputs are clk, vco, rst, start and target from its MSB.
Adut [clk_d vco_d rst_d start_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] [b3_d b2_d b1_d b0_d done_d above_d below_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] bandsel
.model bandsel d_cosim simulation="$ROOT/build/bandsel/bandsel.so" delay=10p

* the code drives the bank, and the flags and the count are kept for the figures
Aout [b3_d b2_d b1_d b0_d done_d above_d below_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] [b3 b2 b1 b0 done above below c8 c7 c6 c5 c4 c3 c2 c1 c0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.save v(b0) v(b1) v(b2) v(b3) v(done) v(above) v(below) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8)

.control
set wr_singlescale
set wr_vecnames
tran 2p 290n 0 2p
wrdata bandsel v(b0) v(b1) v(b2) v(b3) v(done) v(above) v(below) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8)
.endc
.end
