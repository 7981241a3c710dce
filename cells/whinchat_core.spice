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

* CORE WIRES
* From the core's floorplan (whinchat/floorplan.py, measured on the drawn leaves by layout/floorplan.py):
* each wire's length times the kit's area and fringe capacitance of its metal, to vss. The leaves' own
* wiring is in their extractions.
cw_topp topp vss 1.55f $ 20.4 um of met4 from the switch and the comparator down to the array's sheet
cw_topn topn vss 1.55f $ the same, mirrored
cw_comp_clk comp_clk vss 42.3f $ 494 um of met3 from the core's lower edge up the p-side channel to the comparator
cw_dec dec vss 41.2f $ 481 um of met3, beside comp_clk
cw_sample sample vss 57.7f $ 674 um of met3 to both switches and the array's bridge reset
.ends whinchat_core
