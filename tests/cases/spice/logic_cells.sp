* Made-up cells for the logic derivation

* Y at half of A, so a high A gives no rail
.subckt HALFx1 VSS VDD A Y
r1 A Y 10k
r2 Y VSS 10k
.ends

* Y follows A, and B drives nothing
.subckt FOLLOWx1 VSS VDD A B Y
e1 Y VSS A VSS 1
rb B VSS 10k
.ends

* Y follows A
.subckt FOLLOWx2 VSS VDD A Y
e1 Y VSS A VSS 1
.ends

* Y follows A through 1 kohm and 1 pF, a time constant of twice a vector's slot
.subckt SLOWx1 VSS VDD A Y
r1 A Y 1k
c1 Y VSS 1p
.ends
