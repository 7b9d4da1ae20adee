* Inverter chain of 4 stages with gate-drain coupling

.model nch nmos level=1 kp=200u vto=0.5 lambda=0.05
.model pch pmos level=1 kp=200u vto=-0.5 lambda=0.05

* supply and input ramp from 100 ps to 150 ps
vdd vdd 0 1.8
vin in 0 pwl(100p 0 150p 1.8)

* stage 1
mn1 out1 in 0 0 nch w=1u l=1u
mp1 out1 in vdd vdd pch w=1u l=1u
cl1 out1 0 10f
cm1 out1 in 2f

* stage 2
mn2 out2 out1 0 0 nch w=1u l=1u
mp2 out2 out1 vdd vdd pch w=1u l=1u
cl2 out2 0 10f
cm2 out2 out1 2f

* stage 3
mn3 out3 out2 0 0 nch w=1u l=1u
mp3 out3 out2 vdd vdd pch w=1u l=1u
cl3 out3 0 10f
cm3 out3 out2 2f

* stage 4
mn4 out4 out3 0 0 nch w=1u l=1u
mp4 out4 out3 vdd vdd pch w=1u l=1u
cl4 out4 0 10f
cm4 out4 out3 2f

* outputs at their DC levels with the input low
.ic v(out1)=1.8 v(out2)=0 v(out3)=1.8 v(out4)=0
