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

Every figure below comes from one run of `bash .ci/run` in a clean clone of commit 37fb3b4 with an empty HOME, which ran `signoff run` on signoff/whinchat.toml, signoff/cdac.toml, signoff/crossings.toml and signoff/frontend.toml. cdac and frontend ended SIGNOFF PASS. whinchat and crossings ended SIGNOFF OPEN, because rows listed in signoff/pending are missed: trim_reach_down (both), flow_cells and calibration_estimate (whinchat). Every other row is met and every planted fault is caught. All four analog leaves are drawn: the benches simulate their C-only extraction, with the core's own wires as loads from its floorplan, and only the kit's interface cells (buffers, the clock gate and the control's clock tree cells) stay schematics. signoff labels each row "schematic" in its tables, though every run's cells.spice holds Magic's extraction of the drawn leaves; the column From below says what was simulated. Model figures come from the error model (whinchat/model.py), whose parameters come from block runs on that extraction at the same corner and mismatch sample. doc/datasheet.md, written by `make datasheet` from the same run, holds every row with its status, the key parameters with min, typ and max, and the curves.

| Figure | Limit | Value | Where | Bench | From |
|---|---|---|---|---|---|
| Record code error, offset and gain removed (record_typical) | 2 LSB at most | 0.50 LSB | tt | record | extraction |
| Record code error (record_corners) | 4 LSB at most | 0.50 LSB worst | tt, of 5 corners | record | extraction |
| Model against transistors on every code of the record (model_agreement) | 1 LSB at most | 1 LSB | tt, ff_cold and ff_hot; 0 at ss_cold and ss_hot | record | model against extraction |
| Record code error with mismatch (record_mismatch) | 2 LSB at most | 0.50 LSB worst | tt, 3 seeds | record | extraction |
| Mirrored record code error (mirror_record) | 2 LSB at most | 0.50 LSB | tt | record_mirror | extraction |
| Record with calibrate high, code error (record_calibrate_code) | 2 LSB at most | 0.50 LSB | tt | record_calibrate | extraction |
| Calibration conversion's \|y - gamma E\| (record_calibrate_residual) | 2 LSB at most | 0.017 LSB (S = 868, E = 13, D_f = 881, gamma 1.0013) | tt | record_calibrate | extraction |
| Analog power with reference current, upper half (analog_power) | 60 uW at most, 30 stretch | 29.1 uW | tt, 1.8 V | record | extraction |
| Analog power, lower half (mirror_power) | 60 uW at most, 30 stretch | 43.8 uW, stretch missed | tt, 1.8 V | record_mirror | extraction |
| Analog power at the worst of 17 static levels | 60 uW at most | 54.5 uW at -0.18 V, code 450 | tt, 1.8 V | make power-sweep, run of 49d08ac, before the trim was redrawn | extraction |
| Model SNDR, -1 dBFS at 94.97 kHz, after trim (model_sndr) | 57 dB at least, 60 stretch | 60.58 dB worst | ff_hot, 3 seeds a corner | model | model |
| Model SNDR at tt without mismatch (model_sndr_typical) | 57 dB at least | 61.01 dB | tt | model | model |
| Model SFDR, same record (model_sfdr) | 68 dB at least | 79.0 dB worst | ff_cold, 3 seeds a corner | model | model |
| SNDR and SFDR on transistors, 128 samples of a -1 dBFS 78.125 kHz tone | none | 59.97 dB and 71.36 dB; the model on the same samples 60.49 and 70.01 dB, 128 of 128 codes within 1 LSB | tt | make spectrum, run of 49d08ac, before the trim was redrawn | extraction |
| Sampled-value nonlinearity, endpoint fit (switch_linearity) | 0.15 LSB at most | 0.0131 LSB worst, 0.0131 with mismatch | ff_cold | switch | extraction |
| Largest device voltage over the whole run (switch_stress) | 1.95 V at most | 1.9125 V, 1.9204 V with mismatch | ff_cold | switch | extraction |
| Drawn switch pair alone into 3.9 pF MIM loads (switch_alone_linearity, switch_alone_stress) | 0.15 LSB, 1.95 V at most | 0.011 LSB, 1.924 V | ff_hot, of 3 corners | switch_alone | extraction |
| Untrimmed gamma error at code 8 (gamma_untrimmed) | 4% at most | 1.13% worst, 1.19% with mismatch | ss_cold | gamma | extraction |
| Gamma error after the model's trim code (gamma_trimmed) | 0.5% at most | 0.13% worst | tt | gamma | extraction |
| Trim step from each code to the next (trim_step_max, trim_step_min) | 0.45 to 0.6% | 0.520 to 0.587%, 0.517 to 0.590% at the crossed corners | ff_hot to ss_cold | gamma | extraction |
| Trim reach above code 8 (trim_reach_up) | 4% at least | 4.51% worst, 4.48% at the crossed corners | ff_hot | gamma | extraction |
| Trim reach below code 8 (trim_reach_down) | 4% at least | 3.64% worst, 3.62% at the crossed corners, missed and open | ff_hot | gamma | extraction |
| Gamma of the array alone (gamma_array) | 4% at most | 1.14% worst | ff_hot, of 3 corners | array_gamma | extraction |
| Largest bit-weight deviation (bit_weight) | 0.25 LSB at most | 0.111 LSB | ff_cold | bit_weight | extraction |
| Charge lost by the n bridge node in a conversion (bridge_leak) | 0.1 LSB at most | 0.009 LSB | ff_cold | bridge_leak | extraction |
| MSB line settling to 0.5 LSB, extracted drivers into 512 ideal units against AC ground (msb_settling) | 8.5 ns at most | 7.18 ns | ss_cold, of tt, ss_cold and ff_hot, not run at ss_hot and ff_cold | driver_settling | extracted drivers |
| Saturated predictions and their fallback, code error (fallback_record) | 2 LSB at most | 0.42 LSB worst | ff_cold, of 5 corners | fallback | extraction |
| Predicted conversions that fell back (fallback_exercised) | 2 at least | 2 | every corner | fallback | extraction |
| Comparator decision for 0.3 mV (comparator_decision, comparator_alone_decision) | 6 ns at most | 1.84 ns, 1.85 ns alone | ss_cold | comparator, comparator_alone | extraction |
| Comparator noise, estimate from .noise (comparator_noise) | 450 uV at most | 372 uV | ff_hot | comparator_noise | extraction |
| Comparator offset with mismatch (comparator_offset) | ±30 mV every seed | -16.9 to 15.8 mV | tt, 30 seeds | comparator_offset | extraction |
| Comparator offset, mean ± 3 sigma (comparator_offset_3sigma) | ±30 mV | -22.7 to 20.9 mV (mean -0.9, sigma 7.3) | tt, 30 seeds | comparator_offset | extraction |
| Conversions from reset to a settled trim (calibration_settle) | 400,000 at most | 196,596 worst, 163,828 at best | 5 corners, 3 seeds each, 6 parts a seed | model | model |
| \|gamma - 1\| at the settled trim code (calibration_gamma) | 0.5% at most | 0.19% worst | tt, seed 1 | model | model |
| Mean estimate against gamma_ls (calibration_estimate) | 0.1% at most | 0.119% worst, missed and open; 0.091% at every other corner and seed | ff_hot, seed 1 | model | model |
| Spread of the estimate (calibration_spread) | 0.05% at most | 0.025% worst | ff_hot, seed 2 | model | model |
| Trim moves at a static input after settling (calibration_static_moves) | 0 | 0 | every corner and seed | model | model |
| SNDR and SFDR with calibrate high, 95 kHz (calibration_sndr, calibration_sfdr) | 57 dB and 68 dB at least | 60.65 dB and 81.4 dB worst | ff_hot and ff_cold, seed 1 | model | model |
| Control against the model's search (logic_bench, logic_conversions) | 0 failures, 1000 conversions at least | 0 failures in 3,196 conversions, 1,876 with calibrate high | RTL | logic | RTL |
| Unknown outputs in the reset test (logic_reset) | 0 | 0 | RTL | logic | RTL |
| Setup and hold slack with a 5% derate (flow_slack_slow, flow_slack_fast) | 0 ns at least | 0.087 ns slow, 0.132 ns fast | ss 1.6 V 100 C, ff 1.95 V -40 C | flow | routed layout |
| Router and electrical violations (flow_violations) | 0 | 0 | routed | flow | routed layout |
| Standard cells of the routed control (flow_cells) | 1,151 at most (551 and 600 added) | 1,341 (790 added), missed and open | routed | flow | routed layout |

The record's four codes at tt are 737, 815, 881 and 934 (fallback on the first two), and those of the mirrored record are 286, 208, 142 and 89. The mirrored record draws more, because a code below mid clears the MSB that track set. A static input draws more still just below mid: in `make power-sweep` on 49d08ac, before the trim was redrawn, the worst of 17 levels, -0.18 V at code 450, drew 54.5 uW, within the specification's 60 uW, while the upper half stayed between 26.8 and 28.4 uW (see the datasheet's curve). The record's first two conversions are full searches, so the figure includes them as the records' does. The top plates stay between 0.130 and 1.592 V in the 60 kHz record at every corner and between 0.069 and 1.584 V in the fallback record, and vdd stays above 1.79 V at tt and 1.694 V at the slow corners with the drivers' decoupling.

The model agrees with the transistors within 1 LSB on all four codes at every corner, and differs by 1 LSB on one code at tt, ff_cold and ff_hot: at tt the transistors give 815 where the model gives 814 on the second sample. The comparison is made at the nominal corners only. Each deck draws its own mismatch, so at a mismatch sample the model's block runs measure another comparator offset than the record's (7.3 mV sigma, about 2.5 LSB). The record bench leaves the model out at a mismatch sample.

The crossed corners (fast and hot at 1.7 V, slow and cold at 1.9 V, passives against transistors, sf and fs) hold every block row on the extraction but trim_reach_down: switch stress 1.921 V at worst (ss at 1.9 V and -40 C with passives high), gamma 1.16% (ff at 1.9 V and 85 C with passives high), comparator decision 1.76 ns (fs at -40 C) and noise estimate 361 uV.

## Input range

The converter's own full scale is a x 3.2 Vpp, where a is the share of the top plate that the subtraction array holds. The record reads a from its gain at every corner, on the extracted core:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a | 0.934 | 0.938 | 0.938 | 0.928 | 0.928 |
| Clip level, differential | 2.99 Vpp | 3.00 Vpp | 3.00 Vpp | 2.97 Vpp | 2.97 Vpp |

A -1 dBFS tone of the nominal 3.2 Vpp full scale reaches codes 20 to 1006 in the model's 95 kHz records at every corner and seed, so it stays within the codes. A larger input clips at the level above.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | 0 to 1.6 V each, 0.8 V common mode, 3.2 Vpp differential nominal full scale; the converter clips at a x 3.2 Vpp (2.97 to 3.00 Vpp, see Input range) |
| vrefp, vrefn | analog in | 1.6 V and 0 V references |
| vdd, vss | supply | 1.7 to 1.9 V analog supply and ground |
| clk | in | 48 MHz conversion clock |
| rst_n | in | asynchronous reset, active low |
| trim[3:0] | in | bridge trim code; 8 is the untrimmed setting and each step lowers gamma by 0.53 to 0.58% (gamma bench at tt). Taken at the start of each track, so it may change at any time |
| calibrate | in | 0: the trim is trim[3:0]. 1: the control runs calibration conversions and sets the trim itself |
| dout[9:0] | out | offset-binary code |
| dvalid | out | high for one cycle at the end of every conversion |
| fallback | out | the code came from a full search |
| trim_code[3:0] | out | the trim code in use, which the core sees |

A conversion takes 24 clock cycles: 5 to track, 1 to preset, 6 error decisions, and 10 more for a full search when one is needed. dout changes and dvalid is high in cycle 22. The first two conversions after reset, and the two after an input step of more than 300 codes, are full searches. An input step that leaves the input more than about 550 codes from its preset gives one wrong code. The preset then drives a top plate beyond the rails, where the off sampling switch conducts, and the comparator's input pair and the switch see more than 1.95 V until the full search starts. Tones below 100 kHz within full scale stay far from this.

## Calibration

With calibrate high the control estimates the bridge ratio gamma in the background and moves the trim itself, so a part needs no stored trim code and follows temperature. The first predicted conversion after reset or after a history clear, and every 16th predicted conversion after it, is a calibration conversion. Its preset is moved by a dither u of -12 to +12 codes from a 16-bit LFSR with a fixed seed, its error search gives E, and a full search from mid code follows and gives D_f. The host sees D_f with fallback high, so a calibration conversion reads as an ordinary full search. The full search uses the subtraction array alone, so y = D_f - S equals gamma E plus quantisation, and the control steps its estimate g by LMS:

    g <- g + 2^-K (y - g E) E

A calibration steps g only when E lies within 1 to 38, |y - g E| is 4 LSB or less, the full search landed within 300 codes of S, and the input is moving (the full-search codes of the current block of 64 calibrations, or of the block before it, span 2 codes or more). A static input would otherwise bias g by its fraction of an LSB.

The trim follows g in two stages, and aims it at 1 - 0.19% rather than 1. g settles at gamma_ls, the least-squares ratio of the error elements over the E that occur, which lies 0.09 to 0.29% below the gamma bench's ratio over the corners and seeds, so the target puts that ratio nearest 1 (see Design failures, Calibration). In acquisition, the first 8,192 calibrations after reset or after calibrate rises, K is 16 and every 512 calibrations the trim moves one code towards the target while g lies more than 0.6% from it. In tracking, K is 20 and every 2,048 calibrations the trim moves while g lies more than 0.6% from the target. Within 0.6% it tries the neighbouring code once, keeps whichever gave g nearer the target, and holds until g leaves the band again. g moves by the nominal step (0.56%) with every trim move. A decided trim is applied at the second track start after its calibration conversion, because the LMS arithmetic runs serially in the conversion between, and every change of trim, from g or from the pins, lands at the rising edge that starts track while the bridge nodes are held at their rails.

| Mode change | Effect at the next track start |
|---|---|
| calibrate rises | g restarts at its target, the trim at trim[3:0], and the calibration count and the activity window restart |
| calibrate falls | the trim returns to trim[3:0] |
| rst_n low | as calibrate rising, and the history and the LFSR restart too |

A host reads what calibration chose on trim_code[3:0]. Once the trim has settled the code can be stored and applied on trim[3:0] with calibrate low, or calibrate can stay high to follow temperature. With calibrate low the converter behaves exactly as it did without the calibration mode, and every record of the specification runs that way.

In CI of 37fb3b4 the model bench ran the calibration from reset at every corner with three mismatch seeds, six parts a seed (Error model). Every part settled within 196,596 conversions (98 ms at 2 MS/s), on a code whose gamma from the gamma runs lies within 0.19% of 1, and held that code through 65,600 conversions of a static input. The spread of g once settled is 0.025% at most. Its mean lies within 0.091% of gamma_ls at every corner and seed but one (0.119% at ff_hot, seed 1), so calibration_estimate is open in signoff/pending. The datasheet plots g and the trim code from reset for the slowest part.

On transistors, the record with calibrate high (record_calibrate, extracted leaves at tt) converts its third conversion as a calibration conversion: S = 868, E = 13 and D_f = 881, so |y - gamma E| is 0.017 LSB with gamma 1.0013 from the gamma run. It draws 35.96 uW against 29.14 uW for the same record with calibrate low, because that conversion also runs the full search. With one calibration conversion in 16, calibration mode adds about (35.96 - 29.14) x 4 / 16 = 1.7 uW at tt.

## Blocks

| Block | File | Contents |
|---|---|---|
| sampling_switch | cells/sampling_switch.spice | bootstrapped NMOS switch (10/0.15 um) with a 0.5 pF boost capacitor, a double-cascoded gate pull-down, and a bottom plate held at vss into the first ns of track; drawn |
| cdac_array | cells/cdac_array.spice | both sides: 1024-unit subtraction arrays, 39 L error arrays (L = 4), 60-unit bridges, bridge-node reset switches, 4-bit trim, dummy columns and ring; drawn |
| dac_drivers | cells/dac_drivers.spice | an inverter chain for each bit line of each side, last stage from vrefp to vrefn, 40.7 pF of reference decoupling and 10.9 pF on vdd; drawn |
| comparator | cells/comparator.spice | StrongARM latch with an nfet_01v8_lvt input pair and a NAND set-reset latch; drawn |
| whinchat_core | cells/whinchat_core.spice | wires the four blocks, with its own wires as loads from the floorplan |
| whinchat_ctrl | rtl/whinchat_ctrl.sv | conversion control, predictor, fallback and calibration; 1,341 sky130_fd_sc_hd cells (13,886 um2) through the stock OpenROAD flow (flow/), 551 of them before the calibration mode |

The pins of each block (vinp, vinn, vrefp, vrefn, vdd and vss of whinchat_core are the Ports above):

| Block | Pin | Direction | Range and use |
|---|---|---|---|
| sampling_switch | vin | in | analog input, 0 to 1.6 V |
| sampling_switch | top | out | top plate of the capacitor array, holds vin at the falling edge of sample |
| sampling_switch | sample | in | track when high, 0 or vdd |
| sampling_switch, comparator, cdac_array, dac_drivers | vdd, vss | in | analog supply, 1.7 to 1.9 V, and ground |
| cdac_array | topp, topn | inout | top plates, sampled input in track, 0 to 1.6 V |
| cdac_array | bp9..bp0, ep5..ep0 | in | p-side bottom-plate lines of the subtraction and error arrays, vrefn or vrefp |
| cdac_array | bn9..bn0, en5..en0 | in | n-side bottom-plate lines, vrefn or vrefp |
| cdac_array | sample | in | track when high; resets the bridge nodes |
| cdac_array | trim3..trim0 | in | trim code, static, 0 or vdd |
| cdac_array | vrefp | in | 1.6 V, the p bridge node's reset level |
| dac_drivers | sub9..sub0, err5..err0 | in | code bits from the interface cells, 0 or vdd |
| dac_drivers | bp9..bp0, ep5..ep0 | out | p-side bottom-plate lines, vrefn or vrefp |
| dac_drivers | bn9..bn0, en5..en0 | out | n-side bottom-plate lines, the complement |
| dac_drivers | vrefp, vrefn | in | DAC references, 1.6 V and 0 V |
| comparator | inp, inn | in | top plates, 0 to 1.6 V |
| comparator | clk | in | decides while high, resets while low, 48 MHz from the kit's clock gate |
| comparator | dec | out | decision, high when inp is above inn, held from one decision to the next |
| whinchat_core | sample | in | track when high, from the control through a buf_2 |
| whinchat_core | comp_clk | in | comparator clock, from the kit's clock gate; decides while high, resets while low |
| whinchat_core | sub9..sub0 | in | main-search code bits; a bit high moves topp down and topn up by its weight |
| whinchat_core | err5..err0 | in | error-search code bits, the same way |
| whinchat_core | trim3..trim0 | in | bridge trim code, static |
| whinchat_core | dec | out | comparator decision, high when topp is above topn (the bit is kept) |

The unit capacitor, L, the bridge, the trim unit and the driver resistances are derived in whinchat/sizing.py. `make sizing` extracts the drawn array and prints them with the bridge node's parasitics. The p bridge node is reset to vrefp and the n bridge node to vss, because error trials pull the p-side error plates down from vrefp and the n-side ones up from vrefn.

There is no feedback amplifier and no self-biased block in the design, so no stability or start-up row applies.

## Layout

![The four analog leaves placed as in the core's floorplan](doc/core_layout.png)

All four analog leaves are drawn with the kit's MOS generator and hand-drawn MIM plates, one Magic script each, with no router: layout/cdac.tcl draws cdac_array and dac_drivers from a table, layout/sampling_switch.tcl the switch, and layout/comparator.tcl the comparator. `make layout` writes their GDS to build/layout. whinchat/floorplan.py places the leaves in the core: the drivers below the array, the comparator on the array's axis above it, and the two switches on either side of the comparator, the n-side one mirrored. `make picture` reads the four GDS, places them with KLayout as in the floorplan, draws the picture above and prints the length and capacitance of the core's own wires, which cells/whinchat_core.spice carries as loads.

| Leaf | Area | DRC, KLayout deck and Magic full rules | LVS | Configuration |
|---|---|---|---|---|
| sampling_switch (placed twice) | 1,100 um2 | 0 errors | match | signoff/frontend.toml |
| comparator | 201 um2 | 0 errors | match | signoff/frontend.toml |
| cdac_array | 26,048 um2 | 0 errors | match | signoff/cdac.toml |
| dac_drivers | 33,966 um2 | 0 errors | match | signoff/cdac.toml |

The core, with its route channels, covers 288.6 x 307.5 um, 0.0888 mm2 (88,768 um2, from `make picture` on 37fb3b4). Its wires, from the floorplan, load topp and topn with 1.55 fF each (20 um of met4 down to the array's sheet), comp_clk with 42.3 fF and dec with 41.2 fF (about 490 um of met3 each from the core's lower edge), and sample with 57.7 fF (674 um of met3 to both switches and the array's bridge reset).

The switch's boosted gate runs in the channel between its two device rows, a row away from vin and the top plate, and the boost capacitor's four plates sit beside the devices. The comparator's input pair is one common-centroid ABBA row with a dummy at each end, the integration capacitors sit side by side on its axis, and the latch and outputs are mirrored about it; topp and topn enter from its lower edge over risers of 5.0 and 5.6 um. Each half of the array is common-centroid, with the n half mirrored, and the bridge, error array and trim sit at the outer edge with a vss dummy column on each side of the bridge. The 1.2 um unit is drawn by the script, which checks its size, because the kit's generator raises a MIM under 2 um to 2 um. The drivers sit in one row a side, and both decoupling capacitors are MIM plates below the rows.

The reference decoupling (21 plates of 30 x 32 um) and the vdd decoupling (6 plates of 30 x 30 um) take about 80% of the drivers' area. From the C-only extraction, `make sizing` reads the following per side.

| Parasitic | Extracted | Budget |
|---|---|---|
| Bridge node to everything but the top plate, error lines and trim plates (Cp) | 21.6 fF | 6 Cu, 21.9 fF |
| Bridge node to the top plate outside the MIM (Cx) | 19.1 fF, over | 3 fF |
| Top plate to vss and unrelated nets, with the switch and comparator estimates | 109 fF | 140 fF |
| Top plate to a unit's own bit line, in parallel with every unit | 0.38 fF a unit | |

Cx is met4 over met3 inside the bridge units themselves (0.32 fF a unit), which every unit of the array carries alike, and the sizing counts it in the bridge. With these figures the sizing chooses 60 bridge units and a 1.59 um trim unit (6.0 fF), and the drawing follows. As extracted, gamma at trim code 8 is 0.989 at ff_hot, 1.001 at tt and 1.011 at ss_cold, and codes 0 and 15 reach 1.033 and 0.953 at ff_hot, 1.048 and 0.964 at tt, and 1.059 and 0.973 at ss_cold (gamma bench in signoff/whinchat.toml). The sizing equations give 0.986 and 1.010 at cap low and cap high.

Each trim bit b has 2^b units, a switch 2^b times as wide as bit 0's (0.42 um) and, on bits 1 to 3, a met3 load plate between vss sheets on its line, so an open bit's series capacitance and every step are binary. Vss bars lie across the gaps between the trim pieces. The step falls from 0.577% at code 0 to 0.533% at code 14 at tt, because 1/gamma is linear in the bridge node's capacitance, and the largest step over the corners is 0.590% (ff_hot_passives_high). Holding every step under 0.6% leaves at most 3.87% of reach below code 8, and the drawn trim reaches 3.62 to 3.80% there and 4.48 to 4.73% above, so trim_reach_down is open in signoff/pending.

## Control timing

flow/whinchat_ctrl holds the design's configuration and SDC for the stock OpenROAD flow (sky130hd), and `make flow` runs it through routing into build/flow, with CORNERS slow (ss, 1.6 V, 100 C) and fast (ff, 1.95 V, -40 C) and a 5% derate. The SDC times every DAC output (sample, comp_en, sub and err) against 2.6 ns from its launching edge, the rising edge or, for the preset mask of sub and err, the falling edge. It also takes the comparator's decision 6 ns after the falling edge. The 2.6 ns are the control's share of the 10.42 ns high phase, which leaves the DAC 7.8 ns before the decision. In that time the extracted drivers and array do not settle a large step, such as the MSB step, to 0.5 LSB at ss_cold and ss_hot, so a full-search decision near its threshold can go the wrong way at the slow corners. Every record holds with it. The routed outputs arrive 2.04 to 2.51 ns after clk at the slow corner, and the record benches delay the co-simulated control's outputs by the latest of them (2.51 ns) with 0.35 ns edges.

## Error model

whinchat/model.py runs the control's search exactly as the RTL does, over sampled inputs, with the switch's transfer and aperture delay, kT/C, the weight of every subtraction bit and error element, gamma at every trim code, the comparator's offset and its noise (an estimate from .noise). The model leaves the DAC's settling out. The model bench (benches/model.py) measures these on the extraction at its corner and mismatch sample, chooses the trim code whose gamma lies nearest 1, and converts 8192 samples of a -1 dBFS tone at 94.97 kHz (389 cycles). whinchat/spectrum.py computes SNDR and SFDR. The datasheet rebuilds the model from the printed parameters for its plots.

The same bench then runs the control's calibration from reset with the same parameters (whinchat/calibration.py). Six parts start from trim pins 0 and 15, each with a -1 dBFS tone of about 1, 60 or 95 kHz, and run until the stage has held one trim code for two tracking intervals (65,536 conversions), or until 465,536 conversions have run. Each part then converts 65,600 samples of a static input and the 95 kHz record with calibrate high. The calibration rows take the worst of the six parts: the conversions from reset to the last trim change, |gamma - 1| at that code, the mean of g over the last tracking interval of the held stretch against gamma_ls and its standard deviation, the trim moves at the static input, and SNDR and SFDR. gamma_ls is the least-squares ratio of the bit-weight run's error elements, scaled to the code in use, to their nominal weights over the E that updated the estimate. The runs convert about two million samples. In CI of 37fb3b4 they took 52 to 61 s of CPU a run (calibration_cpu_s) at 32,900 to 39,100 samples a second on one thread (model_samples_per_s), and the whole bench 287 to 352 s against 195 to 269 s before.

## Using it

The tools are the sky130A PDK under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME with OpenROAD and Yosys, ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, KLayout's Python module (PYTHON_EXE), Python 3 with NumPy, cocotb and Matplotlib (requirements.txt), GNU make and g++, and `signoff`, the sign-off command installed on this machine. The project needs `signoff`: its last line is the verdict, and only SIGNOFF PASS is signed off.

Build the control's co-simulation library and the four leaves' layouts:

    make all

Place the drawn leaves as in the core's floorplan, redraw doc/core_layout.png and print the core's wire loads and area:

    make picture

Run the 4-conversion record at the typical corner, which prints its four codes and the model's among its figures:

    make record

Run the control's cocotb bench against the model and its Icarus reset test, which print failures, conversions and unknown_outputs:

    make logic

Run the control through the OpenROAD flow, which prints the slack at each corner, the violations and each output's clock-to-output delay:

    make flow

Convert 128 samples of a coherent -1 dBFS tone (78.125 kHz) at tt on the core with all four leaves extracted, as eight chunks of 16 samples side by side, each from a reset, and print SNDR and SFDR on transistors beside the model's on the same samples (each chunk took 24 to 26 minutes of CPU on one thread, so about half an hour on 8 free cores):

    make spectrum

Run the record with static inputs at 17 levels across the range at tt, side by side, and print the power at each (each level took 6.6 to 8.3 minutes of CPU on one thread, so about 25 minutes on 8 free cores):

    make power-sweep

Both take JOBS=N for the runs side by side (8 by default), and keep their runs in build/spectrum and build/power_sweep with the commit they ran on.

Run the tests of the product code (the command that .ci/run calls before `signoff run`):

    make test

`bash .ci/run` builds everything and runs the tests and `signoff run` on each configuration in signoff/, then prints signoff/pending.

After a whole run, `make figures` keeps the run's figures in doc/figures.csv and `make datasheet` writes doc/datasheet.md and its plots from them. `make trim-reach` redraws the bridge in a copy with 57 and 63 units, for gamma of about 0.96 and 1.04 at code 8 at tt, and runs the gamma bench with the model's trim choice at three corners. Its results are in the datasheet, and `make figures` reads them from build/trim_reach. A source of FIGURE_SOURCES that names a figures file (LABEL=doc/figures.csv) keeps that label's rows from it, so that the spectrum and the power sweep need not run again after every whole run. The datasheet names the commit of each.

## Run time

These are benchmarks of the CI run above, not timed tests. The record runs 3.2 us of the whole core with the control in Verilator. With all four leaves extracted it took 316 to 505 s of CPU a run on one thread in earlier runs, against an aim of 5 minutes. Before the switches and comparator were drawn it took 261 to 322 s; drawn, 741 s at tt with ngspice's default step control, which the co-simulated control's bridges tighten (see Design failures, Record bench), and keeping that control's tolerance halved it. The model bench took 287 to 352 s a run in the run of 37fb3b4 with its calibration runs (52 to 61 s of them), against 195 to 269 s before, and the logic bench 22 to 32 s.

| CI run | Machine | Wall minutes | CPU-minutes | Verdicts |
|---|---|---|---|---|
| 37fb3b4, this state | 8 cores (Xeon at 2.0 GHz, one thread a core) | 73.1 | 433.5 | cdac and frontend SIGNOFF PASS, whinchat and crossings SIGNOFF OPEN on the rows in signoff/pending, every fault caught |
| 3234230, the calibration with g aimed at 1 | the same machine | 62.2 | 383.3 | whinchat SIGNOFF FAIL on calibration_gamma (0.562% at ff_hot, seed 1), every fault caught |
| 49d08ac, the drawn front end | the same machine | 62.4 | 383.7 | four SIGNOFF PASS, every fault caught |
| aaea7a0, the same circuit with its datasheet, alone on the machine | the same machine | 55.2 | 337.0 | four SIGNOFF PASS, every fault caught |
| c37d361, before the front end was drawn | the same machine, shared with other simulations | 107.5 | 436 | whinchat SIGNOFF FAIL: three record runs passed their 20-minute time-out on the shared machine |
| 381f700, the first whole run | another 8-core machine | 33 | 185 | three SIGNOFF PASS (the configurations of that time) |

The run of 37fb3b4 shared the machine for its first half hour with `make trim-reach` (six gamma runs and two layout builds, nice 10) and `make picture`, and the run of 3234230 with one model bench at ff_hot and one flow in its last half hour. The run of 49d08ac shared the machine with `make spectrum` at the lowest scheduling priority (nice 19) and, in its first half hour, with three gamma runs of `make trim-reach` (nice 15) and one `signoff run` of signoff/frontend.toml (nice 10). The run of c37d361 shared the machine with this project's other simulations, up to twelve runs on eight cores, so its wall time and its three time-outs say little about a quiet machine, and its CPU-minutes, counted by the shell's `times`, are those of the runs that it made. c37d361 was run again beside other work on the machine of 37fb3b4, its record and fallback runs passed their 20-minute time-out again, and its .ci/run prints no CPU-minutes. The record and fallback benches allow 30 minutes a run. The aim is 30 minutes of wall time on 8 cores, against a hard limit of 120.

## Documents

- doc/datasheet.md: the key parameters with min, typ and max, every row with its value and status, the input range, the power with its curve across the range, trim, the model's curves, the spectrum on transistors beside the model's, and the layout, written by `make datasheet`.
- doc/core_layout.png: the four drawn leaves placed as in the floorplan, written by `make picture`.
- doc/design_review.rst: the review's failing cases and what covers them.
- doc/failures.md: design failures met on the way, with cause and fix.
