"""Writes plan_params.json: the loop model's parameters typed from the plan's typical targets, for tests."""

import json
import math
from pathlib import Path

# Plan targets at typical: code 0 at vlo, LSB and Kv; window thresholds at 1.8 V
BANDS = {"slow": (275e6, 9.8e6, 49e6), "fast": (380e6, 12.7e6, 63e6)}
VLO, VMID, VHI = 0.737, 1.0, 1.263

# Coarse bias line: the bypass settles it 8.5 time constants within the 64-cycle wait, and the
# filter's corner is 2 kHz
FAST_TAU = 0.15e-6
SLOW_TAU = 1 / (2 * math.pi * 2e3)

# The bias's current over temperature, as the fit takes it
BIAS_TEMPS_C = [-40.0, 27.0, 125.0]
BIAS_SHARE = [36.8 / 40.4, 1.0, 45.3 / 40.4]


def params():
    ring = {"temps_c": [27.0]}
    for band, (base, lsb, kv) in BANDS.items():
        low = [base + code * lsb for code in range(64)]
        ring[band] = {"vlo_hz": [low], "vhi_hz": [[f + kv * (VHI - VLO) for f in low]]}
    return {
        "corner": "plan",
        "source": "plan",
        "vdd_v": 1.8,
        "temp_c": 27.0,
        "reference_hz": 50e6,
        "window_v": {"vlo": VLO, "vmid": VMID, "vhi": VHI, "hysteresis": 0.02},
        "vctrl_limits_v": [0.6, 1.3],
        "ring": ring,
        "pump": {"unit_up_a": 15e-6, "unit_dn_a": 15e-6, "compliance_v": [0.45, 1.35]},
        "filter": {"r_ohm": 16e3, "c1_f": 30e-12, "c2_f": 1.2e-12},
        "divider": {"latency_s": 2e-9},
        "pfd": {"reset_delay_s": 250e-12},
        "bias_line": {"fast_tau_s": FAST_TAU, "slow_tau_s": SLOW_TAU, "current_temps_c": BIAS_TEMPS_C,
                      "current_share": BIAS_SHARE},
    }


if __name__ == "__main__":
    out = Path(__file__).with_name("plan_params.json")
    out.write_text(json.dumps(params(), indent=1) + "\n")
