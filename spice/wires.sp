* kerfclk estimated wire loads

* One capacitor a net between blocks: 2 fF plus 0.15 fF/um of floorplan length.
* A block that is drawn loses the loads of its own nets here.
.subckt wires vss tp tn ck ckb vc vt inj injd hp hn h4p h4n h2p h2n gp gn dp dn mp mn outp outn
+ fb tap_h tap_o clk62 vbn vbp vcm vmid

* tank to sampler, 40 um
cw_tp tp vss 8f
cw_tn tn vss 8f

* injection buffer to ILFD and its dummy, 150 um
cw_inj inj vss 24.5f
cw_injd injd vss 24.5f

* helper buffer to the 8 GHz divider, 100 um
cw_hp hp vss 17f
cw_hn hn vss 17f

* ILFD to cml_buf, 60 um
cw_dp dp vss 11f
cw_dn dn vss 11f

* cml_buf to the ADC clock input, 300 um
cw_outp outp vss 47f
cw_outn outn vss 47f

* every other net, 50 um
cw_ck ck vss 9.5f
cw_ckb ckb vss 9.5f
cw_vc vc vss 9.5f
cw_vt vt vss 9.5f
cw_h4p h4p vss 9.5f
cw_h4n h4n vss 9.5f
cw_h2p h2p vss 9.5f
cw_h2n h2n vss 9.5f
cw_gp gp vss 9.5f
cw_gn gn vss 9.5f
cw_mp mp vss 9.5f
cw_mn mn vss 9.5f
cw_fb fb vss 9.5f
cw_tap_h tap_h vss 9.5f
cw_tap_o tap_o vss 9.5f
cw_clk62 clk62 vss 9.5f
cw_vbn vbn vss 9.5f
cw_vbp vbp vss 9.5f
cw_vcm vcm vss 9.5f
cw_vmid vmid vss 9.5f
.ends wires
