# Design failures

Each entry is a failure met while the blocks were built, with its cause and the fix that is now in the design.

## Sampling switch

- **Input pulled at the sampling instant, 0.12 LSB at tt.** The boost capacitor's bottom plate was grounded at the same moment as the gate pull-down started, while the input NMOS still conducted, so the switch drew an input-dependent current through the 50 ohm source as it opened. The bottom plate is now grounded through two NMOS in series, the second driven by a delayed copy of the inverted sample, which gives 0.017 LSB at tt.
- **Crowbar at turn-off and a lingering gate.** The first release PMOS ran from the boost node with its gate on the switch gate, so the boost PMOS stayed on against the pull-down. The gate sat near 0.6 V for more than 5 ns and the cell drew 2.2 uW. The release now runs from vdd, gated by sample.
- **Overshoot of 2.82 V in the delay.** A chain of long-channel inverters coupled its input edge onto a lightly loaded node, about 0.9 V past the rails. The delay is a weak pull-up into a 50 fF MIM capacitor.
- **Upper cascode at 1.98 V at ff_cold.** The boost node stayed at vdd plus a PMOS threshold after the boost PMOS let go. The charging PMOS was widened from 1 to 2 um, so it clamps the boost node to vdd as the gate falls.
- **Slow switch bench.** The default largest step equals the print step of 100 ps, which took 220 s a corner. A largest step of 2 ns gives the same figures in 68 s.

## Comparator

- **Hysteresis of several millivolts.** Small inputs followed the previous decision. The NAND set-reset latch loaded outp and outn directly, and a NAND input's gate capacitance depends on the stored state. Two minimum inverters a side now sit between the StrongARM outputs and the latch.
- **Input pair starved at ss_cold.** nfet_01v8 at 0.15 um has a threshold of 0.82 V at ss_cold, so with 0.8 V of common mode it ran in weak inversion. The pair is nfet_01v8_lvt at 0.3 um, which gives 0.13 V of overdrive there.
- **Decision of 6.4 ns at ss_cold with 0.7 V common mode.** The 2 um pair was too slow at the low end of the common-mode range. The pair and the two tail halves were widened to 4 um and 2 um, which gives 2.8 ns.
- **Noise estimate that never measured at ss_cold.** The first definition of the integration time waited for the output mean to fall by a PMOS threshold (0.93 V at ss_cold), which it never does, and it ended inside regeneration, which flattered the figure by about 2. The integration time now ends at the largest difference of the two drains.
- **Timestep too small in the noise deck.** The 1 MH inductors that hold the drains for .noise stalled the transient that measures the integration time. They are 1 nH for the transient and 1 MH for the operating point and .noise.
- **Noise vectors missing after the transient.** The transient's save list also dropped the vectors of .noise. The deck deletes all vectors before the noise analysis.

## Control and co-simulation

- **First conversion misaligned in Verilator.** With rst_n low from time zero there is no falling edge, so the reset branch ran only at the first clock edge, and the registers sat at Verilator's zero values until then. When rst_n rose before any clock edge, the first conversion started with the counter at 0 and comp_en in cycle 11. Every register now resets to zero and a running flag makes the first rising edge after reset enter cycle 0, so the state before the first edge equals the reset state.
- **No library from vlnggen.** vlnggen names its output after a .v argument only, so with SystemVerilog sources it wrote a hidden .so. The Makefile renames it, and that step fails when vlnggen fails, because ngspice itself exits 0.
- **Unknown outputs in the Icarus reset test.** A declaration initialiser on rst_n gives no falling edge at time zero, so outputs were X until the first clock. The test drives rst_n low from an initial block.

## Record bench

- **Twenty minutes for one corner.** The transient's step of 20 ps also capped the largest step at 20 ps, so ngspice took 186,000 points for 3.2 us. The step is now 0.5 ns, which leaves the largest step to the truncation-error control, and the run takes under six minutes with the same four codes.
