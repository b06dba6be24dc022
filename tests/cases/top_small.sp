* two blocks and a wire load, written as the top level is
.subckt small vdd vss in out en
xbuf vdd vss in mid
+ en buf
xload vss out wires
* a comment between instances
xinv vdd vss mid out inv
.ends small

.subckt buf vdd vss a y en
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 a hold cap_cmim w=5u l=5u m=1
XC2 y vss cap_cmim w=5u l=5u m=1
R1 hold vss 1k
.ends
