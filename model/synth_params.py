#!/usr/bin/env python3
# ============================================================================
# synth_params -- a synthetic model parameter file from an analytic link
# ============================================================================
# For the logic bench and the model's own tests only: it stands for no corner.
# The link: TX edge, first-order line with flight delay, capacitive far-end
# coupling (j w tau_c per adjacent step, rolled off at 2 GHz; next-but-one is its
# square), a one-zero two-pole CTLE per boost code, the summer's output pole. The
# crosstalk branch is the neighbour's pad through the same CTLE and a zero at DC,
# its gain set by the weight law. Usage: synth_params.py long|short OUT
import sys
from pathlib import Path

import numpy as np

# ---- link -------------------------------------------------------------------------
UI          = 625e-12
DT          = 1e-12            # computing step
T_WIN       = 40e-9            # FFT window: every response has died out within it
GRID_PS     = 5
NPTS        = 1400             # 7 ns of pulse
TAU_TX      = 25e-12           # driver edge
T_TX        = 60e-12           # mux and driver delay from the launch edge
CHANNEL = {
    #          pad DC gain  line pole  flight    fext1 at 800 MHz  boost
    "long":  dict(g_dc=0.667, tau=235e-12, t_fl=140e-12, fext=0.20, boost=5),
    "short": dict(g_dc=0.930, tau=123e-12, t_fl=21e-12,  fext=0.10, boost=1),
}
F_ZERO      = [2400e6, 1400e6, 1200e6, 1000e6, 900e6, 800e6, 700e6, 600e6]  # ctle zero per boost
F_P1        = 2.0e9            # ctle poles
F_P2        = 4.0e9
TAU_SUM     = 75e-12           # summer output
A_FE        = 0.544            # pad to summer, DC: long main cursor about 0.35 V
F_K         = 2.0e9            # the coupling's own roll-off (the line's loss)
TAU_HP      = 70e-12           # xt_shape's pole beside its zero at DC (coupling's: 80 ps)
BETA_32     = 34.5e-12         # branch time constant at weight code 32
F_XT        = 800e6

# ---- clock path and DACs ----------------------------------------------------------
DLY_0_PS    = 620.0            # sampling instant at delay code 0
DLY_LSB_PS  = 7.4
ODD_PS      = 622.0
TAP_LSB_V   = 1.8e-3
TAP_SETTLE  = 0.9
LSB_TRIM_V  = 1.5e-3
LSB_LEVEL_V = 2.0e-3


def wlaw(code):
    x = code / 32.0
    return x * (1.0 - 0.03 * (x - 1.0))


def dly_ps(code):
    seg = code // 16
    return DLY_0_PS + DLY_LSB_PS * code + 1.5 * np.sin(np.pi * seg / 4.0)


def responses(channel):
    """Pulses and branches (V at the even summer, t from the launch edge), D = -2..2."""
    c = CHANNEL[channel]
    n = int(round(T_WIN / DT))
    t = np.arange(n) * DT
    bit = ((t >= T_TX) & (t < T_TX + UI)).astype(float)
    f = np.fft.rfftfreq(n, DT)
    s = 2j * np.pi * f
    tx = 1.0 / (1.0 + s * TAU_TX)
    line = c["g_dc"] * np.exp(-s * c["t_fl"]) / (1.0 + s * c["tau"])
    tau_c = c["fext"] * abs(1.0 + 1j * F_XT / F_K) / (2 * np.pi * F_XT)
    k1 = s * tau_c / (1.0 + s / (2 * np.pi * F_K))
    ctle = (1.0 + s / (2 * np.pi * F_ZERO[c["boost"]])) / (1.0 + s / (2 * np.pi * F_P1)) \
        / (1.0 + s / (2 * np.pi * F_P2))
    fe = A_FE * ctle / (1.0 + s * TAU_SUM)
    shape = -BETA_32 * s / (1.0 + s * TAU_HP)
    pad = np.fft.rfft(bit) * tx * line
    spectra = {
        "pulse": {0: pad * fe, 1: k1 * pad * fe, 2: k1 * k1 * pad * fe},
        "branch": {0: 2.0 * shape * k1 * pad * fe,
                   1: shape * (1.0 + k1 * k1) * pad * fe,
                   2: shape * k1 * pad * fe},
    }
    step = int(round(GRID_PS * 1e-12 / DT))
    out = {}
    for kind, by_d in spectra.items():
        for d, spec in by_d.items():
            v = np.fft.irfft(spec, n)[: NPTS * step: step]
            out[(kind, d)] = out[(kind, -d)] = v
    return out


def write(channel, path, main_gain=None, kick=None):
    """The file for `channel`; main_gain (64 values, default 1) and kick ((t0_ps, kick_c,
    kick_s), default none) for the model's own tests."""
    if channel not in CHANNEL:
        raise SystemExit(f"synth_params: channel '{channel}', needs long or short")
    r = responses(channel)
    tail = max(abs(v[-1]) for v in r.values()) / r[("pulse", 0)].max()
    if tail > 1e-3:
        raise SystemExit(f"synth_params: pulses end at {tail:.1e} of the cursor; window too short")
    lines = [
        "# SYNTHETIC parameter file, written by model/synth_params.py from an analytic",
        "# stand-in of the link (first-order line, capacitive far-end coupling, simple ctle).",
        "# It must never stand for a corner: for the logic bench and the model's tests only.",
        f"corner      synthetic",
        f"channel     {channel}",
        f"boost       {CHANNEL[channel]['boost']}",
        f"ui_ps       {UI * 1e12:.0f}",
        f"grid_ps     {GRID_PS}",
        f"npts        {NPTS}",
    ]
    for kind in ("pulse", "branch"):
        for d in (-2, -1, 0, 1, 2):
            lines.append(f"{kind} {d} " + " ".join(f"{x:.6e}" for x in r[(kind, d)]))
    lines.append("wlaw " + " ".join(f"{wlaw(k):.5f}" for k in range(64)))
    gains = np.ones(64) if main_gain is None else np.asarray(main_gain, dtype=float)
    lines.append("main_gain " + " ".join(f"{g:.5f}" for g in gains))
    t0, kick_c, kick_s = (-GRID_PS, [0.0] * 3, [0.0] * 3) if kick is None else kick
    lines.append(f"kick_t0_ps  {t0}")
    lines.append(f"kick_n      {len(kick_c)}")
    lines.append("kick_c " + " ".join(f"{x:.6e}" for x in kick_c))
    lines.append("kick_s " + " ".join(f"{x:.6e}" for x in kick_s))
    # the summer's step (p - n) as the opposite decision goes 0 -> 1: dp = 1 pulls outp down
    lines.append("tap_v " + " ".join(f"{-TAP_LSB_V * k + 0.0:.6e}" for k in range(64)))
    lines.append(f"tap_settle  {TAP_SETTLE}")
    lines.append(f"lsb_trim_v  {LSB_TRIM_V}")
    lines.append(f"lsb_level_v {LSB_LEVEL_V}")
    lines.append("dly_ps " + " ".join(f"{dly_ps(k):.2f}" for k in range(128)))
    lines.append(f"odd_ps      {ODD_PS}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return r


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: synth_params.py long|short OUT")
    write(sys.argv[1], sys.argv[2])
