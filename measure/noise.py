from measure import MeasureError, printed_pairs

TOTAL = "onoise_spectrum"


def read(path):
    """{name: [values]} of the 'name = value' lines that ngspice prints for a noise plot."""
    vectors = printed_pairs(path)
    if TOTAL not in vectors:
        raise MeasureError(f"{path.name}: no {TOTAL}")
    return vectors


def label(name):
    """Instance path of a device from its vector name: onoise_n.xdut.x1.xm1.nsg13_lv_nmos is xdut.x1.xm1."""
    parts = name.removeprefix("onoise_").split(".")[1:]
    if len(parts) > 2 and parts[-1].startswith("n"):
        parts = parts[:-1]
    return ".".join(parts)


def contributions(vectors, tolerance=0.01):
    """{device: share of the output noise power}, checked against the total."""
    names = [name for name in vectors if name.startswith("onoise_") and name != TOTAL]
    devices = [name for name in names if not any(other != name and name.startswith(other + "_") for other in names)]
    if not devices:
        raise MeasureError("no device contributions")
    powers = {label(name): vectors[name][0] ** 2 for name in devices}
    total = vectors[TOTAL][0] ** 2
    if total <= 0:
        raise MeasureError("total output noise is zero")
    if abs(sum(powers.values()) / total - 1) > tolerance:
        raise MeasureError(f"device contributions add up to {sum(powers.values()) / total:.3f} of the total")
    return {device: power / total for device, power in powers.items()}


def largest(shares, count=5):
    """The count largest shares, largest first."""
    return sorted(shares.items(), key=lambda item: item[1], reverse=True)[:count]
