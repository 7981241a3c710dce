.subckt sampling_switch vin top sample vdd vss

* SWITCH
* The drain is the shared middle diffusion of two fingers, so the top plate sees about 5 fF.
xswitch top gate vin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 80 ohm at ss_cold, 1.6 V in

* BOOST CAPACITOR
* The bottom plate faces the substrate, so it goes on the node that the input drives.
xboost boost bottom sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 m=4 mult=4 $ 0.5 pF keeps Vgs at 0.93 vdd in track

* CHARGE IN HOLD
* The bottom plate is grounded while sample_late_b is high, from about 1.7 ns (ff_cold) after sample falls
* to about 1 ns after it rises. Grounding it while xinput still conducts would draw a current from vin,
* through the source impedance, just as the switch opens, and that current grows with vin. Holding it
* into track lets the gate charge from the boost capacitor first, so the bottom plate and control stay
* at vss and no device sees more than vdd.
xcharge_a boost gate vdd boost sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with xcharge_b, clamps boost to vdd at turn-off before the cascode node falls
xcharge_b boost gate vdd boost sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of xcharge_a, two rather than one 8 um device, for the PMOS row's height
xbottom bottom sample_late_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks the gate's charging current within 50 mV of vss

* BOOST IN TRACK
* xinput lifts the bottom plate to vin over about 1.5 ns (ff_cold), slower than the top plate settles,
* so after a large upward step the gate never leads the top plate by more than the boost voltage.
xtop gate control boost boost sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate up in 1 ns
xinput bottom gate vin vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak on purpose

* BOOST PMOS CONTROL
* xhold keeps control on the bottom plate through track, so xtop never sees more than vdd. At turn-off
* xrelease lifts control to vdd at once, so xtop lets go before the pull-down drains the capacitor.
xkick control sample bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, so the falling sample couples less charge onto control
xhold control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, it fights xrelease
xrelease control sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stronger than xhold

* GATE PULL-DOWN
* Double cascode for a gate at vin + vdd. The upper gate rides on boost, so in track each device holds
* only part of the gate voltage.
xcascode_upper gate boost cascode vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate down in 0.5 ns
xcascode_lower cascode vdd pulldown vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the upper's width, so cascode follows pulldown down at turn-off
xpulldown pulldown sample_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcascode_upper

* SAMPLE INVERTER
xinvp sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 6 fF of load
xinvn sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16

* BOTTOM PLATE DELAY
* A weak pull-up into a capacitor holds sample_late_b below 0.5 V for 1.7 ns (ff_cold) after sample falls,
* and a weak pull-down keeps it above 0.5 V for 1 ns after sample rises. Long-channel inverters alone would
* couple their input edge onto this lightly loaded node, well past the rails.
xdelayp sample_late_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.5 into 100 fF, so its channel charge moves the node by only 15 mV
xdelayn sample_late_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.5 keeps xbottom on until the gate is charged
xdelaycap sample_late_b vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 m=1 mult=1 $ 100 fF
.ends sampling_switch
