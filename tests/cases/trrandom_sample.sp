* trrandom sample: the startup bench's noise source into 1 ohm, 20 ns at its 10 ps step
.option seed=1
Inoise 0 n dc 0 trrandom(2 10p 0 1.036u 0)
Rload n 0 1
.control
tran 10p 20n 0 10p
linearize
wrdata trrandom_sample.raw.txt v(n)
.endc
.end
