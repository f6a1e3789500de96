"""Gain, offset and INL of one BerylTap channel from its four test-divider tap readings.

The readings are fitted against the tap voltages set by tp_hi and tp_lo as sensed at the pins."""
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STRING_UNITS = 40
TAP_UNITS = {"tap1": 3, "tap2": 13, "tap3": 22, "tap4": 32}
NAMES = (*TAP_UNITS, "tp_hi", "tp_lo")
READING_RANGE_V = (0.0, 2.1)

# levels the tester forces on the divider's ends, as sensed at the pins; a force line settles
# within a few mV of its level (27.7 uA through 50 ohm is 1.4 mV), and either side of 0 V
FORCED_V = {"tp_hi": 2.0, "tp_lo": 0.0}
FORCED_TOLERANCE_V = 0.02

GAIN_TOLERANCE = 0.01
OFFSET_LIMIT_MV = 10.0
# guard band, since four taps read a bend at the bottom 2 to 2.3 times low (0.43 x 2 mV less
# the divider's own 0.3 mV)
INL_LIMIT_MV = 0.56

PASS, FAIL, BAD_INPUT, TESTER_FAULT = 0, 1, 2, 3


class BadInput(ValueError):
    pass


class TesterFault(ValueError):
    """The forced levels are wrong: the tester, not the part, is at fault."""


@dataclass
class Result:
    gain: float
    offset_mv: float
    inl_mv: float
    failures: list

    @property
    def passed(self):
        return not self.failures


def checked(readings):
    missing = [name for name in NAMES if name not in readings]
    unknown = [name for name in readings if name not in NAMES]
    if missing:
        raise BadInput(f"missing reading: {', '.join(missing)}")
    if unknown:
        raise BadInput(f"unknown reading: {', '.join(map(str, unknown))}")

    volts = {}
    low, high = READING_RANGE_V
    for name in NAMES:
        try:
            value = float(readings[name])
        except (TypeError, ValueError):
            raise BadInput(f"{name} = {readings[name]!r} is not a number in volts") from None
        if not np.isfinite(value):
            raise BadInput(f"{name} = {value:g} is not a number in volts")
        if name in TAP_UNITS and not low <= value <= high:
            raise BadInput(f"{name} = {value:g} V outside {low:g}-{high:g} V")
        volts[name] = value
    return volts


def check_forced(volts):
    """The sensed ends against the levels the tester should force, before any grading."""
    wrong = [f"{name} = {volts[name]:.6g} V, not {level:g} +- {FORCED_TOLERANCE_V * 1e3:g} mV"
             for name, level in FORCED_V.items()
             if abs(volts[name] - level) > FORCED_TOLERANCE_V]
    if wrong:
        raise TesterFault("forced level wrong: " + ", ".join(wrong))


def measure(readings):
    volts = checked(readings)
    check_forced(volts)
    span = volts["tp_hi"] - volts["tp_lo"]
    units = np.array(list(TAP_UNITS.values()))
    expected = volts["tp_lo"] + span * units / STRING_UNITS
    measured = np.array([volts[name] for name in TAP_UNITS])

    gain, offset = np.polyfit(expected, measured, 1)
    residual = measured - (gain * expected + offset)
    gain, offset_mv = float(gain), 1e3 * float(offset)
    inl_mv = 1e3 * float(np.max(np.abs(residual)))

    failures = []
    if abs(gain - 1) > GAIN_TOLERANCE:
        failures.append(f"gain {gain:.6f} outside 1 +- {GAIN_TOLERANCE:.0%}")
    if abs(offset_mv) > OFFSET_LIMIT_MV:
        failures.append(f"offset {offset_mv:.4f} mV outside +- {OFFSET_LIMIT_MV:g} mV")
    if inl_mv > INL_LIMIT_MV:
        failures.append(f"inl {inl_mv:.4f} mV above {INL_LIMIT_MV:g} mV")
    if np.any(np.diff(measured) <= 0):
        failures.append("readings do not rise from tap1 to tap4")
    return Result(gain, offset_mv, inl_mv, failures)


def read(path):
    readings = {}
    try:
        lines = Path(path).read_text().splitlines()
    except UnicodeDecodeError:
        raise BadInput("not a text file") from None
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        where = f"line {number}"
        if not equals or name not in NAMES:
            raise BadInput(f"{where}: expected 'name = value' with name one of {' '.join(NAMES)}, "
                           f"read {line.strip()!r}")
        if name in readings:
            raise BadInput(f"{where}: {name} given twice")
        try:
            readings[name] = float(value)
        except ValueError:
            raise BadInput(f"{where}: {name} = {value!r} is not a number in volts") from None
    return readings


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: procedure.py FILE", file=sys.stderr)
        return BAD_INPUT
    path = args[0]
    try:
        result = measure(read(path))
    except OSError as error:
        print(f"procedure: {path}: {error.strerror}", file=sys.stderr)
        return BAD_INPUT
    except BadInput as error:
        print(f"procedure: {path}: {error}", file=sys.stderr)
        return BAD_INPUT
    except TesterFault as error:
        print(f"procedure: {path}: tester fault, part not graded: {error}", file=sys.stderr)
        return TESTER_FAULT

    print(f"gain = {result.gain:.6f}")
    print(f"offset_mv = {result.offset_mv:.4f}")
    print(f"inl_mv = {result.inl_mv:.4f}")
    for reason in result.failures:
        print(f"fail: {reason}")
    print(f"part: {'PASS' if result.passed else 'FAIL'}")
    return PASS if result.passed else FAIL


if __name__ == "__main__":
    sys.exit(main())
