from measure import MeasureError

# ngspice's words when gmin and source stepping both failed and a transient stood in
FALLBACKS = ("Transient op started",)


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
