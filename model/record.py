#!/usr/bin/env python3
# Distortion record of the boundswing stage on transistors

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, figures, fit, spice  # noqa: E402
from model import stage as model  # noqa: E402

# 64 holds of a coherent sine at 1.2 Vpp out
# Seven cycles put harmonics 2 to 5 in bins 14, 21, 28 and 29, apart from each other and from the
# fundamental, at about the sample rate's fraction of the model's own 383 in 4096.
COUNT = 64
CYCLES = 7
OUTPUT_AMPLITUDE = 0.6
ORDERS = (2, 3, 4, 5)

# The last twelve levels of the record lead it and are not counted. The output common mode is still
# settling for about ten holds after the wake, so a shorter lead leaves a start-up on the record.
LEADING = 12

# Run the record at a tenth of the default relative tolerance
# At the default the numerical floor of a 64-hold record lies near -107 to -113 dB, where the
# third harmonic at ss_cold also lies, and it moved that harmonic by 5 dB.
RELTOL = 1e-4


def record_levels(gain):
    sine = figures.coherent_sine(COUNT, CYCLES, OUTPUT_AMPLITUDE / gain)
    return np.concatenate((sine[-LEADING:], sine))


def spectrum_figures(samples):
    """HD2 to HD5, SFDR and the floor of a 64-hold record, in dB."""
    harmonics = {order: figures.harmonic_db(samples, CYCLES, order) for order in ORDERS}
    return harmonics, figures.sfdr_db(samples, CYCLES), figures.floor_db(samples, CYCLES, ORDERS)


def describe(name, samples):
    harmonics, sfdr, floor = spectrum_figures(samples)
    bench.report(f"{name}: " + ", ".join(f"HD{order} {value:.1f} dB" for order, value in harmonics.items())
                 + f", SFDR {sfdr:.1f} dB, floor {floor:.1f} dB")
    return harmonics, sfdr, floor


def main():
    try:
        corner = bench.environment()
        folder = Path(corner["SIGNOFF_DIR"]).resolve()
        bench.report(f"record at {corner['SIGNOFF_CORNER']}, gain {corner['gain']}, working in {folder}")
        stage, _ = bench.build_stage(corner, folder)

        # Run the record on transistors
        levels = record_levels(corner["gain"])
        bench.report(f"record: {COUNT} holds of {CYCLES} cycles after {LEADING} leading holds")
        _, measured = bench.whole_run(corner, folder, levels, name="record", minutes=60, reltol=RELTOL)
        transistors = measured[LEADING:]

        # Run the same levels through the model
        predicted = model.end_of_hold(stage, levels)[LEADING:]
        error = predicted - transistors
        bench.report(f"model against transistors: largest difference {np.max(np.abs(error)) * 1e3:.4f} mV, "
                     f"rms {np.sqrt(np.mean(error ** 2)) * 1e3:.4f} mV")
        harmonics, sfdr, floor = describe("transistors", transistors)
        model_harmonics, model_sfdr, _ = describe("model", predicted)
        np.savetxt(folder / "record.txt", np.column_stack((levels[LEADING:], transistors, predicted)),
                   header="input transistors model", fmt="%.9f")
    except (spice.SimulationError, fit.FitError, figures.MeasureError, ValueError, OSError) as error:
        bench.report(f"failed: {error}")
        return 1

    print(f"hd3_db = {harmonics[3]:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"floor_db = {floor:.2f}")
    print(f"model_hd3_db = {model_harmonics[3]:.2f}")
    print(f"model_sfdr_db = {model_sfdr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
