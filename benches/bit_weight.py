from whinchat import fixture, measure, spice

FIRST = 150e-9
WINDOW = 40e-9
TRIM = 8
LINES = fixture.SUBTRACTION_BITS + fixture.ERROR_BITS


def inputs():
    """Sources that leave the DAC at mid code and move one bit line in each window, then back."""
    text, nets = [], {}
    for index, name in enumerate(LINES):
        start = FIRST + index * WINDOW
        rest, moved = ("{vdd}", "0") if name == "sub9" else ("0", "{vdd}")
        text.append(fixture.source(name, f"pwl(0 {rest} {start:.4g} {rest} {start + 0.2e-9:.4g} {moved} "
                                         f"{start + WINDOW / 2:.4g} {moved} {start + WINDOW / 2 + 0.2e-9:.4g} {rest})"))
        nets[name] = name
    for bit, name in zip(range(3, -1, -1), fixture.TRIM_BITS):
        text.append(fixture.source(name, "{vdd}" if TRIM >> bit & 1 else "0"))
        nets[name] = name
    return "\n".join(text), nets


def deck(setting):
    sources, nets = inputs()
    end = FIRST + len(LINES) * WINDOW
    lines = [f"* bit weights of cdac_array at {setting.corner}", f".include {setting.header}",
             f".include {setting.netlist}", fixture.circuit(nets), "* CODE AND TRIM INPUTS", sources,
             ".option reltol=1e-5", ".control", f"tran 0.5n {end:.4g}", "let difference = v(topp) - v(topn)"]
    # Each step is read 1 ns before the move, at its end, and at the end of the return, so that slow
    # leakage of the held top plates cancels between the two edges.
    for index, name in enumerate(LINES):
        start = FIRST + index * WINDOW
        for label, time in (("before", start - 1e-9), ("moved", start + WINDOW / 2 - 1e-9),
                            ("after", start + WINDOW - 1e-9)):
            lines.append(f"meas tran {label}_{name} find difference at={time:.6g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def steps(found):
    """Top-plate step of each line for raising its bit; sub9, high at mid code, is lowered instead."""
    result = {}
    for name in LINES:
        before, moved, after = (found[f"{label}_{name}"] for label in ("before", "moved", "after"))
        step = (moved - before + moved - after) / 2
        result[name] = step if name == "sub9" else -step
    return result


def main():
    setting = spice.Setting()
    output = spice.run(setting.folder, "bit_weight", deck(setting))
    names = [f"{label}_{name}" for name in LINES for label in ("before", "moved", "after")]
    step = steps(spice.values(output, names))
    found = measure.bit_weights([step[name] for name in fixture.SUBTRACTION_BITS],
                                [step[name] for name in fixture.ERROR_BITS])
    for name, weight in zip(LINES, list(found["subtraction_lsb"]) + list(found["error_lsb"])):
        print(f"weight_{name} = {weight:.4f}")
    print(f"lsb_mv = {found['lsb_v'] * 1e3:.5f}")
    print(f"gamma = {found['gamma']:.5f}")
    print(f"weight_error_lsb = {found['largest_deviation_lsb']:.4f}")


if __name__ == "__main__":
    spice.command(main, "bit-weight bench")
