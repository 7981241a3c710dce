from whinchat import measure, spice

WEIGHT = 39  # subtraction bits 5, 2, 1, 0 against every error element
CODES = (8, 0, 1, 2, 4)
TIMES = {"before": 140e-9, "subtraction": 240e-9, "error": 340e-9}

CIRCUIT = """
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

* LOGIC LEVELS
vsample sample_s 0 pulse(0 {vdd} 2n 0.2n 0.2n 98n 1)
rsample sample_s sample 50
vstep_sub step_sub_s 0 pulse(0 {vdd} 150n 0.2n 0.2n 1 2)
rstep_sub step_sub_s step_sub 50
vstep_err step_err_s 0 pulse(0 {vdd} 250n 0.2n 0.2n 1 2)
rstep_err step_err_s step_err 50
vhigh high_s 0 {vdd}
rhigh high_s high 50
vlow low_s 0 0
rlow low_s low 50
vclock clock_s 0 0
rclock clock_s clock 50
.param t0=0 t1=0 t2=0 t3=1
vtrim0 trim0_s 0 {vdd*t0}
rtrim0 trim0_s trim0 50
vtrim1 trim1_s 0 {vdd*t1}
rtrim1 trim1_s trim1 50
vtrim2 trim2_s 0 {vdd*t2}
rtrim2 trim2_s trim2 50
vtrim3 trim3_s 0 {vdd*t3}
rtrim3 trim3_s trim3 50

* CIRCUIT
xswitch_p vinp topp sample vdd 0 sampling_switch
xswitch_n vinn topn sample vdd 0 sampling_switch
xdrivers high low low low step_sub low low step_sub step_sub step_sub
+ step_err step_err step_err step_err step_err step_err
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 vrefp vrefn vdd 0 dac_drivers
xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 sample trim3 trim2 trim1 trim0 vrefp vdd 0 cdac_array
xcomparator topp topn clock decision vdd 0 comparator
"""


def deck(setting):
    lines = [f"* gamma of cdac_array at {setting.corner}", f".include {setting.header}", f".include {setting.netlist}",
             CIRCUIT, ".option reltol=1e-5", ".control"]
    for code in CODES:
        lines += [f"alterparam t{bit}={code >> bit & 1}" for bit in range(4)]
        lines += ["reset", "tran 0.05n 350n", "let difference = v(topp) - v(topn)"]
        lines += [f"meas tran {name}_{code} find difference at={time}" for name, time in TIMES.items()]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    setting = spice.Setting()
    output = spice.run(setting.folder, "gamma", deck(setting))
    gamma = {}
    for code in CODES:
        found = spice.values(output, [f"{name}_{code}" for name in TIMES])
        gamma[code] = measure.gamma_from_steps(*(found[f"{name}_{code}"] for name in TIMES), WEIGHT, WEIGHT)
        print(f"gamma_code{code} = {gamma[code]:.6f}")
    print(f"untrimmed_error_pct = {abs(gamma[8] - 1) * 100:.4f}")
    for bit in range(4):
        print(f"trim_step_pct_b{bit} = {(gamma[0] - gamma[1 << bit]) / gamma[0] * 100:.4f}")


if __name__ == "__main__":
    spice.command(main, "gamma bench")
