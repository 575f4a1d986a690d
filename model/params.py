"""Model parameters of one corner, as the model bench fits them from its block runs."""

import json
import math
from dataclasses import dataclass, field

CODES = 64


class ParamError(ValueError):
    """A parameter file that is missing, garbled or out of range: never a default."""


@dataclass
class Params:
    corner: str
    run: str                      # the run that made the file
    gain: float                   # V/V, detector's source to the comparator input, low frequency
    poles_hz: list                # real poles of the chain
    highpass_hz: float            # the stage's high-pass: Cf with the feedback's DC resistance
    vd0_mv: float                 # chain offset at the comparator input, input shorted, after RELEASE
    trip_mv: list                 # comparator trip at its input, one per trim code
    hyst_mv: float                # comparator hysteresis at its input
    delay_us: float               # comparator delay at 1 LSB of overdrive
    cmp_pole_hz: float            # comparator's first stage, -3 dB at its trip point
    noise_freq_hz: list = field(default_factory=list)
    noise_v_rthz: list = field(default_factory=list)  # input-referred density
    shift_mv_per_100mv: float = 0.0   # residual shift with the supply after calibration
    shift_mv_per_10c: float = 0.0     # residual shift with temperature after calibration


def _number(data, key, path, positive=False):
    if key not in data:
        raise ParamError(f"{path}: {key} missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamError(f"{path}: {key} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ParamError(f"{path}: {key} must be positive: {value!r}")
    return float(value)


def _numbers(data, key, path, length=None, positive=False):
    values = data.get(key)
    if not isinstance(values, list) or not values:
        raise ParamError(f"{path}: {key} missing or not a list")
    if length is not None and len(values) != length:
        raise ParamError(f"{path}: {key} has {len(values)} values, not {length}")
    return [_number({key: v}, key, path, positive) for v in values]


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ParamError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParamError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(data, dict):
        raise ParamError(f"{path}: not a JSON object")
    for key in ("corner", "run"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise ParamError(f"{path}: {key} missing")
    params = Params(
        corner=data["corner"],
        run=data["run"],
        gain=_number(data, "gain", path, positive=True),
        poles_hz=_numbers(data, "poles_hz", path, positive=True),
        highpass_hz=_number(data, "highpass_hz", path, positive=True),
        vd0_mv=_number(data, "vd0_mv", path),
        trip_mv=_numbers(data, "trip_mv", path, length=CODES),
        hyst_mv=_number(data, "hyst_mv", path),
        delay_us=_number(data, "delay_us", path, positive=True),
        cmp_pole_hz=_number(data, "cmp_pole_hz", path, positive=True),
        noise_freq_hz=_numbers(data, "noise_freq_hz", path, positive=True),
        noise_v_rthz=_numbers(data, "noise_v_rthz", path),
        shift_mv_per_100mv=_number(data, "shift_mv_per_100mv", path) if "shift_mv_per_100mv" in data else 0.0,
        shift_mv_per_10c=_number(data, "shift_mv_per_10c", path) if "shift_mv_per_10c" in data else 0.0,
    )
    if params.hyst_mv < 0:
        raise ParamError(f"{path}: hyst_mv is negative")
    if any(b <= a for a, b in zip(params.trip_mv, params.trip_mv[1:])):
        raise ParamError(f"{path}: trip_mv does not rise with the code")
    if len(params.noise_freq_hz) != len(params.noise_v_rthz):
        raise ParamError(f"{path}: noise_freq_hz and noise_v_rthz differ in length")
    if any(b <= a for a, b in zip(params.noise_freq_hz, params.noise_freq_hz[1:])):
        raise ParamError(f"{path}: noise_freq_hz does not rise")
    return params


def save(params, path, generator):
    data = {"generated_by": generator}
    data.update(params.__dict__)
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")
