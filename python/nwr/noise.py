# ---------------------------------------------------------------------------
# noise.py   jitter estimate from noise and slope
# ---------------------------------------------------------------------------


def rms_jitter(noise_rms, slope):
    """Timing jitter of a threshold crossing: the rms noise over the slope.

    This is an estimate from .noise (ngspice has no periodic noise), valid
    while the noise is small against the signal over its own bandwidth.
    """
    if noise_rms < 0:
        raise ValueError("rms noise cannot be negative")
    if slope == 0:
        raise ValueError("a zero slope gives no crossing")
    return noise_rms / abs(slope)


def read_figures(text, names):
    """Figures printed as 'name = number', each exactly once."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip()
        if name not in names:
            continue
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            found[name] = float(parts[1])
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from error
        if found[name] != found[name] or abs(found[name]) == float("inf"):
            raise ValueError(f"{name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    return found


def main(argv):
    import os
    import sys

    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            values = read_figures(handle.read(), ("noise_mv", "slope_v_per_ns"))
        jitter = rms_jitter(values["noise_mv"] * 1e-3, values["slope_v_per_ns"] * 1e9)
    except (OSError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print(f"rms_ps = {jitter * 1e12:.6g}")
    return 0
