* Two grounded RC nodes coupled by controlled sources of 2 S and -2 S

ca a 0 1
cb b 0 1
ra a 0 1
rb b 0 1

* current 2 v(b) leaves a, current -2 v(a) leaves b
ga a 0 b 0 2
gb b 0 a 0 -2

.ic v(a)=1 v(b)=0
