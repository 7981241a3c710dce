whinchat MSB line settling into its array load
.param hold=40n

* SUPPLIES AND REFERENCES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_wire 10
lsupply vdd_wire vdd 1n
vreference_high vrefp_source 0 {vref}
rreference_high vrefp_source vrefp_wire 10
lreference_high vrefp_wire vrefp 1n
vreference_low vrefn_source 0 0
rreference_low vrefn_source vrefn_wire 10
lreference_low vrefn_wire vrefn 1n

* MSB INPUT
* One rising and one falling edge, each followed by 40 ns that the settled value is taken from.
vmsb msb_source 0 pulse(0 {vdd} 5n 200p 200p {hold} {4*hold})
rmsb msb_source msb_drive 50
xbuffer msb_drive 0 0 vdd vdd sub9 sky130_fd_sc_hd__buf_2

* DRIVERS
xdut sub9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 vrefp vrefn vdd 0 dac_drivers

* ARRAY LOAD
* Each MSB line drives its 512 units in series with the other 512 units of its top plate, which the other
* drivers hold at AC ground. The leaks only give the floating top plates an operating point, at mid scale.
vcommon common 0 {vref/2}
xmsb_p topp bp9 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=512 mult=512
xrest_p topp 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=512 mult=512
cw_bp9 bp9 0 80f $ estimated wire load, bit line bus under the array
rleak_p topp common 10G
xmsb_n topn bn9 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=512 mult=512
xrest_n topn 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=512 mult=512
cw_bn9 bn9 0 80f $ estimated wire load, bit line bus under the array
rleak_n topn common 10G

.tran 10p {5n+2*hold}
.save v(sub9) v(vdd_source) v(topp) v(topn) v(bp9) v(bn9) v(vrefp) v(vdd)

.control
run

* EDGES AT THE DRIVER INPUT
meas tran supply find v(vdd_source) at=1n
let half = supply / 2
meas tran edge_rise when v(sub9)=half rise=1
meas tran edge_fall when v(sub9)=half fall=1

* SETTLED VALUES
* 0.5 LSB of 3.125 mV against the 1.6 V differential MSB step is 1/1024 of either top plate's step.
meas tran p_low find v(topp) at=4.9n
meas tran p_high find v(topp) at=44.9n
meas tran p_end find v(topp) at=84.9n
meas tran n_low find v(topn) at=4.9n
meas tran n_high find v(topn) at=44.9n
meas tran n_end find v(topn) at=84.9n
let step_p_mv = abs(p_high - p_low) * 1e3
let step_n_mv = abs(n_high - n_low) * 1e3
let band_p = abs(p_high - p_low) / 1024
let band_n = abs(n_high - n_low) / 1024

* LAST EXIT FROM THE BAND AFTER EACH EDGE
let error_p_rise = abs(v(topp) - p_high)
let error_p_fall = abs(v(topp) - p_end)
let error_n_rise = abs(v(topn) - n_high)
let error_n_fall = abs(v(topn) - n_end)
meas tran p_rise_at when error_p_rise=band_p cross=last from=5n to=44.9n
meas tran p_fall_at when error_p_fall=band_p cross=last from=45n to=84.9n
meas tran n_rise_at when error_n_rise=band_n cross=last from=5n to=44.9n
meas tran n_fall_at when error_n_fall=band_n cross=last from=45n to=84.9n

let rise_at = (p_rise_at + n_rise_at + abs(p_rise_at - n_rise_at)) / 2
let fall_at = (p_fall_at + n_fall_at + abs(p_fall_at - n_fall_at)) / 2
let settling_rise_ns = (rise_at - edge_rise) * 1e9
let settling_fall_ns = (fall_at - edge_fall) * 1e9
let settling_ns = (settling_rise_ns + settling_fall_ns + abs(settling_rise_ns - settling_fall_ns)) / 2
meas tran vdd_lowest min v(vdd) from=5n to=84.9n
meas tran vrefp_lowest min v(vrefp) from=5n to=84.9n
print step_p_mv step_n_mv settling_rise_ns settling_fall_ns settling_ns
.endc
.end
