#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_fit  # noqa: E402
from dasla_meas.response import bandwidth, gain_at  # noqa: E402
from model_fit import REFERENCE  # noqa: E402


def main():
    corner = model_fit.corner_from_environment()
    fit = model_fit.fit(corner)
    card = model_fit.write_card(corner.folder / "model_card.sp", fit.parameters, "benches/model.py")
    model_fit.report(fit.figures)

    # The chain runs only after the model is fitted and simulated, and feeds nothing back.
    model_freq, model = model_fit.model_ac(corner, card)
    model_bw = bandwidth(model_freq, model, REFERENCE)
    chain_freq, chain = model_fit.chain_ac(corner)
    chain_bw = bandwidth(chain_freq, chain, REFERENCE)

    model_fit.report({
        "model_gain_db": 20 * math.log10(gain_at(model_freq, model, REFERENCE)),
        "model_bw_ghz": model_bw / 1e9,
        "chain_gain_db": 20 * math.log10(gain_at(chain_freq, chain, REFERENCE)),
        "chain_bw_ghz": chain_bw / 1e9,
        "bw_error_pct": 100 * abs(model_bw - chain_bw) / chain_bw,
    })


if __name__ == "__main__":
    model_fit.run_bench("model", main)
