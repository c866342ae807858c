# ----------------------------------------------------------------------------
# parameters.py    parameter file of the channel model, one per corner
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    corner: str                       # corner name, as signoff calls it
    netlist: str                      # netlist that the block runs simulated

    # charge amplifier
    feedback_capacitance: float       # F, Cf with its wiring
    decay_time: float                 # s, tau_f of the conveyor's DC feedback
    open_loop_gain: float             # V/V, at DC with the real load
    unity_gain_frequency: float       # Hz, of the open loop
    second_pole_time: float           # s, the loop's non-dominant pole
    conveyor_time: float              # s, delay of the conveyor's feedback current
    csa_delay: float                  # s, pure delay of the loop beyond its poles
    input_capacitance: float          # F, at in beside the detector (input device, Cf, wiring)
    detector_capacitance: float       # F, the board's detector

    # conveyor and pole-zero network
    conveyor_ratio: float             # out2 over out1 (M)
    cz_over_cf: float                 # capacitor ratio of the layout
    pz_gain: float                    # Cz over the pz node's capacitance, pz over csa_out at high frequency
    pz_time: float                    # s, the real pole of the loaded network
    settle_share: float               # share of the signal that reaches aout late, D(s) between csa_out and aout
    settle_time: float                # s, with which that share arrives

    # shaper and low-pass
    shaper_gain: float                # V/V, aout over pz in the signal band
    shaper_frequency: float           # Hz, of the complex pair
    shaper_q: float                   # quality factor of the complex pair
    lowpass_time: float               # s, the RC low-pass to aout
    amplifier_time: float             # s, the op-amp's closed-loop pole
    shaper_delay: float               # s, pure delay of the network beyond its poles

    # non-linearity
    csa_quadratic: float              # 1/V, csa_out = u (1 + a u), u its linear step
    aout_quadratic: float             # 1/V, aout = y (1 + b y), y its linear response

    # large signals
    csa_ceiling: float                # V, csa_out's highest swing above its baseline
    restore_trip: float               # V, csa_out above its baseline where the restore path starts
    restore_delay: float              # s, csa_out above the trip before the restore path starts
    restore_release: float            # V, csa_out above its baseline where the restore path stops
    restore_current: float            # A, sunk by the restore path
    restore_share: float              # share of the restore current that out2 copies into pz
    aout_ceiling: float               # V, aout's highest swing above its baseline
    aout_offset: float                # V, aout's baseline less vref

    # discriminator
    threshold: float                  # V, vth less vref
    discriminator_offset: float       # V, rising trip less vth
    hysteresis: float                 # V, rising trip less falling trip
    rise_delay: float                 # s, from the overdrive integral's end to dout at half supply
    fall_delay: float                 # s
    rise_overdrive: float             # V s, overdrive past the trip that the discriminator integrates before it turns
    fall_overdrive: float             # V s, the same past the release level

    # noise densities, one-sided
    series_white: float               # V^2/Hz at the input
    series_flicker: float             # V^2, the 1/f coefficient: S = Kf / f
    parallel_white: float             # A^2/Hz at the input
    shaper_noise: float               # V^2/Hz, white at pz, the shaper's own and the pz network's


NAMES = [field.name for field in fields(Parameters)]
TEXT = {"corner", "netlist"}


def load(path):
    """The parameters of one corner, from a JSON file that the model bench writes."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a JSON file ({error})") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: holds no table of parameters")
    missing = [name for name in NAMES if name not in data]
    unknown = [name for name in data if name not in NAMES]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    if unknown:
        raise ParameterError(f"{path}: unknown {', '.join(unknown)}")
    for name in NAMES:
        value = data[name]
        if name in TEXT:
            if not isinstance(value, str):
                raise ParameterError(f"{path}: {name} must be text, not {value!r}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: {name} must be a finite number, not {value!r}")
    return Parameters(**{name: data[name] if name in TEXT else float(data[name]) for name in NAMES})


def save(parameters, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(parameters), indent=2) + "\n")
