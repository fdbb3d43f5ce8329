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
    for words in FALLBACKS:
        if words in text:
            raise MeasureError(f"run.log: operating point not converged ('{words}')")
    return 0


def check_nodes(folder):
    """Worst pseudo-resistor node error over every recorded operating point, in volts."""
    paths = sorted(folder.glob(OPERATING_POINTS))
    if not paths:
        raise MeasureError("no operating point recorded (op*.ic)")
    worst = 0.0
    for path in paths:
        try:
            worst = max(worst, state.check(state.read(path)))
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
    return worst
