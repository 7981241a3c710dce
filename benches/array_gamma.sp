gamma of cdac_array alone, bit lines driven through driver resistances
.param vcm=0.8 t0=0 t1=0 t2=0 t3=1
.option reltol=1e-5

* SUPPLIES AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply supply_l 10
lsupply supply_l vdd 1n
vreference reference 0 {vref}
rreference reference reference_l 10
lreference reference_l vrefp 1n

* TOP PLATES HELD AT MID SCALE IN TRACK
vcommon common 0 {vcm}
rcommon common vcm 50
vsample sample_source 0 pulse(0 {vdd} 2n 0.2n 0.2n 98n 1)
rsample sample_source sample 50
xresetp topp sample vcm 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xresetn topn sample vcm 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* BIT LINES
* Bit 9 is set, as at mid code. Bits 5, 2, 1 and 0 (39 LSB) step at 150 ns and every error element
* (39 LSB at gamma = 1) at 250 ns. Each line has about the on-resistance of its driver's last stage.
vset set 0 0
vclear clear 0 {vref}
vsub_p sub_p 0 pulse({vref} 0 150n 0.2n 0.2n 1 2)
vsub_n sub_n 0 pulse(0 {vref} 150n 0.2n 0.2n 1 2)
verr_p err_p 0 pulse({vref} 0 250n 0.2n 0.2n 1 2)
verr_n err_n 0 pulse(0 {vref} 250n 0.2n 0.2n 1 2)
rbp9 set bp9 920
rbp8 clear bp8 1.2k
rbp7 clear bp7 2.1k
rbp6 clear bp6 3.9k
rbp5 sub_p bp5 7.6k
rbp4 clear bp4 7.6k
rbp3 clear bp3 7.6k
rbp2 sub_p bp2 7.6k
rbp1 sub_p bp1 7.6k
rbp0 sub_p bp0 7.6k
rbn9 clear bn9 920
rbn8 set bn8 1.2k
rbn7 set bn7 2.1k
rbn6 set bn6 3.9k
rbn5 sub_n bn5 7.6k
rbn4 set bn4 7.6k
rbn3 set bn3 7.6k
rbn2 sub_n bn2 7.6k
rbn1 sub_n bn1 7.6k
rbn0 sub_n bn0 7.6k
rep5 err_p ep5 3.9k
rep4 err_p ep4 7.6k
rep3 err_p ep3 7.6k
rep2 err_p ep2 7.6k
rep1 err_p ep1 7.6k
rep0 err_p ep0 7.6k
ren5 err_n en5 3.9k
ren4 err_n en4 7.6k
ren3 err_n en3 7.6k
ren2 err_n en2 7.6k
ren1 err_n en1 7.6k
ren0 err_n en0 7.6k

* TRIM CODE
vtrim0 trim0_s 0 {vdd*t0}
rtrim0 trim0_s trim0 50
vtrim1 trim1_s 0 {vdd*t1}
rtrim1 trim1_s trim1 50
vtrim2 trim2_s 0 {vdd*t2}
rtrim2 trim2_s trim2 50
vtrim3 trim3_s 0 {vdd*t3}
rtrim3 trim3_s trim3 50

xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 sample trim3 trim2 trim1 trim0 vrefp vdd 0 cdac_array

* GAMMA AT CODES 8, 0 AND 15
* gamma is the top-plate step of the error array over that of the subtraction bits, both 39 LSB. Each run
* prints its own figures, because a new run hides the vectors of the last.
.control
save topp topn
alterparam t0=0
alterparam t1=0
alterparam t2=0
alterparam t3=1
reset
tran 0.1n 350n
let difference = v(topp) - v(topn)
meas tran before8 find difference at=140n
meas tran subtracted8 find difference at=240n
meas tran error8 find difference at=340n
let gamma_code8 = (error8 - subtracted8) / (subtracted8 - before8)
let untrimmed_error_pct = abs(gamma_code8 - 1) * 100
print gamma_code8 untrimmed_error_pct
alterparam t0=0
alterparam t1=0
alterparam t2=0
alterparam t3=0
reset
tran 0.1n 350n
let difference = v(topp) - v(topn)
meas tran before0 find difference at=140n
meas tran subtracted0 find difference at=240n
meas tran error0 find difference at=340n
let gamma_code0 = (error0 - subtracted0) / (subtracted0 - before0)
print gamma_code0
alterparam t0=1
alterparam t1=1
alterparam t2=1
alterparam t3=1
reset
tran 0.1n 350n
let difference = v(topp) - v(topn)
meas tran before15 find difference at=140n
meas tran subtracted15 find difference at=240n
meas tran error15 find difference at=340n
let gamma_code15 = (error15 - subtracted15) / (subtracted15 - before15)
print gamma_code15
.endc
.end
