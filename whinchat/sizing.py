import argparse
import dataclasses
import math
import re
import sys

from whinchat import extracted

BOLTZMANN = 1.380649e-23

# KIT FACTS (cap_mim_m3_1 in the combined sky130 models)
MIM_AREA_F = {"low": 1.78e-15, "typ": 2.00e-15, "high": 2.23e-15}  # per um2
MIM_EDGE_UM = {"low": 0.055, "typ": 0.15, "high": 0.245}  # added to w and l
MIM_MISMATCH_UM = 0.0047  # sigma of C / C times sqrt(area in um2)
MIM_LEAST_WIDTH_UM = 1.0

# CONVERTER
BITS = 10
CODES = 2 ** BITS
VREF = 1.6
FULL_SCALE = 2 * VREF  # differential, peak to peak
LSB = FULL_SCALE / CODES
ERROR_WEIGHTS = (16, 8, 8, 4, 2, 1)
SNDR_DB = 57.0
HOT_K = 273.15 + 85

# BUDGETS (differential rms at the input)
BUDGET = {
    "kT/C": 0.05e-3,
    "comparator noise": 0.45e-3,  # estimate from .noise, covers 0.372 mV at ff_hot
    "unit mismatch": 0.20e-3,
    "switch nonlinearity": 0.25e-3,
    "settling": 0.40e-3,
    "gamma after trim": 0.30e-3,
}
TOP_PARASITIC_MAX = 140e-15  # non-MIM capacitance of a top plate
ATTENUATION_MIN = 0.91
BRIDGE_PARASITIC_MAX_UNITS = 6  # Cp once drawn
BRIDGE_COUPLING_MAX = 3e-15  # Cx once drawn
TRIM_BITS = 4
# The step at code 0, the largest, at the worst cap corner. The gamma bench reads about 3% more than this model,
# because the error lines couple into the open trim plates, and gave 0.590% at worst against the 0.6% line.
TRIM_STEP_MOST = 0.0057
TRIM_STEP_LEAST = 0.0045
TRIM_CENTRE_CODE = 7.5

# COMPARATOR NOISE
# Input-referred rms, differential. These are estimates from .noise of the extracted latch linearised at the
# start of its evaluation (bench comparator_noise), not periodic noise, which ngspice cannot simulate.
COMPARATOR_NOISE_ESTIMATE = {
    "tt": 279e-6, "ss_cold": 196e-6, "ss_hot": 292e-6, "ff_cold": 255e-6, "ff_hot": 372e-6,
    "ff_hot_low_supply": 361e-6, "ss_cold_high_supply": 196e-6, "ss_cold_passives_low": 219e-6,
    "ff_hot_passives_high": 332e-6, "sf_cold": 224e-6, "fs_cold": 187e-6,
}
TRACK_TIME = 5 / 48e6

# ESTIMATES (schematic wire loads and junctions, until the array is drawn)
TOP_WIRE = 60e-15
SWITCH_DRAIN = 6e-15
COMPARATOR_GATE = 4e-15
BRIDGE_WIRE = 10e-15
RESET_JUNCTION = 0.6e-15
TRIM_OFF = 1.7e-15  # bit 0's open switch and line to vss, in series with its capacitor; bit b's is 2^b times it
TRIM_JUNCTION = 0.3e-15  # bit 0's switch junction, which a C-only extraction leaves to the device model


def unit_capacitance(width_um, corner="typ"):
    side = width_um + MIM_EDGE_UM[corner]
    return MIM_AREA_F[corner] * side * side


def unit_sigma(width_um):
    side = width_um + MIM_EDGE_UM["typ"]
    return MIM_MISMATCH_UM / side


def capacitance_for(value_f, corner="typ"):
    """Side of a square MIM capacitor of this value."""
    side = math.sqrt(value_f / MIM_AREA_F[corner])
    return side - MIM_EDGE_UM[corner]


def quantisation_rms():
    return LSB / math.sqrt(12)


def budget_total(budget=BUDGET):
    """Root sum of squares of the noise and error lines."""
    return math.sqrt(sum(value * value for value in budget.values()))


def noise_allowance():
    """What a 57 dB SNDR leaves beside quantisation, rms."""
    amplitude = FULL_SCALE / 2 * 10 ** (-1 / 20)
    total = amplitude / math.sqrt(2) / 10 ** (SNDR_DB / 20)
    return math.sqrt(total ** 2 - quantisation_rms() ** 2)


def mismatch_rms(width_um):
    """Input-referred rms error of random unit mismatch over a full-scale sine, both sides.

    Code D switches about D units of the array, so the error at D has a variance of D units; averaged over a
    sine's codes that is CODES / 2 units a side, and the two sides average.
    """
    return unit_sigma(width_um) * math.sqrt(CODES / 2) / math.sqrt(2) * LSB


@dataclasses.dataclass
class Parasitics:
    """Non-MIM capacitance around the bridge and the top plate, per side.

    The defaults are the schematic's estimates. From an extraction, each overlap is the coupling of a
    group's top to its own bottom plate outside the MIM, which adds to every unit of that group alike.
    """
    bridge_f: float = BRIDGE_WIRE  # Cp, to everything but the top plate, the error lines and trim plates
    coupling_f: float = 0.0  # Cx, bridge node to top plate
    subtraction_overlap_f: float = 0.0  # per unit
    reference_overlap_f: float = 0.0  # per unit of bits 5, 2, 1 and 0, which the gamma bench steps
    error_overlap_f: float = 0.0  # per unit
    trim_overlap_f: float = 0.0  # per trim unit
    trim_off_f: float = TRIM_OFF  # per trim unit, switch open
    top_f: float = TOP_WIRE  # top plate to vss and unrelated nets


@dataclasses.dataclass
class Array:
    unit_um: float
    enlargement: int
    bridge_units: int
    trim_unit_f: float
    parasitics: Parasitics = dataclasses.field(default_factory=Parasitics)

    @property
    def error_units(self):
        return sum(ERROR_WEIGHTS) * self.enlargement

    @property
    def bridge_parasitic_f(self):
        return self.parasitics.bridge_f + RESET_JUNCTION

    def trim_on(self, code, corner="typ"):
        """Trim capacitance that code adds to the bridge node.

        Bit b is 2^b units with 2^b times bit 0's switch and line, so an open bit's series capacitance, and with
        it every step, is binary.
        """
        side = capacitance_for(self.trim_unit_f)
        scale = unit_capacitance(side, corner) / self.trim_unit_f
        total = 0.0
        for bit in range(TRIM_BITS):
            part = (2 ** bit) * (self.trim_unit_f * scale + self.parasitics.trim_overlap_f)
            off = (2 ** bit) * self.parasitics.trim_off_f
            total += part if code >> bit & 1 else part * off / (part + off)
        return total

    def gamma(self, code=8, corner="typ"):
        """gamma = L (Cu + Co,err) / (Cu + Co,ref) (Cb + Cx) / (Cb + Cx + Cp + Cee + Ctrim)."""
        unit = unit_capacitance(self.unit_um, corner)
        extra = self.parasitics
        error_unit = unit + extra.error_overlap_f
        bridge = self.bridge_units * unit + extra.coupling_f
        node = bridge + self.bridge_parasitic_f + self.error_units * error_unit + self.trim_on(code, corner)
        return self.enlargement * error_unit / (unit + extra.reference_overlap_f) * bridge / node

    def step(self, code, corner="typ"):
        """Relative fall of gamma from code to code + 1."""
        return 1 - self.gamma(code + 1, corner) / self.gamma(code, corner)

    def reach(self, corner="typ"):
        """How far codes 0 and 15 move gamma up and down from code 8, as shares of it."""
        middle = self.gamma(8, corner)
        return self.gamma(0, corner) / middle - 1, 1 - self.gamma(2 ** TRIM_BITS - 1, corner) / middle

    def top_capacitance(self, corner="typ"):
        """Subtraction array, bridge branch and parasitics on one top plate."""
        unit = unit_capacitance(self.unit_um, corner)
        extra = self.parasitics
        bridge = self.bridge_units * unit + extra.coupling_f
        rest = self.bridge_parasitic_f + self.error_units * (unit + extra.error_overlap_f) + self.trim_on(8, corner)
        branch = bridge * rest / (bridge + rest)
        array = CODES * (unit + extra.subtraction_overlap_f)
        return array + branch + extra.top_f + SWITCH_DRAIN + COMPARATOR_GATE

    def attenuation(self, corner="typ"):
        unit = unit_capacitance(self.unit_um, corner) + self.parasitics.subtraction_overlap_f
        return CODES * unit / self.top_capacitance(corner)


def read_parasitics(path, side="p"):
    """Parasitics of one side of the array from its C-only extraction, as flat net names."""
    bridge = extracted.couplings(path, f"bridge{side}")
    top = extracted.couplings(path, f"top{side}")
    error = sum(value for name, value in bridge.items() if re.fullmatch(f"e{side}[0-5]", name))
    trim = sum(value for name, value in bridge.items() if re.fullmatch(f"t{side}[0-3]", name))
    trim_off = 0.0
    for bit in range(TRIM_BITS):
        plate = extracted.couplings(path, f"t{side}{bit}")
        trim_off += sum(value for name, value in plate.items() if name != f"bridge{side}")
    coupling = bridge.get(f"top{side}", 0.0)
    lines = sum(value for name, value in top.items() if re.fullmatch(f"b{side}[0-9]", name))
    reference = sum(top.get(f"b{side}{bit}", 0.0) for bit in (5, 2, 1, 0))
    return Parasitics(
        bridge_f=sum(bridge.values()) - error - trim - coupling,
        coupling_f=coupling,
        subtraction_overlap_f=lines / (CODES - 1),
        reference_overlap_f=reference / 39,
        error_overlap_f=error / (sum(ERROR_WEIGHTS) * 4),
        trim_overlap_f=trim / (2 ** TRIM_BITS - 1),
        trim_off_f=trim_off / (2 ** TRIM_BITS - 1) + TRIM_JUNCTION,
        top_f=sum(top.values()) - lines - coupling,
    )


def choose_unit():
    """Smallest unit on a 0.1 um grid that meets the mismatch line and keeps a at 0.91 at cap low."""
    for step in range(10, 30):
        width = step * 0.1
        if width < MIM_LEAST_WIDTH_UM or mismatch_rms(width) > BUDGET["unit mismatch"]:
            continue
        unit = unit_capacitance(width, "low")
        branch = 45 * unit  # about (Cee + Cp + Ctrim) / L, refined once the bridge is chosen
        if CODES * unit / (CODES * unit + branch + TOP_PARASITIC_MAX) >= ATTENUATION_MIN:
            return round(width, 2)
    raise ValueError("no unit up to 3 um meets both lines")


def ktc_rms(capacitance, temperature=HOT_K):
    """Differential kT/C noise of two sampled top plates."""
    return math.sqrt(2 * BOLTZMANN * temperature / capacitance)


def choose_bridge(unit_um, enlargement, sides=None):
    """Bridge units that put gamma = 1 between trim codes 7 and 8, midway between the cap corners.

    gamma = L Cb / (Cb + Cp + Cee + Ctrim), so Cb = (Cp + Cee + Ctrim) / (L - 1). Cp and Cx do not
    follow the MIM corners, so the bridge is chosen on the mean of gamma at cap low and cap high. The
    converter sees the mean of its two sides, each with its own parasitics.
    """
    arrays = [Array(unit_um, enlargement, 0, 0.0, parasitics) for parasitics in (sides or [Parasitics()])]

    def centre(units):
        for array in arrays:
            array.bridge_units = units
            array.trim_unit_f = trim_unit_for(array)
        return sum(array.gamma(code, corner) for array in arrays for code in (7, 8) for corner in ("low", "high")) / (
            4 * len(arrays))

    units = min(range(1, 400), key=lambda count: abs(centre(count) - 1))
    centre(units)
    array = arrays[0]
    array.trim_unit_f = sum(each.trim_unit_f for each in arrays) / len(arrays)
    return array


def trim_unit_for(array):
    """Largest trim unit whose step at code 0 stays within TRIM_STEP_MOST at every cap corner.

    1/gamma is linear in the bridge node's capacitance, so with binary steps the step as a share of gamma is
    largest at code 0, and the reach down from code 8 is the least of the two reaches.
    """
    def largest_step(unit_f):
        array.trim_unit_f = unit_f
        return max(array.step(0, corner) for corner in ("low", "typ", "high"))

    low, high = 0.1e-15, 50e-15
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if largest_step(middle) <= TRIM_STEP_MOST else (low, middle)
    array.trim_unit_f = low
    return low


def integration_product(noise_rms, temperature=HOT_K, gamma_noise=1.0):
    """Least gm T of the comparator's input pair for this noise.

    The pair's current noise, 4 k T gamma gm a device, integrates onto the output nodes for T while the
    signal gives gm V T / C, so C cancels and the input-referred variance is 4 k T gamma / (gm T).
    """
    return 4 * BOLTZMANN * temperature * gamma_noise / noise_rms ** 2


def switch_resistance(top_f, settle_lsb=0.1):
    """Largest on-resistance that tracks a full-scale step to settle_lsb within the track time."""
    return TRACK_TIME / (top_f * math.log(FULL_SCALE / 2 / (settle_lsb * LSB)))


def driver_resistance(weight, unit_um, corner="high", tau_s=1.1e-9):
    """Largest on-resistance that settles a bit line of this weight with time constant tau_s."""
    unit = unit_capacitance(unit_um, corner)
    bit = weight * unit
    total = CODES * unit
    return tau_s / (bit * (total - bit) / total)


def report(extraction=None):
    unit_um = choose_unit()
    sides = [read_parasitics(extraction, side) for side in "pn"] if extraction else None
    array = choose_bridge(unit_um, 4, sides)
    lines = [
        f"noise allowance beside quantisation  {noise_allowance() * 1e3:.2f} mV rms",
        f"budget total                         {budget_total() * 1e3:.2f} mV rms",
        f"unit                                 {unit_um:.2f} um square, "
        + ", ".join(f"{unit_capacitance(unit_um, c) * 1e15:.2f} fF at {c}" for c in ("low", "typ", "high")),
        f"unit sigma                           {unit_sigma(unit_um) * 100:.3f} %",
        f"mismatch rms at the input            {mismatch_rms(unit_um) * 1e3:.3f} mV",
        f"enlargement L                        {array.enlargement}",
        f"error array                          {array.error_units} units",
        f"bridge                               {array.bridge_units} units",
        f"bridge parasitic Cp                  {array.bridge_parasitic_f * 1e15:.2f} fF "
        f"({array.bridge_parasitic_f / unit_capacitance(unit_um):.1f} units at tt)"
        + (" from the estimates" if sides is None else ""),
        f"trim unit                            {array.trim_unit_f * 1e15:.3f} fF, "
        f"{capacitance_for(array.trim_unit_f):.3f} um square, drawn at {round(capacitance_for(array.trim_unit_f), 2):.2f} um",
        f"trim unit open                       {array.parasitics.trim_off_f * 1e15:.2f} fF in series, 2^b times it on bit b"
        + (" from the estimate" if sides is None else ", from the extraction and the junction estimate"),
    ]
    for side, parasitics in zip("pn", sides or []):
        limit = BRIDGE_PARASITIC_MAX_UNITS * unit_capacitance(unit_um)
        cp = parasitics.bridge_f + RESET_JUNCTION
        lines += [
            f"extracted Cp, {side} side                {cp * 1e15:.2f} fF against {limit * 1e15:.2f} fF, "
            + ("within" if cp <= limit else "over"),
            f"extracted Cx, {side} side                {parasitics.coupling_f * 1e15:.2f} fF against "
            f"{BRIDGE_COUPLING_MAX * 1e15:.0f} fF, " + ("within" if parasitics.coupling_f <= BRIDGE_COUPLING_MAX else "over"),
            f"overlap a unit, {side} side              subtraction {parasitics.subtraction_overlap_f * 1e15:.3f} fF, "
            f"gamma reference {parasitics.reference_overlap_f * 1e15:.3f} fF, error {parasitics.error_overlap_f * 1e15:.3f} fF",
            f"top plate non-MIM, {side} side           {(parasitics.top_f + SWITCH_DRAIN + COMPARATOR_GATE) * 1e15:.1f} fF "
            f"against {TOP_PARASITIC_MAX * 1e15:.0f} fF with the switch and comparator estimates",
        ]
    for corner in ("low", "typ", "high"):
        lines.append(f"gamma at cap {corner:<5}                  code 0 {array.gamma(0, corner):.4f}  code 8 "
                     f"{array.gamma(8, corner):.4f}  code 15 {array.gamma(15, corner):.4f}")
    for corner in ("low", "typ", "high"):
        steps = [array.step(code, corner) * 100 for code in range(2 ** TRIM_BITS - 1)]
        up, down = array.reach(corner)
        lines.append(f"trim at cap {corner:<5}                   steps {min(steps):.3f} to {max(steps):.3f} %, "
                     f"reach +{up * 100:.2f} % and -{down * 100:.2f} % from code 8")
    for corner in ("low", "typ", "high"):
        lines.append(f"attenuation a at cap {corner:<5}          {array.attenuation(corner):.4f}, "
                     f"top plate {array.top_capacitance(corner) * 1e12:.3f} pF")
    lines.append(f"kT/C at 85 C, cap low                {ktc_rms(array.top_capacitance('low')) * 1e3:.3f} mV")
    peak = CODES / 2 + FULL_SCALE / 2 * 10 ** (-1 / 20) / LSB / array.attenuation("low")
    lines.append(f"peak code of -1 dBFS at cap low      {peak:.1f}")
    for weight in (512, 256, 128, 64, 32):
        lines.append(f"driver Ron for weight {weight:<4}           {driver_resistance(weight, unit_um):.0f} ohm or less")
    lines.append(f"switch Ron for 0.1 LSB in track       {switch_resistance(array.top_capacitance('high')):.0f} ohm or less")
    lines.append(f"comparator gm T for its budget line   {integration_product(BUDGET['comparator noise']):.3g} S s or more")
    for corner, value in COMPARATOR_NOISE_ESTIMATE.items():
        lines.append(f"comparator noise, estimate from .noise, {corner:<21} {value * 1e3:.3f} mV")
    worst = dict(BUDGET, **{"comparator noise": max(COMPARATOR_NOISE_ESTIMATE.values())})
    lines.append(f"budget total with the worst estimate  {budget_total(worst) * 1e3:.2f} mV rms")
    return "\n".join(lines)


if __name__ == "__main__":
    arguments = argparse.ArgumentParser(description="whinchat sizing from kT/C, mismatch, gamma and noise")
    arguments.add_argument("--extracted", help="C-only extraction of cdac_array, for Cp, Cx and the bridge")
    try:
        print(report(arguments.parse_args().extracted))
    except extracted.ExtractionError as error:
        print(f"sizing: {error}", file=sys.stderr)
        sys.exit(1)
