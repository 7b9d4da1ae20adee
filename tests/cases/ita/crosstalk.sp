* Two-stage inverter chain with a quiet victim coupled to the first output

.model nch nmos level=1 kp=200u vto=0.5 lambda=0.05
.model pch pmos level=1 kp=200u vto=-0.5 lambda=0.05

* supply and input ramp from 100 ps to 150 ps
vdd vdd 0 1.8
vin in 0 pwl(100p 0 150p 1.8)

* aggressor chain
mn1 out1 in 0 0 nch w=1u l=1u
mp1 out1 in vdd vdd pch w=1u l=1u
cl1 out1 0 10f
cm1 out1 in 2f

mn2 out2 out1 0 0 nch w=1u l=1u
mp2 out2 out1 vdd vdd pch w=1u l=1u
cl2 out2 0 10f
cm2 out2 out1 2f

* victim inverter at a quarter of the strength, input held low
vquiet quiet 0 0
mnv victim quiet 0 0 nch w=0.25u l=1u
mpv victim quiet vdd vdd pch w=0.25u l=1u
clv victim 0 5f
ccv victim out1 20f

.ic v(out1)=1.8 v(out2)=0 v(victim)=1.8
