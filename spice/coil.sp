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

* ILFD coil, centre-tapped between the gate nodes, 3.8 nH and Q 9.99 at 4.0 GHz on each side
* The halves are left uncoupled, so each side is the single-ended coil of the first cut.
.subckt coil_ilfd a b tap vss
lseriesa a mida 3.8n
rseriesa mida tap 8.426
lseriesb b midb 3.8n
rseriesb midb tap 8.426

* oxide and substrate at each end, the two halves' branches merged at the tap
coxa a suba 20f
rsuba suba vss 300
coxb b subb 20f
rsubb subb vss 300
coxtap tap subtap 40f
rsubtap subtap vss 150
.ends coil_ilfd
