# ============================================================================
# blocks.py  block runs and the model's parameters from them
# ============================================================================

import json

import numpy as np

from model import converter, spice
from model.converter import LSB
from model.spice import SpiceError, take

FRAME_NS = 500
STEP_NS = 400
HELD_NS = 350
POLE_LEVELS = np.arange(5) * 4e-6

# Input in uA for each 500 ns frame of the input deck: every level twice,
# then 1 uA falls at 15, 8 and 1 uA, each after another level. The first
# frame at a level carries the step's residue, and the second is settled.
RAMP = [level for level in range(17) for _ in range(2)]
FALLS = [15, 15, 9, 9, 8, 8, 2, 2, 1, 1]
SCHEDULE = RAMP + FALLS
FRAMES = 44
PARAMETERS = "model_parameters.json"


def schedule_source():
    """The input source of the input deck. Each level is applied 400 ns into
    the frame before its own, after that frame's held current is read."""
    if len(SCHEDULE) != FRAMES:
        raise SpiceError(f"the schedule has {len(SCHEDULE)} frames, the input deck runs {FRAMES}")
    points = [f"0 {SCHEDULE[0]}u"]
    for frame in range(1, FRAMES):
        change = (frame - 1) * FRAME_NS + STEP_NS
        points.append(f"{change}n {SCHEDULE[frame - 1]}u {change + 1}n {SCHEDULE[frame]}u")
    return "ilevels 0 iin pwl(" + "\n+ ".join(points) + ")\n"


def held_samples(path):
    """Held current of each frame from the input deck's 1 ns record."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"{path}: {error}") from error
    if table.shape[1] != 2:
        raise SpiceError(f"{path}: {table.shape[1]} columns, 2 expected")
    times = np.arange(FRAMES) * FRAME_NS * 1e-9 + HELD_NS * 1e-9
    index = np.rint(times / 1e-9).astype(int)
    if table.shape[0] <= index[-1] or not np.allclose(table[index, 0], times, atol=1e-12):
        raise SpiceError(f"{path}: the record does not hold every frame on a 1 ns grid")
    return table[index, 1]


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

LINES = ["line_ped", "line_mcas", "line_cmp", "line_lcas", "line_master"]
# The bias amplifier loop's nodes and their names in the trial noise deck
NODES = {"node_line": "xbias.line", "node_line_slow": "xbias.line_slow", "node_line_drive": "xbias.line_drive"}


def bias_lines(setting):
    """The bias block's line currents, as parameters for the other decks, and
    the voltages of its amplifier loop."""
    values = spice.run("benches/model_bias.sp", setting)
    lines = {name: take(values, name, "model_bias") for name in LINES}
    nodes = {name: take(values, name, "model_bias") for name in NODES}
    return lines, nodes


def lines_file(lines):
    return {"model_bias_lines.spice": "".join(f".param {name}={value:.9g}\n" for name, value in lines.items())}


def input_terms(setting):
    values = spice.run("benches/model_input.sp", setting, {"model_input_levels.spice": schedule_source()})
    name = "model_input"
    pedestal_in = take(values, "pedestal_in", name)
    pedestal_out = take(values, "pedestal_out", name)
    voltage = np.array([take(values, f"input_v_{index}", name) for index in range(5)])
    corner_hz = np.array([take(values, f"corner_hz_{index}", name) for index in range(5)])
    noise = np.array([take(values, f"held_noise_estimate_{index}", name) for index in range(5)])
    gate = np.array([take(values, f"held_gate_v_{index}", name) for index in range(5)])

    # held device current at the second frame of each level, against the
    # current in the input device, fitted by the quadratic of the model
    held = held_samples(setting.folder / "model_input_held.txt") + pedestal_out
    levels = np.array(SCHEDULE, dtype=float) * 1e-6
    leak = np.interp(levels, POLE_LEVELS, voltage) / converter.LEAK_RESISTANCE
    device = levels - leak + pedestal_in
    settled = np.arange(1, len(RAMP), 2)
    square, gain, offset = np.polyfit(device[settled], held[settled], 2)
    fit_error = held[settled] - np.polyval([square, gain, offset], device[settled])

    # residue after each 1 uA rise of the ramp and each 1 uA fall, as a
    # fraction of the step, by the level it lands on
    rises = np.arange(2, len(RAMP), 2)
    rise_fraction = (held[rises] - held[rises + 1]) / (levels[rises - 1] - levels[rises])
    falls = len(RAMP) + np.array([0, 4, 8])
    fall_fraction = (held[falls] - held[falls + 1]) / (levels[falls - 1] - levels[falls])
    fall_order = np.argsort(levels[falls])
    return {
        "pedestal_in": pedestal_in,
        "pedestal_out": pedestal_out,
        "pole_levels": POLE_LEVELS.tolist(),
        "input_voltage": voltage.tolist(),
        "tau": (1 / (2 * np.pi * corner_hz)).tolist(),
        "held_gain": gain,
        "held_square": square,
        "held_offset": offset,
        "held_fit_error_max": float(np.max(np.abs(fit_error))),
        "rise_levels": levels[rises].tolist(),
        "rise_fraction": rise_fraction.tolist(),
        "fall_levels": levels[falls][fall_order].tolist(),
        "fall_fraction": fall_fraction[fall_order].tolist(),
        "held_noise_estimate": noise.tolist(),
        "held_gate_voltage": gate.tolist(),
    }


def ladder_terms(setting, lines):
    values = spice.run("benches/model_ladder.sp", setting, lines_file(lines))
    name = "model_ladder"
    weights = [take(values, f"weight_{bit}", name) for bit in range(converter.BITS)]
    return {
        "weights": weights,
        "ladder_idle": take(values, "ladder_idle", name),
        "ladder_full_scale": take(values, "ladder_full_scale", name),
    }


def comparator_terms(setting, lines):
    values = spice.run("benches/model_comparator.sp", setting, lines_file(lines))
    name = "model_comparator"
    if take(values, "decision_low", name) != 0 or take(values, "decision_high", name) != 1:
        raise SpiceError(f"{name}: the threshold lies outside the search's +-4 LSB")
    return {
        "threshold": take(values, "threshold", name),
        "comparator_noise_estimate": take(values, "comparator_noise_estimate", name),
    }


def trial_terms(setting, gates, nodes):
    """Noise at isum while a trial is weighed, with gh held at its tracked
    value at each level. The bias loop's voltages from the bias deck start
    Newton's search, which otherwise falls back to gmin stepping."""
    held = "".join(f".csparam gate_{index}={value:.9g}\n" for index, value in enumerate(gates))
    held += "".join(f".nodeset v({NODES[name]})={value:.9g}\n" for name, value in nodes.items())
    values = spice.run("benches/model_trial_noise.sp", setting, {"model_trial_gates.spice": held})
    name = "model_trial_noise"
    noise = [take(values, f"trial_noise_estimate_{index}", name) for index in range(len(POLE_LEVELS))]
    return {"trial_noise_estimate": noise}


def measure(setting, trial_noise=True):
    """Run the block decks and keep the parameters in the run's folder. The
    trial noise deck is left out where only noiseless codes are asked for."""
    lines, nodes = bias_lines(setting)
    parameters = {"corner": setting.corner, "seed": setting.seed} | lines | {"bias_nodes": nodes}
    parameters |= input_terms(setting)
    parameters |= ladder_terms(setting, lines)
    parameters |= comparator_terms(setting, lines)
    if trial_noise:
        parameters |= trial_terms(setting, parameters["held_gate_voltage"], nodes)
    else:
        # the agreement bench converts without noise, so the term is not run
        parameters["trial_noise_estimate"] = [0.0] * len(POLE_LEVELS)
    (setting.folder / PARAMETERS).write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters


# ----------------------------------------------------------------------------
# The converter from its parameters
# ----------------------------------------------------------------------------

def build(parameters):
    levels = np.array(parameters["pole_levels"])
    return converter.Converter(
        input=converter.Input(levels, np.array(parameters["input_voltage"]), np.array(parameters["tau"])),
        held=converter.Held(
            pedestal=parameters["pedestal_in"],
            gain=parameters["held_gain"],
            square=parameters["held_square"],
            offset=parameters["held_offset"],
            rise_levels=np.array(parameters["rise_levels"]),
            rise_fraction=np.array(parameters["rise_fraction"]),
            fall_levels=np.array(parameters["fall_levels"]),
            fall_fraction=np.array(parameters["fall_fraction"]),
            noise_levels=levels,
            noise_rms=np.array(parameters["held_noise_estimate"])),
        ladder=converter.Ladder(
            weights=np.array(parameters["weights"]),
            pedestal_copy=parameters["pedestal_out"],
            idle=parameters["ladder_idle"]),
        comparator=converter.Comparator(
            half=LSB / 2,
            offset=-parameters["threshold"] - LSB / 2,
            noise_levels=levels,
            noise_rms=np.array(parameters["trial_noise_estimate"])))
