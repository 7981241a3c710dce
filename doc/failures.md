# Design failures

Each entry is a failure met while the blocks were built, with its cause and the fix that is now in the design.

## Sampling switch

- **Input pulled at the sampling instant, 0.12 LSB at tt.** The boost capacitor's bottom plate was grounded at the same moment as the gate pull-down started, while the input NMOS still conducted, so the switch drew an input-dependent current through the 50 ohm source as it opened. The bottom plate is grounded only once a delayed copy of the inverted sample (sample_late_b) is high, which gave 0.017 LSB at tt.
- **Crowbar at turn-off and a lingering gate.** The first release PMOS ran from the boost node with its gate on the switch gate, so the boost PMOS stayed on against the pull-down. The gate sat near 0.6 V for more than 5 ns and the cell drew 2.2 uW. The release now runs from vdd, gated by sample.
- **Overshoot of 2.82 V in the delay.** A chain of long-channel inverters coupled its input edge onto a lightly loaded node, about 0.9 V past the rails. The delay is a weak pull-up into a 50 fF MIM capacitor.
- **Upper cascode at 1.98 V at ff_cold.** The boost node stayed at vdd plus a PMOS threshold after the boost PMOS let go. The charging PMOS was widened from 1 to 2 um, so it clamps the boost node to vdd as the gate falls.
- **Bottom plate and control at -0.3 V as track began, 2.2 V across the release PMOS at ff_cold.** The bottom plate was released as sample rose, and the kick NMOS turned the boost PMOS on while the pull-down still conducted, so the gate drew its charge through a floating bottom plate. The switch bench had left the first 5 ns of each track out of its stress figures and missed it. The bottom plate is now held by one NMOS (w=4) on sample_late_b, which falls about 1 ns after sample rises, and the stress figures cover the whole run.
- **Gate ahead of the top plate after a large upward step, 2.01 V gate-drain.** A fast boost lifted the gate by vin before the top plate had followed. A weak input NMOS (0.42/1) now lifts the bottom plate over about 1.5 ns.
- **sample_late_b 36 mV below vss at turn-off.** The channel charge of the long-channel pull-up landed on 50 fF. The pull-up is l=0.5 into 100 fF, which gives 15 mV.
- **A series kick device made things worse.** Its middle node floated to -0.19 V and gave 2.09 V drain-source. It was dropped.
- **Lower cascode at 1.952 V at ff, 1.9 V, 85 C with passives high.** The pull-down node fell faster than the cascode node at turn-off. The lower cascode is twice as wide (w=2).
- **Slow switch bench.** The default largest step equals the print step of 100 ps, which took 220 s a corner. A largest step of 2 ns gives the same figures in 68 s.
- **Boost node above vdd at turn-off on the drawing, 2.08 V at ff_cold.** The drawn switch carries about 14 fF on the boost node, mostly the n-well of the boost PMOS, and 20 fF on the bottom plate, mostly the boost capacitor's met3 over the substrate, against 3 fF each in the estimates. The bottom plate floats at turn-off, so the charging PMOS has to pull both down to clamp boost to vdd, and it lagged the gate pull-down. The upper cascode saw 2.08 V gate-source and the charging and boost PMOS 2.02 V. The charging PMOS is 4 um wide in place of 2, which gives 1.913 V.
- **Upper cascode at 1.963 V at ss, 1.9 V, -40 C with passives high.** A crossed corner of the drawn switch: at turn-off the boost node stayed above vdd while the cascode node had already fallen, because the slow PMOS at -40 C clamped boost late. The single 4 um charging PMOS is now two of 4 um side by side in the PMOS row (the row has no room for one 8 um device), which gives 1.921 V there, 1.919 V at ff, 1.9 V, 85 C with passives high and 1.913 V at ff_cold (switch bench, one run each on the extraction).
- **Unused gate pad of the switch under met1's minimum area.** The kit's generator contacts one finger of a two-finger device at each end. The switch uses the upper contact, joined to both fingers by a poly bar, and the lower pad is lengthened to 0.15 um2.

## Comparator

- **Hysteresis of several millivolts.** Small inputs followed the previous decision. The NAND set-reset latch loaded outp and outn directly, and a NAND input's gate capacitance depends on the stored state. Two minimum inverters a side now sit between the StrongARM outputs and the latch.
- **Input pair starved at ss_cold.** nfet_01v8 at 0.15 um has a threshold of 0.82 V at ss_cold, so with 0.8 V of common mode it ran in weak inversion. The pair is nfet_01v8_lvt at 0.3 um, which gives 0.13 V of overdrive there.
- **Decision of 6.4 ns at ss_cold with 0.7 V common mode.** The 2 um pair was too slow at the low end of the common-mode range. The pair and the two tail halves were widened to 4 um and 2 um, which gives 2.8 ns.
- **Noise estimate that never measured at ss_cold.** The first definition of the integration time waited for the output mean to fall by a PMOS threshold (0.93 V at ss_cold), which it never does, and it ended inside regeneration, which flattered the figure by about 2. The integration time now ends at the largest difference of the two drains.
- **Timestep too small in the noise deck.** The 1 MH inductors that hold the drains for .noise stalled the transient that measures the integration time. They are 1 nH for the transient and 1 MH for the operating point and .noise.
- **Noise vectors missing after the transient.** The transient's save list also dropped the vectors of .noise. The deck deletes all vectors before the noise analysis.
- **Offset bound of 10 mV missed with mismatch.** The comparator's offset bench gave 22.1, 10.1 and -6.8 mV over three fixed seeds at tt, about 14 mV sigma, with the input pair at 4/0.3 um. The offset is removed by the converter's offset fit, so the project's row bounds the range that it takes from the code instead (30 mV, 11 codes at a = 0.91). The pair's sizing for offset remains a design item.
- **3.3 mV of offset from the drawing, and both +0.3 mV decisions wrong.** The ABBA row puts dip's drains at its two ends and din's in the middle, so the two nodes are wired differently. The first drawing gave dip 0.8 fF more wiring than din (5.6 against 4.8 fF), which moved the nominal offset to +3.3 mV at tt, and the decision bench decided both +0.3 mV inputs low. Each node now carries a copy of the other's wiring (a din strap below the row's centre, a dip bar beside din's), and din's bar runs on by 0.79 um, tuned on the extraction. The nominal offset is 0.001 mV at tt, 0.05 mV at ss_cold and -0.10 mV at ff_hot.
- **Inverter outputs on their own gates.** Each inverter output first dropped to metal1 in the channel right beside its own gate column, so LVS found outn and outp on three gates. The output now jogs on metal2 to midway between the columns before it drops.
- **Short from tail to din.** The copy of dip's strap crossed the tail risers on metal2. tail now drops on metal1 between the gate pads and steps to metal2 below the row.
- **Device probes void a run on the extraction.** Magic renumbers the devices, so the @m probes of the input pair (its overdrive in the decision deck, and its overdrive, gm and current in the noise deck) fail there. The overdrive and gm figures were dropped, and the noise deck reads the pair's current from the source that holds the drains.

## Control and co-simulation

- **First conversion misaligned in Verilator.** With rst_n low from time zero there is no falling edge, so the reset branch ran only at the first clock edge, and the registers sat at Verilator's zero values until then. When rst_n rose before any clock edge, the first conversion started with the counter at 0 and comp_en in cycle 11. Every register now resets to zero and a running flag makes the first rising edge after reset enter cycle 0, so the state before the first edge equals the reset state.
- **No library from vlnggen.** vlnggen names its output after a .v argument only, so with SystemVerilog sources it wrote a hidden .so. The Makefile renames it, and that step fails when vlnggen fails, because ngspice itself exits 0.
- **Unknown outputs in the Icarus reset test.** A declaration initialiser on rst_n gives no falling edge at time zero, so outputs were X until the first clock. The test drives rst_n low from an initial block.

- **The last decision ran into the history in one cycle.** The last full-search decision reached valid_codes through the result, the distance to the preset and the miss compare, about 10 ns at the flow's slow corner. The miss is now judged at the next edge from the held preset and the registered result, which changes no output cycle (an old-against-new Icarus run of 16,666 conversions with 504 misses agreed on every output).

## Control flow

- **Clock-to-output of 1.8 to 2.5 ns against the 0.8 ns line.** At the slow Liberty corner (ss, 1.6 V, 100 C) the clock tree and a dfrtp_1 clock-to-Q alone take about 1.6 ns, and repair_timing never upsizes the flip-flops. The control's share of the 10.42 ns high phase is now 2.6 ns, which leaves the DAC 7.8 ns before the decision, and the record benches delay the control's outputs by the routed 2.51 ns. What those 7.8 ns leave unsettled at the slow corners stands in the README, Control timing.
- **openroad crashed counting fanout violations.** sta::max_fanout_violation_count ends openroad with signal 11 unless report_check_types -max_fanout has run first in the session. The report script runs it first.
- **Outputs 0.1 ns slower with footprint-matched resizing.** The platform's MATCH_CELL_FOOTPRINT = 1 holds resizing to cells of one footprint. The design's configuration overrides it.
- **DAC outputs 0.27 ns late with the calibration mode.** The one preset mask flop now drove 16 output gates across a larger block, and the flow's output buffers added their own delay. The mask is held in four flops, one for each group of DAC outputs, and only the inputs are buffered, which gave +0.049 ns at the slow corner. The worst DAC output edge grew from 0.21 to 0.43 ns, inside the bridges' 0.35 ns ramp plus the record's margin.
- **1,043 cells added by the calibration mode, against 600.** Every register reset to zero, so each enabled register mapped to a dfrtp and a mux. Measured part by part at synthesis, the LMS product path took about 300 cells, the trim decision 170, the activity window 110 and the pins and dither 150. The attempts, each routed with 0 violations:
  - first cut, a serial LMS product over E's bits: 1,594 cells, slack +0.049 and +0.172 ns;
  - one estimate adder for the step, the band comparison and the move, and the residual taken with g in steps of 2^-14 (in the model too): some tens of cells fewer at synthesis;
  - no reset on the registers that are written before they are read (the product, E, the saved distance, the activity block and the calibration state that calibrate rising restarts), 119 of them as single enabled flops: 1,362 cells, slack -0.014 ns slow on an untouched sub path, then +0.028 ns with D(n-1) taken from dout;
  - the dither LFSR shifted once a cycle in track: 47 cells more, reverted;
  - a clock tree of up to 40 flops a leaf buffer without dummy loads: 1,330 cells, slack +0.073 and +0.197 ns.

  The best is 779 cells added, 179 over. flow_cells stays open in signoff/pending.

## Error model

- **Comparator noise estimate 3.7 times too high with mismatch.** The noise deck ends its integration window at the drains' largest difference for a +0.3 mV input. With an offset of -6.8 mV (tt, sample 3) that difference reverses, the window ended 23 ps after the clock edge, and the estimate read 1165 uV against 319 uV, which pulled the model's SNDR to 56.9 dB. The model takes the estimate from the deck with device mismatch switched off, and the offset from its own deck with mismatch.
- **Model against transistors 11 LSB apart at a mismatch seed.** In the first whole run the record printed model_error_lsb of 11, 5 and 3 LSB at its three seeds at tt, against 0 at the nominal corners. Each deck draws its own mismatch, so the comparator offset that the block run measured was not that of the record's comparator. The record bench compares the model at the nominal corners only, which is what model_agreement judges, and says so at a mismatch sample.

## Calibration

- **Trim settled 0.54 to 0.56% from gamma = 1 at ff, with g aimed at 1.** In the first whole run with the calibration mode (CI of 3234230) calibration_gamma read 0.538% at ff_cold, seed 3, and 0.562 and 0.528% at ff_hot, seeds 1 and 3, against 0.5%. The LMS weighs each error element by how often its E occurs, so g settles at gamma_ls, which lies 0.09 to 0.29% below the gamma bench's ratio over the fifteen corners and seeds (0.28% at ff_hot seed 1 with the 1 kHz tone, where the 16 L element reads 0.8% light against the rest). The trim then picks the code whose gamma_ls lies nearest 1, and at ff_hot seed 1 codes 5 and 6 stood 0.28% either side of 1 in gamma_ls, so the choice fell on code 5 with the gamma bench's 1.0056. The trim now aims g at 1 - 0.19%, the middle of that spread, with the target held in the control as a parameter: the estimate register holds g - 1 less the target, so the decision logic is unchanged, and the first product adds the target to 1 + g. The worst case is then half a step plus 0.10% of spread, against half a step plus 0.29% before.
- **Mean estimate 0.119% from gamma_ls at ff_hot, seed 1, with the target.** Aimed at 1 - 0.19%, that part settles on code 6 in place of code 5, and there the estimate read 0.1004% from gamma_ls at the end of its settled stretch (model bench at ff_hot, three seeds, before the whole run), against 0.078% at worst with g aimed at 1 (CI of 3234230). The reading was one instant of g, so the bench now takes the mean of g over the last tracking interval of the settled stretch against gamma_ls, and its standard deviation on its own (calibration_spread, 0.05%), as the calibration budget splits them. The mean lay 0.119% away with a spread of 0.015%, so the distance is a bias and not noise. y = D_f - S carries the subtraction array's own steps between S and D_f, which gamma_ls, built from the error elements alone, leaves out. calibration_estimate is open in signoff/pending.

## Record bench

- **Twenty minutes for one corner.** The transient's step of 20 ps also capped the largest step at 20 ps, so ngspice took 186,000 points for 3.2 us. The step is now 0.5 ns, which leaves the largest step to the truncation-error control, and the run takes under six minutes with the same four codes.

- **Twice the CPU once the switches and comparator were drawn.** With all four leaves extracted the record took 741 s of CPU at tt and 720 s at ss_cold, against 261 to 322 s with only the array and drivers drawn. ngspice's log showed "Reducing trtol to 1 for xspice 'A' devices": the co-simulated control's bridges lower the truncation-error tolerance of the whole circuit from 7 to 1. The deck now sets xtrtol to 7 and solves with KLU, both tried together in one change. Run side by side with the unchanged deck on the same commit (signoff sim, one thread each, the machine also running another CI): 387 s at tt and 378 s at ss_cold, 48% and 47% less, with the same four codes at both corners (737, 814, 881, 934 at tt; 736, 813, 879, 932 at ss_cold) and a code error within 0.001 LSB of the old deck's (0.2778 against 0.2773 LSB at tt, 0.1226 against 0.1220 at ss_cold). A largest step of 2 ns was not tried.
- **The spectrum's chunks ran out of 30 minutes.** Each chunk converts 16 samples, four times the record, but the deck's own limit inside the bench was still the record's 30 minutes, and all eight chunks stopped there on a busy machine. The spectrum bench now gives its deck 110 of the bench's 120 minutes.
- **The power sweep timed out at 20 minutes.** One static level of the four-conversion record ran past the bench's 20 minutes on a machine loaded by three other jobs. The sweep's benches now allow 45 minutes (power_sweep) and 120 minutes (spectrum, 16 conversions a chunk).

## Measurement code

- **spice.values kept an earlier number after a later failed reading.** It now fails when the last line of a name does not read as a number.
- **A unit-capacitance test that could not fail.** It compared a capacitance with a boolean, and is now two comparisons.

## DAC layout

- **Devices drawn inside the last generated cell.** In batch mode `magic::gencell` leaves the new device cell as the edit cell, so the next device landed inside it. The script loads cdac_array again after each call.
- **Metal shorts at the MOS terminals.** Via1 landings of 0.32 um on both pads of a minimum device were 0.12 um apart (met1.2, met2.2), and in the drivers the generator centres a device with one gate contact on its bounding box, so the pfet gate pads fell on the drain vias (168 KLayout and 1,512 Magic met1.2 errors). Landings are 0.26 um, and devices are placed with the generator's gate offsets.
- **Gate pad under minimum area.** An unused gate pad from the generator was 0.067 um2 against the 0.083 um2 of met1. Both pads are lengthened outward.
- **Bit 9 light by 0.9 LSB.** The top-plate met4 sheet ended at the edge of the outer plates, so the outer columns lost fringe. The sheet overhangs them by 1 um.
- **Small bits heavy by 1.6 fF in all.** In the extraction, the met2 tracks of bits 0 to 4 coupled past the edges of their met3 shield to the top plate (bit 0 carried 0.76 fF a unit against 0.38 for a full column), and each split piece of the mixed column added about 0.065 fF through its tab, stub and link. This made bit 9 read 0.27 LSB light at ff_hot. A vss met2 guard on each side of the track bundle and openings in the top-plate met4 over the splits bring the excess to 0.06 fF.
- **A trim side off the drawing grid.** A trim side of 1.465 um put half-grid edges into the trim column and LVS lost the trim switches. sizing.py now rounds the drawn side to 0.01 um.
- **Trim steps that were not binary, 0.8% from code 7 to 8.** Every trim switch was 0.42 um wide, so bit 3's step was 4.58% against 8 x 0.52% and the estimate would have hunted between codes 7 and 8. Bit b's switch is now 2^b times as wide, with its junction areas.
- **Wider switches alone left the steps 1.4 times apart.** In the extraction each trim line carried about 1 fF of wiring whatever its bit (its met2 line past the ring, its tab and its switch's pads) beside 0.43 fF a unit that scales, so the open bits read 1.40, 1.83, 2.74 and 4.51 fF against 1.4, 2.8, 5.6 and 11.2 for binary. Bits 1 to 3 now carry a met3 plate between met2 and met4 sheets on vss beside their slices. Being wiring, the load holds at every corner, where a MIM or a junction would move with the corner.
- **One bit's load hung on another's state.** The ends of neighbouring trim pieces coupled 0.1 fF across their 1.48 um gaps, so an open bit 0 saw bit 2 or 3 as ground or as a floating plate. gamma at codes 5, 9, 11 and 15 missed the sum of its bits by 120 to 320 ppm (a run of all 16 codes at tt). The gaps are 3.2 um with a vss bar across each and beyond both ends, with the bridge node's met4 cut over them so that Cp stays within 6 Cu (21.6 fF). All 16 codes now agree with the sum of their bits within 80 ppm.
- **Bits 1 to 3 heavy by 0.7 to 1.2% against bit 0 with the loads sized on the extraction.** The gamma bench steps the error lines, which couple into the open trim plates (0.07 fF a unit on bit 0 against about 0.10 on the others), and bit 0 carries a larger share of junction perimeter. The loads were sized again on the gamma bench at tt, after which every step from code 0 to 14 falls smoothly from 0.574% to 0.532% (run of all 16 codes).
- **Reach below code 8 under 4%, by analysis.** 1/gamma is linear in the bridge node's capacitance, so with binary steps the step at code c is x / (1 + (c + 1) x) for a step capacitance x of the node. Holding the largest step, at code 0, to 0.6% bounds x at 0.604%, and the seven steps below code 8 then reach at most 7x / (1 + 15x) = 3.87%. The trim unit's ratio to the array unit moves with the cap corner through the MIM edge term and the fixed open capacitance, by about ±2.5%, so the step is held under 0.6% with 0.01% of margin at cap high. Attempts, from the gamma bench (codes 0 to 15 measured where named):
  - 1.45 um unit, 58 bridge units, scaled switches and first loads, no bars: steps 0.453 to 0.510% at tt with the additive error above, reach +3.96% and -3.21% (all 16 codes).
  - 1.45 um unit with the bars: steps 0.452 to 0.498% at tt, bits 2 and 3 1.1% heavy, reach +3.92% and -3.19% (all 16 codes).
  - 1.59 um unit, 60 bridge units, loads sized on the extraction: steps 0.532 to 0.583% at tt with the 3 to 4 step largest, reach +4.67% and -3.76% (all 16 codes).
  - 1.59 um unit with the loads sized on the gamma bench: largest step 0.577% at tt, 0.587% at ss_cold and 0.590% at ff_hot_passives_high, smallest 0.517% at ss_cold_passives_low, reach up 4.48 to 4.73% and down 3.62 to 3.80% over the five corners and the crossed ones. By the step's scaling with the unit, a 1.60 um unit would take the largest step to about 0.598% (not run). trim_reach_down stays open with these figures.
- **A layout folder that hid the target.** `make layout` did nothing once layout/ existed. The target is phony.
- **Magic exits 0 after a script error.** A failed build looked like a success. The script catches its own errors and exits 1, and the Makefile removes the GDS files first and checks for them after.
- **Reference decoupling that did not tile.** 22 plates of 30 x 30 um left a ragged last row. It is 21 plates of 30 x 32 um (40.7 pF at tt).

## Benches on the extraction

- **Gamma and bit-weight benches five times slower than needed.** A transient step of 50 ps also caps the largest step, and on the extracted array the gamma bench took 3.4 minutes at tt. With 0.5 ns the static levels that the benches read agree to 1 uV and the bench takes 40 s.
- **One trim code a run.** ngspice's `alterparam` takes one parameter a call, and a new `tran` hides the vectors of the one before, so the array's gamma bench sets each trim bit on its own line and prints each run's figures at once.
- **CI at 45 minutes, above its 30 minute aim.** The record on the extracted array took 647 to 803 s of CPU a corner with eight runs side by side, against about 210 s on the schematic, and CI runs it fifteen times (five corners, three mismatch seeds at tt, the mirrored record and the fallback record at five corners). Putting the array's or the drivers' schematic back into one such deck, run by hand, took off 22% and 15% of its CPU time, so neither cell alone accounts for it. The figure stays recorded as a benchmark.
