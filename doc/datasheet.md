<!-- Written by whinchat/datasheet.py (make datasheet) from doc/figures.csv and the error model; do not edit. -->

# whinchat datasheet

whinchat is a 10-bit, 2 MS/s differential predictive SAR ADC on SKY130. Each conversion presets a 10-bit subtraction array to 2D(n-1) - D(n-2), resolves the prediction error with six decisions on an error array behind a bridge capacitor, and falls back to a full ten-step search when the error leaves the window of ±20 codes. A 4-bit trim on each bridge node sets the bridge ratio gamma, and the error model chooses the trim code from gamma measured on the extracted array.

Every figure below comes from one sign-off run of commit 37fb3b4b00ef: `signoff run` on signoff/whinchat.toml (OPEN), signoff/cdac.toml (PASS), signoff/crossings.toml (OPEN), signoff/frontend.toml (PASS), whose figures are kept in doc/figures.csv, or from the make target that the section names. The column From says whether a figure comes from the model, a schematic or the extraction. Extraction means the C-only extraction of all four drawn analog leaves (sampling switches, DAC array, DAC drivers and comparator), with the core's own wires estimated from its floorplan and the kit's interface cells as schematics. The model figures come from the error model with its parameters from block runs on that extraction at the same corner and mismatch sample.

## Key parameters

Min and max are over every corner and mismatch sample that the figure names; typ is tt without mismatch, or the mean over tt's mismatch samples where the figure is a mismatch figure.

| Parameter | Min | Typ | Max | Unit | Conditions | From |
|---|---|---|---|---|---|---|
| Resolution |  | 10 |  | bit |  | design |
| Conversion rate |  | 2 |  | MS/s | 48 MHz clock, 24 cycles a conversion | design |
| Analog supply vdd | 1.7 | 1.8 | 1.9 | V | the specification's 5 corners | specification |
| Temperature | -40 | 27 | 85 | °C |  | specification |
| Full scale, differential |  | 3.2 |  | Vpp | 2 x vrefp, nominal | design |
| Clip level, differential | 2.97 | 2.99 | 3.00 | Vpp | a x 3.2 Vpp from the record's gain, 5 corners | extraction |
| Analog power, upper half | 25.6 | 29.1 | 33.6 | uW | record, 60 kHz at -1 dBFS, 5 corners | extraction |
| Analog power, lower half |  | 43.8 |  | uW | mirrored record, tt | extraction |
| Analog power, worst static level |  | 54.5 |  | uW | tt, -0.18 V (code 450) of 17 levels | extraction |
| SNDR, model | 60.6 | 61.0 | 61.3 | dB | -1 dBFS at 94.97 kHz after trim, 16 runs over 5 corners and their seeds | model |
| SNDR, transistors |  | 60.0 |  | dB | tt, 128 samples at -1 dBFS, 78.12 kHz | extraction |
| SFDR, model | 79.0 | 85.1 | 85.9 | dB | as SNDR, model | model |
| SFDR, transistors |  | 71.4 |  | dB | as SNDR, transistors | extraction |
| Comparator offset | -16.9 | -0.9 | 15.8 | mV | tt, 30 seeds, sigma 7.3 mV | extraction |
| Core area |  | 0.0888 |  | mm² | the four analog leaves as placed in the floorplan | layout |

## Specification

Rows of the specification, worst over every corner and mismatch sample that the row names.

| Row | Limit | Worst value | Where | From | Bench | Status |
|---|---|---|---|---|---|---|
| record_typical | at most 2 LSB | 0.5024 LSB | tt | extraction | record | met |
| record_corners | at most 4 LSB | 0.5024 LSB | tt | extraction | record | met |
| model_agreement | at most 1 LSB | 1 LSB | tt | model against extraction | record | met |
| analog_power | at most 60 uW | 29.14 uW | tt | extraction | record | met |
| analog_power_stretch | at most 30 uW | 29.14 uW | tt | extraction | record | stretch, met |
| switch_linearity | at most 0.15 LSB | 0.0131 LSB | ff_cold | extraction | switch | met |
| gamma_untrimmed | at most 4 % | 1.135 % | ss_cold | extraction | gamma | met |
| gamma_trimmed | at most 0.5 % | 0.1277 % | tt | extraction | gamma | met |
| model_sndr | at least 57 dB | 60.58 dB | ff_hot sample 1 | model | model | met |
| model_sfdr | at least 68 dB | 79.03 dB | ff_cold sample 1 | model | model | met |
| model_sndr_stretch | at least 60 dB | 60.58 dB | ff_hot sample 1 | model | model | stretch, met |
| logic_bench | at most 0 | 0 | tt | RTL | logic | met |
| logic_conversions | at least 1000 | 3196 | tt | RTL | logic | met |
| logic_reset | at most 0 | 0 | tt | RTL | logic | met |
| flow_slack_slow | at least 0 ns | 0.0869 ns | tt | routed layout | flow | met |
| flow_slack_fast | at least 0 ns | 0.1324 ns | tt | routed layout | flow | met |
| flow_violations | at most 0 | 0 | tt | routed layout | flow | met |

## Project rows

Rows that the project holds beside the specification's, on the blocks, the mirrored record, the array and drivers alone (cdac), the crossed corners (crossings) and the drawn switch pair and comparator alone (frontend).

| Row | Limit | Worst value | Where | From | Bench | Status |
|---|---|---|---|---|---|---|
| fallback_record | at most 2 LSB | 0.4153 LSB | ff_cold | extraction | fallback | met |
| fallback_exercised | at least 2 | 2 | tt | extraction | fallback | met |
| mirror_record | at most 2 LSB | 0.5022 LSB | tt | extraction | record_mirror | met |
| mirror_power | at most 60 uW | 43.76 uW | tt | extraction | record_mirror | met |
| mirror_power_stretch | at most 30 uW | 43.76 uW | tt | extraction | record_mirror | stretch, missed |
| record_calibrate_code | at most 2 LSB | 0.5023 LSB | tt | extraction | record_calibrate | met |
| record_calibrate_residual | at most 2 LSB | 0.0166 LSB | tt | extraction | record_calibrate | met |
| record_mismatch | at most 2 LSB | 0.503 LSB | tt sample 3 | extraction | record | met |
| bit_weight | at most 0.25 LSB | 0.1112 LSB | ff_cold | extraction | bit_weight | met |
| bridge_leak | at most 0.1 LSB | 0.00883 LSB | ff_cold | extraction | bridge_leak | met |
| trim_step_max | at most 0.6 % | 0.587 % | ss_cold | extraction | gamma | met |
| trim_step_min | at least 0.45 % | 0.5198 % | ff_hot | extraction | gamma | met |
| trim_reach_up | at least 4 % | 4.511 % | ff_hot | extraction | gamma | met |
| trim_reach_down | at least 4 % | 3.638 % | ff_hot | extraction | gamma | missed, pending |
| switch_stress | at most 1.95 V | 1.912 V | ff_cold | extraction | switch | met |
| comparator_decision | at most 6 ns | 1.838 ns | ss_cold | extraction | comparator | met |
| comparator_wrong_decisions | at most 0 | 0 | tt | extraction | comparator | met |
| comparator_noise | at most 450 uV | 372.2 uV | ff_hot | extraction | comparator_noise | met |
| switch_linearity_mismatch | at most 0.15 LSB | 0.0131 LSB | ff_cold sample 1 | extraction | switch | met |
| switch_stress_mismatch | at most 1.95 V | 1.92 V | ff_cold sample 1 | extraction | switch | met |
| gamma_untrimmed_mismatch | at most 4 % | 1.193 % | ss_cold sample 1 | extraction | gamma | met |
| comparator_offset | -30 to 30 mV | -16.93 mV | tt sample 23 | extraction | comparator_offset | met |
| comparator_offset_3sigma | -30 to 30 mV | 20.91 mV | tt, 3sigma of 30 samples | extraction | comparator_offset | met |
| flow_cells | at most 1151 | 1341 | tt | routed layout | flow | missed, pending |
| calibration_settle | at most 400000 conversions | 1.966e+05 conversions | tt sample 1 | model | model | met |
| calibration_gamma | at most 0.5 % | 0.188 % | tt sample 1 | model | model | met |
| calibration_estimate | at most 0.1 % | 0.1191 % | ff_hot sample 1 | model | model | missed, pending |
| calibration_spread | at most 0.05 % | 0.0252 % | ff_hot sample 2 | model | model | met |
| calibration_static_moves | at most 0 | 0 | tt sample 1 | model | model | met |
| calibration_sndr | at least 57 dB | 60.65 dB | ff_hot sample 1 | model | model | met |
| calibration_sfdr | at least 68 dB | 81.36 dB | ff_cold sample 1 | model | model | met |
| model_sndr_typical | at least 57 dB | 61.01 dB | tt | model | model | met |

The drawn cells alone, in signoff/cdac.toml:

| Row | Limit | Worst value | Where | From | Bench | Status |
|---|---|---|---|---|---|---|
| gamma_array | at most 4 % | 1.135 % | ff_hot | extraction | array_gamma | met |
| msb_settling | at most 8.5 ns | 7.184 ns | ss_cold, of tt, ss_cold and ff_hot, not run at ss_hot and ff_cold; extracted drivers into 512 ideal units against AC ground | extracted drivers | driver_settling | met |

The block benches at the crossed corners, in signoff/crossings.toml:

| Row | Limit | Worst value | Where | From | Bench | Status |
|---|---|---|---|---|---|---|
| switch_linearity | at most 0.15 LSB | 0.0099 LSB | ss_cold_passives_low | extraction | switch | met |
| switch_stress | at most 1.95 V | 1.921 V | ss_cold_high_supply | extraction | switch | met |
| gamma_untrimmed | at most 4 % | 1.155 % | ff_hot_passives_high | extraction | gamma | met |
| trim_step_max | at most 0.6 % | 0.59 % | ff_hot_passives_high | extraction | gamma | met |
| trim_step_min | at least 0.45 % | 0.5167 % | ss_cold_passives_low | extraction | gamma | met |
| trim_reach_up | at least 4 % | 4.483 % | ss_cold_passives_low | extraction | gamma | met |
| trim_reach_down | at least 4 % | 3.616 % | ss_cold_passives_low | extraction | gamma | missed, pending |
| comparator_decision | at most 6 ns | 1.761 ns | fs_cold | extraction | comparator | met |
| comparator_wrong_decisions | at most 0 | 0 | ff_hot_low_supply | extraction | comparator | met |
| comparator_noise | at most 450 uV | 361.4 uV | ff_hot_low_supply | extraction | comparator_noise | met |

The drawn switch pair and comparator alone, in signoff/frontend.toml:

| Row | Limit | Worst value | Where | From | Bench | Status |
|---|---|---|---|---|---|---|
| switch_alone_linearity | at most 0.15 LSB | 0.0106 LSB | ff_hot | extraction | switch_alone | met |
| switch_alone_stress | at most 1.95 V | 1.924 V | ff_hot | extraction | switch_alone | met |
| comparator_alone_decision | at most 6 ns | 1.846 ns | ss_cold | extraction | comparator_alone | met |

## Input range

The converter's own full scale is a x 3.2 Vpp differential, where a is the subtraction array's share of the top plate. The record reads a from its gain at every corner (extraction), and the model's block runs read it from the bit weights.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a, record | 0.934 | 0.938 | 0.938 | 0.928 | 0.928 |
| a, model block runs | 0.934 | 0.939 | 0.939 | 0.928 | 0.928 |
| Clip level, Vpp | 2.99 | 3.00 | 3.00 | 2.97 | 2.97 |
| Lowest model code | 23 to 26 | 25 to 28 | 26 to 28 | 20 to 22 | 20 to 22 |
| Highest model code | 1000 to 1003 | 997 to 1000 | 998 to 1000 | 1003 to 1006 | 1004 to 1006 |

The model's codes are the lowest and the highest of the 95 kHz record. An input beyond the clip level gives code 0 or 1023.

An input step that leaves the input more than about 550 codes from its preset gives one wrong code. The preset then drives a top plate beyond the rails, where the off sampling switch conducts, and the comparator's input pair and the switch see more than 1.95 V until the full search starts. Tones below 100 kHz within full scale stay far from this.

## Power

Analog supply and reference power at tt and 1.8 V over 96 cycles of the 60 kHz record, control logic excluded (extraction). A code below mid clears the MSB that track set, so the lower half of the range draws more reference charge, and the power of the converter is the larger figure.

| Half of the range | Bench | Codes | Power |
|---|---|---|---|
| Upper | record | 737, 815, 881, 934 | 29.1 uW |
| Lower | record_mirror | 286, 208, 142, 89 | 43.8 uW |

The converter draws 43.8 uW on the records, against the specification's 60 uW and its 30 uW stretch.

`make power-sweep` ran the record with static inputs at 17 levels across the range at tt on commit 49d08ac482cf (extraction). Each figure is the analog supply and reference power over the record's four conversions, the first two of which are full searches.

| Differential input | Mean code | Power |
|---|---|---|
| -1.44 V | 19.0 | 39.2 uW |
| -1.26 V | 81.0 | 42.5 uW |
| -1.08 V | 142.0 | 44.9 uW |
| -0.90 V | 204.0 | 47.2 uW |
| -0.72 V | 265.2 | 49.7 uW |
| -0.54 V | 327.0 | 51.5 uW |
| -0.36 V | 388.5 | 53.1 uW |
| -0.18 V | 450.0 | 54.5 uW |
| +0.00 V | 511.8 | 49.2 uW |
| +0.18 V | 573.0 | 26.8 uW |
| +0.36 V | 635.0 | 27.6 uW |
| +0.54 V | 696.5 | 28.2 uW |
| +0.72 V | 758.0 | 28.4 uW |
| +0.90 V | 819.5 | 28.4 uW |
| +1.08 V | 881.0 | 28.4 uW |
| +1.26 V | 943.0 | 27.8 uW |
| +1.44 V | 1004.0 | 27.2 uW |

The worst level is -0.18 V (code 450), at 54.5 uW.

![Power across the range](power_curve.png)

## Bridge ratio and trim

gamma is measured on the extracted array at code 8, the model chooses the trim code whose gamma lies nearest 1, and gamma is measured again at that code (gamma bench).

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gamma at code 8 | 1.0009 to 1.0019 | 1.0110 to 1.0119 | 1.0109 to 1.0119 | 0.9885 to 0.9894 | 0.9884 to 0.9894 |
| Trim code, gamma bench | 8 | 10 | 10 | 6 | 6 |
| gamma after trim | 1.0009 to 1.0019 | 0.9997 to 1.0006 | 0.9997 to 1.0006 | 0.9993 to 1.0002 | 0.9992 to 1.0001 |
| Trim code, model bench | 8 | 10 | 10 | 6 | 6 |
| Reach of code 0 | +4.6% | +4.7% | +4.7% | +4.5% | +4.5% |
| Reach of code 15 | -3.7% | -3.8% | -3.8% | -3.6% | -3.6% |

Mismatch samples show a range. The reach is gamma at code 0 or 15 against gamma at code 8, from the measured codes 0, 1, 2, 4 and 8, because 1/gamma is linear in the trim capacitance. A trim step lowers gamma by about 0.58% at tt.

Design review R8 asks whether the trim reaches far enough. `make trim-reach` redraws the bridge with 57 and 63 units in a copy and runs the gamma bench on each extraction (run on commit 37fb3b4b00ef):

| Bridge units | Corner | gamma at code 8 | Trim code | gamma after trim | Error after trim |
|---|---|---|---|---|---|
| 57 | tt | 0.9646 | 2 | 0.9981 | 0.19% |
| 57 | ss_cold | 0.9741 | 3 | 1.0026 | 0.26% |
| 57 | ff_hot | 0.9527 | 0 | 0.9962 | 0.38% |
| 63 | tt | 1.0390 | 15 | 1.0008 | 0.08% |
| 63 | ss_cold | 1.0492 | 15 | 1.0099 | 0.99% |
| 63 | ff_hot | 1.0264 | 13 | 0.9997 | 0.03% |

The trim misses 0.5% only where gamma at code 8 lies beyond its reach, with 63 units at ss_cold (gamma 1.049 at code 8, 0.99% left at code 15).

## Calibration

With calibrate high, the control estimates gamma in the background and sets the trim itself. Every 16th predicted conversion is a calibration conversion, whose dithered preset spreads the error E across the window and whose full search gives D_f, and an LMS fit of y = D_f - S against E gives the estimate g. The trim follows g towards its target of 1 - 0.19%, where the bridge ratio of the gamma bench comes nearest 1, first in an acquisition stage and then in a tracking stage that tries the neighbouring code once and holds the better.

The model bench runs the calibration from reset at every corner and mismatch sample after its own record: trim pins at 0 and at 15, each with a -1 dBFS tone at 1, 60 and 95 kHz until the trim has held through two tracking intervals, then 65,600 conversions of a static input, then the 95 kHz record with calibrate high. Each figure is the worst of the six runs (model).

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Conversions to a settled trim | 196,596 | 196,596 | 196,596 | 196,596 | 196,596 |
| \|gamma - 1\| at the settled code, % | 0.09 to 0.19 | 0.02 to 0.07 | 0.03 to 0.06 | 0.01 to 0.07 | 0.01 to 0.08 |
| Mean estimate against gamma_ls, % | 0.031 to 0.066 | 0.042 to 0.054 | 0.034 to 0.067 | 0.035 to 0.091 | 0.049 to 0.119 |
| Spread of the estimate, % | 0.015 to 0.023 | 0.010 to 0.025 | 0.009 to 0.018 | 0.010 to 0.018 | 0.010 to 0.025 |
| Trim moves at a static input | 0 | 0 | 0 | 0 | 0 |
| SNDR with calibrate high, dB | 61.0 to 61.1 | 61.2 to 61.3 | 60.9 to 61.0 | 61.0 to 61.1 | 60.6 to 60.7 |
| SFDR with calibrate high, dB | 81.8 to 85.5 | 84.2 to 85.3 | 82.5 to 85.1 | 81.4 to 84.9 | 82.6 to 84.3 |

The settle count runs from reset to the last trim change. The estimate is judged against gamma_ls, the least-squares ratio of the bit-weight run's error elements to their nominal weights over the E that updated g, because the LMS weighs each element by how often it is kept and so settles below the gamma runs' ratio (design review F2).

The plot rebuilds the model from the figures that the model bench printed at the sample with the longest settle (ff_cold_sample_1) and repeats its slowest run, from trim pins 0 with the 1 kHz tone. The dotted line marks the last trim change.

![Estimate and trim code from reset](calibration.png)

The trim's step from each code to the next, in % of gamma at the lower code, comes from gamma at codes 0, 1, 2, 4 and 8 of the model bench's gamma runs (extraction), because 1/gamma is linear in the trim capacitance. Mismatch samples show a range.

| Codes | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 to 1 | 0.58 | 0.59 | 0.58 to 0.59 | 0.56 | 0.56 |
| 1 to 2 | 0.57 | 0.58 | 0.58 | 0.55 to 0.56 | 0.55 to 0.56 |
| 2 to 3 | 0.57 | 0.58 | 0.58 | 0.56 | 0.56 |
| 3 to 4 | 0.56 | 0.57 | 0.57 | 0.54 to 0.55 | 0.54 to 0.55 |
| 4 to 5 | 0.56 | 0.57 | 0.57 | 0.55 | 0.55 |
| 5 to 6 | 0.56 | 0.57 | 0.57 | 0.54 to 0.55 | 0.54 to 0.55 |
| 6 to 7 | 0.56 | 0.57 | 0.56 to 0.57 | 0.54 | 0.54 |
| 7 to 8 | 0.55 to 0.56 | 0.56 to 0.57 | 0.56 to 0.57 | 0.54 to 0.55 | 0.54 |
| 8 to 9 | 0.55 | 0.56 | 0.56 | 0.54 | 0.54 |
| 9 to 10 | 0.54 to 0.55 | 0.55 to 0.56 | 0.55 to 0.56 | 0.53 | 0.53 |
| 10 to 11 | 0.54 to 0.55 | 0.55 | 0.55 | 0.53 | 0.53 |
| 11 to 12 | 0.53 to 0.54 | 0.54 to 0.55 | 0.54 to 0.55 | 0.52 to 0.53 | 0.52 to 0.53 |
| 12 to 13 | 0.54 | 0.55 | 0.55 | 0.53 | 0.53 |
| 13 to 14 | 0.53 to 0.54 | 0.54 | 0.54 | 0.52 | 0.52 |
| 14 to 15 | 0.53 | 0.54 | 0.54 | 0.52 | 0.52 |

## Error model

The model runs the control's search over the sampled input, with the switch's transfer and aperture, kT/C, each bit's and error element's weight, gamma at the trim code, and the comparator's offset and noise. The model leaves the DAC's settling out. The comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis. The model is compared with the transistors on the record's own samples at the nominal corners (model_agreement). At a mismatch sample the block runs, being decks of their own, draw other mismatch than the record, so no comparison is made there. The plots below rebuild the model from the figures that the model bench printed at the sample of the lowest SNDR (ff_hot_sample_1).

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| SNDR, dB | 61.0 to 61.1 | 61.2 to 61.3 | 60.9 to 61.0 | 61.0 to 61.1 | 60.6 to 60.8 |
| SFDR, dB | 79.8 to 85.9 | 84.6 to 85.7 | 82.4 to 85.4 | 79.0 to 85.0 | 80.5 to 84.7 |
| Comparator noise estimate, uV | 279 | 196 | 292 | 255 | 372 |
| kT/C, uV | 43 | 34 | 42 | 43 | 53 |

![Spectrum](model_spectrum.png)

![DNL and INL](model_linearity.png)

![SNDR against frequency and level](model_sndr.png)

DNL lies within ±0.22 LSB and INL within ±0.18 LSB at that sample. Above the clip level SNDR falls, because the codes saturate.

## Spectrum on transistors

`make spectrum` ran on commit 49d08ac482cf: 128 samples of a coherent -1 dBFS tone of 5 cycles (78.125 kHz) at tt on the core with all four leaves extracted, as 8 chunks of 16 consecutive samples, each converted from its own reset with the control in Verilator. The first two conversions of each chunk are full searches, as after any reset. The model converts the same samples, each chunk from a reset, with its parameters from block runs at tt made by the first chunk, and noise off. A 128-sample record resolves SNDR only to its few bins, so these figures show agreement with the model rather than the converter's noise floor, which the model's 8192-sample records give.

| Figure | Transistors | Model |
|---|---|---|
| SNDR | 59.97 dB | 60.49 dB |
| SFDR | 71.36 dB | 70.01 dB |
| Codes within 1 LSB of the other | 128 of 128 | |
| Largest code difference | 1 LSB | |

![Spectrum on transistors and in the model](transistor_spectrum.png)

## Stability and start-up

The design has no feedback amplifier and no self-biased block, so no stability or start-up row applies. The bootstrapped switches start in the record's first conversion after the supply ramp.

## Layout

All four analog leaves are drawn, and each passes DRC (KLayout's deck and Magic's full rules) and LVS in its configuration. The core picture places them as in the floorplan (whinchat/floorplan.py), from which the core's own wires are estimated.

| Leaf | Configuration | Area |
|---|---|---|
| sampling_switch | frontend | 1,100 um² |
| comparator | frontend | 201 um² |
| cdac_array | cdac | 26,074 um² |
| dac_drivers | cdac | 33,966 um² |
| core, with route channels | floorplan | 88,768 um² (288.6 x 307.5 um) |

| Core wire | Length | Capacitance to vss |
|---|---|---|
| topp | 20.4 um | 1.55 fF |
| topn | 20.4 um | 1.55 fF |
| comp_clk | 494.0 um | 42.34 fF |
| dec | 480.8 um | 41.20 fF |
| sample | 674.0 um | 57.76 fF |

![The four leaves placed as in the floorplan](core_layout.png)
