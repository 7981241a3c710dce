.subckt cdac_array topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 sample trim3 trim2 trim1 trim0 vrefp vdd vss

* Unit Cu is 1.2 x 1.2 um (3.65 fF at tt): the smallest 0.1 um step that keeps a at 0.91 or more at cap low
* with 140 fF of other top-plate capacitance, and unit sigma 0.35% for 0.17 mV of mismatch error.
* Every group carries m and mult alike, so one draw has the sigma of the group's whole area.

* P SIDE SUBTRACTION ARRAY
xsp9 topp bp9 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=512 mult=512
xsp8 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=256 mult=256
xsp7 topp bp7 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=128 mult=128
xsp6 topp bp6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=64 mult=64
xsp5 topp bp5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=32 mult=32
xsp4 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=16 mult=16
xsp3 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=8 mult=8
xsp2 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=4 mult=4
xsp1 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=2 mult=2
xsp0 topp bp0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=1 mult=1
xspd topp vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=1 mult=1 $ terminating unit, 1024 in all

* P SIDE ERROR ARRAY, L = 4
xep5 bridgep ep5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=64 mult=64 $ 16 L
xep4 bridgep ep4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=32 mult=32 $ 8 L
xep3 bridgep ep3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=32 mult=32 $ 8 L, the redundant element
xep2 bridgep ep2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=16 mult=16 $ 4 L
xep1 bridgep ep1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=8 mult=8 $ 2 L
xep0 bridgep ep0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=4 mult=4 $ 1 L

* P SIDE BRIDGE
* Cb centres gamma between the cap corners at trim code 7.5, from the extracted Cp, Cx and unit overlaps.
* Its bottom plate faces the top plate, where 140 fF of parasitics are allowed, not the bridge node.
xcbp bridgep topp sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=60 mult=60

* The p bridge node sits at vrefp in track because error trials pull its plates down from vrefp: a node
* reset to vss would go 1 V below ground and its off switches would conduct.
xinvs sampleb sample vdd vss cdac_inv
xmrp bridgep sampleb vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 kohm, 30 tau in track

* P SIDE TRIM, 0.53 to 0.59% of gamma a step
* Bit b has 2^b units, a switch 2^b times as wide and, in the drawing, a vss load on its line, so an open bit's
* series capacitance and every step are binary.
xtp0 bridgep tp0 sky130_fd_pr__cap_mim_m3_1 w=1.59 l=1.59 m=1 mult=1 $ 6.0 fF
xtp1 bridgep tp1 sky130_fd_pr__cap_mim_m3_1 w=1.59 l=1.59 m=2 mult=2
xtp2 bridgep tp2 sky130_fd_pr__cap_mim_m3_1 w=1.59 l=1.59 m=4 mult=4
xtp3 bridgep tp3 sky130_fd_pr__cap_mim_m3_1 w=1.59 l=1.59 m=8 mult=8
xinvt0 trimb0 trim0 vdd vss cdac_inv
xinvt1 trimb1 trim1 vdd vss cdac_inv
xinvt2 trimb2 trim2 vdd vss cdac_inv
xinvt3 trimb3 trim3 vdd vss cdac_inv
xmtp0 tp0 trimb0 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp1 tp1 trimb1 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtp2 tp2 trimb2 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmtp3 tp3 trimb3 vrefp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* N SIDE SUBTRACTION ARRAY
xsn9 topn bn9 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=512 mult=512
xsn8 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=256 mult=256
xsn7 topn bn7 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=128 mult=128
xsn6 topn bn6 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=64 mult=64
xsn5 topn bn5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=32 mult=32
xsn4 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=16 mult=16
xsn3 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=8 mult=8
xsn2 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=4 mult=4
xsn1 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=2 mult=2
xsn0 topn bn0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=1 mult=1
xsnd topn vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=1 mult=1

* N SIDE ERROR ARRAY
xen5 bridgen en5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=64 mult=64
xen4 bridgen en4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=32 mult=32
xen3 bridgen en3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=32 mult=32
xen2 bridgen en2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=16 mult=16
xen1 bridgen en1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=8 mult=8
xen0 bridgen en0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=4 mult=4

* N SIDE BRIDGE
xcbn bridgen topn sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=60 mult=60
xmrn bridgen sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 3 kohm at ss_cold

* N SIDE TRIM
xtn0 bridgen tn0 sky130_fd_pr__cap_mim_m3_1 w=1.59 l=1.59 m=1 mult=1
xtn1 bridgen tn1 sky130_fd_pr__cap_mim_m3_1 w=1.59 l=1.59 m=2 mult=2
xtn2 bridgen tn2 sky130_fd_pr__cap_mim_m3_1 w=1.59 l=1.59 m=4 mult=4
xtn3 bridgen tn3 sky130_fd_pr__cap_mim_m3_1 w=1.59 l=1.59 m=8 mult=8
xmtn0 tn0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn1 tn1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtn2 tn2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmtn3 tn3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* DUMMIES
* Both plates on vss, so they load nothing; the counts are those drawn in each half.
xringp vss vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=158 mult=158
xringn vss vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=158 mult=158
xbesidep vss vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=64 mult=64 $ a column each side of the bridge
xbesiden vss vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 m=64 mult=64

.ends cdac_array

.subckt cdac_inv y a vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cdac_inv
