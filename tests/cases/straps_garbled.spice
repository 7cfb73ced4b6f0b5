* ka_driver_core, written in the form of an RC extraction, stage pins only (an unreadable value)
.subckt ka_driver_core rfin b1x cbp b1 c1 e1 m1 b2x b2 c2 e2 m2 b3x b3 c3 e3 c3x rfout vcc gnd iref1 iref2 iref3 range
X1 c1 b1 e1 gnd npn13g2 nx=4
X2 c3 b3 e3 gnd npn13g2 nx=8
Rw1 b1 b1__label14xn1 1.0
Rw2 b1__label14xn1 b1__label14xn2 2.0
Rw3 b1__label14xn2 b1__label14xt0 5.0
Rw4 c1 c1__label21xn1 2.0
Rw5 c1__label21xn1 c1 2.0
Rw6 e1 e1__label17xn1 1.0
Rw7 e1 e1__label17xn2 1.0
Rw8 e1__label17xn1 e1__label17xn3 1.0
Rw9 e1__label17xn2 e1__label17xn3 1.0
Rw10 e1__label17xn1 e1__label17xn2 1.0
Rw11 b2__label15xn17 b2 0.35
Rw20 c2__label22xn5 c2__label22xn0 0.3
Rw12 c2 c2__label22xn0 0.7x
Rw13 e2 e2__label18xn1 0.8
Rw14 b3 b3__label16xn17 0.2
Rw15 c3 c3__label23xn0 0.05
Rw16 e3__label19xn1 e3 0.0125
Rw17 e3 e3 4.0
Rw18 c3x c3x__label8xt0 0.01305
Cw1 e3__label19xn1 gnd 1.2085e-15
Cw2 b3 gnd 9.1e-15
.ends ka_driver_core
