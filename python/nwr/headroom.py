# ---------------------------------------------------------------------------
# headroom.py   drain margins above saturation from the headroom bench
# ---------------------------------------------------------------------------
import os
import sys


def read_margins(text):
    """Margins in volts by device, from lines 'headroom DEVICE VDS VDSS'.

    The margin is the drain-source voltage less the model's saturation
    voltage, both as magnitudes.
    """
    margins = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "headroom":
            continue
        if len(fields) != 4:
            raise ValueError(f"unreadable headroom line: {line!r}")
        device = fields[1]
        if device in margins:
            raise ValueError(f"{device} is listed twice")
        try:
            drain, saturation = float(fields[2]), float(fields[3])
        except ValueError as error:
            raise ValueError(f"{device}: {error}") from error
        if drain != drain or saturation != saturation:
            raise ValueError(f"{device}: not a number")
        margins[device] = abs(drain) - abs(saturation)
    if not margins:
        raise ValueError("no headroom lines")
    return margins


def figure_name(device):
    return "margin_" + device.replace(".", "_") + "_mv"


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            margins = read_margins(handle.read())
    except (OSError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for device, margin in margins.items():
        print(f"{figure_name(device)} = {margin * 1e3:.4g}")
    worst = min(margins, key=margins.get)
    print(f"worst_margin_mv = {margins[worst] * 1e3:.4g}")
    print(f"worst device: {worst}")
    return 0
