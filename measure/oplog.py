from measure import MeasureError, state

# ngspice's words when gmin and source stepping both failed and a transient stood in
FALLBACKS = ("Transient op started",)
OPERATING_POINTS = "op*.ic"


def check(folder):
    """Refuse a run whose operating point fell back to a transient one."""
    path = folder / "run.log"
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError("run.log: file missing") from None
    if not text.strip():
        raise MeasureError("run.log: file is empty")
    refuse_fallback(text, "run.log")
    return 0


def refuse_fallback(text, name):
    for words in FALLBACKS:
        if words in text:
            raise MeasureError(f"{name}: operating point not converged ('{words}')")


def check_nodes(folder):
    """(volts, where) of the worst pseudo-resistor node error over every recorded operating point."""
    paths = sorted(folder.glob(OPERATING_POINTS))
    if not paths:
        raise MeasureError("no operating point recorded (op*.ic)")
    worst = (-1.0, "")
    for path in paths:
        try:
            error, node = state.check(state.read(path))
        except MeasureError as problem:
            raise MeasureError(f"{path.name}: {problem}") from None
        worst = max(worst, (error, f"{node} in {path.name}"))
    return worst
