* kerfclk coil pi models, Q = 10 at their own frequency

* oscillator coil, 0.8 nH differential between the tank nodes, Q 9.99 at 8.0 GHz
.subckt coil_vco a b vss
lseries a mid 0.8n
rseries mid b 3.891

* oxide and substrate at each end
coxa a suba 12f
rsuba suba vss 300
coxb b subb 12f
rsubb subb vss 300
.ends coil_vco

* ILFD coil, one per side from the pMOS gate to its drain, 3.8 nH and Q 9.99 at 4.0 GHz
.subckt coil_ilfd a b vss
lseries a mid 3.8n
rseries mid b 8.426

* oxide and substrate at each end
coxa a suba 20f
rsuba suba vss 300
coxb b subb 20f
rsubb subb vss 300
.ends coil_ilfd
