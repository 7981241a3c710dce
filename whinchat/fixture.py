SUBTRACTION_BITS = [f"sub{bit}" for bit in range(9, -1, -1)]
ERROR_BITS = [f"err{bit}" for bit in range(5, -1, -1)]
TRIM_BITS = [f"trim{bit}" for bit in range(3, -1, -1)]

SUPPLIES = """
* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply supply_l 10
lsupply supply_l vdd 1n
vreference_p reference_p 0 {vref}
rreference_p reference_p reference_p_l 10
lreference_p reference_p_l vrefp 1n
vreference_n reference_n 0 0
rreference_n reference_n reference_n_l 10
lreference_n reference_n_l vrefn 1n
"""

ONE_TRACK = """
* INPUTS AT MID SCALE
vinput input 0 0.8
rinput_p input vinp 50
rinput_n input vinn 50

* TRACK, THEN HOLD
vsample sample_s 0 pulse(0 {vdd} 2n 0.2n 0.2n 98n 1)
rsample sample_s sample 50
vclock clock_s 0 0
rclock clock_s clock 50
"""

CIRCUIT = """
* CIRCUIT
xswitch_p vinp topp sample vdd 0 sampling_switch
xswitch_n vinn topn sample vdd 0 sampling_switch
xdrivers {drive}
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 vrefp vrefn vdd 0 dac_drivers
xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 ep5 ep4 ep3 ep2 ep1 ep0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 en5 en4 en3 en2 en1 en0 sample {trim} vrefp vdd 0 cdac_array
xcomparator topp topn clock decision vdd 0 comparator
"""


def source(name, waveform):
    """A logic input of the fixture: a source behind 50 ohm, as the bench conventions ask."""
    return f"v{name} {name}_s 0 {waveform}\nr{name} {name}_s {name} 50"


def circuit(inputs, stimulus=ONE_TRACK):
    """Supplies, stimulus and the four blocks; inputs names the net on each code and trim bit, top bit first.

    The stimulus drives vinp, vinn, sample and clock. The default holds the inputs at mid scale and tracks
    once, for 98 ns from 2 ns.
    """
    drive = " ".join(inputs[name] for name in SUBTRACTION_BITS + ERROR_BITS)
    trim = " ".join(inputs[name] for name in TRIM_BITS)
    return SUPPLIES + stimulus + CIRCUIT.format(drive=drive, trim=trim)
