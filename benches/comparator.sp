comparator decisions, delay and energy
.param period=20.833n vcm=0.8 small=0.3m big=0.8
.option method=gear reltol=1e-4

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_l 10
lsupply vdd_l vdd 1n
vdigital vdd_dig 0 {vdd}

* CLOCK
* The source stands for the inverted 48 MHz conversion clock, so clk is high
* in the low phase of the conversion clock.
vclock clock_source 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2-0.2n} {period})
rclock clock_source clock_b 50
xgate clock_b vdd_dig 0 0 vdd_dig vdd_dig clk sky130_fd_sc_hd__dlclkp_1

* INPUTS
* One differential value a cycle, set while clk is low. Each small input
* follows the opposite decision, so dec crosses 50% in every small cycle.
.param d0=big d1=-small d2=small d3=-big d4=small d5=-small d6=big d7=-small d8=big
vinp inp_source 0 pwl(0 {vcm+d0/2}
+ {1*period+0.5n} {vcm+d0/2} {1*period+0.7n} {vcm+d1/2}
+ {2*period+0.5n} {vcm+d1/2} {2*period+0.7n} {vcm+d2/2}
+ {3*period+0.5n} {vcm+d2/2} {3*period+0.7n} {vcm+d3/2}
+ {4*period+0.5n} {vcm+d3/2} {4*period+0.7n} {vcm+d4/2}
+ {5*period+0.5n} {vcm+d4/2} {5*period+0.7n} {vcm+d5/2}
+ {6*period+0.5n} {vcm+d5/2} {6*period+0.7n} {vcm+d6/2}
+ {7*period+0.5n} {vcm+d6/2} {7*period+0.7n} {vcm+d7/2}
+ {8*period+0.5n} {vcm+d7/2} {8*period+0.7n} {vcm+d8/2})
vinn inn_source 0 pwl(0 {vcm-d0/2}
+ {1*period+0.5n} {vcm-d0/2} {1*period+0.7n} {vcm-d1/2}
+ {2*period+0.5n} {vcm-d1/2} {2*period+0.7n} {vcm-d2/2}
+ {3*period+0.5n} {vcm-d2/2} {3*period+0.7n} {vcm-d3/2}
+ {4*period+0.5n} {vcm-d3/2} {4*period+0.7n} {vcm-d4/2}
+ {5*period+0.5n} {vcm-d4/2} {5*period+0.7n} {vcm-d5/2}
+ {6*period+0.5n} {vcm-d5/2} {6*period+0.7n} {vcm-d6/2}
+ {7*period+0.5n} {vcm-d6/2} {7*period+0.7n} {vcm-d7/2}
+ {8*period+0.5n} {vcm-d7/2} {8*period+0.7n} {vcm-d8/2})
rinp inp_source inp 50
rinn inn_source inn 50
xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF, the top plate
xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* COMPARATOR AND LOAD
xdut inp inn clk dec vdd 0 comparator
xload dec 0 0 vdd_dig vdd_dig dec_buffered sky130_fd_sc_hd__buf_1
cw_dec_route dec 0 5f $ estimated wire load, route to the control logic
cw_dec_buffered dec_buffered 0 2f $ estimated wire load
.nodeset v(xdut.decb)={vdd}

.tran 10p {9.5*period}
.save v(clk) v(dec) v(inp) v(inn) i(vsupply)

* DECISION DELAY OF THE SMALL INPUTS
.meas tran delay1 trig v(clk) val={vdd/2} rise=1 td={1*period} targ v(dec) val={vdd/2} cross=1 td={1.5*period}
.meas tran delay2 trig v(clk) val={vdd/2} rise=1 td={2*period} targ v(dec) val={vdd/2} cross=1 td={2.5*period}
.meas tran delay4 trig v(clk) val={vdd/2} rise=1 td={4*period} targ v(dec) val={vdd/2} cross=1 td={4.5*period}
.meas tran delay5 trig v(clk) val={vdd/2} rise=1 td={5*period} targ v(dec) val={vdd/2} cross=1 td={5.5*period}
.meas tran delay7 trig v(clk) val={vdd/2} rise=1 td={7*period} targ v(dec) val={vdd/2} cross=1 td={7.5*period}
.meas tran delay_ns param='max(max(max(delay1,delay2),max(delay4,delay5)),delay7)*1e9'

* DECISIONS
* dec is read at the end of the following reset phase, so a decision that is
* not held counts as wrong.
.meas tran dec0 find v(dec) at={1.5*period-0.5n}
.meas tran dec1 find v(dec) at={2.5*period-0.5n}
.meas tran dec2 find v(dec) at={3.5*period-0.5n}
.meas tran dec3 find v(dec) at={4.5*period-0.5n}
.meas tran dec4 find v(dec) at={5.5*period-0.5n}
.meas tran dec5 find v(dec) at={6.5*period-0.5n}
.meas tran dec6 find v(dec) at={7.5*period-0.5n}
.meas tran dec7 find v(dec) at={8.5*period-0.5n}
.meas tran dec8 find v(dec) at={9.5*period-0.5n}
.meas tran wrong_decisions param='(dec0<vdd/2)+(dec1>vdd/2)+(dec2<vdd/2)+(dec3>vdd/2)+(dec4<vdd/2)+(dec5>vdd/2)+(dec6<vdd/2)+(dec7>vdd/2)+(dec8<vdd/2)'

* ENERGY PER DECISION
.meas tran supply_charge integ i(vsupply) from={period} to={9*period}
.meas tran energy_fj param='-supply_charge*vdd/8*1e15'

* KICKBACK
* Largest move of the inputs in the same evaluation, against their value just before it.
.meas tran diff_before find par('v(inp)-v(inn)') at={2.5*period-0.1n}
.meas tran diff_highest max par('v(inp)-v(inn)') from={2.5*period} to={3*period}
.meas tran diff_lowest min par('v(inp)-v(inn)') from={2.5*period} to={3*period}
.meas tran cm_highest max par('(v(inp)+v(inn))/2') from={2.5*period} to={3*period}
.meas tran cm_lowest min par('(v(inp)+v(inn))/2') from={2.5*period} to={3*period}
.meas tran kickback_diff_uv param='max(diff_highest-diff_before,diff_before-diff_lowest)*1e6'
.meas tran kickback_cm_mv param='max(cm_highest-vcm,vcm-cm_lowest)*1e3'
.end
