#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_fit  # noqa: E402
from dasla_meas import DataError, crossings, eye_opening, jitter_pp, prbs, read_waveform, write_stimulus  # noqa: E402
from dasla_meas.response import two_pole_bandwidth  # noqa: E402

UI = 400e-12
EDGE = 30e-12                       # 20% to 80%
START = 2e-9
SETTLE = 10e-9                      # left out of the eye
AMPLITUDE = 0.01                    # differential peak-to-peak at the pins, V
NOISE_STEP = 40e-12                 # hold time of each noise sample


def eye_deck(corner, card, stimulus, sigma, stop):
    return f"""DASLA model eye, 2^15-1 PRBS at 10 mVpp with seeded input noise
.param vdd={corner.vdd} vicm={corner.vicm}
.option seed={corner.seed}
.include {stimulus}

* PINS
* trrandom holds each Gaussian sample for one step, so its one-sided density is
* 2 sigma^2 step well below the step rate. Every step is a breakpoint, so it is
* 40 ps, where the hold loses under 0.2 dB of density up to 2.5 GHz. The seed
* fixes every sample.
vnoise noise 0 dc 0 trrandom(2 {NOISE_STEP:g} 0 {sigma:.6g} 0)
bp inp 0 v = {{vicm}} + 0.5 * ({AMPLITUDE:g} * v(pattern) + v(noise))
bn inn 0 v = {{vicm}} - 0.5 * ({AMPLITUDE:g} * v(pattern) + v(noise))

{model_fit.instance("model", card)}
.control
pre_osdi {model_fit.OSDI}
{model_fit.CONTROL_START}save outp outn
tran 20p {stop:.6g} 0 {NOISE_STEP:g}
let out = v(outp) - v(outn)
wrdata eye.dat out
.endc
.end
"""


def main():
    corner = model_fit.corner_from_environment()
    fit = model_fit.fit(corner)
    card = model_fit.write_card(corner.folder / "model_card.sp", fit.parameters, "benches/model_eye.py")
    model_fit.report(fit.figures)

    bits = prbs(15)
    stop = START + bits.size * UI
    stimulus = write_stimulus(corner.folder / "prbs15.sp", bits, START, UI, EDGE, "benches/model_eye.py")

    # Input noise, white at the density that .noise gives over the model's bandwidth
    parameters = fit.parameters
    sigma = parameters["vn"] / math.sqrt(2 * NOISE_STEP)
    bandwidth = two_pole_bandwidth(parameters["fp1"], parameters["fp2"])
    model_fit.run_deck(corner.folder, "model_eye", eye_deck(corner, card, stimulus, sigma, stop))

    time, values = read_waveform(corner.folder / "eye.dat")
    eye = eye_opening(time, values, START, UI, START + SETTLE, stop)
    spread = jitter_pp(crossings(time, values, START + SETTLE, stop), START, UI)
    model_fit.report({
        "noise_uvrms": parameters["vn"] * math.sqrt(bandwidth) * 1e6,
        "eye_height_mv": eye.height * 1e3,
        "crossing_spread_ps": spread * 1e12,
        "eye_ui": eye.width,
    })


if __name__ == "__main__":
    try:
        main()
    except (model_fit.SimulationError, DataError, ValueError) as error:
        sys.exit(f"model_eye: {error}")
