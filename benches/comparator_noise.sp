comparator input-referred noise estimate
.param period=20.833n vcm=0.8 small=0.3m
* KLU breaks .noise, so the deck asks for the Sparse 1.3 solver.
.option reltol=1e-4 sparse

* NOISE ESTIMATE
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so noise_uv is an estimate from .noise. It assumes the following.
* - The latch is linearised at the start of evaluation. In xlin, clk is high,
*   both inputs sit at 0.8 V, and dip, din, outp and outn are held at vdd
*   through 1 MH inductors, which set the operating point and are open at
*   every frequency of the analysis. The cross-coupled pairs and the resets
*   are off there, so only the input pair and the tail make noise, and the
*   noise of the tail is common mode.
* - The pair integrates its noise current on dip and din for tint. tint is
*   measured in xdut with +0.3 mV, from the 50% point of the clk edge to the
*   largest v(dip)-v(din), after which the latch regenerates and that
*   difference reverses. Noise added after this point is neglected.
* - The pair stays saturated over tint, so its gm at the start of evaluation
*   holds for the whole window.
* - A window of length tint has a noise bandwidth of 1/(2 tint). The
*   input-referred spectrum is integrated from 1 kHz to that bandwidth with a
*   brick-wall edge. Flicker noise below 1 kHz is counted as offset drift.
* - noise_uv is differential and input-referred (the noise source drives inp
*   alone and inn stays at DC), in uV rms.

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCKED INSTANCE
vclock clock_source 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2-0.2n} {period})
rclock clock_source clock_b 50
xgate clock_b vdd 0 0 vdd vdd clk sky130_fd_sc_hd__dlclkp_1
vinp inp_source 0 {vcm+small/2}
vinn inn_source 0 {vcm-small/2}
rinp inp_source inp 50
rinn inn_source inn 50
xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF, the top plate
xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xdut inp inn clk dec vdd 0 comparator
xload dec 0 0 vdd vdd dec_buffered sky130_fd_sc_hd__buf_1
cw_dec_route dec 0 5f $ estimated wire load, route to the control logic
cw_dec_buffered dec_buffered 0 2f $ estimated wire load
.nodeset v(xdut.decb)=0

* LINEARISED INSTANCE
* Inputs come straight from the sources so that the noise is referred to the
* comparator's own gates.
vlinclk lin_clk 0 {vdd}
vlinp lin_inp 0 dc {vcm} ac 1
vlinn lin_inn 0 dc {vcm}
xlin lin_inp lin_inn lin_clk lin_dec vdd 0 comparator
xlinload lin_dec 0 0 vdd vdd lin_dec_buffered sky130_fd_sc_hd__buf_1
cw_lin_dec_route lin_dec 0 5f $ estimated wire load
cw_lin_dec_buffered lin_dec_buffered 0 2f $ estimated wire load
vhold hold 0 {vdd}
lholddip hold xlin.dip 1e6
lholddin hold xlin.din 1e6
lholdoutp hold xlin.outp 1e6
lholdoutn hold xlin.outn 1e6
.nodeset v(xlin.decb)=0

.control
* INTEGRATION TIME
* The holding inductors are made shorts here, because with 1 MH in place the
* transient stops on a timestep too small.
save v(vdd) v(clk) v(xdut.dip) v(xdut.din)
alter lholddip 1n
alter lholddin 1n
alter lholdoutp 1n
alter lholdoutn 1n
tran 5p 20.833n
let half = v(vdd)[0]/2
let drain_difference = v(xdut.dip) - v(xdut.din)
meas tran clk_edge when v(clk)=$&half rise=1
meas tran integration_end min_at drain_difference from=10n to=20n
let tint = integration_end - clk_edge
let fstop = 1/(2*tint)

* NOISE AT THE START OF EVALUATION
delete all
alter lholddip 1e6
alter lholddin 1e6
alter lholdoutp 1e6
alter lholdoutn 1e6
* The extraction renumbers its devices, so the pair's gm and overdrive cannot be probed. Its current is
* read from the holding source instead, which feeds both drains and nothing else that conducts.
op
let pair_id_ua = -i(vhold)/2*1e6
noise v(xlin.dip,xlin.din) vlinp dec 50 1e3 $&tran1.fstop
let integration_ps = tran1.tint*1e12
let bandwidth_mhz = tran1.fstop*1e-6
let noise_uv = inoise_total*1e6
print integration_ps
print bandwidth_mhz
print op1.pair_id_ua
print noise_uv
.endc
.end
