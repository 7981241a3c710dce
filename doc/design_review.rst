Design review
=============

The plan was read by reviewers who had no part in it and who worked concrete cases through it. A second
reading of the plan and the specification added cases S1 and S2. The first landing was then read with its waveforms
(cases V1 to V7), and the plan for the drawn core against the kit's rule decks and generators (cases W1 to
W5). The converter that landed with every row met was read again and measured (cases G1 to G4), and the plan for the calibration mode was read
with behavioural scripts of the control's search (cases F1 to F6), and the documents against the extracted core (case D1). Each row gives the failing case, its severity, the fix that the design
carries, and the bench or run that covers it in this project. Rows R1 to W5 quote one run of CI from a clean clone
of 381f700, on the extracted array and drivers with the switches and comparator as schematics. Rows G1, G2 and G4 quote
the run of CI of 49d08ac, with all four analog leaves extracted, and the make targets that they name. Model
figures come from the error model with its parameters from block runs on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A unit group written with the kit's mult alone simulates as one unit, and LVS sees one device
       against many.
     - critical
     - Every group in cells/cdac_array.spice carries m and mult alike.
     - LVS of cdac_array in signoff/cdac.toml matches the drawn units, each its own device, against the
       cell's m and mult groups. The bit-weight bench reads every bit within 0.11 LSB of its weight at
       every corner. Over three mismatch seeds at each corner the model bench reads bit 9 between
       511.97 and 512.04 LSB.
   * - R2
     - MIM moves with the cap corner and wiring does not, so a and gamma move, and a -1 dBFS tone
       clipped at ff.
     - major
     - 1.2 um unit, Cb centred between cap low and cap high, non-MIM top-plate load held under 140 fF
       (about 70 fF estimated).
     - The record prints a at every corner: 0.928 at ff to 0.943 at ss on the extraction, with 109 fF of
       non-MIM top-plate capacitance a side. The gamma bench runs at every corner. The model's -1 dBFS
       95 kHz records reach codes 13 to 1005 over every corner and seed.
   * - R3
     - The model needs a to 0.05%, and the netlist's capacitors omit device capacitance on the top
       plate.
     - major
     - The model reads a and the switch transfer from block runs on the loaded top plate.
     - model_agreement at every corner: the model agrees on all four codes of the record at four corners
       and differs by 1 LSB on one code at ss_hot, where the sample lies 0.07 LSB from a transition.
       The tests of the transfer, aperture and kT/C readings on waveforms of known answer. The
       comparison is made at the nominal corners only, because each deck draws its own mismatch.
   * - R4
     - A power window that starts with the supply ramp counts the charging of the decoupling.
     - major
     - Supplies ramp with rst_n low and settle for 1 us, and the window is exactly 96 cycles from the
       edge that starts conversion 1's track.
     - analog_power at tt (27.5 uW on the extraction), and the tests of the power measurement on a known
       load. On the schematic, the record's deck rerun once by hand at tt with the decoupling doubled to
       80 pF gave 23.34 uW against 23.32 uW.
   * - R5
     - After reset the preset is invalid and drives a top plate below ground, and a large step does the
       same.
     - major
     - The first two conversions after reset, and the two after a miss of more than 300 codes, hold the
       DAC at mid code with comp_en low and run the full search.
     - The record and the fallback record print the lowest and highest top-plate voltage at every
       corner. The logic bench (logic_bench, 0 failures in 1180 conversions) runs the reset sequence
       with five resets in mid-conversion, full-scale steps both ways and steps of 300 and 301 codes,
       each checked against the model's search, which recovers by the next conversion.
   * - R6
     - The bootstrap's gate pull-down sees more than 1.95 V at 1.6 V input.
     - major
     - Double-cascoded pull-down, and the rule restated for Vgs, Vgd and Vds of every device.
     - The row switch_stress holds the largest Vgs, Vgd or Vds of every device over the whole run to
       1.95 V: 1.919 V at worst (ff_cold), 1.927 V with mismatch, 1.933 V at the crossed corners (V1).
   * - R7
     - A bridge node touching only capacitor plates makes the operating point singular.
     - minor
     - A switch holds each bridge node during track (S1 sets which rail).
     - The record, fallback, gamma and bit-weight benches run without a singular matrix at every
       corner.
   * - R8
     - An open trim switch still adds its junction, so the steps below code 8 shrink.
     - minor
     - Each trim switch and its line load scale with the bit, so an open bit's capacitance is binary too
       (G3).
     - See G3.
   * - R9
     - dvalid pulsed only when dout changed, so a DC input stopped the host's samples.
     - minor
     - dvalid is high for one cycle at the end of every conversion.
     - The logic bench's DC case (100 conversions) counts exactly one dvalid a conversion, and a missing or
       extra dvalid counts as a failure in every case. The co-simulated control keeps dvalid inside (F1),
       so the record reads each code in its fixed result cycle.
   * - R10
     - The layout fault could not fail LVS in a configuration of kind models.
     - minor
     - The drawn leaves get signoff/cdac.toml of kind analog.
     - signoff/cdac.toml runs DRC, LVS and extraction of both drawn cells, and its fault entry, one trim
       capacitor left unconnected by a patch to layout/cdac.tcl, fails LVS.
   * - R11
     - The whole run is long, and the record must stay near 5 minutes a corner.
     - minor
     - The record runs 3.2 us with the clock started shortly before reset ends, and the planted switch
       fault aims at the short switch bench.
     - The record's CPU time is printed with every run (cpu_s). On the extraction it is 261 to 322 s a
       corner in a run of CI with eight runs side by side, within the 5 minute aim at four corners and
       above it at ss_cold (307 s) and at two of the three mismatch seeds (up to 322 s). The whole of CI
       took 33 minutes on 8 cores, above its 30 minute aim. The README records both as
       benchmarks. The planted faults aim at the switch, model and logic benches.
   * - S1
     - Error trials pull the topp-side error plates down from vrefp. A bridge node reset to vss went to
       about -1 V at E = 39, where its off switches conduct and codes are lost.
     - major
     - The p bridge node is reset to vrefp through a PMOS and its trim capacitors switch to vrefp
       through PMOS, so the node swings between about 0.5 and 1.8 V.
     - The fallback record (rows fallback_record and fallback_exercised) runs two saturated predictions
       with E = 39 and their full searches at every corner, with 0.37 LSB of code error at worst. It
       prints the bridge nodes' extremes: 1.83 V at the top, and -0.21 V at the bottom, where the n
       node is pulled down by a falling topn (V5).
   * - S2
     - The control's outputs and the half-cycle preset path had no timing. Routed, the control reaches
       its DAC outputs 1.8 to 2.5 ns after clk at the flow's slow corner, against the plan's 0.8 ns, and
       the last full-search decision ran into the history through the miss compare in one cycle
       (about 10 ns).
     - major
     - The SDC times the DAC outputs from the rising edge and the preset mask from the falling edge,
       and takes the decision 6 ns after the falling edge. The control's share of the high phase is
       2.6 ns, which leaves the DAC 7.8 ns before the decision. The miss is judged one cycle later.
       The record benches delay the control's outputs by the routed 2.51 ns.
     - flow_slack_slow 0.091 ns and flow_slack_fast 0.285 ns with a 5% derate, flow_violations 0. The
       record and the fallback record at every corner with the routed delays (0.37 LSB at worst).
   * - V1
     - In the first ns of track the bootstrap's bottom plate and control node dipped to about -0.3 V,
       and two devices reached 2.0 V gate-drain and 2.2 V drain-source at ff_cold. The stress figure
       left the first 5 ns of each track out.
     - major
     - The bottom plate is held at vss by one NMOS on the delayed sample_late_b until about 1 ns into
       track, so the gate charges from the boost capacitor first. A weak input NMOS lifts the bottom
       plate over 1.5 ns, so the gate never leads the top plate by more than the boost voltage, and the
       lower cascode is twice as wide.
     - switch_stress and switch_stress_mismatch at every corner: 1.919 V, and 1.927 V with mismatch,
       against 1.95 V. The same row at the crossed corners: 1.933 V (ff, 1.9 V, 85 C, passives high,
       1.952 V before the cascode was widened). The margin is thin, and most of it goes to the bench's
       own supply bounce.
   * - V2
     - The record's four codes all lie above mid code, where the DAC draws least, so the stated power
       held for half of the range.
     - major
     - A record at the mirrored phase (phase plus 180 degrees) runs at tt, and the README states the
       larger power.
     - mirror_record 0.12 LSB and mirror_power 42.1 uW at tt (codes 286, 209, 143, 90), against 27.5 uW
       above mid code. The stretch row of 30 uW is missed on the mirrored record.
   * - V3
     - The comparator benches had no row, and the noise estimate at ff_hot (432 uV) lay above the
       budget's 350 uV line.
     - minor
     - The noise budget in whinchat/sizing.py gives the comparator 450 uV, and the total stays at
       0.75 mV against 1.10 mV.
     - comparator_decision (1.29 ns at ss_cold against 6 ns), comparator_wrong_decisions (0) and
       comparator_noise, an estimate from .noise (432 uV at ff_hot against 450 uV), at every corner and
       the crossed corners. The offset bench gives 22.1, 10.1 and -6.8 mV over three seeds at tt, held
       to 30 mV by the range that it takes from the code. The pair's sizing for offset is not reviewed.
   * - V4
     - The core had no decoupling on vdd, and vdd fell to 1.706 V at tt while the comparator decided
       and the drivers switched.
     - minor
     - dac_drivers carries 10.9 pF of MIM from vdd to vss, drawn with it.
     - The record prints vdd's lowest value: 1.792 V at tt and 1.695 V at ss_cold.
   * - V5
     - The n bridge node rests at vss and falls to about -0.19 V when the codes lie near the bottom of
       the range, so its off reset switch and its junction leak.
     - minor
     - The charge lost is bounded rather than the rest level lifted.
     - The bridge_leak bench clears bit 9, which takes the n node to -0.18 V, holds it for the 400 ns of
       a conversion and restores it: 0.008 LSB of top-plate error at ff_hot against the project's row of
       0.1 LSB. It runs as a bench of its own, because the fallback record cannot separate a lost charge
       from its codes' own error. The fallback record prints the bridge nodes' extremes.
   * - V6
     - A unit-capacitance test could not fail, spice.values returned an earlier number when a later
       line of the same name read failed, and the switch bench named an absolute kit path.
     - minor
     - Each is mended.
     - The unit tests, run by make test in CI.
   * - V7
     - With a = 0.944 the converter clipped at 3.02 Vpp while the README stated 3.2 Vpp full scale.
     - minor
     - The README states the clip level at each corner.
     - The record prints a and clip_vpp at every corner: 2.97 Vpp at ff to 3.01 Vpp at ss.
   * - W1
     - A 2.1 um pitch broke the MIM and bottom-plate spacing rules at every column boundary.
     - major
     - 2.04 um along a shared strip, 2.68 um between columns of different nets and at the mixed
       column's splits.
     - DRC of cdac_array in signoff/cdac.toml: 0 errors in the KLayout deck and in Magic's full rules.
   * - W2
     - The kit's MIM generator raises a unit under 2 um to 2 um and adds a met4 pad beside it.
     - major
     - layout/cdac.tcl draws the 1.2 um unit and the trim capacitors itself and stops if their size is
       wrong. The generator serves the MOS devices and the drivers' decoupling.
     - LVS of cdac_array in signoff/cdac.toml.
   * - W3
     - Once the array is drawn, a fault patched into cells/cdac_array.spice is no longer simulated.
     - major
     - The redundant-element fault patches layout/cdac.tcl to draw err3 with 16 units in place of 32
       and rebuilds the GDS.
     - The fault entry in signoff/whinchat.toml: the model bench reads err3 at about 4.2 LSB from its
       bit-weight run and model_sndr falls to 48.1 to 48.4 dB at every corner and seed, against 57 dB.
   * - W4
     - Cb was centred for about 3 Cu of bridge-node parasitics, and Cx had no budget.
     - major
     - whinchat/sizing.py reads Cp, Cx and every group's overlap from the C-only extraction (make sizing)
       and re-chooses the bridge and the trim unit. With the binary trim (G3) it chose 60 units and a
       1.59 um trim unit.
     - Cp is 21.6 fF against 21.9 fF. Cx is 19.1 fF against 3 fF, over its line: it is met4 over met3
       inside the bridge units (0.32 fF a unit), which the sizing counts in the bridge. gamma_untrimmed
       reads 1.13% at worst (ss_cold) and 1.19% with mismatch in CI of 37fb3b4.
   * - W5
     - The bridge's met3 beside bit 9 made the MSB heavy, and a channel under the top plate made bits 0
       to 4 heavy, while a model with nominal weights would pass.
     - major
     - A vss dummy column each side of the bridge, a vss shield and guards around the mixed column's
       tracks, and openings in the top-plate met4 over its splits.
     - bit_weight at every corner: 0.109 LSB at worst (ff_cold) against 0.25 LSB, from 0.27 LSB before
       the guards. model_sfdr reads these weights: 80.5 dB at worst (tt, one of three seeds).
   * - G1
     - The same commit's CI took 87.5 minutes on a second 8-core machine against 33 on the first, and one
       more record bench at five corners would take it past 100 of its 120 minutes.
     - major
     - The redundant-element fault aims at model_sndr_typical, one model run at tt without mismatch, in
       place of model_sndr's fifteen. The record keeps ngspice's truncation-error tolerance of 7, which
       the co-simulated control's bridges had lowered to 1, and solves with KLU. .ci/run prints its wall
       and CPU minutes.
     - CI of 49d08ac took 62.4 minutes of wall time and 383.7 CPU-minutes on one 8-core machine, with
       all four configurations at SIGNOFF PASS. c37d361, before the front end was drawn, took 107.5
       minutes and 436 CPU-minutes on the same machine while other simulations shared it, and three of
       its record runs passed their time-out. With all four leaves extracted the record took 316 to 505
       s of CPU a run, against 741 s at tt with the tighter step control.
   * - G2
     - The offset was stated from three seeds; over 30 seeds at tt mean plus 3 sigma came within 1.3 mV
       of the 30 mV bound, before any offset from the drawing.
     - minor
     - comparator_offset runs 30 seeds at tt and comparator_offset_3sigma bounds the mean plus and minus
       3 sigma. The drawn comparator gives each drain node a copy of the other's wiring, so the drawing
       adds almost no offset (0.001 mV at tt on the extraction, without mismatch).
     - comparator_offset over 30 seeds at tt on the extraction: -16.9 to 15.8 mV, mean -0.9 mV, sigma
       7.3 mV. comparator_offset_3sigma: -22.7 to 20.9 mV, against 30 mV.
   * - G4
     - The stated lower-half power, 42.1 uW from the mirrored record, was not the worst: a static input
       at code 292 drew 48.6 uW at tt.
     - minor
     - ``make power-sweep`` runs the record at 17 static levels across the range at tt, and the README and
       the datasheet state the worst level with the curve.
     - ``make power-sweep`` on 49d08ac at tt (extraction): the worst of 17 static levels is -0.18 V, code
       450, at 54.5 uW, within 60 uW. The lower half climbs from 39.2 uW at code 19 to that level, and the
       upper half stays between 26.8 and 28.4 uW. The datasheet plots the curve.
   * - G3
     - The trim reached +4.8% and -3.6% from code 8, and the step from code 7 to 8 was about 0.8%,
       because every trim switch had the same junction.
     - major
     - Bit b of the trim has a switch 2^b times as wide as bit 0's and, on bits 1 to 3, a met3 load
       plate between vss sheets, so every open bit's capacitance and every step are binary. The trim
       unit is 1.59 um (6.0 fF) with 60 bridge units, the largest whose step stays under 0.6% at every
       cap corner.
     - The gamma bench prints every code's step and the reach either side of code 8, with rows on each
       (trim_step_max, trim_step_min, trim_reach_up, trim_reach_down) at every corner and at the
       crossed corners. In CI of 37fb3b4 every step lies within 0.520 to 0.587% at the five corners and 0.517 to
       0.590% at the crossed corners, and the reach is 4.51% above code 8 at worst (ff_hot) and 3.64 to
       3.78% below it (3.62% at ss_cold_passives_low). trim_reach_down is open in signoff/pending: with 1/gamma linear in the
       bridge node's capacitance, steps of at most 0.6% reach at most 3.87% in the seven codes below
       code 8. ``make trim-reach`` with 57 and 63 bridge units trims parts at gamma 0.965 and 1.039 at
       tt to 0.19% and 0.08%, and at ff_hot to 0.38% and 0.03%. With 63 units at ss_cold gamma is 1.049,
       beyond 4%, and code 15 leaves 0.99%.
   * - F1
     - Driving trim_code into the core takes the co-simulated output vector to 34 bits, and ngspice's
       shim wraps bits 32 and 33 onto bits 0 and 1.
     - major
     - The co-simulated wrapper drops dvalid and fallback and keeps 32 bits (sample, comp_en, sub, err,
       trim_code, dout). The record bench reads each code in its result cycle and fallback from comp_en
       in the full search's first cycle.
     - Every record bench runs on the 32-bit vector with the control's trim_code driving the core's
       trim. In CI of 37fb3b4 the record agrees with the model within 1 LSB at every
       corner.
   * - F2
     - The LMS weighs each error element by how often its E occurs, so g settles 0.09 to 0.19% below the
       gamma bench's ratio, and a 0.1% row against that ratio fails.
     - major
     - The estimate is judged against gamma_ls, the least-squares ratio of the bit-weight run's element
       weights to their nominal weights over the E that updated it. The trim aims g at 1 - 0.19%, the
       middle of the 0.09 to 0.29% that gamma_ls lies below the gamma bench's ratio, so that
       calibration_gamma keeps half a step plus 0.10% in the worst case.
     - calibration_estimate at every corner and seed (0.1% at most). In CI of 37fb3b4 the mean estimate lies within 0.091% of gamma_ls at
       14 of the 15 corners and seeds and 0.119% at ff_hot seed 1, which is open in signoff/pending
       (Design failures, Calibration). The spread is 0.025% at most (calibration_spread, 0.05%).
   * - F3
     - With unequal trim steps, a fixed band of half a step made the trim hunt between codes 7 and 8.
     - major
     - Binary steps (G3) and a decision in two stages: acquisition over 8,192 calibrations with a step of
       2^-16 and a move every 512 calibrations while |g - 1| exceeds 0.6%, then tracking with 2^-20 that
       moves while above 0.6%, tries the neighbouring code once within it, keeps the better and holds.
     - calibration_settle and calibration_gamma at every corner and seed, from trim pins 0 and 15 with
       tones at 1, 60 and 95 kHz. In CI of 37fb3b4 every part settles within 196,596 conversions and
       |gamma - 1| at the settled code is 0.19% at worst, against 0.56% at ff_hot with g aimed at 1 in
       CI of 3234230. The logic bench runs the decision with a short setting through
       moves, a return and a hold, bit for bit against the model.
   * - F4
     - The plan's calibration benches would have added about 50 CPU-minutes against a saving of about 20.
     - major
     - No trim-step record. The calibration runs sit in the model bench, which already makes the block runs
       that they need, the calibration record runs at tt only, and the logic bench runs the control with
       a short setting of its parameters.
     - CI's CPU-minutes against the run of c37d361 on the same machine type (436 CPU-minutes, shared and
       with three record time-outs). CI of 3234230 took 383.3 CPU-minutes and CI of 37fb3b4 433.5, on
       the 8-core machine of the README's run times. A rerun of c37d361 on that machine beside other work
       passed its record time-outs again, and its .ci/run prints no CPU-minutes.
   * - F5
     - The first calibration could have come at conversion 18, and the record's prediction errors of 10
       to 14 codes saturate E for a dither of -6 or less.
     - minor
     - The first predicted conversion after reset or a history clear is a calibration conversion, and the
       LFSR's seed (0xACE1) gives it a dither of -5.
     - record_calibrate at tt prints E, D_f and S of its third conversion, with rows on its code error and
       on |y - gamma E| (2 LSB each). In CI of 37fb3b4: S = 868, E = 13, D_f = 881, |y - gamma E| = 0.017 LSB, and a code
       error of 0.50 LSB.
   * - F6
     - A static input biases the estimate by its fraction of an LSB, by up to 1.6%.
     - major
     - The estimate steps only while the full-search codes of the current block of 64 calibrations, or of
       the block before it, span at least 2 codes.
     - calibration_static_moves (none) at every corner and seed, after settling, over 65,600 conversions of
       a static input. The model's tests hold a static input's estimate at exactly 1. In CI of 37fb3b4 no part moved its trim.
   * - D1
     - The documents called the conversion after a large step, and the DAC's settling before the decision, correct.
     - minor
     - The README and datasheet state both limits.
     - No bench steps the input on transistors or measures the drawn array's settling.
