Design review
=============

The plan was read by reviewers who had no part in it and who worked concrete cases through it. A second
reading of the plan and the specification added case S1. Each row gives the failing case, its severity, the
fix that the design carries, and the bench or run that covers it in this project. A row whose cover is not
built yet says so.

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
     - The gamma bench compares 39 subtraction units with 39 L error units and reads 1.003 at tt. The
       record's codes follow the input with 0.25 LSB of error. LVS and the MSB's spread over mismatch
       samples are pending with the layout and the model.
   * - R2
     - MIM moves with the cap corner and wiring does not, so a and gamma move, and a -1 dBFS tone
       clipped at ff.
     - major
     - 1.2 um unit, Cb centred between cap low and cap high, non-MIM top-plate load held under 140 fF
       (about 70 fF estimated).
     - The record prints a at every corner, and the gamma bench runs at every corner. The peak code of
       the 95 kHz model record is pending with the model.
   * - R3
     - The model needs a to 0.05%, and the netlist's capacitors omit device capacitance on the top
       plate.
     - major
     - The model reads a and the switch transfer from block runs on the loaded top plate.
     - Pending with the model (model_agreement).
   * - R4
     - A power window that starts with the supply ramp counts the charging of the decoupling.
     - major
     - Supplies ramp with rst_n low and settle for 1 us, and the window is exactly 96 cycles from the
       edge that starts conversion 1's track.
     - analog_power at tt (23.3 uW), and the tests of the power measurement on a known load. The
       record's deck rerun once by hand at tt with the decoupling doubled to 80 pF gave 23.34 uW
       against 23.32 uW.
   * - R5
     - After reset the preset is invalid and drives a top plate below ground, and a large step does the
       same.
     - major
     - The first two conversions after reset, and the two after a miss of more than 300 codes, hold the
       DAC at mid code with comp_en low and run the full search.
     - The record and the fallback record print the lowest and highest top-plate voltage at every
       corner. The logic bench cases of reset and of a full-scale step are pending with the cocotb
       bench.
   * - R6
     - The bootstrap's gate pull-down sees more than 1.95 V at 1.6 V input.
     - major
     - Double-cascoded pull-down, and the rule restated for Vgs, Vgd and Vds of every device.
     - The switch bench prints the largest Vgs, Vgd and Vds of the bootstrap at every corner with a
       full-scale input: 1.93 V at worst (ff_cold). The first 5 ns of each track are left out of that
       figure. There the bottom plate and the boost PMOS's control node dip to about -0.3 V, and two
       devices reach 2.0 V gate-drain and 2.2 V drain-source at ff_cold. This is open and listed in
       signoff/pending.
   * - R7
     - A bridge node touching only capacitor plates makes the operating point singular.
     - minor
     - A switch holds each bridge node during track (S1 sets which rail).
     - The record, fallback and gamma benches run without a singular matrix at every corner.
   * - R8
     - An open trim switch still adds its junction, so the steps below code 8 shrink.
     - minor
     - The trim unit is sized for an on-minus-off step of 0.55% with a 0.6 fF junction.
     - The gamma bench prints the step of each trim bit (0.61% for the LSB at tt). The run with Cb
       altered for gamma of 0.96 and 1.04 is pending with the model's trim choice.
   * - R9
     - dvalid pulsed only when dout changed, so a DC input stopped the host's samples.
     - minor
     - dvalid is high for one cycle at the end of every conversion.
     - The record reads four dvalid pulses. The cocotb case with a DC input is pending with the logic
       bench.
   * - R10
     - The layout fault could not fail LVS in a configuration of kind models.
     - minor
     - The drawn leaves get signoff/cdac.toml of kind analog.
     - Pending with the layout.
   * - R11
     - The whole run is long, and the record must stay near 5 minutes a corner.
     - minor
     - The record runs 3.2 us with the clock started shortly before reset ends, and the planted switch
       fault aims at the short switch bench.
     - The record's CPU time is printed with every run (cpu_s): 198 to 237 s a corner in a run of CI
       from a clean clone, as the README states.
   * - S1
     - Error trials pull the topp-side error plates down from vrefp. A bridge node reset to vss went to
       about -1 V at E = 39, where its off switches conduct and codes are lost.
     - major
     - The p bridge node is reset to vrefp through a PMOS and its trim capacitors switch to vrefp
       through PMOS, so the node swings between about 0.5 and 1.8 V.
     - The fallback record (rows fallback_record and fallback_exercised) runs two saturated predictions
       with E = 39 and their full searches at every corner, with 0.52 LSB of code error at worst. It
       prints the bridge nodes' extremes: 1.79 V at the top, and -0.18 V at the bottom, where the n
       node is pulled down by a falling topn and its off reset switch starts to leak.
