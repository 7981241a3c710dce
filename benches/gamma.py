from whinchat import fixture, measure, spice

WEIGHT = 39  # subtraction bits 5, 2, 1, 0 against every error element
CODES = (8, 0, 1, 2, 4)
TIMES = {"before": 140e-9, "subtraction": 240e-9, "error": 340e-9}
STEPPED = ("sub5", "sub2", "sub1", "sub0")


def inputs():
    """Mid code, then bits 5, 2, 1 and 0 at 150 ns and every error element at 250 ns; trim from parameters."""
    text = [".param t0=0 t1=0 t2=0 t3=1",
            fixture.source("step_sub", "pulse(0 {vdd} 150n 0.2n 0.2n 1 2)"),
            fixture.source("step_err", "pulse(0 {vdd} 250n 0.2n 0.2n 1 2)"),
            fixture.source("high", "{vdd}"), fixture.source("low", "0")]
    nets = {name: "step_sub" if name in STEPPED else "low" for name in fixture.SUBTRACTION_BITS}
    nets["sub9"] = "high"
    nets.update({name: "step_err" for name in fixture.ERROR_BITS})
    for bit, name in zip(range(3, -1, -1), fixture.TRIM_BITS):
        text.append(fixture.source(name, f"{{vdd*t{bit}}}"))
        nets[name] = name
    return "\n".join(text), nets


def deck(setting):
    sources, nets = inputs()
    lines = [f"* gamma of cdac_array at {setting.corner}", f".include {setting.header}", f".include {setting.netlist}",
             fixture.circuit(nets), "* CODE AND TRIM INPUTS", sources, ".option reltol=1e-5", ".control"]
    for code in CODES:
        lines += [f"alterparam t{bit}={code >> bit & 1}" for bit in range(4)]
        lines += ["reset", "tran 0.5n 350n", "let difference = v(topp) - v(topn)"]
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
