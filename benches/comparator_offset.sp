comparator input offset by bisection
.param period=20.833n vcm=0.8 difference=0
.option method=gear reltol=1e-4

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_l 10
lsupply vdd_l vdd 1n
vdigital vdd_dig 0 {vdd}

* CLOCK
* As in the decision deck: clk is high in the low phase of the conversion clock.
vclock clock_source 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2-0.2n} {period})
rclock clock_source clock_b 50
xgate clock_b vdd_dig 0 0 vdd_dig vdd_dig clk sky130_fd_sc_hd__dlclkp_1

* INPUTS
vinp inp_source 0 {vcm+difference/2}
vinn inn_source 0 {vcm-difference/2}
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

.control
* BISECTION
* Each trial is a fresh run from the same operating point, with dec low, and reads the first decision
* at the end of its evaluation phase. Vectors do not outlive a run, so the bracket is kept in shell
* variables. offset_mv is the differential input (inp - inn) at which dec turns high. Eleven halvings
* of the 80 mV bracket leave 39 uV, about 0.01 LSB, in 13 runs a seed.
save v(dec) v(vdd)
set lowest = -40m
set highest = 40m
set bracketed = 1

alterparam difference = $lowest
reset
tran 10p 21n
meas tran decided find v(dec) at=20.3n
meas tran supply find v(vdd) at=20.3n
if decided gt supply / 2
  set bracketed = 0
end
alterparam difference = $highest
reset
tran 10p 21n
meas tran decided find v(dec) at=20.3n
meas tran supply find v(vdd) at=20.3n
if decided lt supply / 2
  set bracketed = 0
end

if $bracketed eq 1
  repeat 11
    let middle = ($lowest + $highest) / 2
    set trial = "$&middle"
    alterparam difference = $trial
    reset
    tran 10p 21n
    meas tran decided find v(dec) at=20.3n
    meas tran supply find v(vdd) at=20.3n
    if decided gt supply / 2
      set highest = $trial
    else
      set lowest = $trial
    end
  end
  let offset_mv = ($lowest + $highest) / 2 * 1e3
  let resolution_uv = ($highest - $lowest) * 1e6
  echo "offset_mv = $&offset_mv"
  echo "resolution_uv = $&resolution_uv"
else
  echo "the offset lies outside the reach of 40 mV, so no offset_mv is printed"
end
.endc
.end
