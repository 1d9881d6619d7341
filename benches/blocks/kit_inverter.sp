kit inverter smoke deck
x1 0 vdd a y INVx1_ASAP7_75t_L
vdd vdd 0 {vdd}
va a 0 pulse(0 {vdd} 10p 10p 10p 50p 120p)
cl y 0 1f
.control
tran 0.5p 300p
meas tran tpd trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=1
.endc
.end
