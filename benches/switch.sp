whinchat sampling switch linearity and device stress

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_wire 10
lsupply vdd_wire vdd 1n
vdigital digital_source 0 {vdd}
rdigital digital_source digital_wire 10
ldigital digital_wire vdd_digital 1n
vreference_high vrefp_source 0 {vref}
rreference_high vrefp_source vrefp_wire 10
lreference_high vrefp_wire vrefp 1n
vreference_low vrefn_source 0 0
rreference_low vrefn_source vrefn_wire 10
lreference_low vrefn_wire vrefn 1n

* SAMPLE
* Track for 100 ns in every 500 ns conversion, the first at 200 ns.
vsample sample_source 0 pulse(0 {vdd} 200n 200p 200p 100n 500n)
rsample sample_source sample_drive 50
xsample_buffer sample_drive 0 0 vdd_digital vdd_digital sample sky130_fd_sc_hd__buf_2
cw_sample sample 0 20f $ estimated wire load, both switches and the array

* INPUTS
* Differential levels from -1.6 to 1.6 V in 0.2 V steps, taken in the order 7k mod 17 so that each track
* starts far from the last held value. A level changes 10 ns before its track begins.
vinput_p vinp_source 0 pwl(0n 0.00 689n 0.00 690n 0.70 1189n 0.70 1190n 1.40 1689n 1.40 1690n 0.40 2189n 0.40
+ 2190n 1.10 2689n 1.10 2690n 0.10 3189n 0.10 3190n 0.80 3689n 0.80 3690n 1.50 4189n 1.50 4190n 0.50 4689n 0.50
+ 4690n 1.20 5189n 1.20 5190n 0.20 5689n 0.20 5690n 0.90 6189n 0.90 6190n 1.60 6689n 1.60 6690n 0.60 7189n 0.60
+ 7190n 1.30 7689n 1.30 7690n 0.30 8189n 0.30 8190n 1.00)
rinput_p vinp_source vinp 50
vinput_n vinn_source 0 pwl(0n 1.60 689n 1.60 690n 0.90 1189n 0.90 1190n 0.20 1689n 0.20 1690n 1.20 2189n 1.20
+ 2190n 0.50 2689n 0.50 2690n 1.50 3189n 1.50 3190n 0.80 3689n 0.80 3690n 0.10 4189n 0.10 4190n 1.10 4689n 1.10
+ 4690n 0.40 5189n 0.40 5190n 1.40 5689n 1.40 5690n 0.70 6189n 0.70 6190n 0.00 6689n 0.00 6690n 1.00 7189n 1.00
+ 7190n 0.30 7689n 0.30 7690n 1.30 8189n 1.30 8190n 0.60)
rinput_n vinn_source vinn 50

* SWITCHES
xswitchp vinp topp sample vdd 0 sampling_switch
xswitchn vinn topn sample vdd 0 sampling_switch

* DAC AT MID CODE
* sub9 high and every other code bit low, trim at code 8, comparator held in reset.
xdrivers vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 vrefp vrefn vdd 0 dac_drivers
xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 sample vdd 0 0 0 vrefp vdd 0 cdac_array
xcomparator topp topn 0 decision vdd 0 comparator

.options reltol=1e-5 vntol=1e-7

.control
save topp topn vinp vinn sample vdd
+ xswitchp.gate xswitchp.boost xswitchp.bottom xswitchp.control xswitchp.cascode xswitchp.pulldown
+ xswitchp.sample_b xswitchp.sample_late_b
+ xswitchn.gate xswitchn.boost xswitchn.bottom xswitchn.control xswitchn.cascode xswitchn.pulldown
+ xswitchn.sample_b xswitchn.sample_late_b
tran 100p 8.7u 0 2n

* DEVICE STRESS
* Drain, gate and source of every device of both cells, in netlist order, over the whole run with both
* edges of every track. xcharge_b shares every terminal with xcharge_a, so the pair is listed once.
let vss = 0 * time
set drains = ( topp xswitchp.boost xswitchp.bottom xswitchp.gate xswitchp.bottom xswitchp.control xswitchp.control xswitchp.control xswitchp.gate xswitchp.cascode xswitchp.pulldown xswitchp.sample_b xswitchp.sample_b xswitchp.sample_late_b xswitchp.sample_late_b
+ topn xswitchn.boost xswitchn.bottom xswitchn.gate xswitchn.bottom xswitchn.control xswitchn.control xswitchn.control xswitchn.gate xswitchn.cascode xswitchn.pulldown xswitchn.sample_b xswitchn.sample_b xswitchn.sample_late_b xswitchn.sample_late_b )
set gates = ( xswitchp.gate xswitchp.gate xswitchp.sample_late_b xswitchp.control xswitchp.gate sample xswitchp.gate sample xswitchp.boost vdd xswitchp.sample_b sample sample sample sample
+ xswitchn.gate xswitchn.gate xswitchn.sample_late_b xswitchn.control xswitchn.gate sample xswitchn.gate sample xswitchn.boost vdd xswitchn.sample_b sample sample sample sample )
set sources = ( vinp vdd vss xswitchp.boost vinp xswitchp.bottom xswitchp.bottom vdd xswitchp.cascode xswitchp.pulldown vss vdd vss vdd vss
+ vinn vdd vss xswitchn.boost vinn xswitchn.bottom xswitchn.bottom vdd xswitchn.cascode xswitchn.pulldown vss vdd vss vdd vss )
let stress_vgs_v = 0
let stress_vgd_v = 0
let stress_vds_v = 0
let device = 1
while device le 30
  set gate = $gates[$&device]
  set drain = $drains[$&device]
  set source = $sources[$&device]
  let worst = vecmax(abs(v($gate) - v($source)))
  let stress_vgs_v = stress_vgs_v + (worst - stress_vgs_v) * (worst gt stress_vgs_v)
  let worst = vecmax(abs(v($gate) - v($drain)))
  let stress_vgd_v = stress_vgd_v + (worst - stress_vgd_v) * (worst gt stress_vgd_v)
  let worst = vecmax(abs(v($drain) - v($source)))
  let stress_vds_v = stress_vds_v + (worst - stress_vds_v) * (worst gt stress_vds_v)
  let device = device + 1
end
let stress_v = stress_vgs_v + (stress_vgd_v - stress_vgs_v) * (stress_vgd_v gt stress_vgs_v)
let stress_v = stress_v + (stress_vds_v - stress_v) * (stress_vds_v gt stress_v)
echo "stress_vgs_v = $&stress_vgs_v"
echo "stress_vgd_v = $&stress_vgd_v"
echo "stress_vds_v = $&stress_vds_v"
echo "stress_v = $&stress_v"

* HELD VALUES AND GATE DRIVE
* Each level is read 10 ns before the next one is applied. The gate drive is taken from 10 ns after the
* rising edge of sample to its falling edge.
linearize topp topn vinp vinn xswitchp.gate xswitchn.gate
let step = 100p
let held = vector(17)
let differential = v(topp) - v(topn)
let drive_p = v(xswitchp.gate) - v(vinp)
let drive_n = v(xswitchn.gate) - v(vinn)
let track_vgs_min_v = 10
let level = 0
while level lt 17
  let start = 200n + 500n * level
  let read = floor((start + 480n) / step + 0.5)
  let held[level] = differential[read]
  let first = floor((start + 10n) / step + 0.5)
  let last = floor((start + 100n) / step + 0.5)
  let least = vecmin(drive_p[first,last])
  let track_vgs_min_v = track_vgs_min_v + (least - track_vgs_min_v) * (least lt track_vgs_min_v)
  let least = vecmin(drive_n[first,last])
  let track_vgs_min_v = track_vgs_min_v + (least - track_vgs_min_v) * (least lt track_vgs_min_v)
  let level = level + 1
end
echo "track_vgs_min_v = $&track_vgs_min_v"

* OUTPUT
let order = 7 * vector(17)
let input_v = 0.2 * (order - 17 * floor(order / 17)) - 1.6
setscale input_v
set wr_vecnames
wrdata switch_levels.txt held
.endc

.end
