.subckt dac_drivers sub9 sub8 sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0 err5 err4 err3 err2 err1 err0
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 vrefp vrefn vdd vss

* SUBTRACTION BIT LINES
* Last-stage on-resistance at ss_cold, cap high: 5.2 kohm um for the pfet at 1.6 V, 0.82 kohm um for the
* nfet at 1.7 V. Each line settles with tau 1.1 ns or less: 920 ohm for bit 9, 1.2 k for 8, 2.1 k for 7, 3.9 k
* for 6, 7.6 k for 5, with half as much again in margin.
xd9 sub9 bp9 bn9 vrefp vrefn vdd vss dac_bit wp=9 wn=1.5 wpp=2 wnp=1
xd8 sub8 bp8 bn8 vrefp vrefn vdd vss dac_bit wp=6 wn=1 wpp=1.4 wnp=0.7
xd7 sub7 bp7 bn7 vrefp vrefn vdd vss dac_bit wp=4 wn=0.7 wpp=1 wnp=0.5
xd6 sub6 bp6 bn6 vrefp vrefn vdd vss dac_bit wp=2 wn=0.42 wpp=0.84 wnp=0.42
xd5 sub5 bp5 bn5 vrefp vrefn vdd vss dac_bit wp=1 wn=0.42 wpp=0.84 wnp=0.42
xd4 sub4 bp4 bn4 vrefp vrefn vdd vss dac_bit wp=0.6 wn=0.42 wpp=0.84 wnp=0.42
xd3 sub3 bp3 bn3 vrefp vrefn vdd vss dac_bit wp=0.42 wn=0.42 wpp=0.84 wnp=0.42
xd2 sub2 bp2 bn2 vrefp vrefn vdd vss dac_bit wp=0.42 wn=0.42 wpp=0.84 wnp=0.42
xd1 sub1 bp1 bn1 vrefp vrefn vdd vss dac_bit wp=0.42 wn=0.42 wpp=0.84 wnp=0.42
xd0 sub0 bp0 bn0 vrefp vrefn vdd vss dac_bit wp=0.42 wn=0.42 wpp=0.84 wnp=0.42

* ERROR BIT LINES
* An element of 16 L units sees about 46 units in series with the rest of its bridge node.
xe5 err5 ep5 en5 vrefp vrefn vdd vss dac_bit wp=2 wn=0.42 wpp=0.84 wnp=0.42
xe4 err4 ep4 en4 vrefp vrefn vdd vss dac_bit wp=1 wn=0.42 wpp=0.84 wnp=0.42
xe3 err3 ep3 en3 vrefp vrefn vdd vss dac_bit wp=1 wn=0.42 wpp=0.84 wnp=0.42
xe2 err2 ep2 en2 vrefp vrefn vdd vss dac_bit wp=0.6 wn=0.42 wpp=0.84 wnp=0.42
xe1 err1 ep1 en1 vrefp vrefn vdd vss dac_bit wp=0.42 wn=0.42 wpp=0.84 wnp=0.42
xe0 err0 ep0 en0 vrefp vrefn vdd vss dac_bit wp=0.42 wn=0.42 wpp=0.84 wnp=0.42

* REFERENCE DECOUPLING
* 40 pF holds the reference within 50 mV of an MSB step, and 10 ohm and 1 nH outside restore it within 3 ns.
xcref vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=32 m=21 mult=21

* SUPPLY DECOUPLING
* Every chain switching at once (the return to mid code) draws 0.2 pC from vdd, and a comparator decision
* about 240 fJ, or 0.13 pC. The 11 pF here holds either within 20 mV, where the bench's 10 ohm and 1 nH
* alone let vdd fall 84 mV, and with them it rings at 1.5 GHz with a damping ratio of 0.5.
xcvdd vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6
.ends dac_drivers

* One bit line of both sides. The p plate is the complement of the bit, so a raised bit pulls topp down.
* The last stages run from vrefp to vrefn. With its gate at vdd the pfet sees Vsg = vrefp - vdd, -0.1 V
* at 1.7 V, and stays off.
.subckt dac_bit in p n vrefp vrefn vdd vss wp=0.42 wn=0.42 wpp=0.84 wnp=0.42
xfirst a in vdd vss vdd vss dac_inverter wp=0.84 wn=0.42
xppre b a vdd vss vdd vss dac_inverter wp={wpp} wn={wnp}
xplast p b vrefp vrefn vdd vss dac_inverter wp={wp} wn={wn}
xnpre c in vdd vss vdd vss dac_inverter wp={wpp} wn={wnp}
xnlast n c vrefp vrefn vdd vss dac_inverter wp={wp} wn={wn}
.ends dac_bit

.subckt dac_inverter y a high low well substrate wp=0.84 wn=0.42
xmp y a high well sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmn y a low substrate sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends dac_inverter
