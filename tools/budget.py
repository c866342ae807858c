# ----------------------------------------------------------------------------
# budget.py    error budget from block, mismatch and model runs
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import numpy as np                                   # noqa: E402

import enc_split                                     # noqa: E402
from pukeko.records import list_table                # noqa: E402
from stamp import commit                             # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FEMTO = 1e-15

# Specification limits and the design's own targets
ENC_LIMIT, ENC_STRETCH = 900.0, 650.0                # e- rms
INL_LIMIT = 1.0                                      # % of full scale, 1 to 60 fC; stretch to 80 fC
OFFSET_LIMIT, OFFSET_TARGET = 0.35, 0.28             # fC, sigma at tt
THRESHOLD_SETTING = 0.035                            # V, vth less vref of the pin table (3 fC planned)

# Linearity bench charges
LINEARITY_CHARGES = [1, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80]
LINEAR_RANGE = 60


class BudgetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sums and margins
# ----------------------------------------------------------------------------
# A missing figure is an error: a source that was not measured must never
# count as zero.

def _figures(values):
    values = list(values)
    if not values:
        raise BudgetError("nothing to add")
    for value in values:
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise BudgetError(f"a source has no figure ({value!r})")
    return [float(value) for value in values]


def quadrature(values):
    """Root sum of squares of uncorrelated sources."""
    return math.sqrt(sum(value * value for value in _figures(values)))


def linear(values):
    """Signed sum of sources that add in value (INL of quadratic terms of one shape)."""
    return sum(_figures(values))


def remainder(total, parts):
    """What a total leaves after uncorrelated parts, in quadrature; zero where the parts exceed it."""
    total, = _figures([total])
    return math.sqrt(max(total * total - quadrature(parts) ** 2, 0.0))


def worst(by_corner):
    """(corner, figure) of the largest figure."""
    if not by_corner:
        raise BudgetError("no corner has a figure")
    _figures(by_corner.values())
    return max(by_corner.items(), key=lambda item: item[1])


def margin(limit, by_corner):
    """(worst corner, its figure, limit less figure, that as a share of the limit in %) for an upper limit."""
    limit, = _figures([limit])
    if limit <= 0:
        raise BudgetError(f"an upper limit must be positive, not {limit}")
    corner, value = worst(by_corner)
    return corner, value, limit - value, (limit - value) / limit * 100


def sigma_error(samples):
    """Relative standard error of a sigma estimated from this many normal samples."""
    if samples < 2:
        raise BudgetError(f"a sigma needs two or more samples, not {samples}")
    return 1 / math.sqrt(2 * (samples - 1))


# ----------------------------------------------------------------------------
# Block mismatch runs
# ----------------------------------------------------------------------------
# Each deck is copied unchanged but for its seed into build/budget/DECK-SEED/.
# ngspice's source path holds the deck's own folder, so that its relative
# includes still reach the cells from the copy.

BLOCKS = {
    "opamp_offset": (re.compile(r"^offset\.aout_mv\s*=\s*(\S+)\s*$", re.M), "shaper baseline at aout"),
    "discriminator_offset": (re.compile(r"^RESULT rise-vth/mV\s+(\S+)\s*$", re.M), "rising trip less vth"),
}
SEED = re.compile(r"^(\.options?\s+seed\s*=\s*)(\d+)(\s*)$", re.M | re.I)
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                         r"Timestep too small|no such vector|Unable to open|could not find|^Undefined parameter", re.M)
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


def seeded(text, seed):
    """The deck with its one seed line set to seed."""
    if len(SEED.findall(text)) != 1:
        raise BudgetError("the deck must set its seed in exactly one .option line")
    return SEED.sub(lambda match: f"{match.group(1)}{seed}{match.group(3)}", text)


def block_value(deck, log_text):
    pattern, _ = BLOCKS[deck]
    found = SPICE_ERROR.search(log_text)
    if found:
        raise BudgetError(f"{deck}: ngspice reported {found.group(0).strip()!r}")
    values = pattern.findall(log_text)
    if len(values) != 1:
        raise BudgetError(f"{deck}: {len(values)} figures printed, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise BudgetError(f"{deck}: unreadable figure {values[0]!r}") from None
    if not math.isfinite(value):
        raise BudgetError(f"{deck}: figure {value}")
    return value


def start_up_file(folder):
    """ngspice's start-up file for the block runs: one thread and the kit's compiled models."""
    if not os.environ.get("PDK_ROOT"):
        raise BudgetError("PDK_ROOT is not set; the block runs need the kit's compiled models")
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    missing = [name for name in OSDI if not (osdi / f"{name}.osdi").is_file()]
    if missing:
        raise BudgetError(f"no compiled model {', '.join(missing)} under {osdi}")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}.osdi" for name in OSDI] \
        + [f"setcs sourcepath = ( $sourcepath '{ROOT / 'benches' / 'blocks'}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run_block(deck, seed, out, spice):
    folder = out / f"{deck}-{seed:03d}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / f"{deck}.sp").write_text(seeded((ROOT / "benches" / "blocks" / f"{deck}.sp").read_text(), seed))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice.resolve()), PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT, timeout=900).returncode
    if status:
        raise BudgetError(f"{folder}: ngspice exit status {status}")
    return block_value(deck, (folder / "run.log").read_text(errors="replace"))


def run_blocks(out, seeds, jobs):
    spice = start_up_file(out / "spice")
    tasks = [(deck, seed) for deck in BLOCKS for seed in seeds]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_block, deck, seed, out, spice) for deck, seed in tasks]
        for future in futures:
            future.result()


def collect_blocks(out, seeds):
    """{deck: [figure of each seed]} from the run folders; a seed without a run is an error."""
    values = {}
    for deck in BLOCKS:
        values[deck] = []
        for seed in seeds:
            log = out / f"{deck}-{seed:03d}" / "run.log"
            if not log.is_file():
                raise BudgetError(f"{log}: no run of seed {seed}")
            values[deck].append(block_value(deck, log.read_text(errors="replace")))
    return values


# ----------------------------------------------------------------------------
# Channel runs, model parameters and the mismatch record
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def figures(path):
    if not path.is_file():
        raise BudgetError(f"{path}: no such run")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text(errors="replace"))}


def bench_figures(out, bench, names):
    """{corner: {name: figure}} from a signoff sim folder of the four corners."""
    table = {}
    for corner in CORNERS:
        found = figures(out / "spec" / bench / corner / "post.log")
        missing = [name for name in names if name not in found]
        if missing:
            raise BudgetError(f"{bench} at {corner}: no {', '.join(missing)} in its post.log")
        table[corner] = {name: found[name] for name in names}
    return table


def model_parameters(model_root):
    from model import parameters
    table = {}
    for corner in CORNERS:
        path = model_root / corner / "spec" / "model" / corner / "parameters.json"
        try:
            table[corner] = parameters.load(path)
        except parameters.ParameterError as error:
            raise BudgetError(str(error)) from None
    return table


def noise_split(out, lean):
    """{corner: {group: ENC}} from the noise bench's device table, grouped by tools/enc_split.py."""
    if not lean.is_file():
        raise BudgetError(f"{lean}: no lean netlist of the core")
    table = {}
    for corner in CORNERS:
        path = out / "spec" / "noise" / corner / "noise_contributions.csv"
        if not path.is_file():
            raise BudgetError(f"{path}: no device table")
        try:
            power = enc_split.split(path, lean)
        except SystemExit as error:
            raise BudgetError(str(error)) from None
        table[corner] = {group: math.sqrt(energy) for group, energy in power.items()}
    return table


def mismatch_record(path):
    """(sigma in fC, samples, whether the core was its lean extraction) of the many-sample offset record."""
    if not path.is_file():
        raise BudgetError(f"{path}: no mismatch record")
    text = path.read_text()
    reported = re.search(r"^signoff reported: (.*)$", text, re.M)
    row = re.search(r"^\s*\* - (\d+) of (\d+)\s*\n\s*- (\S+)\s*\n\s*- (\S+)\s*$", text, re.M)
    if not reported or not row:
        raise BudgetError(f"{path}: no netlist line or no table of samples")
    schematics = re.search(r"Schematic of ([^;]*)", reported.group(1))
    names = [name.strip() for name in schematics.group(1).split(",")] if schematics else []
    try:
        sigma = float(row.group(4))
    except ValueError:
        raise BudgetError(f"{path}: unreadable sigma {row.group(4)!r}") from None
    if int(row.group(1)) != int(row.group(2)) or not math.isfinite(sigma):
        raise BudgetError(f"{path}: {row.group(1)} of {row.group(2)} samples gave a figure")
    return sigma, int(row.group(1)), "core" not in names


# ----------------------------------------------------------------------------
# Model lines
# ----------------------------------------------------------------------------

def gain_factors(parameters):
    """(1/Cf' in mV/fC, pz gain, shaper gain, peak factor, model gain in mV/fC) of one corner."""
    from model.channel import Channel
    channel = Channel(parameters)
    csa = FEMTO / channel.effective_feedback * 1e3
    gain = channel.gain_mv_per_fc()
    return csa, parameters.pz_gain, parameters.shaper_gain, gain / (csa * parameters.pz_gain * parameters.shaper_gain), gain


def quadratic_inl(coefficient, upto):
    """Signed INL in % of full scale of peaks q (1 + c q), c per fC, at the linearity bench's charges."""
    from pukeko import measure
    charges = np.array([charge for charge in LINEARITY_CHARGES if charge <= upto], float)
    value = measure.inl_percent(charges, charges * (1 + coefficient * charges))[0]
    return math.copysign(value, coefficient)


def linearity_lines(parameters):
    """Signed INL of the CSA's and of the shaper's quadratic terms, and of the whole model, to 60 and 80 fC."""
    from model.channel import Channel
    from model.figures import inl_percent
    channel = Channel(parameters)
    csa = parameters.csa_quadratic * FEMTO / channel.effective_feedback
    shaper = parameters.aout_quadratic * channel.gain_mv_per_fc() * 1e-3
    whole = inl_percent(channel, LINEARITY_CHARGES)
    lines = {}
    for index, upto in enumerate((LINEAR_RANGE, max(LINEARITY_CHARGES))):
        lines[upto] = {"csa": quadratic_inl(csa, upto), "shaper": quadratic_inl(shaper, upto), "model": whole[index]}
    return lines


def noise_lines(split):
    """[(line, plan figure, {corner: ENC})], each line's groups added in quadrature.

    Every group must fall on a line and every line's groups must be there at every corner, except the
    devices that enc_split places in no group, which are shown only when some are found.
    """
    known = {group for _, groups, _ in NOISE_LINES for group in groups}
    for corner in CORNERS:
        unknown = set(split[corner]) - known
        if unknown:
            raise BudgetError(f"noise at {corner}: group {', '.join(sorted(unknown))} is on no line")
    lines = []
    for name, groups, plan in NOISE_LINES:
        if groups == ["not grouped"]:
            if any(groups[0] in split[c] for c in CORNERS):
                lines.append((name, plan, {c: split[c].get(groups[0], 0.0) for c in CORNERS}))
            continue
        missing = [f"{g} at {c}" for c in CORNERS for g in groups if g not in split[c]]
        if missing:
            raise BudgetError(f"noise: no devices of {', '.join(missing)}")
        lines.append((name, plan, {c: quadrature([split[c][g] for g in groups]) for c in CORNERS}))
    return lines


def noise_shares(parameters):
    """(ENC, {kind: ENC}) of the model at 20 pF, in electrons."""
    from model.noise import channel_enc
    return channel_enc(parameters, parts=True)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def section(number, title):
    heading = f"{number} {title}"
    return [heading, "-" * len(heading), ""]


def per_corner(values, form):
    return [form.format(values[corner]) for corner in CORNERS]


NOISE_LINES = [
    ("input device", ["input device, eight units"], "398 (380 white, 120 1/f)"),
    ("folding sink, cascode and cascode load",
     ["folding sink and its degeneration", "cascode, cascode load and fold clamp"], "190"),
    ("CSA bias chain, cascode gate feed and follower",
     ["sink gate bias and its filter (Mb1, Rb1, Rf1)", "cascode gate feed of the CSA",
      "other CSA bias and the follower"], "100"),
    ("conveyor", ["conveyor"], "120"),
    ("Rp, Sallen-Key resistors, op-amp, low-pass and discriminator",
     ["Rp of the pz network", "Sallen-Key and gain resistors", "op-amp", "aout low-pass", "discriminator"], "80"),
    ("board source resistors (bench)", ["board source resistors (bench)"], "none"),
    ("devices in no group", ["not grouped"], "none"),
]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), width=100) + [""]


def write(inputs, output):
    blocks, noise, linearity, model, split, record = (inputs[name] for name in
                                                      ("blocks", "noise", "linearity", "model", "split", "mismatch"))
    mismatch = record if record[2] else None
    gain = {corner: noise[corner]["gain_mv_per_fc"] for corner in CORNERS}
    header = ["line", "plan"] + CORNERS
    seeds = inputs["seeds"]
    text = [
        ".. " + "-" * 75,
        ".. error_budget.rst    measured error budget of the channel",
        ".. " + "-" * 75,
        ".. Generated by tools/budget.py (make budget); do not edit by hand.",
        "",
        "Error budget",
        "============",
        "",
    ]
    text += paragraph(
        "This budget replaces the hand budget of the plan (Readout channel architecture, section 5) with lines",
        "measured on the lean extractions of the drawn core and discriminator, the shaper being a schematic",
        "with estimated wire loads. It was generated by tools/budget.py (``make budget``) on the sources of",
        f"commit {inputs['commit']}, on {datetime.date.today().isoformat()}. The plan's figure stands beside each",
        "line where the plan has one. Every ENC is a .noise estimate.")

    # Runs
    text += section(1, "Runs")
    text += paragraph("The table names each run that gives a line, the netlist it simulated and its corners.")
    text += list_table(["run", "netlist", "corners"], [
        ["noise bench, ``signoff sim`` without samples", "channel, core from build/lean/core.spice",
         ", ".join(CORNERS)],
        ["linearity bench, ``signoff sim`` without samples", "channel, core from build/lean/core.spice",
         ", ".join(CORNERS)],
        ["model bench, the block runs of ``make model-curves``", model[CORNERS[0]].netlist, ", ".join(CORNERS)],
        [f"block deck opamp_offset, seeds {seeds[0]} to {seeds[-1]}",
         "shaper schematic, pz network as drawn", "tt with mismatch"],
        [f"block deck discriminator_offset, seeds {seeds[0]} to {seeds[-1]}",
         "discriminator schematic, ihyst 1 uA", "tt with mismatch"],
        ["offset bench over 200 samples (Threshold offset over many samples)",
         "channel, core from build/lean/core.spice" if mismatch else "no run on the lean netlist yet",
         "tt with mismatch"],
    ])

    # Gain
    factors = {corner: gain_factors(model[corner]) for corner in CORNERS}
    text += section(2, "Gain")
    text += paragraph(
        "The gain at aout is the product of the charge amplifier's step (1/Cf', Cf with the loop's finite gain),",
        "the division at the pz node, the shaper's gain and the peak factor of the loaded network. The model",
        "fits each factor to block runs at each corner. The table gives each factor, the model's gain and the",
        "noise bench's transient gain on the transistors.")
    text += list_table(header, [
        ["CSA step 1/Cf' (mV/fC)", "10.0"] + [f"{factors[c][0]:.3f}" for c in CORNERS],
        ["pz division", "0.588"] + [f"{factors[c][1]:.4f}" for c in CORNERS],
        ["shaper gain", "3"] + [f"{factors[c][2]:.3f}" for c in CORNERS],
        ["peak factor", "0.663"] + [f"{factors[c][3]:.4f}" for c in CORNERS],
        ["model gain (mV/fC)", "11.7"] + [f"{factors[c][4]:.3f}" for c in CORNERS],
        ["transistors, noise bench (mV/fC)", "11.7"] + per_corner(gain, "{:.3f}"),
    ])
    spread = {}
    for index, name in enumerate(["CSA step", "pz division", "shaper gain", "peak factor"]):
        spread[name] = {c: (factors[c][index] / factors["tt"][index] - 1) * 100 for c in CORNERS}
    model_spread = {c: (factors[c][4] / factors["tt"][4] - 1) * 100 for c in CORNERS}
    bench_spread = {c: (gain[c] / gain["tt"] - 1) * 100 for c in CORNERS}
    text += paragraph(
        "The next table gives the spread over the corners in percent, each factor against its value at tt.",
        "The factors multiply, so their changes add to first order, and the sum is set beside the model's and",
        "the transistors' own change. The plan gives no spread.")
    rows = [[name, "none"] + per_corner(values, "{:+.2f}") for name, values in spread.items()]
    rows += [
        ["sum of the factors", "none"] + [f"{linear([spread[n][c] for n in spread]):+.2f}" for c in CORNERS],
        ["model gain", "none"] + per_corner(model_spread, "{:+.2f}"),
        ["transistors' gain", "none"] + per_corner(bench_spread, "{:+.2f}"),
    ]
    text += list_table(header, rows)

    trip = {c: THRESHOLD_SETTING + model[c].discriminator_offset - model[c].aout_offset for c in CORNERS}
    threshold = {c: trip[c] * 1e3 / gain[c] for c in CORNERS}
    shift = {c: threshold[c] - threshold["tt"] for c in CORNERS}
    lowest, highest = min(gain.values()), max(gain.values())
    largest_shift = max(abs(value) for value in shift.values())
    text += paragraph(
        "The specification sets no limit on the gain, but the threshold pin is a voltage, so the gain's spread",
        f"moves the threshold in charge. At vth = vref + {THRESHOLD_SETTING * 1e3:.0f} mV, which the plan takes",
        "as 3 fC, the trip level at aout is that setting plus the discriminator's mean offset less the shaper's",
        "baseline offset, both from the model's parameter files of the corner. The table gives the trip level",
        "over the transistors' gain.")
    text += list_table(header, [
        ["discriminator mean offset (mV)", "none"] + [f"{model[c].discriminator_offset * 1e3:+.2f}" for c in CORNERS],
        ["aout baseline less vref (mV)", "none"] + [f"{model[c].aout_offset * 1e3:+.2f}" for c in CORNERS],
        ["threshold (fC)", "3.0"] + per_corner(threshold, "{:.3f}"),
        ["change from tt (fC)", "none"] + per_corner(shift, "{:+.3f}"),
    ])
    text += paragraph(
        f"The gain spans {lowest:.2f} to {highest:.2f} mV/fC over the corners, {(highest / lowest - 1) * 100:.1f} %",
        f"from the least to the largest, and the threshold moves by {min(shift.values()):+.3f} to",
        f"{max(shift.values()):+.3f} fC against tt. The largest shift is {largest_shift / OFFSET_LIMIT * 100:.0f} %",
        f"of the specification's limit on the threshold offset sigma ({OFFSET_LIMIT} fC), which is held at tt",
        "only. The shift is common to every channel of a chip, so a channel-to-channel trim does not remove",
        "it. Where the threshold in charge matters, the threshold pin is set from a test charge.")

    # Threshold offset
    error = sigma_error(len(seeds))
    opamp, disc = blocks["opamp_offset"], blocks["discriminator_offset"]
    opamp_sigma, disc_sigma = statistics.pstdev(opamp), statistics.pstdev(disc)
    opamp_fc, disc_fc = opamp_sigma / gain["tt"], disc_sigma / gain["tt"]
    measured = quadrature([opamp_fc, disc_fc])
    text += section(3, "Threshold offset")
    text += paragraph(
        "The threshold offset is a sigma at tt, referred to input charge through the noise bench's gain at tt",
        f"({gain['tt']:.3f} mV/fC). The op-amp's line is the shaper's baseline at aout, its input offset times",
        f"the stage gain ({model['tt'].shaper_gain:.3f} in the model at tt, 3 in the plan). The discriminator's",
        "line is its rising trip less vth. Each block deck draws one",
        f"mismatch sample per seed, and a sigma of {len(seeds)} samples is uncertain by about",
        f"{error * 100:.0f} %. The table gives each source.")
    rows = [
        ["op-amp, shaper baseline at aout", "0.55 mV at the input (1.65 mV at aout), 0.14 fC",
         f"{statistics.fmean(opamp):+.3f}",
         f"{opamp_sigma:.3f} ({opamp_sigma / model['tt'].shaper_gain:.3f} at the input)", f"{opamp_fc:.4f}"],
        ["discriminator, rising trip", "1.5 mV, 0.13 fC",
         f"{statistics.fmean(disc):+.3f}", f"{disc_sigma:.3f}", f"{disc_fc:.4f}"],
        ["the two blocks in quadrature", "0.19 fC", "", "", f"{measured:.4f}"],
    ]
    if mismatch:
        channel_sigma, samples, _ = mismatch
        conveyor = remainder(channel_sigma, [opamp_fc, disc_fc])
        bound = remainder(channel_sigma * (1 + sigma_error(samples)), [opamp_fc * (1 - error), disc_fc * (1 - error)])
        rows += [
            ["conveyor out1 and out2, by difference", "0.076 fC (0.07 and 0.03)", "", "",
             f"{conveyor:.4f}, at most {bound:.4f}"],
            [f"channel, offset bench, {samples} samples", "0.21 fC", "", "", f"{channel_sigma:.4f}"],
        ]
        total, total_words = channel_sigma, "The channel's run gives"
    else:
        rows += [
            ["conveyor out1 and out2", "0.076 fC (0.07 and 0.03)", "", "", "pending"],
            ["channel, offset bench, 200 samples", "0.21 fC", "", "", "pending"],
        ]
        total, total_words = measured, "The two blocks alone give"
    text += list_table(["source", "plan", "mean (mV)", "sigma (mV)", "sigma (fC)"], rows)
    _, value, left, share = margin(OFFSET_LIMIT, {"tt": total})
    text += paragraph(
        f"{total_words} {value:.3f} fC against the specification's limit of {OFFSET_LIMIT} fC, which leaves",
        f"{left:.3f} fC ({share:.0f} % of the limit). That is {abs(OFFSET_TARGET - value):.3f} fC",
        f"{'under' if value <= OFFSET_TARGET else 'over'} the design target of {OFFSET_TARGET} fC.")
    if mismatch:
        text += paragraph(
            "The conveyor's out1 offset cannot be run alone on the drawn core, because extraction renumbers its",
            "devices and no bench may name them. Its line is what the channel's run leaves after the op-amp and",
            "the discriminator in quadrature, and the bound moves each sigma by one standard error against the",
            "conveyor. The line also holds out2's offset into Rp and any other source in the channel.")
    else:
        left_there = remainder(record[0], [opamp_fc, disc_fc])
        text += paragraph(
            f"On the core's schematic the channel gave {record[0]:.3f} fC over {record[1]} samples, uncertain by",
            f"about {sigma_error(record[1]) * 100:.0f} %, against {measured:.3f} fC from the two blocks, which leaves",
            f"{left_there:.3f} fC for the conveyor there." + (
                " The two blocks exceed the channel's whole sigma, by about"
                f" {(measured - record[0]) / math.hypot(measured * error, record[0] * sigma_error(record[1])):.1f}"
                " standard errors of the difference." if measured > record[0] else ""))
        text += paragraph(
            "The channel's 200-sample run on the lean netlist is pending, because the record of that run still",
            "holds the core's schematic. The conveyor's out1 offset cannot be run alone on the drawn core, because extraction renumbers its devices and no bench may name",
            "them. Its line is bounded by what the channel's run leaves after the two blocks, so it is pending",
            "too.")

    # Linearity
    text += section(4, "Linearity")
    text += paragraph(
        "The model gives the charge amplifier's and the shaper's quadratic terms at each corner (csa_out",
        "against its linear step, and the aout peak against its linear response). Each line below is the INL",
        "that its term alone gives at the linearity bench's charges, signed by its bend. Terms of one shape",
        "add in value. The whole model and the linearity bench on the transistors follow, and the rest is",
        "the bench less the sum. Figures are in percent of full scale. The plan budgets 0.5 % in all, with the",
        "CSA's open-loop gain above 85 dB, out2/out1 within 0.3 % over the signal current and the op-amp's",
        "gain above 70 dB.")
    lines = {corner: linearity_lines(model[corner]) for corner in CORNERS}
    rests = []
    for upto, figure, words in ((LINEAR_RANGE, "inl_pct", "the binding row"), (80, "inl80_pct", "the stretch row")):
        summed = {c: linear([lines[c][upto]["csa"], lines[c][upto]["shaper"]]) for c in CORNERS}
        bench = {c: linearity[c][figure] for c in CORNERS}
        rest = {c: bench[c] - abs(summed[c]) for c in CORNERS}
        rests += rest.values()
        text += paragraph(f"From 1 to {upto} fC ({words}) the lines are these.")
        text += list_table(header, [
            ["charge amplifier (model)", "none"] + [f"{lines[c][upto]['csa']:+.3f}" for c in CORNERS],
            ["shaper and aout (model)", "none"] + [f"{lines[c][upto]['shaper']:+.3f}" for c in CORNERS],
            ["sum of the two", "0.5"] + per_corner(summed, "{:+.3f}"),
            ["whole model", "none"] + [f"{lines[c][upto]['model']:.3f}" for c in CORNERS],
            ["transistors, linearity bench", "0.5"] + per_corner(bench, "{:.3f}"),
            ["rest, by difference", "none"] + per_corner(rest, "{:+.3f}"),
        ])
        budget = margin(INL_LIMIT, {c: abs(summed[c]) for c in CORNERS})
        channel = margin(INL_LIMIT, bench)
        text += paragraph(
            f"Against the specification's {INL_LIMIT:g} % the sum of the terms is worst at {budget[0]}",
            f"({budget[1]:.3f} %, margin {budget[2]:.3f} %), and the transistors are worst at {channel[0]}",
            f"({channel[1]:.3f} %, margin {channel[2]:.3f} %, {channel[3]:.0f} % of the limit).")
    if all(value < 0 for value in rests):
        text += paragraph(
            "The rest is negative at every corner, so the model's two terms give more bend than the linearity",
            "bench measures. They are fitted to five charges (5 to 80 fC), each riding on the decay of the one before,",
            "where the bench's charges are 6 us apart. A source of the opposite bend, out2/out1 over the signal",
            "current for one, cannot be told apart from that excess.")

    # Noise
    text += section(5, "Noise")
    text += paragraph(
        "The noise bench writes each device's ENC at 20 pF from its own output spectrum. The devices are",
        "grouped by the nets they touch in the lean netlist (the ENC split of tools/enc_split.py), and the",
        "groups are added in quadrature into the plan's lines, whose figures are at tt.")
    rows, over = [], []
    for name, plan, values in noise_lines(split):
        if name == "devices in no group":
            rows.append([name, plan] + per_corner(values, "{:.1f}"))
            continue
        rows.append([name, plan] + per_corner(values, "{:.0f}"))
        if plan[0].isdigit():
            over.append((values["tt"] / float(plan.split()[0]), name, values["tt"], plan.split()[0]))
    totals = {c: quadrature(split[c].values()) for c in CORNERS}
    enc = {c: noise[c]["enc_e"] for c in CORNERS}
    for c in CORNERS:
        if abs(totals[c] - enc[c]) > 0.02 * enc[c]:
            raise BudgetError(f"noise at {c}: the devices add to {totals[c]:.1f} e-, the bench gives {enc[c]:.1f} e-")
    rows += [
        ["sum in quadrature", "475"] + per_corner(totals, "{:.1f}"),
        ["noise bench, enc_e", "475"] + per_corner(enc, "{:.1f}"),
    ]
    text += list_table(header, rows)
    corner, value, left, share = margin(ENC_LIMIT, enc)
    stretch = margin(ENC_STRETCH, enc)
    ratio, name, figure, plan = max(over)
    text += paragraph(
        f"The worst corner is {corner} with {value:.1f} e-, which leaves {left:.0f} e- ({share:.0f} % of the",
        f"limit) to the specification's {ENC_LIMIT:.0f} e- and {stretch[2]:.0f} e- to the stretch row's",
        f"{ENC_STRETCH:.0f} e-. The largest departure from the plan is the line of {name}, {figure:.0f} e- at tt",
        f"against {plan} e- ({ratio:.1f} times). The board's source resistors belong to the bench, not to the",
        "channel, and stay in the sum because the row judges the bench's figure.")
    groups = sorted({g for c in CORNERS for g in split[c]}, key=lambda g: -split["tt"].get(g, 0.0))
    text += paragraph("The finer groups of devices are these, in e- rms.")
    text += list_table(["group", *CORNERS], [[g] + [f"{split[c].get(g, 0.0):.0f}" for c in CORNERS] for g in groups])
    shares = {c: noise_shares(model[c]) for c in CORNERS}
    text += paragraph(
        "The model splits the same ENC by kind of source from its fitted noise densities. Its lines are set",
        "beside the nearest line of the plan.")
    text += list_table(header, [
        ["series white", "380 (input device)"] + [f"{shares[c][1]['series_white']:.0f}" for c in CORNERS],
        ["series 1/f", "120 (input device)"] + [f"{shares[c][1]['series_flicker']:.0f}" for c in CORNERS],
        ["parallel", "120 (conveyor)"] + [f"{shares[c][1]['parallel']:.0f}" for c in CORNERS],
        ["shaper and pz network", "80"] + [f"{shares[c][1]['shaper']:.0f}" for c in CORNERS],
        ["model, in quadrature", "475"] + [f"{shares[c][0]:.1f}" for c in CORNERS],
    ])

    # Not measured
    text += section(6, "Not measured here")
    text += paragraph("These parts of the budget have no measured line in this record:")
    pending = []
    if not mismatch:
        pending.append("the channel's threshold offset over 200 samples on the lean netlist, and with it the "
                       "conveyor's offset line;")
    pending += [
        "the conveyor's out1 offset on its own, since no block deck holds the drawn conveyor;",
        "the undershoot (0.3 % from the shape and 1 % from pole-zero mismatch in the plan), which the "
        "undershoot_mismatch row holds over 30 samples in CI, and the power, which the power row holds;",
        "the threshold offset at corners other than tt, which the specification does not ask for.",
    ]
    for line in pending:
        text += textwrap.wrap(line, width=98, initial_indent="- ", subsequent_indent="  ")
    Path(output).write_text("\n".join(text) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def gather(args):
    seeds = list(range(1, args.seeds + 1))
    out = Path(args.out)
    if not args.collect:
        run_blocks(out, seeds, args.jobs)
    return {
        "commit": commit(),
        "seeds": seeds,
        "blocks": collect_blocks(out, seeds),
        "noise": bench_figures(out / "noise", "noise", ["enc_e", "gain_mv_per_fc"]),
        "linearity": bench_figures(out / "linearity", "linearity", ["inl_pct", "inl80_pct", "gain_mv_per_fc"]),
        "model": model_parameters(Path(args.model)),
        "split": noise_split(out / "noise", Path(args.lean)),
        "mismatch": mismatch_record(Path(args.mismatch)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="error budget of the channel from measured lines")
    parser.add_argument("--seeds", type=int, default=200, help="mismatch seeds of each block deck")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/budget")
    parser.add_argument("--model", default="build/model")
    parser.add_argument("--lean", default="build/lean/core.spice")
    parser.add_argument("--mismatch", default="doc/mismatch.rst")
    parser.add_argument("--output", default="doc/error_budget.rst")
    parser.add_argument("--collect", action="store_true", help="read the block runs already in --out")
    args = parser.parse_args(argv)
    try:
        write(gather(args), args.output)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"budget: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
