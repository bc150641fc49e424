"""Block parameters of the loop model, read from a JSON file that the model bench writes."""
import json
import math
from dataclasses import dataclass, fields, asdict


class ParameterError(Exception):
    pass


@dataclass
class Params:
    period_s: float = 40e-6
    vref_v: float = 0.2
    cdl_f: float = 4e-9
    ccal_f: float = 20e-12
    # unit charges onto the cell (out at 0.2 V): first pulse of a run, and the rest
    q_dn_first_c: float = 0.8e-12
    q_dn_next_c: float = 0.8e-12
    q_up_first_c: float = 0.8e-12
    q_up_next_c: float = 0.8e-12
    # unit charges onto cal_cap over those onto the cell, out at 0.2 V
    dn_cal_ratio: float = 1.0
    up_cal_ratio: float = 1.0
    # relative change of each unit current per volt of out, for the 40 mV steps on cal_cap
    dn_slope_per_v: float = 0.0
    up_slope_per_v: float = 0.0
    # current into the driven node from the open switches, on cal_cap and on the cell
    leak_cal_a: float = 0.0
    leak_cell_a: float = 0.0
    # comparator, referred to RE: positive offset raises the RE it holds
    offset_v: float = 0.0
    gain: float = 20.0
    pole_hz: float = 1e9
    decide_s: float = 0.0
    # decision noise per sample, an estimate from .noise: decision_ff white part (rms,
    # at RE) and the input stage's spectrum at RE (psd_v2_hz against freq_hz)
    ff_noise_v: float = 0.0
    noise_freq_hz: tuple = ()
    noise_psd_v2_hz: tuple = ()

    @classmethod
    def ideal(cls):
        """20 nA units, no offset, no lag, no leakage, no noise."""
        return cls()

    def unit_na(self):
        return self.q_up_first_c / self.period_s * 1e9

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name.startswith("noise_"):
                if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in value):
                    raise ParameterError(f"{item.name} holds a value that is not a finite number")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{item.name} is not a finite number: {value!r}")
        positive = ("period_s", "cdl_f", "ccal_f", "q_dn_first_c", "q_dn_next_c",
                    "q_up_first_c", "q_up_next_c", "dn_cal_ratio", "up_cal_ratio", "gain", "pole_hz")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive, got {getattr(self, name)!r}")
        for name in ("decide_s", "ff_noise_v"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative")
        if len(self.noise_freq_hz) != len(self.noise_psd_v2_hz):
            raise ParameterError("noise_freq_hz and noise_psd_v2_hz differ in length")
        if self.noise_freq_hz:
            if len(self.noise_freq_hz) < 2:
                raise ParameterError("the noise spectrum needs two points or more")
            if any(b <= a for a, b in zip(self.noise_freq_hz, self.noise_freq_hz[1:])):
                raise ParameterError("noise_freq_hz must rise")
            if self.noise_freq_hz[0] <= 0 or any(v < 0 for v in self.noise_psd_v2_hz):
                raise ParameterError("the noise spectrum holds a negative or zero entry")
        return self

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)
            handle.write("\n")


def load_params(path):
    """Every field must be present, known and finite, so a half-written file fails here."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})")
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    names = {item.name for item in fields(Params)}
    unknown = sorted(set(data) - names)
    missing = sorted(names - set(data))
    if unknown:
        raise ParameterError(f"{path}: unknown parameters {', '.join(unknown)}")
    if missing:
        raise ParameterError(f"{path}: missing parameters {', '.join(missing)}")
    for name in ("noise_freq_hz", "noise_psd_v2_hz"):
        if not isinstance(data[name], list):
            raise ParameterError(f"{path}: {name} must be a list")
        data[name] = tuple(data[name])
    return Params(**data).check()
