"""The model bench: the model's figures from block runs at one corner and common mode, then the model against the transistors."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from olocomparator import icarus, ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCES = [BENCHES / "model_delay.sv", ROOT / "model" / "olocomparator.sv"]
FIT_MV = (1.0, 50.0)
CHECK_MV = 5.0
SEEDS = (1, 2, 3)


class ModelError(RuntimeError):
    """A fit that the block runs do not support."""


def delay_law(t_low, t_high, v_low=FIT_MV[0], v_high=FIT_MV[1]):
    """t0 and tau of t = t0 + tau ln(v1 / |vod|) with v1 = v_low, through the two fit points."""
    if not 0 < v_low < v_high:
        raise ModelError(f"fit points {v_low} and {v_high} mV are not in rising order")
    tau = (t_low - t_high) / math.log(v_high / v_low)
    if t_high <= 0 or tau <= 0:
        raise ModelError(f"delays {t_low:g} ns at {v_low:g} mV and {t_high:g} ns at {v_high:g} mV give no regeneration law")
    return t_low, tau


def law(t0, tau, v1, vod):
    return t0 + tau * math.log(v1 / abs(vod))


def sigma(samples):
    """Sample standard deviation of the mismatch trip points."""
    if len(samples) < 2:
        raise ModelError("an offset sigma needs two samples or more")
    return float(np.std(samples, ddof=1))


def error_pct(model, transistors):
    if transistors <= 0:
        raise ModelError(f"transistor delay {transistors:g} ns")
    return 100.0 * abs(model - transistors) / transistors


def block_runs(folder, header, netlist, cm):
    """Delay, energy, trip points, noise and mismatch offsets of the circuit, each from its own deck."""
    found = {}
    jobs = [("delay", header, "model_delay.inc", ["tcq_1mv_ns", "tcq_5mv_ns", "tcq_50mv_ns", "e_pj",
                                                   "trip_after_high_mv", "trip_after_low_mv"]),
            ("noise", header, "noise.inc", ["vn_uv"])]
    jobs += [(f"offset_{seed}", ngspice.mismatch(header, seed), "offset.inc", ["vos_mv"]) for seed in SEEDS]
    for name, models, body, names in jobs:
        deck = folder / f"{name}.sp"
        deck.write_text(ngspice.deck(f"model: {name}", models, netlist, {"cm": cm}, BENCHES / body))
        found[name] = ngspice.run(deck, names)
    return found


def parameters(runs, vdd):
    """The model's parameters, every one read from the block runs."""
    t0, tau = delay_law(runs["delay"]["tcq_1mv_ns"], runs["delay"]["tcq_50mv_ns"])
    trips = (runs["delay"]["trip_after_high_mv"], runs["delay"]["trip_after_low_mv"])
    return {"T0_NS": t0, "TAU_NS": tau, "V1_MV": FIT_MV[0], "VOS_MV": sum(trips) / 2,
            "SIGMA_VOS_MV": sigma([runs[f"offset_{seed}"]["vos_mv"] for seed in SEEDS]),
            "VN_UV": runs["noise"]["vn_uv"], "E_PJ": runs["delay"]["e_pj"], "VDD": vdd}


def compare(folder, model):
    """The model's delays in Icarus at the fit and check points."""
    given = {key: model[key] for key in ("T0_NS", "TAU_NS", "V1_MV", "VOS_MV", "E_PJ", "VDD")}
    printed = dict(icarus.run(SOURCES, "model_delay", given, folder, "model_delay"))
    names = [f"model_tcq_{round(mv)}mv_ns" for mv in (*FIT_MV, CHECK_MV)]
    if missing := [name for name in names if name not in printed]:
        raise ModelError(f"the model bench printed no {', '.join(missing)}")
    return printed


def main():
    folder, header = Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text()
    runs = block_runs(folder, header, os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_CM"]))
    model = parameters(runs, float(os.environ["SIGNOFF_VDD"]))
    printed = compare(folder, model)
    transistors = runs["delay"]["tcq_5mv_ns"]
    figures = {"t0_ns": model["T0_NS"], "tau_ns": model["TAU_NS"], "vos_mv": model["VOS_MV"],
               "sigma_vos_mv": model["SIGMA_VOS_MV"], "vn_uv": model["VN_UV"], "e_pj": model["E_PJ"],
               "tcq_1mv_ns": runs["delay"]["tcq_1mv_ns"], "tcq_50mv_ns": runs["delay"]["tcq_50mv_ns"],
               "tcq_5mv_ns": transistors, "model_tcq_5mv_ns": printed["model_tcq_5mv_ns"],
               "delay_error_pct": error_pct(printed["model_tcq_5mv_ns"], transistors)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, ngspice.SpiceError, icarus.IcarusError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
