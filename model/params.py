"""Block parameters at one corner"""
import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

# At ff D overshoots for about a cycle after a code step and then decays with about
# 0.4 ns, which the lag's exponential from the code change reads as a kick of 3.5
LARGEST_KICK = 5.0


class ParamsError(ValueError):
    pass


@dataclass
class BlockParams:
    """Block figures measured at one corner, in SI units (seconds, volts, kelvin, hertz).

    line_points holds (band, code, D) rows from the line bench, where D runs
    from tap 0 to tap 8. The settled delays of the DAC code-step case belong
    among them, so the loop sees the stepped gain. dac_gain is that step's
    magnitude in seconds a code (D falls as the code rises). D takes dac_kick of
    a code step at once (over 1 where it overshoots) and the rest with the time
    constant dac_lag; a kick of 0 is a plain first-order lag. supply_sensitivity
    and temperature_sensitivity are relative changes of D per volt and per
    kelvin.
    tau_v is the step that the detector shows in its loop, from the detector
    deck's regression, and vernier_step the DTC deck's step tau_a - tau_b,
    which serves the vernier_step row alone.
    detector_offset is input-referred, and integrator_saturation gives the
    clip levels of integrators 1 and 2 in seconds of integrated time
    difference (None for an integrator that does not clip), integrator_leak the
    share of its state that integrator 1 loses each cycle,
    detector_weights the comparator's weights of the two, and pump_gains the
    large-signal gains of a positive and a negative pump pulse while the bits
    hold (1 and 1 for a symmetric pump).
    sampler_offset is the time by which a tap sampled high must lead the rising
    edge of tap 1 beyond its ideal crossing. source names the run that measured
    the figures and the command that makes them again.
    """

    corner: str
    vdd: float
    temperature: float
    line_points: list
    dac_gain: float
    dac_lag: float
    supply_sensitivity: float
    temperature_sensitivity: float
    tau_v: float
    vernier_step: float
    detector_offset: float
    integrator_saturation: list
    sampler_offset: float
    input_frequency: list
    dac_kick: float = 0.0
    detector_weights: list = (1.0, 1.0)
    integrator_leak: float = 0.0
    pump_gains: list = (1.0, 1.0)
    source: dict = None

    def __post_init__(self):
        self.line_points = [tuple(row) for row in self.line_points]
        self.integrator_saturation = list(self.integrator_saturation)
        self.input_frequency = list(self.input_frequency)
        self.detector_weights = list(self.detector_weights)
        self.pump_gains = list(self.pump_gains)
        self.check()

    def check(self):
        """Raise on a value that the model cannot use."""
        if not isinstance(self.corner, str) or not self.corner:
            raise ParamsError("corner must be a name")
        numbers = {
            "vdd": self.vdd, "temperature": self.temperature, "dac_gain": self.dac_gain,
            "dac_lag": self.dac_lag, "supply_sensitivity": self.supply_sensitivity,
            "temperature_sensitivity": self.temperature_sensitivity, "tau_v": self.tau_v,
            "vernier_step": self.vernier_step, "detector_offset": self.detector_offset,
            "sampler_offset": self.sampler_offset, "dac_kick": self.dac_kick,
            "integrator_leak": self.integrator_leak,
        }
        for name, value in numbers.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParamsError(f"{name} must be a finite number, not {value!r}")
        for name in ("vdd", "dac_gain", "tau_v", "vernier_step"):
            if numbers[name] <= 0:
                raise ParamsError(f"{name} must be positive")
        if self.dac_lag < 0:
            raise ParamsError("dac_lag must not be negative")
        if not 0 <= self.integrator_leak < 1:
            raise ParamsError("integrator_leak must lie from 0 up to 1")
        if not 0 <= self.dac_kick <= LARGEST_KICK:
            raise ParamsError(f"dac_kick must lie between 0 and {LARGEST_KICK:g}")
        if len(self.detector_weights) != 2 or not all(
                isinstance(v, (int, float)) and math.isfinite(v) and v > 0
                for v in self.detector_weights):
            raise ParamsError("detector_weights must be two positive weights")
        if len(self.pump_gains) != 2 or not all(
                isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0
                for v in self.pump_gains):
            raise ParamsError("pump_gains must be two positive gains")
        if self.source is not None and not isinstance(self.source, dict):
            raise ParamsError("source must be a table of strings")

        # Check the line points
        if len(self.line_points) < 2:
            raise ParamsError("line_points needs two or more rows")
        for row in self.line_points:
            if len(row) != 3:
                raise ParamsError(f"line point {row!r} is not (band, code, D)")
            band, code, delay = row
            if int(band) != band or not 0 <= band <= 15:
                raise ParamsError(f"band {band!r} is not 0 to 15")
            if int(code) != code or not 0 <= code <= 255:
                raise ParamsError(f"code {code!r} is not 0 to 255")
            if not (isinstance(delay, (int, float)) and math.isfinite(delay) and delay > 0):
                raise ParamsError(f"delay {delay!r} must be positive")

        # Check the pairs
        if len(self.integrator_saturation) != 2 or not all(
                v is None or (isinstance(v, (int, float)) and math.isfinite(v) and v > 0)
                for v in self.integrator_saturation):
            raise ParamsError("integrator_saturation must be two positive levels or None")
        if len(self.input_frequency) != 2 or not all(
                isinstance(v, (int, float)) and math.isfinite(v) and v > 0
                for v in self.input_frequency):
            raise ParamsError("input_frequency must be two positive frequencies")
        if self.input_frequency[0] >= self.input_frequency[1]:
            raise ParamsError("input_frequency must be (lowest, highest)")

    def to_dict(self):
        data = dataclasses.asdict(self)
        data["line_points"] = [list(row) for row in self.line_points]
        return data

    @classmethod
    def from_dict(cls, data):
        """Parameters from a JSON object.

        A file written before vernier_step had its own key took tau_v from the DTC
        deck, so its tau_v is read as vernier_step as well.
        """
        if not isinstance(data, dict):
            raise ParamsError("parameters must be a JSON object")
        if "vernier_step" not in data and "tau_v" in data:
            data = dict(data, vernier_step=data["tau_v"])
        names = {field.name for field in dataclasses.fields(cls)}
        optional = {field.name for field in dataclasses.fields(cls)
                    if field.default is not dataclasses.MISSING}
        missing = sorted(names - optional - data.keys())
        unknown = sorted(data.keys() - names)
        if missing:
            raise ParamsError(f"missing keys: {', '.join(missing)}")
        if unknown:
            raise ParamsError(f"unknown keys: {', '.join(unknown)}")
        return cls(**data)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def save(params, path):
    Path(path).write_text(json.dumps(params.to_dict(), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: {error}") from None
    return BlockParams.from_dict(data)
