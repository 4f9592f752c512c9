# ---------------------------------------------------------------------------
# noise.py   jitter estimate from noise and slope
# ---------------------------------------------------------------------------
import math
import os

FIGURES = ("noise_idle_mv", "noise_hot_mv", "comp_noise_mv", "vthr_noise_mv", "slope_v_per_ns")
SUMMARIES = {"noise_idle_mv": "noise_idle.raw", "noise_hot_mv": "noise_hot.raw"}
LISTED = 5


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


def rss(*terms):
    if any(term < 0 for term in terms):
        raise ValueError("rms noise cannot be negative")
    return math.sqrt(sum(term * term for term in terms))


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


def read_summary(text):
    """Integrated noise of an ngspice ascii raw file with one point.

    Returns (name, value) pairs in the file's order, with the v( ) that
    ngspice puts around the names of the integrated noise plot taken off.
    Fields are tab-separated because names can hold spaces, and names can
    repeat (a PSP device lists two flicker sources), so the pairs are not
    merged.
    """
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"not an ngspice ascii raw file: {error}") from error
    if points != 1:
        raise ValueError(f"expected one point, found {points}")
    names = []
    for line in lines[start + 1:values_at]:
        fields = line.strip().split("\t")
        if len(fields) < 2:
            raise ValueError(f"unreadable variable line: {line!r}")
        name = fields[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    numbers = " ".join(lines[values_at + 1:]).split()
    if len(names) != count or len(numbers) != count + 1:
        raise ValueError(f"{count} variables declared, {len(names)} named, {len(numbers) - 1} values")
    try:
        values = [float(number) for number in numbers[1:]]
    except ValueError as error:
        raise ValueError(f"unreadable value: {error}") from error
    return list(zip(names, values))


def contributions(summary, output="onoise_total"):
    """Each device's rms share of the output noise, largest first.

    ngspice lists each noise source of a device under the device's name
    with a suffix, and also a total under the bare name. The totals of
    the kit's compiled models are scaled wrongly, so a device's share is
    summed in power from its sources, and the sum over every source must
    give the output noise.
    """
    totals = [value for name, value in summary if name == output]
    if len(totals) != 1:
        raise ValueError(f"expected one {output} in the summary, found {len(totals)}")
    prefix = output + "_"
    entries = [(name[len(prefix):], value) for name, value in summary if name.startswith(prefix)]
    names = {name for name, _ in entries}
    devices = set()
    for name in names:
        for index, character in enumerate(name):
            if character == "_" and name[:index] in names:
                devices.add(name[:index])
    if not devices:
        raise ValueError("the summary has no device totals")
    power = {}
    for name, value in entries:
        if name in devices:
            continue
        owners = [name[:index] for index, character in enumerate(name)
                  if character == "_" and name[:index] in devices]
        owner = max(owners, key=len) if owners else name
        power[owner] = power.get(owner, 0.0) + value * value
    if abs(math.sqrt(sum(power.values())) - totals[0]) > 0.01 * totals[0]:
        raise ValueError("the noise sources do not add up to the output noise")
    return sorted(((name, math.sqrt(value)) for name, value in power.items()), key=lambda item: -item[1])


def main(argv):
    import sys

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            values = read_figures(handle.read(), FIGURES)
        kept = max(("noise_idle_mv", "noise_hot_mv"), key=lambda name: values[name])
        total_mv = rss(values[kept], values["comp_noise_mv"], values["vthr_noise_mv"])
        jitter = rms_jitter(total_mv * 1e-3, values["slope_v_per_ns"] * 1e9)
        with open(os.path.join(os.path.dirname(path), SUMMARIES[kept])) as handle:
            summary = read_summary(handle.read())
        listed = contributions(summary)[:LISTED]
    except (OSError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print(f"noise_mv = {values[kept]:.6g}")
    print(f"total_noise_mv = {total_mv:.6g}")
    print(f"rms_ps = {jitter * 1e12:.6g}")
    state = "resistive hotspot" if kept == "noise_hot_mv" else "idle wire"
    print(f"largest contributions to the noise at vamp ({state}):")
    for name, value in listed:
        share = 100 * (value / values[kept] / 1e-3) ** 2
        print(f"  {name}  {value * 1e3:.3f} mV  {share:.1f} %")
    return 0
