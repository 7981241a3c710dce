from whinchat import fixture, spice

CLEARED = 150e-9
HOLD = 400e-9  # from the end of track to the next track


def inputs():
    """Mid code with trim at 8; bit 9 is cleared at 150 ns and set again one conversion later."""
    text = [fixture.source("msb", f"pwl(0 {{vdd}} {CLEARED:.4g} {{vdd}} {CLEARED + 0.2e-9:.4g} 0 "
                                  f"{CLEARED + HOLD:.4g} 0 {CLEARED + HOLD + 0.2e-9:.4g} {{vdd}})"),
            fixture.source("high", "{vdd}"), fixture.source("low", "0")]
    nets = {name: "low" for name in fixture.SUBTRACTION_BITS + fixture.ERROR_BITS + fixture.TRIM_BITS}
    nets.update(sub9="msb", trim3="high")
    return "\n".join(text), nets


def deck(setting):
    # Clearing bit 9 pulls topn down by about 0.75 V and the n bridge node follows it to about -0.19 V,
    # its lowest level in any conversion. Once the bit is set again, any charge that the node lost while
    # it sat there stays on the top plates.
    sources, nets = inputs()
    restored = CLEARED + HOLD
    return "\n".join([
        f"* bridge-node charge lost in one conversion at {setting.corner}", f".include {setting.header}",
        f".include {setting.netlist}", fixture.circuit(nets), "* CODE AND TRIM INPUTS", sources,
        ".option reltol=1e-5", ".control", f"tran 0.1n {restored + 50e-9:.4g}",
        "let difference = v(topp) - v(topn)",
        f"meas tran held find difference at={CLEARED - 1e-9:.4g}",
        f"meas tran cleared find difference at={CLEARED + 30e-9:.4g}",
        f"meas tran restored find difference at={restored + 40e-9:.4g}",
        f"meas tran bridge_lowest min v(xarray.bridgen) from={CLEARED:.4g} to={restored:.4g}",
        ".endc", ".end", ""])


def main():
    setting = spice.Setting()
    found = spice.values(spice.run(setting.folder, "bridge_leak", deck(setting)),
                         ["held", "cleared", "restored", "bridge_lowest"])
    step = found["cleared"] - found["held"]
    if step == 0:
        raise spice.SimulationError("clearing bit 9 moved the top plates by nothing")
    # The MSB's own step sets the LSB at the top plates: 512 LSB.
    print(f"bridge_lowest_v = {found['bridge_lowest']:.4f}")
    print(f"hold_loss_lsb = {abs(found['restored'] - found['held']) / abs(step) * 512:.5f}")


if __name__ == "__main__":
    spice.command(main, "bridge-leak bench")
