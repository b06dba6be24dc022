* kerfclk top level

.subckt kerfclk vdd vss refin outp outn b3 b2 b1 b0 k2 k1 k0 hen sen pre en wide clr slip fb tap_h
+ tap_o clk62

* bias and reference
xbias vdd vss en vbn vbp vcm vmid vpg vvar bias
xrefbuf vdd vss refin ck ckb refbuf
xclkdiv vdd vss ck clk62 tspc_div4

* sampling loop
xsspd vdd vss vbn vbp ck ckb tp tn sen vc sspd
xlpf vss vc vt vmid pre lpf
xvco vdd vss vbn vpg vvar vt b0 b1 b2 b3 tp tn vco
xcoil tp tn vss coil_vco

* helper loop
xhelpbuf vdd vss vbn vcm tp tn hp hn vco_buf
xhdiv8g vdd vss vbn vcm hp hn h4p h4n cml_div2_8g
xhdiv4g vdd vss vbn vcm h4p h4n h2p h2n cml_div2
xfbdiv vdd vss h2p h2n fb tspc_div8
xtaph vdd vss fb tap_h tspc_div4
xpfd vdd vss vbn vbp ck fb hen wide clr slip vc pfd_cp

* divide-by-two and output
xinjbuf vdd vss vbn vcm tp tn inj injd vco_buf
* dummy on the buffer's other output, a copy of the ILFD's injection input
xinjdummy vdd vss vbn injd injection_dummy
xilfd vdd vss vbn inj k0 k1 k2 gp gn dp dn ilfd
xcoilp gp dp vss coil_ilfd
xcoiln gn dn vss coil_ilfd
xoutbuf vdd vss vbn vcm dp dn outp outn cml_buf

* monitor
xmdiv vdd vss vbn vcm dp dn mp mn cml_div2
xtapo vdd vss mp mn tap_o tspc_div32

xwires vss tp tn ck ckb vc vt inj injd hp hn h4p h4n h2p h2n gp gn dp dn mp mn outp outn fb
+ tap_h tap_o clk62 vbn vbp vcm vmid wires
.ends kerfclk
