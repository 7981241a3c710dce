from whinchat import blocks, fixture, spice


def main():
    found = blocks.bit_weights(spice.Setting())
    for name, weight in zip(fixture.SUBTRACTION_BITS + fixture.ERROR_BITS,
                            list(found["subtraction_lsb"]) + list(found["error_lsb"])):
        print(f"weight_{name} = {weight:.4f}")
    print(f"lsb_mv = {found['lsb_v'] * 1e3:.5f}")
    print(f"gamma = {found['gamma']:.5f}")
    print(f"weight_error_lsb = {found['largest_deviation_lsb']:.4f}")


if __name__ == "__main__":
    spice.command(main, "bit-weight bench")
