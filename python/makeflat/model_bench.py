"""Model bench: characterise the blocks, train the real logic on the model, statistical eye."""

import argparse
import dataclasses
import os
import resource
import sys
from pathlib import Path

import numpy as np

from makeflat import budget, characterise, ctle_fit, family, headroom, ngspice, spiceio, stateye, train

ROOT = Path(__file__).resolve().parents[2]
LIMIT_CYCLES = 150000
LEVEL_NO_RESULT = 127
LOW_GAIN = "gain_low"


class ModelBenchError(RuntimeError):
    pass


def tap_index(tap):
    """Row of the parameter file's tap table for a signed tap code."""
    if abs(tap) > 63:
        raise ModelBenchError(f"tap {tap} is beyond the 6-bit magnitude")
    return (64 if tap < 0 else 0) + abs(tap)


def read_cursors(path):
    """{code: (delay in seconds, cursors from h-1)} from the model's cursor dump."""
    path = Path(path)
    if not path.is_file():
        raise ModelBenchError(f"no cursor file {path}")
    cursors = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            code, delay = int(fields[0]), float(fields[3])
            values = np.array([float(field) for field in fields[4:]])
        except (IndexError, ValueError):
            raise ModelBenchError(f"{path}:{number}: garbled cursor row") from None
        if len(values) < 3 or code in cursors:
            raise ModelBenchError(f"{path}:{number}: short or repeated cursor row")
        cursors[code] = (delay, values)
    if sorted(cursors) != list(range(8)):
        raise ModelBenchError(f"{path}: cursors of codes {sorted(cursors)}, 0 to 7 needed")
    return cursors


def characterise_corner(run_dir, corner, signoff, netlist=None):
    folder = run_dir / "characterise"
    folder.mkdir(parents=True, exist_ok=True)
    return characterise.characterise_corner(folder, corner, signoff, jobs=1, netlist=netlist)


def train_channel(image, run_dir, params_path, loss, extra=(), pulse=None):
    """Auto-train on one model channel (or a user's pulse), with the model's pulse and cursor dumps."""
    name = f"train_{loss}"
    channel = f"+rnm_pulse={Path(pulse).resolve()}" if pulse is not None else f"+rnm_channel=pulse_{loss}"
    plusargs = [f"+rnm_params={params_path}", channel, f"+limit={LIMIT_CYCLES}",
                f"+rnm_pulses=pulses_{loss}.txt", f"+rnm_cursors=cursors_{loss}.txt", *extra]
    result = train.run(image, run_dir, plusargs, name)
    result["pulses"] = run_dir / f"pulses_{loss}.txt"
    result["cursors"] = read_cursors(run_dir / f"cursors_{loss}.txt")
    return result


def front_end(params_path, gain_low):
    """The front end of the statistical eye at the trained gain setting."""
    chain = stateye.read_front_end(params_path)
    if not gain_low:
        return chain
    low = stateye.read_parameters(params_path, [LOW_GAIN])[LOW_GAIN]
    if low.size != 3 or low[1] <= 0:
        raise ModelBenchError(f"{params_path}: the record {LOW_GAIN} needs a gain, a positive pole "
                              "and a limit")
    return dataclasses.replace(chain, gain=tuple(low))


def margin(result, params, params_path, plot=None, title=None):
    """Statistical eye at the trained codes; a link that did not train has no margin."""
    code = result["ctle_code"]
    _, pulses = stateye.read_pulses(result["pulses"])
    chain = front_end(params_path, result["gain_low"])
    tap = float(params["tap"][tap_index(result["dfe_tap"])])
    eye, noise = stateye.code_margin(pulses[code], chain, code, tap=tap)
    if plot is not None:
        stateye.plot_bathtub(eye, plot, title)
    return eye, noise


def budget_code(params_path, touchstone):
    """The budget's code and printout for one channel, bounded by the corner's own code table."""
    codes = budget.read_parameter_codes(str(params_path))
    bound = budget.ratio_bound(codes, f"the ctle record of {Path(params_path).name}", required=True)
    _, chosen, text = budget.report(str(touchstone), codes, bound)
    return chosen.code, text


def link_printout(params_path, params, result):
    """The budget's code beside the trained one, with h0, h1 and the logic's inner eye of each."""
    code, text = budget_code(params_path, ROOT / "channel" / "chan_14db.s4p")
    figures = {}
    for code, (_, cursors) in result["cursors"].items():
        eye_code = result["eyes"][code]
        inner = params["level"][eye_code] if eye_code < LEVEL_NO_RESULT else float("nan")
        figures[code] = {"h0": cursors[1], "h1": cursors[2],
                         "inner_eye": inner if np.isfinite(inner) else 0.0}
    comparison = budget.code_comparison(code, result["ctle_code"], figures)
    return code, text + "\n" + comparison


def family_member(name, result, params, params_path):
    """One member's trained codes, cursors at the trained code, margin and the budget's code."""
    code, _ = budget_code(params_path, ROOT / "channel" / f"chan_{name}.s4p")
    cursors = result["cursors"][result["ctle_code"]][1]
    eye, _ = margin(result, params, params_path)
    return family.Member(
        name=name, trained=bool(result["trained"]), code=result["ctle_code"],
        tap=result["dfe_tap"], level=result["dlev"], h0=float(cursors[1]), h1=float(cursors[2]),
        trained_h0=float(params["level"][result["dlev"]] - params["level"][0]),
        trained_h1=float(params["tap"][tap_index(result["dfe_tap"])]),
        margin_ui=eye.margin_ui, budget_code=code,
        train_us=result["train_us"] if result["trained"] else LIMIT_CYCLES * 0.01,
        gain_low=result["gain_low"])


def trained_figures(result, prefix=""):
    return {
        f"{prefix}trained": result["trained"], f"{prefix}train_fail": result["train_fail"],
        f"{prefix}fail_cause": result["fail_cause"], f"{prefix}ctle_code": result["ctle_code"],
        f"{prefix}gain_low": result["gain_low"],
        f"{prefix}dfe_tap": result["dfe_tap"], f"{prefix}dlev": result["dlev"],
        f"{prefix}trim_d_even": result["trim_d_even"], f"{prefix}trim_d_odd": result["trim_d_odd"],
        f"{prefix}trim_e_even": result["trim_e_even"], f"{prefix}trim_e_odd": result["trim_e_odd"],
    }


def train_at_corner(run_dir, corner, signoff, losses=("14db",), netlist=None):
    """Characterise at the corner and train on each model channel; returns params and results.

    A user's channel netlist, when given, is characterised with the rest, and its result is
    results["user"].
    """
    params_path, params, figures = characterise_corner(run_dir, corner, signoff, netlist)
    image = train.compile_bench(run_dir / "train")
    results = {loss: train_channel(image, run_dir, params_path, loss) for loss in losses}
    if netlist is not None:
        pulse = characterise.user_pulse_path(params_path.parent, corner)
        results[characterise.USER] = train_channel(image, run_dir, params_path, characterise.USER,
                                                   pulse=pulse)
    return params_path, params, figures, results


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="makeflat.model_bench", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", type=Path, help="run folder (SIGNOFF_DIR under signoff)")
    parser.add_argument("--channel", type=Path,
                        help="a user's channel netlist (.subckt NAME tx_p tx_n rx_p rx_n) to train on "
                        "alone, with its Touchstone file beside it for the budget")
    options = parser.parse_args(argv)
    signoff = ngspice.under_signoff()
    try:
        return _run(options, signoff)
    except (ModelBenchError, characterise.CharacterisationError, ngspice.SimulationError,
            spiceio.RawFileError, ctle_fit.ResponseError, train.TrainError, stateye.StatEyeError,
            budget.BudgetError, headroom.HeadroomError, KeyError, ValueError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1


def _run(options, signoff):
    corner = os.environ["SIGNOFF_CORNER"] if signoff else options.corner
    run_dir = Path(os.environ["SIGNOFF_DIR"]) if signoff else options.out
    if run_dir is None:
        run_dir = ROOT / "build" / "model" / corner
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if options.channel is not None:
        return _run_user(options.channel.resolve(), run_dir, corner, signoff)

    params_path, params, block_figures, results = train_at_corner(run_dir, corner, signoff,
                                                                  family.MEMBERS)
    nominal, variant = results["14db"], results["17db"]

    # statistical eyes
    figures = {}
    eye, noise = margin(nominal, params, params_path, run_dir / "bathtub.png",
                        f"bathtub at {corner}, 14 dB channel, model")
    figures["margin_ui"] = eye.margin_ui if nominal["trained"] else 0.0
    figures["best_phase_ui"] = eye.best_phase_ui
    figures["stat_eye_height_mv"] = eye.eye_height * 1e3
    figures["noise_at_slicer_mv"] = noise.rms * 1e3
    figures["noise_bandwidth_ghz"] = noise.bandwidth / 1e9
    variant_eye, _ = margin(variant, params, params_path)
    figures["margin_17db_ui"] = variant_eye.margin_ui if variant["trained"] else 0.0

    # training
    figures["train_us"] = nominal["train_us"] if nominal["trained"] else LIMIT_CYCLES * 0.01
    figures["train_17db_us"] = variant["train_us"] if variant["trained"] else LIMIT_CYCLES * 0.01
    figures.update(trained_figures(nominal))
    figures.update(trained_figures(variant, "c17_"))
    cursors = nominal["cursors"][nominal["ctle_code"]][1]
    figures["h0_mv"] = cursors[1] * 1e3
    figures["h1_mv"] = cursors[2] * 1e3
    figures["level_full_mv"] = (params["level"][-1] - params["level"][0]) * 1e3
    figures["level_headroom"] = headroom.level_headroom(params["level"], cursors[1])
    train.plot_trace(nominal["trace"], run_dir / "training.png",
                     f"training on the model at {corner}, 14 dB channel")

    # link budget
    nominal_code, text = link_printout(params_path, params, nominal)
    print(text)
    figures["budget_code"] = nominal_code

    # the family
    members = [family_member(name, results[name], params, params_path) for name in family.MEMBERS]
    print(family.table(members, corner))
    figures.update(family.figures(members))
    for member in members:
        figures[f"member_{member.name}_level_headroom"] = headroom.level_headroom(params["level"],
                                                                                 member.h0)

    own = resource.getrusage(resource.RUSAGE_SELF)
    figures.update({name: value for name, value in block_figures.items() if name.startswith("cpu_s_")})
    figures["train_cpu_s"] = sum(result["cpu_s"] for result in results.values())
    figures["cpu_s"] = block_figures.get("cpu_s", 0.0) + figures["train_cpu_s"] + own.ru_utime
    print_figures(figures)
    if not nominal["trained"]:
        print(f"model bench: training on the 14 dB channel failed (cause {nominal['fail_cause']})",
              file=sys.stderr)
    return 0


def _run_user(channel, run_dir, corner, signoff):
    """Train on a user's channel alone and print its codes, margin and the budget's code."""
    if not channel.is_file():
        raise ModelBenchError(f"no channel netlist {channel}")
    touchstone = channel.with_suffix(".s4p")
    if not touchstone.is_file():
        raise ModelBenchError(f"no Touchstone file {touchstone} beside the channel netlist, "
                              "which the budget needs")
    params_path, params, block_figures, results = train_at_corner(run_dir, corner, signoff, (),
                                                                  netlist=channel)
    result = results[characterise.USER]
    code, text = budget_code(params_path, touchstone)
    print(text)
    cursors = result["cursors"][result["ctle_code"]][1]
    eye, noise = margin(result, params, params_path, run_dir / "bathtub.png",
                        f"bathtub at {corner}, {channel.stem}, model")
    figures = {
        "margin_ui": eye.margin_ui if result["trained"] else 0.0,
        "stat_eye_height_mv": eye.eye_height * 1e3,
        "noise_at_slicer_mv": noise.rms * 1e3,
        "train_us": result["train_us"] if result["trained"] else LIMIT_CYCLES * 0.01,
        **trained_figures(result),
        "h0_mv": cursors[1] * 1e3, "h1_mv": cursors[2] * 1e3,
        "level_headroom": headroom.level_headroom(params["level"], cursors[1]),
        "budget_code": code,
        "cpu_s": block_figures.get("cpu_s", 0.0) + result["cpu_s"],
    }
    print_figures(figures)
    if not result["trained"]:
        print(f"model bench: training on {channel.name} failed (cause {result['fail_cause']})",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
