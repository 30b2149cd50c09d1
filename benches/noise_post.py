import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasurementError

BOLTZMANN = 1.380649e-23
LSB = 0.78e-3

# share of the positive sum that negative contributions may reach before the estimate is refused
NEGATIVE_SHARE = 0.01

LINE = re.compile(r"^(\S+) = (\S+)$")


def read_printout(path, required=()):
    """Scalars of an ngspice `print ... > file`, one `name = value` a line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: printout is missing") from None
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"{path}: line {number} is not `name = value`")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: line {number} has a non-numeric value {text!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: line {number} has {text} for {name}")
        values[name] = value
    if not values:
        raise MeasurementError(f"{path}: printout is empty")
    absent = [name for name in required if name not in values]
    if absent:
        raise MeasurementError(f"{path}: {absent[0]} is absent")
    return values


def device_noise(totals, total="onoise_total"):
    """Integrated noise of each device, in V^2, from ngspice's noise2 plot printed with sqrnoise.

    ngspice lists each device's total and then its parts under the device's name with a
    '.' or '_' suffix (.id, .1overf, _thermal), so a name whose stem is another name is a part.
    """
    if total not in totals:
        raise MeasurementError(f"{total} is absent")
    names = {name for name in totals if name.startswith(total) and name != total}
    if not names:
        raise MeasurementError(f"no contributions under {total}")

    def is_part(name):
        return any(name[:name.rfind(separator)] in names for separator in "._" if name.rfind(separator) > 0)

    devices = {name: totals[name] for name in names if not is_part(name)}
    summed = sum(devices.values())
    if not math.isclose(summed, totals[total], rel_tol=1e-6):
        raise MeasurementError(f"contributions add up to {summed:.6g} V^2, not the {totals[total]:.6g} V^2 of {total}")
    return devices


def split_negative(devices):
    """Sum of the positive contributions, sum of the negative ones, and how many are negative."""
    positive = sum(value for value in devices.values() if value > 0)
    negative = sum(value for value in devices.values() if value < 0)
    if positive <= 0:
        raise MeasurementError("no positive noise contribution")
    if -negative > NEGATIVE_SHARE * positive:
        raise MeasurementError(
            f"negative contributions of {negative:.3g} V^2 are more than {NEGATIVE_SHARE:.0%} of {positive:.3g} V^2")
    return positive, negative, sum(value < 0 for value in devices.values())


def ktc_v2(capacitance, temp_c):
    if not capacitance > 0:
        raise MeasurementError(f"hold capacitance must be positive, got {capacitance}")
    kelvin = temp_c + 273.15
    if not kelvin > 0:
        raise MeasurementError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN * kelvin / capacitance


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasurementError("SIGNOFF_TEMP is not set")
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    capacitance = read_printout(run / "noise_capacitance.txt", ["noise_hold_pf"])["noise_hold_pf"] * 1e-12
    devices = device_noise(read_printout(run / "noise_totals.txt"))

    # the clock drivers that are fully on in hold read negative thermal noise in the kit's
    # nfet_g5v0d10v5 model, so negative contributions are left out and their size printed
    positive, negative, count = split_negative(devices)
    bias = sum(value for name, value in devices.items() if (".xbias." in name or ".xgm." in name) and value > 0)

    sampled = ktc_v2(capacitance, temp_c)
    held = math.sqrt(sampled + positive)
    print(f"noise_negative_devices = {count}")
    print(f"noise_negative_uv = {math.sqrt(-negative) * 1e6:.4f}")
    print(f"noise_ktc_uv = {math.sqrt(sampled) * 1e6:.2f}")
    print(f"noise_buffer_uv = {math.sqrt(positive) * 1e6:.2f}")
    print(f"noise_bias_uv = {math.sqrt(bias) * 1e6:.2f}")
    print(f"noise_held_uv = {held * 1e6:.2f}")
    print(f"noise_held_lsb = {held / LSB:.4f}")


if __name__ == "__main__":
    main()
