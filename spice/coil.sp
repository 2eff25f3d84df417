* differential coil with centre tap, pi model
.subckt coil a b ct sub

* series halves
* 1 nH a side each with no coupling, so 2.0 nH across a-b
* loss resistors set Q = 11 at 2.4 GHz at 27 C and carry the metal tc1 so the tank drifts with temperature
la a ia 1n
ra ia ct 1.315 tc1=0.0039
lb b ib 1n
rb ib ct 1.315 tc1=0.0039

* oxide and substrate each side
coxa a sa 100f
rsuba sa sub 50
coxb b sb 100f
rsubb sb sub 50

.ends coil
