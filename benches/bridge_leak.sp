whinchat bridge-node charge lost in one conversion

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply supply_l 10
lsupply supply_l vdd 1n
vreference_p reference_p 0 {vref}
rreference_p reference_p reference_p_l 10
lreference_p reference_p_l vrefp 1n
vreference_n reference_n 0 0
rreference_n reference_n reference_n_l 10
lreference_n reference_n_l vrefn 1n

* INPUTS AT MID SCALE
vinput input 0 0.8
rinput_p input vinp 50
rinput_n input vinn 50

* TRACK, THEN HOLD FOR ONE CONVERSION
* Clearing bit 9 pulls topn down by about 0.75 V, and the n bridge node follows it to about -0.19 V,
* which is its lowest level in any conversion. The bit is set again after 400 ns, the time from the
* end of track to the next track, so any charge the node lost stays on the top plates.
vsample sample_s 0 pulse(0 {vdd} 2n 0.2n 0.2n 98n 1)
rsample sample_s sample 50
vmsb msb_s 0 pwl(0 {vdd} 150n {vdd} 150.2n 0 550n 0 550.2n {vdd})
rmsb msb_s msb 50
vlow low_s 0 0
rlow low_s low 50
vhigh high_s 0 {vdd}
rhigh high_s high 50

* CIRCUIT, TRIM AT CODE 8
xswitch_p vinp topp sample vdd 0 sampling_switch
xswitch_n vinn topn sample vdd 0 sampling_switch
xdrivers msb low low low low low low low low low low low low low low low
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 vrefp vrefn vdd 0 dac_drivers
xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 sample high low low low vrefp vdd 0 cdac_array
xcomparator topp topn low decision vdd 0 comparator

.option reltol=1e-5
.tran 0.1n 600n
.save v(topp) v(topn) v(xarray.bridgen) v(xarray.bridgep)

* LOSS IN LSB
* The MSB's own step sets the LSB at the top plates.
.meas tran held find par('v(topp)-v(topn)') at=149n
.meas tran cleared find par('v(topp)-v(topn)') at=180n
.meas tran restored find par('v(topp)-v(topn)') at=590n
.meas tran bridge_lowest_v min v(xarray.bridgen) from=150n to=550n
.meas tran hold_loss_lsb param='abs(restored-held)/abs(cleared-held)*512'
.end
