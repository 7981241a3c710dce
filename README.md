# whinchat

whinchat is a 10-bit, 2 MS/s differential predictive SAR ADC on SKY130. It is a drop-in block for the pilot-tone and power-monitor channel of an optical-link chip, where tones below 100 kHz must be digitised at 57 dB SNDR beside busy logic.

The input is sampled on the top plates of a bridged charge-redistribution DAC. Each conversion presets a 10-bit subtraction array to the extrapolation 2D(n-1) - D(n-2) and resolves only the prediction error, with six decisions on an error array that sits behind a bridge capacitor. An error outside the window of ±20 codes starts a full ten-step search in the same conversion. A 4-bit trim capacitor on each bridge node sets the bridge ratio gamma.

```
              +----------------------- whinchat_core (SPICE) -----------------------+
 vinp --[sampling_switch]--+ topp                                                  |
                           |     +-------------+        +------------+             |
                           +---->| cdac_array  |--topp->|            |             |
                           +---->| sub, err,   |--topn->| comparator |--dec----+   |
 vinn --[sampling_switch]--+     | bridge,trim |        +------------+         |   |
                           topn  +-------------+              ^ comp_clk       |   |
                                       ^ bottom plates        |                |   |
 vrefp, vrefn -----------> [dac_drivers] <-- sub[9:0], err[5:0]                |   |
 trim[3:0] --------------> cdac_array                                          |   |
              +--------------------------------------------------------------------+
                      sample, comp_en, sub, err ^                 | dec
                                   +------------+-----------------v---+
                 clk, rst_n ------>|  whinchat_ctrl (SystemVerilog)   |---> dout[9:0], dvalid, fallback
                                   +----------------------------------+
```

## Results

Every figure below is from the schematic (no block is drawn yet) and was printed by the run named beside it. The sign-off verdict is SIGNOFF OPEN: the rows in signoff/pending are not built yet.

| Figure | Limit | Value | Where | Run |
|---|---|---|---|---|
| Record code error, offset and gain removed (record_typical) | 2 LSB at most | 0.25 LSB | tt | record |
| Record code error (record_corners) | 4 LSB at most | 0.30 LSB worst | ss_hot, of 5 corners | record |
| Analog power with reference current (analog_power) | 60 uW at most, 30 stretch | 23.3 uW | tt, 1.8 V | record |
| Sampled-value nonlinearity, endpoint fit (switch_linearity) | 0.15 LSB at most | 0.027 LSB worst | ff_cold, of 5 corners | switch |
| Untrimmed gamma error at code 8 (gamma_untrimmed) | 4% at most | 0.69% worst | ss_cold, of 5 corners | gamma |
| Saturated predictions and their fallback, code error (fallback_record) | 2 LSB at most | 0.52 LSB worst | ff_hot, of 5 corners | fallback |
| Predicted conversions that fell back (fallback_exercised) | 2 at least | 2 | every corner | fallback |
| Trimmed gamma, model SNDR and SFDR, model agreement | see the specification | not built | | pending |
| Control bench, reset test and flow slack | see the specification | not built | | pending |

The record's four codes at tt are 735, 811, 877 and 930 (fallback on the first two), and a, the ratio of the subtraction array to the whole top plate read from the record's gain, is 0.944 there (0.940 to 0.950 over the corners). The top plates stay between 0.12 and 1.51 V in the 60 kHz record at every corner, and between 0.06 and 1.65 V in the fallback record. These come from `signoff run signoff/whinchat.toml` in a run of `bash .ci/run` from a clean clone, whose table is in build/signoff/whinchat/spec/table.md.

Block figures from `signoff sim signoff/whinchat.toml BENCH --corner CORNER` on the schematic:

| Block | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comparator | decision for 0.3 mV, ns | 0.87 | 1.29 | 0.63 |
| comparator | energy per decision, fJ | 238 | 229 | 253 |
| comparator | input-referred noise, estimate from .noise, uV rms | 319 | 219 | 432 |
| sampling_switch | largest Vgs, Vgd or Vds in track and at turn-off, V | 1.85 | 1.80 | 1.92 |

The comparator's noise estimate at ff_hot is above the plan's 0.35 mV budget line. With that figure the noise and error budget totals 0.74 mV against the 1.10 mV that 57 dB allows (`make sizing`), and the error model will carry the figure of each corner.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | 0 to 1.6 V each, 0.8 V common mode, 3.2 Vpp differential full scale |
| vrefp, vrefn | analog in | 1.6 V and 0 V references |
| vdd, vss | supply | 1.7 to 1.9 V analog supply and ground |
| clk | in | 48 MHz conversion clock |
| rst_n | in | asynchronous reset, active low |
| trim[3:0] | in | bridge trim code, static; 8 is the untrimmed setting and each step lowers gamma by about 0.6% |
| dout[9:0] | out | offset-binary code |
| dvalid | out | high for one cycle at the end of every conversion |
| fallback | out | the code came from a full search |

A conversion takes 24 clock cycles: 5 to track, 1 to preset, 6 error decisions, and 10 more for a full search when one is needed. dout changes and dvalid is high in cycle 22. The first two conversions after reset, and the two after an input step of more than 300 codes, are full searches.

## Blocks

| Block | File | Contents |
|---|---|---|
| sampling_switch | cells/sampling_switch.spice | bootstrapped NMOS switch (10/0.15 um) with a 0.5 pF boost capacitor and a double-cascoded gate pull-down |
| cdac_array | cells/cdac_array.spice | both sides: 1024-unit subtraction arrays, 39 L error arrays (L = 4), 57-unit bridges, bridge-node reset switches, 4-bit trim, dummy ring |
| dac_drivers | cells/dac_drivers.spice | an inverter chain for each bit line of each side, last stage from vrefp to vrefn, 40 pF reference decoupling |
| comparator | cells/comparator.spice | StrongARM latch with an nfet_01v8_lvt input pair and a NAND set-reset latch |
| whinchat_core | cells/whinchat_core.spice | wires the four blocks |
| whinchat_ctrl | rtl/whinchat_ctrl.sv | conversion control, predictor and fallback |

The unit capacitor, L, the bridge, the trim unit and the driver resistances are derived in whinchat/sizing.py (`make sizing` prints them). The p bridge node is reset to vrefp and the n bridge node to vss, because error trials pull the p-side error plates down from vrefp and the n-side ones up from vrefn.

## Using it

The tools are the sky130A PDK under PDK_ROOT, ngspice 45 with d_cosim, Verilator, Python 3 with NumPy, GNU make and g++, and `signoff`, the sign-off command installed on this machine. The project needs `signoff`: its last line is the verdict, and only SIGNOFF PASS is signed off.

Run the 4-conversion record at the typical corner, which prints its four codes among its figures:

    make record

Run the tests of the product code (the command that .ci/run calls before `signoff run`):

    make test

`bash .ci/run` builds everything and runs the tests and `signoff run` on each configuration in signoff/, then prints signoff/pending.

## Run time

The record runs 3.2 us of the whole core with the control in Verilator. In a run of `bash .ci/run` from a clean clone it took 198 to 237 s of CPU a corner on one thread (the figure cpu_s, 212 s at tt), with the runs side by side on 8 cores, against an aim of 5 minutes. The whole of CI took 9.5 minutes there (56 CPU-minutes). These are benchmarks, not timed tests.

## Documents

- doc/design_review.rst: the review's failing cases and what covers them.
- doc/failures.md: design failures met on the way, with cause and fix.
