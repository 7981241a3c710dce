.subckt whinchat_core vinp vinn vrefp vrefn vdd vss sample comp_clk sub9 sub8 sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0
+ err5 err4 err3 err2 err1 err0 trim3 trim2 trim1 trim0 dec

* SAMPLING
xswitch_p vinp topp sample vdd vss sampling_switch
xswitch_n vinn topn sample vdd vss sampling_switch

* DAC
xdrivers sub9 sub8 sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0 err5 err4 err3 err2 err1 err0
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 vrefp vrefn vdd vss dac_drivers
xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 sample trim3 trim2 trim1 trim0 vrefp vdd vss cdac_array

* DECISION
xcomparator topp topn comp_clk dec vdd vss comparator
.ends whinchat_core
