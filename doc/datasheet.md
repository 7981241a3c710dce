<!-- Written by whinchat/datasheet.py (make datasheet) from doc/figures.csv and the error model; do not edit. -->

# whinchat datasheet

whinchat is a 10-bit, 2 MS/s differential predictive SAR ADC on SKY130. Each conversion presets a 10-bit subtraction array to 2D(n-1) - D(n-2), resolves the prediction error with six decisions on an error array behind a bridge capacitor, and falls back to a full ten-step search when the error leaves the window of ±20 codes. A 4-bit trim on each bridge node sets the bridge ratio gamma, and the error model chooses the trim code from gamma measured on the extracted array.

Every figure below comes from one sign-off run of commit 381f70034008: `signoff run` on signoff/whinchat.toml (PASS), signoff/cdac.toml (PASS), signoff/crossings.toml (PASS), whose figures are kept in doc/figures.csv. The column From says whether a figure comes from the model, the schematic or the extraction. Extraction means the C-only extraction of the drawn DAC array and drivers, with the sampling switches, the comparator and the interface cells as schematics. The model figures come from the error model with its parameters from block runs on that extraction at the same corner and mismatch sample.

## Specification

Rows of the specification, worst over every corner and mismatch sample that the row names.

| Row | Limit | Worst value | Where | From | Bench | Status |
|---|---|---|---|---|---|---|
| record_typical | at most 2 LSB | 0.1226 LSB | tt | extraction | record | met |
| record_corners | at most 4 LSB | 0.3688 LSB | ff_hot | extraction | record | met |
| model_agreement | at most 1 LSB | 1 LSB | ss_hot | model against extraction | record | met |
| analog_power | at most 60 uW | 27.46 uW | tt | extraction | record | met |
| analog_power_stretch | at most 30 uW | 27.46 uW | tt | extraction | record | stretch, met |
| switch_linearity | at most 0.15 LSB | 0.0115 LSB | ff_cold | extraction | switch | met |
| gamma_untrimmed | at most 4 % | 2.09 % | ff_hot | extraction | gamma | met |
| gamma_trimmed | at most 0.5 % | 0.1979 % | ff_hot | extraction | gamma | met |
| model_sndr | at least 57 dB | 60.35 dB | ff_hot sample 2 | model | model | met |
| model_sfdr | at least 68 dB | 80.55 dB | tt sample 3 | model | model | met |
| model_sndr_stretch | at least 60 dB | 60.35 dB | ff_hot sample 2 | model | model | stretch, met |
| logic_bench | at most 0 | 0 | tt | RTL | logic | met |
| logic_conversions | at least 1000 | 1180 | tt | RTL | logic | met |
| logic_reset | at most 0 | 0 | tt | RTL | logic | met |
| flow_slack_slow | at least 0 ns | 0.0914 ns | tt | routed layout | flow | met |
| flow_slack_fast | at least 0 ns | 0.2849 ns | tt | routed layout | flow | met |
| flow_violations | at most 0 | 0 | tt | routed layout | flow | met |

## Project rows

Rows that the project holds beside the specification's, on the blocks, the mirrored record, the drawn cells alone (cdac) and the crossed corners (crossings).

| Row | Limit | Worst value | Where | From | Bench | Status |
|---|---|---|---|---|---|---|
| fallback_record | at most 2 LSB | 0.3693 LSB | ff_hot | extraction | fallback | met |
| fallback_exercised | at least 2 | 2 | tt | extraction | fallback | met |
| mirror_record | at most 2 LSB | 0.1236 LSB | tt | extraction | record_mirror | met |
| mirror_power | at most 60 uW | 42.07 uW | tt | extraction | record_mirror | met |
| mirror_power_stretch | at most 30 uW | 42.07 uW | tt | extraction | record_mirror | stretch, missed |
| record_mismatch | at most 2 LSB | 0.2778 LSB | tt sample 3 | extraction | record | met |
| bit_weight | at most 0.25 LSB | 0.1094 LSB | ff_cold | extraction | bit_weight | met |
| bridge_leak | at most 0.1 LSB | 0.00813 LSB | ff_hot | extraction | bridge_leak | met |
| switch_stress | at most 1.95 V | 1.919 V | ff_cold | extraction | switch | met |
| comparator_decision | at most 6 ns | 1.289 ns | ss_cold | schematic | comparator | met |
| comparator_wrong_decisions | at most 0 | 0 | tt | schematic | comparator | met |
| comparator_noise | at most 450 uV | 431.6 uV | ff_hot | schematic | comparator_noise | met |
| switch_linearity_mismatch | at most 0.15 LSB | 0.0125 LSB | ff_cold sample 1 | extraction | switch | met |
| switch_stress_mismatch | at most 1.95 V | 1.927 V | ff_cold sample 2 | extraction | switch | met |
| gamma_untrimmed_mismatch | at most 4 % | 2.138 % | ff_hot sample 3 | extraction | gamma | met |
| comparator_offset | -30 to 30 mV | 22.08 mV | tt sample 1 | schematic | comparator_offset | met |
| comparator_offset_3sigma | -30 to 30 mV | | | | comparator_offset | not run |
| model_sndr_typical | at least 57 dB | | | | model | not run |

The drawn cells alone, in signoff/cdac.toml:

| Row | Limit | Worst value | Where | From | Bench | Status |
|---|---|---|---|---|---|---|
| gamma_array | at most 4 % | 2.099 % | ff_hot | extraction | array_gamma | met |
| msb_settling | at most 8.5 ns | 7.184 ns | ss_cold | extraction | driver_settling | met |

The block benches at the crossed corners, in signoff/crossings.toml:

| Row | Limit | Worst value | Where | From | Bench | Status |
|---|---|---|---|---|---|---|
| switch_linearity | at most 0.15 LSB | 0.01 LSB | ss_cold_passives_low | extraction | switch | met |
| switch_stress | at most 1.95 V | 1.933 V | ff_hot_passives_high | extraction | switch | met |
| gamma_untrimmed | at most 4 % | 2.107 % | ss_cold_passives_low | extraction | gamma | met |
| comparator_decision | at most 6 ns | 1.254 ns | fs_cold | schematic | comparator | met |
| comparator_wrong_decisions | at most 0 | 0 | ff_hot_low_supply | schematic | comparator | met |
| comparator_noise | at most 450 uV | 419.1 uV | ff_hot_low_supply | schematic | comparator_noise | met |

## Input range

The converter's own full scale is a x 3.2 Vpp differential, where a is the subtraction array's share of the top plate. The record reads a from its gain at every corner (extraction), and the model's block runs read it from the bit weights.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a, record | 0.938 | 0.943 | 0.938 | 0.928 | 0.930 |
| a, model block runs | 0.936 | 0.941 | 0.941 | 0.930 | 0.930 |
| Clip level, Vpp | 3.00 | 3.02 | 3.00 | 2.97 | 2.98 |
| Lowest model code | 17 to 26 | 19 to 28 | 19 to 29 | 13 to 23 | 13 to 24 |
| Highest model code | 992 to 1001 | 989 to 998 | 989 to 999 | 995 to 1004 | 994 to 1005 |

The model's codes are the lowest and the highest of the 95 kHz record. An input beyond the clip level gives code 0 or 1023.

## Power

Analog supply and reference power at tt and 1.8 V over 96 cycles of the 60 kHz record, control logic excluded (extraction). A code below mid clears the MSB that track set, so the lower half of the range draws more reference charge, and the power of the converter is the larger figure.

| Half of the range | Bench | Codes | Power |
|---|---|---|---|
| Upper | record | 737, 814, 880, 933 | 27.5 uW |
| Lower | record_mirror | 286, 209, 143, 90 | 42.1 uW |

The converter draws 42.1 uW, against the specification's 60 uW and its 30 uW stretch.

## Bridge ratio and trim

gamma is measured on the extracted array at code 8, the model chooses the trim code whose gamma lies nearest 1, and gamma is measured again at that code (gamma bench).

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gamma at code 8 | 0.9896 to 0.9901 | 0.9983 to 0.9987 | 0.9982 to 0.9987 | 0.9787 to 0.9792 | 0.9786 to 0.9791 |
| Trim code, gamma bench | 7 | 8 | 8 | 4 to 5 | 4 to 5 |
| gamma after trim | 0.9977 to 0.9982 | 0.9983 to 0.9987 | 0.9982 to 0.9987 | 0.9978 to 1.0024 | 0.9978 to 1.0023 |
| Trim code, model bench | 7 | 8 | 8 | 4 to 5 | 4 to 5 |
| Reach of code 0 | +4.8% | +4.8% | +4.8% | +4.8% | +4.8% |
| Reach of code 15 | -3.6% | -3.7% | -3.7% | -3.6% | -3.6% |

Mismatch samples show a range. The reach is gamma at code 0 or 15 against gamma at code 8, from the measured codes 0, 1, 2, 4 and 8, because 1/gamma is linear in the trim capacitance. A trim step lowers gamma by about 0.52% at tt.

Design review R8 asks whether the trim reaches far enough. `make trim-reach` redraws the bridge with 56 and 62 units in a copy and runs the gamma bench on each extraction:

| Bridge units | Corner | gamma at code 8 | Trim code | gamma after trim | Error after trim |
|---|---|---|---|---|---|
| 56 | tt | 0.9642 | 2 | 0.9998 | 0.02% |
| 56 | ss_cold | 0.9727 | 3 | 1.0030 | 0.30% |
| 56 | ff_hot | 0.9535 | 0 | 0.9997 | 0.03% |
| 62 | tt | 1.0401 | 15 | 1.0031 | 0.31% |
| 62 | ss_cold | 1.0491 | 15 | 1.0116 | 1.16% |
| 62 | ff_hot | 1.0286 | 13 | 1.0022 | 0.22% |

The trim misses 0.5% only where gamma at code 8 lies beyond its reach, with 62 units at ss_cold (gamma 1.049 at code 8, 1.16% left at code 15).

## Error model

The model runs the control's search over the sampled input, with the switch's transfer and aperture, kT/C, each bit's and error element's weight, gamma at the trim code, and the comparator's offset and noise. The comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis. The model is compared with the transistors on the record's own samples at the nominal corners (model_agreement). At a mismatch sample the block runs, being decks of their own, draw other mismatch than the record, so no comparison is made there. The plots below rebuild the model from the figures that the model bench printed at the sample of the lowest SNDR (ff_hot_sample_2).

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| SNDR, dB | 60.8 to 60.9 | 61.1 | 60.7 to 60.8 | 60.9 to 61.0 | 60.4 |
| SFDR, dB | 80.5 to 83.9 | 80.7 to 85.1 | 82.6 to 84.9 | 81.8 to 83.4 | 80.9 to 84.1 |
| Comparator noise estimate, uV | 319 | 219 | 341 | 286 | 432 |
| kT/C, uV | 43 | 34 | 42 | 43 | 53 |

![Spectrum](model_spectrum.png)

![DNL and INL](model_linearity.png)

![SNDR against frequency and level](model_sndr.png)

DNL lies within ±0.20 LSB and INL within ±0.17 LSB at that sample. Above the clip level SNDR falls, because the codes saturate.

## Stability and start-up

The design has no feedback amplifier and no self-biased block, so no stability or start-up row applies. The bootstrapped switches start in the record's first conversion after the supply ramp.

## Layout

cdac_array covers 26,048 um² and dac_drivers 33,966 um². Both pass DRC and LVS in signoff/cdac.toml.

![DAC array and drivers](cdac_layout.png)
