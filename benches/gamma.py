from whinchat import blocks, model, spice

CODES = (8, 0, 1, 2, 4)


def main():
    setting = spice.Setting()
    gamma = blocks.gamma(setting, CODES)
    for code in CODES:
        print(f"gamma_code{code} = {gamma[code]:.6f}")
    print(f"untrimmed_error_pct = {abs(gamma[8] - 1) * 100:.4f}")
    for bit in range(4):
        print(f"trim_step_pct_b{bit} = {(gamma[0] - gamma[1 << bit]) / gamma[0] * 100:.4f}")

    # STEPS AND REACH
    # Codes other than 0, 1, 2, 4 and 8 come from gamma_of_trim, which takes each bit's capacitance as adding
    # alone. Coupling between the trim plates would break that, and only a run of every code would show it.
    steps = model.trim_steps(gamma)
    for code, step in enumerate(steps):
        print(f"trim_step_pct_code{code} = {step * 100:.4f}")
    up, down = model.trim_reach(gamma)
    print(f"trim_step_max_pct = {max(steps) * 100:.4f}")
    print(f"trim_step_min_pct = {min(steps) * 100:.4f}")
    print(f"trim_reach_up_pct = {up * 100:.4f}")
    print(f"trim_reach_down_pct = {down * 100:.4f}")

    # TRIMMED
    trim = model.trim_choice(gamma)
    predicted = model.gamma_of_trim(gamma, trim)
    trimmed = blocks.gamma(setting, (trim,), "gamma_trimmed")[trim] if trim not in gamma else gamma[trim]
    print(f"trim_code = {trim}")
    print(f"gamma_trim_predicted = {predicted:.6f}")
    print(f"gamma_trimmed = {trimmed:.6f}")
    print(f"trimmed_error_pct = {abs(trimmed - 1) * 100:.4f}")


if __name__ == "__main__":
    spice.command(main, "gamma bench")
