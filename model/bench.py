"""The model's command bench: block runs at the sign-off corner give the model its parameters, the model
calibrates, and one calibration on transistors is compared with it."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import calibration, fpn, linearity, noise, spread, transfer, window
from model.gain import Gain
from model.spice import Corner, SimulationError

# the transfer sweep centres on the window that the small-signal gain puts at 4.0 V/V, lengthened by the
# share that the window's edges and the droop take
SWEEP_MARGIN = 1.2
SPREAD_SAMPLES = 12


def run(corner):
    # The calibration on transistors and the Monte Carlo need nothing from the other block runs, so they run
    # beside them, one ngspice process each.
    with ThreadPoolExecutor(max_workers=2) as pool:
        calibrating = pool.submit(calibration.simulate, corner)
        spreading = pool.submit(spread.simulate, corner, SPREAD_SAMPLES)
        try:
            return model(corner, calibrating, spreading)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def model(corner, calibrating, spreading):
    windows = window.Window(window.simulate(corner))
    spectra = noise.simulate(corner)
    middle = SWEEP_MARGIN * 4.0 / spectra.k_per_s * 1e9
    core = transfer.Transfer(transfer.simulate(corner, "sweep", transfer.sweep(middle)), spectra.k_per_s)
    gain = Gain(windows, core)
    code, _ = gain.calibrate()

    points = transfer.simulate(corner, "record", transfer.record(float(windows(code, 1))))
    inputs = np.array([step for (step, _), _ in points])
    outputs = np.array([vod for _, vod in points])
    core.offset_v = float(outputs[inputs == 0.0][0])
    code, calibrated = gain.calibrate()
    inl = linearity.inl_pct(inputs, outputs)

    length_ns = float(windows(code, 1))
    kelvin = corner.temp + 273.15
    variances = noise.terms(spectra, kelvin, (length_ns - core.t_ov) * 1e-9, calibrated)
    noise_uv = noise.total_uv(variances)

    spreads = spreading.result()
    before, after, codes = fpn.fixed_pattern(gain, spreads, noise_v=calibrated * noise_uv * 1e-6)

    transistor_gain, transistor_code, transistor_ts = calibrating.result()

    figures = {
        "gain_error_pct": 100 * abs(calibrated - transistor_gain) / transistor_gain,
        "gain_step_pct": gain.step_pct(code),
        "inl_pct": inl,
        "noise_uv": noise_uv,
        "fpn_before_pct": before,
        "fpn_after_pct": after,
        "gain_vv": calibrated,
        "code": code,
        "ts_ns": length_ns,
        "transistor_gain_vv": transistor_gain,
        "transistor_code": transistor_code,
        "transistor_ts_ns": transistor_ts,
        "gain_at_transistor_code_vv": float(gain(transistor_code, 1)),
        "k_per_ns": core.k,
        "t_ov_ns": core.t_ov,
        "tau_ns": core.tau,
        "sweep_fit_error_pct": core.fit_error_pct,
        "window_t0_ns": windows.t0,
        "window_unit_ns": windows.unit_ns(),
        "window_full_scale_error_ns": windows.full_scale_error_ns,
        "offset_mv": 1000 * core.offset_v,
        "comparator_offset_sigma_mv": 1000 * spreads.offset_v,
        "gm_sigma_pct": 100 * spreads.gm,
        "unit_sigma_pct": 100 * spreads.unit,
        "codes_min": int(codes.min()),
        "codes_max": int(codes.max()),
    }
    figures.update({f"noise_{name}_uv": 1e6 * np.sqrt(value) for name, value in variances.items()})
    codes_all, plain, rounded = gain.table()
    record = {
        "generated_by": "model/bench.py, the model bench of signoff/readout.toml run by signoff sim (make model-params); block runs at this corner",
        "corner": corner.name,
        "figures": figures,
        "best_code": gain.best_code(),
        "gain_rnd0": plain.tolist(),
        "gain_rnd1": rounded.tolist(),
        "window_ns": windows(codes_all, 0).tolist(),
        "sweep": {"windows_ns": core.windows.tolist(), "gains": core.gains.tolist()},
        "record": {"inputs_mv": inputs.tolist(), "outputs_v": outputs.tolist()},
        "comparator_offset_sigma_mv": 1000 * spreads.offset_v,
        "decision_noise_mv": 1000 * calibrated * noise_uv * 1e-6,
    }
    return figures, record


def main():
    try:
        corner = Corner()
        figures, record = run(corner)
    except (SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    print("note: figures from the model, with parameters from block runs at this corner, against one calibration on transistors")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
