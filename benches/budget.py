import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kalvex import blocks, clock_jitter, corners, measure, model, ngspice, noise, slicer_noise, training  # noqa: E402


def report(params, figures, codes):
    """Figures as `name = number`, in the units of the specification's rows."""
    estimate = model.tap_codes([figures["h0"], figures["h1"], figures["h2"]], 0, params["tap_lsb"])
    lines = [
        f"vertical_margin_mv = {1e3 * figures['vertical_margin']:.2f}",
        f"timing_margin_ui = {figures['timing_margin']:.3f}",
        f"wander_mv = {1e3 * figures['wander']:.3f}",
        f"eye_peak_distortion_mv = {1e3 * figures['peak_distortion_eye']:.2f}",
        f"eye_1e5_mv = {1e3 * figures['eye_1e5']:.2f}",
        f"eye_1e12_mv = {1e3 * figures['eye_1e12']:.2f}",
        f"cursor_h0_mv = {1e3 * figures['h0']:.2f}",
        f"cursor_h1_mv = {1e3 * figures['h1']:.2f}",
        f"cursor_h2_mv = {1e3 * figures['h2']:.2f}",
        f"tap1_code = {figures['tap1']}",
        f"tap2_code = {figures['tap2']}",
        f"tap_code_range = {model.TAP_CODES - 1}",
        f"tap1_range_pct = {100 * figures['tap1'] / (model.TAP_CODES - 1):.1f}",
        f"tap2_range_pct = {100 * figures['tap2'] / (model.TAP_CODES - 1):.1f}",
        f"tap1_cursor_code = {estimate[0]}",
        f"tap2_cursor_code = {estimate[1]}",
        f"level_code = {codes['level']}",
        f"level_full_scale = {1 if codes['status'] & training.LEVEL_FULL_SCALE else 0}",
        *(f"trim_{slicer}_code = {codes['trim'][slicer]}" for slicer in model.SLICERS),
        f"ctle_code = {params['ctle']}",
        f"sampling_phase_ps = {1e12 * params['phase']:.2f}",
        f"coupling_wander_mv_rms = {1e3 * figures['coupling_wander_rms']:.3f}",
        f"loop_wander_mv_rms = {1e3 * figures['loop_wander_rms']:.3f}",
        f"tap1_lsb_mv = {1e3 * params['tap_lsb'][0]:.4f}",
        f"tap2_lsb_mv = {1e3 * params['tap_lsb'][1]:.4f}",
        f"threshold_lsb_mv = {1e3 * params['threshold_lsb']:.4f}",
        f"trim_lsb_mv = {1e3 * params['trim_lsb']['de']:.4f}",
        f"threshold_ratio = {params['threshold_ratio']:.4f}",
        f"trim_ratio = {params['trim_ratio']:.4f}",
        f"slicer_offset_mv = {1e3 * params['offset']['de']:.4f}",
        f"slicer_sensitivity_mv = {1e3 * params['sensitivity']:.4f}",
        f"front_offset_mv = {1e3 * params['front_offset']:.4f}",
        f"cal_step_mv = {1e3 * params['cal_step']:.4f}",
        f"cal_jump_mv = {1e3 * params['cal_jump']:.3f}",
        f"cal_leak = {params['cal_leak']:.5f}",
        f"loop_tau_us = {1e6 * params['loop_tau']:.2f}",
        f"coupling_corner_khz = {1e-3 * params['coupling_corner']:.3f}",
        f"loop_corner_khz = {1e-3 * params['loop_corner']:.3f}",
        f"clock_spacing_ps = {1e12 * params['spacing']:.2f}",
    ]
    return "\n".join(lines)


def noise_and_jitter(params, codes, corner, wirescale, folder):
    """Front-end noise, slicer noise and clock jitter of this corner, and the margins that they leave."""
    start = ngspice.cpu_seconds()
    vdd = corners.vdd(corner)
    text = blocks.library(corner, wirescale)
    front = noise.front_end(text, folder / "noise", vdd, codes["ctle"])
    slicer = slicer_noise.simulate(blocks.cells(corner, wirescale), folder / "slicer_noise", vdd,
                                   params["offset"]["de"], params["ui"])
    jitter = clock_jitter.simulate(text, folder / "jitter", vdd, params["ui"])
    cpu = ngspice.cpu_seconds() - start

    noise_sim = noise.quadrature(front["rms"], slicer["rms"])
    used = dict(params, noise_rms=noise.governing(noise_sim, blocks.NOISE_RMS),
                jitter_rms=noise.governing(jitter["rms"], blocks.JITTER_RMS))
    margins = model.margins(used, taps=[codes["tap1"], codes["tap2"]])
    return {"front": front, "slicer": slicer, "jitter": jitter, "noise_sim": noise_sim, "cpu": cpu,
            "vertical_margin": margins["vertical_margin"], "timing_margin": margins["timing_margin"]}


def noise_report(simulated):
    slicer, jitter = simulated["slicer"], simulated["jitter"]
    lines = [
        f"noise_front_mv_rms = {1e3 * simulated['front']['rms']:.3f}",
        f"noise_slicer_mv_rms = {1e3 * slicer['rms']:.3f}",
        f"noise_slicer_error_mv_rms = {1e3 * slicer['rms_error']:.3f}",
        f"noise_slicer_error_pct = {100 * slicer['rms_error'] / slicer['rms']:.1f}",
        f"noise_slicer_mean_mv = {1e3 * slicer['mean']:.3f}",
        f"noise_sim_mv_rms = {1e3 * simulated['noise_sim']:.3f}",
        f"noise_spec_mv_rms = {1e3 * blocks.NOISE_RMS:.3f}",
        f"jitter_ck0_ps_rms = {1e12 * jitter['ck0']:.4f}",
        f"jitter_ck180_ps_rms = {1e12 * jitter['ck180']:.4f}",
        f"jitter_sim_ps_rms = {1e12 * jitter['rms']:.4f}",
        f"jitter_spec_ps_rms = {1e12 * blocks.JITTER_RMS:.4f}",
        f"vertical_margin_sim_mv = {1e3 * simulated['vertical_margin']:.2f}",
        f"timing_margin_sim_ui = {simulated['timing_margin']:.3f}",
        f"cpu_noise_seconds = {simulated['cpu']:.1f}",
    ]
    return "\n".join(lines)


def run(corner, wirescale):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / "budget" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    params = blocks.simulate(corner, folder, wirescale)
    (folder / "params.json").write_text(json.dumps(params, indent=1))

    # taps at the codes that the logic trains on the model of this corner
    codes = training.train(params, folder / "training")
    figures = model.margins(params, taps=[codes["tap1"], codes["tap2"]])
    simulated = noise_and_jitter(params, codes, corner, wirescale, folder)

    # bathtub for the plot, kept in the run folder only
    np.savez_compressed(folder / "bathtub.npz", phases=figures["phases"], bathtub=figures["bathtub"],
                        ui=params["ui"], phase=params["phase"], corner=corner, ctle=params["ctle"],
                        timing_margin=figures["timing_margin"], vertical_margin=figures["vertical_margin"],
                        tap1=figures["tap1"], tap2=figures["tap2"],
                        run=str(folder.resolve().relative_to(ROOT) if folder.resolve().is_relative_to(ROOT) else folder),
                        wirescale=wirescale)
    print(f"numpy model at {corner} on block simulations of the same corner (estimate), with {1e3 * params['noise_rms']:.1f}"
          f" mV rms noise, {1e12 * params['jitter_rms']:.1f} ps rms jitter and the wander of the AC coupling and offset"
          " loop, less the slicer's sensitivity")
    print(f"tap codes {codes['tap1']} and {codes['tap2']} were trained by the logic in Verilator on the model's slicer"
          f" decisions at this corner, offset calibration and then sign-sign LMS at CTLE code {codes['ctle']}, as in the"
          " lane bench. Each tap weight keeps its measured sign.")
    print("cursor codes are the post-cursors over the tap steps, rounded and clipped, for comparison only")
    print(f"threshold and trim steps are taken from decision points of the error slicer at full-scale codes, driven"
          f" like the summer output, and are {100 * params['threshold_ratio']:.1f}% and {100 * params['trim_ratio']:.1f}%"
          " of refp - refn")
    print(report(params, figures, codes))
    print(f"noise and jitter from this corner's own analyses: front end at CTLE code {codes['ctle']} to the even"
          " summer's output, the data slicer's input-referred noise from a probit fit of"
          f" {int(sum(simulated['slicer']['counts']))} seeded decisions, and clk_buf's jitter, each figure taken"
          " at the specification's where that is larger")
    print(noise_report(simulated))
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--wirescale", type=float, default=1.0)
    args = parser.parse_args()
    try:
        status = run(args.corner, args.wirescale)
    except (ngspice.SimulationError, measure.MeasurementError, training.TrainingError, OSError, ValueError,
            KeyError) as error:
        print(f"budget bench failed: {error}", file=sys.stderr)
        status = 1
    raise SystemExit(status)


if __name__ == "__main__":
    main()
