"""Model parameter files for tests/test_model.py."""

# Run from tests/cases: python3 make_model_params.py

import json
from pathlib import Path

LEVELS_MV = [0, 5, 10, 15, 20, 30, 45, 65, 100, 150, 210, 290, 350]
VIN = sorted({sign * level / 1000 for level in LEVELS_MV for sign in (-1, 1)})
VCTRL = [round(0.1 * step, 3) for step in range(1, 12)]


def gain(vctrl):
    """An exact exponential law, 40 dB/V, 0 dB at 0.4 V."""
    return 10 ** (2 * (vctrl - 0.4))


def linear_table():
    return [[round(gain(vctrl) * vin, 12) for vctrl in VCTRL] for vin in VIN]


def ideal():
    table = linear_table()
    return {
        "note": "written by tests/cases/make_model_params.py: an exact linear gain law, ideal blocks",
        "source": "test case",
        "run": "tests/cases",
        "corner": "typ",
        "conditions": {"process": "tt", "vdd": 1.2, "temp": 27},
        "vga": {
            "vin_v": VIN,
            "vctrl_v": VCTRL,
            "stage1": table,
            "main": table,
            "aux_stage1": table,
            "aux": table,
            "response_vctrl_v": [0.1, 1.1],
            "main_tone_ratio": [1.0, 1.0],
        },
        "detector": {
            "vpp_mv": [40, 160, 630],
            "capture_err_mv": [0.0, 0.0, 0.0],
            "growth_mv_per_us": [0.0, 0.0, 0.0],
            "hysteresis_mv": 3.0,
        },
        "erramp": {"gain_db": 160.0, "pole1_hz": 0.02, "pole2_hz": 3e7, "offset_mv": 0.0, "vctrl_v": 0.6},
        "noise": {"vctrl_v": 0.6, "gain_stage1": 1.0, "gain_total": 1.0, "total_nv": 5.0,
                  "source_nv": 3.0, "stage1_nv": 4.0, "stage2_nv": 0.0, "bias_nv": 0.0},
    }


def write(name, params):
    Path(name).write_text(json.dumps(params) + "\n")


if __name__ == "__main__":
    write("model_ideal.json", ideal())

    # the detector stores 1 mV more than the input's peak amplitude
    high = ideal()
    high["detector"]["capture_err_mv"] = [1.0, 1.0, 1.0]
    write("model_detector_high.json", high)

    # no detector section
    missing = ideal()
    del missing["detector"]
    write("model_no_detector.json", missing)

    # a transfer table one VCTRL point short
    short = ideal()
    short["vga"]["aux"] = [row[:-1] for row in short["vga"]["aux"]]
    write("model_short_table.json", short)

    # a file cut short
    Path("model_garbled.json").write_text(json.dumps(ideal())[:300])
