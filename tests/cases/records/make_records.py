"""Synthetic run records for the datasheet's tests: python3 tests/cases/records/make_records.py.

The figures are made up around the receiver's own, in the records' format, and carry no simulation.
"""

import json
import math
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
MADE_BY = "python3 tests/cases/records/make_records.py"
COMMIT = "0000000"
CORNERS = ("tt", "ss", "ff")
TONES_MHZ = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0]
IR_AT = "ir_bar_db_28_vdd_1.4"
IIP2_AT = "iip2_bar_dbm_35_iip2_stretch_dbm_45_vdd_1.4"

MODEL = {
    "tt": dict(gm_emf_ms=15.58, eta_i=0.949, eta_q=0.951, rf_ohm=4981.0, f0_mhz=2.021, q=0.698),
    "ss": dict(gm_emf_ms=13.02, eta_i=0.916, eta_q=0.917, rf_ohm=5532.0, f0_mhz=1.615, q=0.699),
    "ff": dict(gm_emf_ms=18.27, eta_i=0.952, eta_q=0.957, rf_ohm=4376.0, f0_mhz=2.601, q=0.697),
}
NOISE = {
    "tt": dict(tca=2.0, core=0.3, bias=0.08, opamp1=0.05, opamp2=0.02, rf=0.15, r1=0.06, r2=0.04),
    "ss": dict(tca=2.4, core=0.35, bias=0.1, opamp1=0.07, opamp2=0.03, rf=0.18, r1=0.07, r2=0.05),
    "ff": dict(tca=1.8, core=0.28, bias=0.07, opamp1=0.04, opamp2=0.02, rf=0.13, r1=0.05, r2=0.03),
}
SPREAD = {"tt": 1.0, "ss": 1.3, "ff": 0.8}


def model_gain_db(corner, megahertz):
    values = MODEL[corner]
    ratio = megahertz / values["f0_mhz"]
    magnitude = 1 / math.sqrt((1 - ratio**2) ** 2 + (ratio / values["q"]) ** 2)
    gain = math.sqrt(2) / math.pi * values["gm_emf_ms"] * 1e-3 * values["rf_ohm"] * values["eta_i"]
    return 20 * math.log10(gain * magnitude)


def run(bench, corner, folder, figures, sample=None):
    return {"bench": bench, "corner": corner, "sample": sample, "folder": folder,
            "figures": {name: round(value, 4) if isinstance(value, float) else value for name, value in figures.items()}}


def corner_runs(corner):
    offset = {"tt": 0.0, "ss": -1.0, "ff": 1.0}[corner]
    gain_i = [model_gain_db(corner, tone) + 0.11 for tone in TONES_MHZ]
    gain_q = [model_gain_db(corner, tone) + 0.13 for tone in TONES_MHZ]
    excess = sum(NOISE[corner].values())
    runs = [
        run("rx", corner, corner, {
            "cg_db": [round(gain_i[1], 4), round(gain_q[1], 4)],
            "f3db_mhz": [MODEL[corner]["f0_mhz"] - 0.02, MODEL[corner]["f0_mhz"] - 0.01],
            "iq_phase_deg": 89.98 + 0.01 * offset, "ir_db": 54.0 + offset, "idd_ma": 7.57 + offset,
            "idd_core_ma": 0.67 + 0.05 * offset, "tone_mhz": TONES_MHZ,
            "tone_gain_i_db": [round(value, 4) for value in gain_i],
            "tone_gain_q_db": [round(value, 4) for value in gain_q]}),
        run("noise", corner, corner, {
            "gain_db": gain_i[1], "nf_db": 10 * math.log10(1 + excess),
            **{f"nf_part_{name}": value for name, value in NOISE[corner].items()}}),
        run("loop", corner, corner, {"pm_deg": [82.1 + offset, 70.75 + offset, 78.8, 73.4, 75.8, 79.9, 78.8, 73.4]}),
        run("startup", corner, corner, {"settle_us": 1.75 + 0.2 * offset}),
        run("tca", corner, corner, {"cg_eq_db": 30.05 + offset, "margin_nmos_v": 0.352 - 0.05 * abs(offset)}),
        run("biquad", corner, corner, {"f3db_mhz": MODEL[corner]["f0_mhz"] - 0.005}),
        run("model", corner, corner, {
            **MODEL[corner], "gain_q_db": 0.02, "phase_q_deg": -0.05,
            "cg_model_db": model_gain_db(corner, 1.0), "cg_model_q_db": model_gain_db(corner, 1.0) + 0.02,
            "cg_rx_i_db": gain_i[1], "cg_rx_q_db": gain_q[1], "cg_error_db": 0.13 + 0.02 * offset,
            "en_nv": 1.9 + 0.1 * offset, "fc_khz": 40.0, "nf_model_db": 10 * math.log10(1 + excess) + 0.01,
            "nf_frozen_db": 10 * math.log10(1 + excess)}),
    ]
    for duty, folder in ((None, corner), (0.495, f"{corner}_duty_0.495"), (0.505, f"{corner}_duty_0.505")):
        skew = 0.0 if duty is None else (duty - 0.5) * 1000
        runs.append(run("lo", corner, folder, {
            "lo_edge_ps": [73.4 + 10 * offset, 73.5, 73.4, 73.5, 54.4, 54.6, 54.5, 54.7],
            "lo_gap_ps": [45.0 - 20 * offset, 44.2, 45.2, 46.7], "div_out_1g2_mhz": 600.0024,
            "lo_ir_db": 53.0 - abs(skew) * 2.5 + offset}))
    return runs


def ir_sample(generator, corner, sample):
    spread = SPREAD[corner]
    lo_gain, bq_gain = generator.normal(0, 0.15 * spread), generator.normal(0, 0.03 * spread)
    lo_phase, bq_phase = generator.normal(0, 0.15 * spread), generator.normal(0, 0.25 * spread)
    gain = 10 ** ((lo_gain + bq_gain) / 20) - 1
    phase = math.radians(lo_phase + bq_phase)
    ir_db = 10 * math.log10(4 / max(gain**2 + phase**2, 1e-9))
    return run("mc_ir", corner, f"{corner}_{IR_AT}_sample_{sample}", {
        "switch_ron_ohm": 40.4 - 3 * (spread - 1), "port_r_ohm": 920.0 + generator.normal(0, 5),
        "port_c_ff": 480.0 + generator.normal(0, 3), "ir_db": ir_db, "ir_equation_db": ir_db + generator.normal(0, 0.05),
        "lo_gain_error_db": lo_gain, "lo_phase_error_deg": lo_phase,
        "bq_gain_error_db": bq_gain, "bq_phase_error_deg": bq_phase, "ir_ok": int(ir_db >= 28)}, sample)


def iip2_sample(generator, corner, sample):
    gain_db = model_gain_db(corner, 0.0)
    a2 = {channel: generator.lognormal(math.log(0.3), 0.8) * generator.choice([-1, 1]) for channel in ("i", "q")}
    figures = {}
    for channel, value in a2.items():
        dbm = 10 * math.log10((10 ** (gain_db / 20) / abs(value)) ** 2 / 800 / 1e-3)
        figures.update({f"iip2_{channel}_dbm": dbm, f"iip2_{channel}_raw_dbm": dbm, f"a2_{channel}": value,
                        f"slope_{channel}_db": 12.0 + generator.normal(0, 0.2)})
    worse = min(figures["iip2_i_dbm"], figures["iip2_q_dbm"])
    figures.update({"iip2_dbm": worse, "iip2_raw_dbm": worse, "model_gm_ms": MODEL[corner]["gm_emf_ms"],
                    "model_eta": MODEL[corner]["eta_i"], "model_rf_ohm": MODEL[corner]["rf_ohm"],
                    "model_f0_mhz": MODEL[corner]["f0_mhz"], "model_q": MODEL[corner]["q"], "model_gain_i_db": gain_db,
                    "iip2_ok": int(worse >= 35), "iip2_stretch_ok": int(worse >= 45)})
    folder = f"{corner}_{IIP2_AT}" + ("" if sample is None else f"_sample_{sample}")
    return run("mc_iip2", corner, folder, figures, sample)


def record(made_by, runs):
    return {"made_by": made_by, "generator": MADE_BY, "commit": COMMIT, "runs": runs}


def write(name, data):
    (FOLDER / name).write_text(json.dumps(data, indent=1) + "\n")


def main():
    generator = np.random.default_rng(7)
    runs = [item for corner in CORNERS for item in corner_runs(corner)]
    runs += [ir_sample(generator, "tt", sample) for sample in range(1, 21)]
    runs += [iip2_sample(generator, "tt", sample) for sample in range(1, 21)]
    floor = iip2_sample(generator, "tt", None)
    floor["figures"].update({"iip2_raw_dbm": 68.8, "iip2_dbm": 35.0})
    runs.append(floor)
    write("signoff_koumix.json", record("signoff run signoff/koumix.toml (synthetic)", runs))

    for corner in CORNERS:
        samples = [ir_sample(generator, corner, sample) for sample in range(1, 21)]
        samples += [iip2_sample(generator, corner, sample) for sample in range(1, 21)]
        if corner == "tt":
            samples.append(floor)
        write(f"mc_{corner}.json", record(f"make mc CORNER={corner} (synthetic)", samples))
        samples = [ir_sample(generator, corner, sample) for sample in range(1, 101)]
        write(f"mc_ir100_{corner}.json", record(f"make mc CORNER={corner}, mc_ir with 100 samples (synthetic)", samples))

    crossed = []
    for corner, offset in (("ss_cold_low", 0.7), ("ff_hot_high", -0.5)):
        crossed.append(run("biquad", corner, corner, {"f3db_mhz": 2.0 + offset}))
        crossed.append(run("rx", corner, corner, {"f3db_mhz": [2.0 + offset, 2.01 + offset], "cg_db": [30.1, 30.2]}))
        for duty in ("0.495", "0.505"):
            crossed.append(run("lo", corner, f"{corner}_duty_{duty}", {"lo_ir_db": 40.0 + offset * float(duty)}))
    write("crossed.json", record("make crossed (synthetic)", crossed))

    levels = (-41.0, -35.0, -29.0)
    write("model_sweeps.json", {
        "made_by": "make model (synthetic)", "generator": MADE_BY, "commit": COMMIT,
        "source": {"record": "signoff_koumix.json", "bench": "mc_iip2", "corner": "tt", "a2_offset_mhz": 20.0,
                   "a2_levels_dbm": [-35.0, -29.0]},
        "mechanism": "The model's a2 is a square law at each biquad's input, read on transistors 20 MHz off.",
        "samples": [3, 19],
        "level": {str(sample): [{"level_dbm": level, "shift_i_uv": 20.0 * 10 ** ((level + 35) / 10) * sample,
                                 "shift_q_uv": 10.0 * 10 ** ((level + 35) / 10), "iip2_shift_i_dbm": 40.0 - sample / 4,
                                 "iip2_shift_q_dbm": 46.0 + level / 100, "im2_i_uv": 40.0 * 10 ** ((level + 35) / 10) * sample,
                                 "im2_q_uv": 20.0 * 10 ** ((level + 35) / 10), "iip2_tone_i_dbm": 40.1 - sample / 4,
                                 "iip2_tone_q_dbm": 46.1} for level in levels] for sample in (3, 19)},
        "slope": {str(sample): {"slope_i_db_per_db": 2.0, "slope_q_db_per_db": 2.001} for sample in (3, 19)},
        "offset": {str(sample): [{"offset_mhz": offset, "shift_i_uv": 79.0 * sample, "shift_q_uv": 40.0,
                                  "rejection_i_db": -20 * math.log10(1 + offset / 2),
                                  "rejection_q_db": -20 * math.log10(1 + offset / 2),
                                  "rejection_db": -20 * math.log10(1 + offset / 2)}
                                 for offset in (5.0, 20.0, 50.0)] for sample in (3, 19)},
        "passed": True, "failures": [],
    })
    write("iip2_mechanisms.json", {
        "made_by": "targeted runs (synthetic)", "generator": MADE_BY, "commit": COMMIT,
        "corner": "tt", "vdd": 1.4, "offset_mhz": 20.0,
        "nominal": {"a2_i": 0.012, "a2_q": -0.011, "iip2_i_dbm": 69.0, "iip2_q_dbm": 70.2},
        "null": {"a2_i": -0.167, "a2_q": -0.057, "iip2_i_dbm": 46.3, "iip2_q_dbm": 55.7},
        "mechanisms": [
            {"mechanism": "op-amp 1 input offset", "planted": "2 mV at op-amp 1 of I",
             "a2_i": 0.55, "a2_q": 0.004, "iip2_i_dbm": 48.0, "iip2_q_dbm": 86.0,
             "details_i": {"resolved": True}, "details_q": {"resolved": True}},
            {"mechanism": "switch threshold", "planted": "2 mV on the LO0 switch of rfp",
             "a2_i": 0.09, "a2_q": 0.02, "iip2_i_dbm": 64.0, "iip2_q_dbm": 77.0,
             "details_i": {"resolved": True}, "details_q": {"resolved": True}},
        ],
        "passed": True, "failures": [],
    })


if __name__ == "__main__":
    main()
