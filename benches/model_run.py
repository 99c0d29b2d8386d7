#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# model_run.py  block benches, the model, and its check against transistors
#-------------------------------------------------------------------------------
import json
import os
import re
import sys

import numpy as np

import cmdbench as cb
import measure

sys.path.insert(0, os.path.join(cb.ROOT, "model"))
import bowref_model as bm  # noqa: E402

BLOCKS = ("model_pnp", "model_ladder", "model_core", "model_amp", "model_noise")
TRANSISTORS = "tempco"
FIELDS = {
    "model_pnp": ("pnp", ("temp", "ie_a", "veb_v", "ib_a")),
    "model_ladder": ("ladder", ("code", "temp", "rtap_ohm", "r2_ohm")),
    "model_core": ("core", ("temp", "bias_a", "dv_v", "ib4_a", "iout_a", "qce_v", "topa_v")),
    "model_amp": ("amp", ("temp", "bias_a", "cm_v", "vos_v")),
}


NOISE = {"unit40": ("bias_a", "freq_hz", "psd_a2"), "unit80": ("bias_a", "freq_hz", "psd_a2"),
         "ampn": ("bias_a", "freq_hz", "psd_v2"), "pnpn": ("bias_a", "freq_hz", "psd_v2")}


def run_deck(name):
    deck = os.path.join(cb.ROOT, "benches", name + ".sp")
    with open(deck) as fh:
        title = fh.readline().strip()
    return cb.run(title, cb.body_of(deck), folder=name)


def table(name, lines):
    lead, names = FIELDS[name]
    rows = measure.records(lines, names, lead=lead)
    if not rows:
        raise measure.MeasureError(f"{name}: no '{lead}' line in its log")
    return np.array(rows)


def densities(lines):
    """The noise bench's densities: 40/8 and 80/16 mirror units, amplifier at INP, pnp VEB."""
    found = {}
    for lead, names in NOISE.items():
        rows = measure.records(lines, names, lead=lead)
        if not rows:
            raise measure.MeasureError(f"model_noise: no '{lead}' line in its log")
        rows = np.array(rows)
        found[lead] = bm.Density(rows[:, 0], rows[:, 1], rows[:, 2])
    return found


def ladder_fit(ladder):
    """Rtap at 27 C and its tc pair, a code; R2 at 27 C and its tc pair."""
    rtap27, rtap_tc = [], []
    for code in bm.CODES:
        rows = ladder[ladder[:, 0] == code]
        if sorted(rows[:, 1]) != sorted(bm.TEMPS):
            raise bm.ModelError(f"ladder bench: code {code} lacks a temperature or has one twice")
        r27, tc1, tc2 = bm.fit_tc(rows[:, 1], rows[:, 2])
        rtap27.append(r27)
        rtap_tc.append((tc1, tc2))
    rows = ladder[ladder[:, 0] == 16]
    return rtap27, rtap_tc, bm.fit_tc(rows[:, 1], rows[:, 3])


def build(logs):
    """The model from the block benches' logs: the Reference and its main parameters."""
    pnp = table("model_pnp", logs["model_pnp"])
    ladder = table("model_ladder", logs["model_ladder"])
    core = table("model_core", logs["model_core"])
    amp = table("model_amp", logs["model_amp"])

    unit = bm.fit_pnp(pnp[:, 0], pnp[:, 1], pnp[:, 2], pnp[:, 3])

    rtap27, rtap_tc, (r2_27, r2_tc1, r2_tc2) = ladder_fit(ladder)

    # core: stack ratio and output ratio against T and I
    rho = bm.Drift(core[:, 0], core[:, 3], bm.stack_ratio_points(unit, core[:, 0], core[:, 2], core[:, 3]))
    k_out = bm.Drift(core[:, 0], core[:, 3], core[:, 4] / core[:, 3])

    vos = bm.Offset(amp[:, 0], amp[:, 1], amp[:, 2], amp[:, 3])
    ref = bm.Reference(unit, rtap27, rtap_tc, r2_27, (r2_tc1, r2_tc2), rho, k_out, vos)
    params = {
        "pnp": {k: float(v) for k, v in unit.items()},
        "rtap27_ohm": [float(x) for x in rtap27],
        "rtap_tc": [[float(a), float(b)] for a, b in rtap_tc],
        "r2_27_ohm": float(r2_27),
        "r2_tc": [float(r2_tc1), float(r2_tc2)],
        "stack_ratio": rho.x0,
        "stack_ratio_coef": [float(x) for x in rho.coef],
        "k_out": k_out.x0,
        "k_out_coef": [float(x) for x in k_out.coef],
        "vos_27_v": float(vos(bm.TRIM_TEMP, bm.I_REF, 2.9)),
    }
    return ref, params


def tempco_code(lines):
    found = [m.group(1) for m in (re.match(r"^tempco_code = (\S+)$", l.strip()) for l in lines) if m]
    if len(found) != 1:
        raise measure.MeasureError(f"tempco bench: {len(found)} 'tempco_code' lines, not one")
    return measure.integer(measure.number(found[0], "tempco_code"), "tempco_code")


def main():
    try:
        logs = {name: run_deck(name) for name in BLOCKS}
        ref, params = build(logs)
        code_model, values = ref.trim()
        model_at_code = [ref.vref(code_model, t) for t in bm.TEMPS]

        noise = densities(logs["model_noise"])
        temp = measure.number(cb.env("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
        freq, sources = bm.vref_noise(ref, code_model, temp, noise["unit40"], noise["unit80"], noise["ampn"],
                                      noise["pnpn"])
        shares = {name: bm.integrated_uv(freq, psd) for name, psd in sources.items()}
        noise_uv = bm.integrated_uv(freq, sum(sources.values()))

        transistor_lines = run_deck(TRANSISTORS)
        transistors = measure.read_tempco(transistor_lines)
        code = tempco_code(transistor_lines)
        model = {t: ref.vref(code, t) for t in measure.TEMPS}
    except (measure.MeasureError, bm.ModelError, ValueError) as e:
        cb.fail(f"model: {e}")

    diff = {t: model[t] - transistors[t] for t in measure.TEMPS}
    worst = max(measure.TEMPS, key=lambda t: abs(diff[t]))
    with open(os.path.join(cb.env("SIGNOFF_DIR"), "model.json"), "w") as fh:
        json.dump(dict(params, code_model=code_model, code_transistors=code,
                       vref_codes_27_v=[float(v) for v in values],
                       noise_uv=noise_uv, noise_sources_uv=shares,
                       model_v={str(t): model[t] for t in measure.TEMPS},
                       transistors_v={str(t): transistors[t] for t in measure.TEMPS}), fh, indent=1)

    for t in measure.TEMPS:
        print(f"model temp {t} vref_model_v {model[t]:.6f} vref_transistors_v {transistors[t]:.6f}", file=sys.stderr)
    print(f"agreement_mv = {abs(diff[worst]) * 1e3:.4f}")
    print(f"agreement_temp_c = {worst}")
    print(f"stack_ratio = {params['stack_ratio']:.4f}")
    print(f"k_out = {params['k_out']:.5f}")
    print(f"vos_27_uv = {params['vos_27_v'] * 1e6:.2f}")
    print(f"pnp_fit_max_uv = {params['pnp']['max_veb_uv']:.2f}")
    print(f"trim_code_model = {code_model}")
    print(f"trim_code_transistors = {code}")
    print(f"model_trimmed_error_mv = {(values[code_model] - bm.VREF_TARGET) * 1e3:.3f}")
    print(f"model_tempco_ppm = {bm.box_tempco_ppm(bm.TEMPS, model_at_code):.3f}")
    print(f"model_noise_uv = {noise_uv:.3f}")
    for name, uv in sorted(shares.items(), key=lambda kv: -kv[1]):
        print(f"model noise source {name}: {uv:.3f} uVrms", file=sys.stderr)


if __name__ == "__main__":
    main()
