import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, extracted, oplog, state  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STATE_FILE = "state.spice"
POWERED = "powered.ic"
TESTBED = ROOT / "benches" / "testbed.spice"
TESTBED_INSTANCE = "xbench."

# POWER-UP STEPS
# A power-up stops now and then with "timestep too small" in the bias core, at a time that depends on
# the corner, the sample and the step cap (200 ns, 100 ns and 50 ns each stopped some slow_cold runs),
# and once stopped no shorter step recovers. 20 ns ran through every run so far, at ten times the steps
# of 200 ns. So the power-up runs at 200 ns and, where it stops, again with steps of 20 ns at most from
# just before each stop seen to WINDOW after it, and at 20 ns throughout after STOP_WINDOWS stops. The
# startup bench at tt stopped at 383 us and, with a window of 3 us on either side, again at 388 us.
# slow_cold samples that stop near 28 us stop again near 40 us, so a window runs on for 20 us.
STEP_CAP = "200n"
FINE_CAP = "20n"
STOP_WINDOWS = 3
LEAD = 1e-6
WINDOW = 20e-6
STEPS_NODE = "steps"
STOP_TIME = re.compile(r"timestep too small; time = ([0-9.eE+-]+)", re.I)
FAILURES = re.compile(r"(?im)^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|no such command")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    return [Path(os.environ[name]) for name in names]


def split_deck(text):
    """(title, circuit lines, control lines) of a bench deck, with $ROOT filled in."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)
    lines = text.splitlines()
    if not lines or lines[0].startswith("."):
        raise MeasureError("the deck has no title line")
    circuit, control, inside = [], [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif inside:
            control.append(line)
        elif word != ".end":
            circuit.append(line)
    if not control:
        raise MeasureError("the deck has no .control section")
    return lines[0], circuit, control


def codes(circuit, control):
    """Every gain code that the deck simulates: its .param code and the codes of a foreach loop."""
    found = set()
    for line in circuit:
        match = re.match(r"(?i)\s*\.param\s+.*\bcode\s*=\s*(\d+)", line)
        if match:
            found = {int(match[1])}
    for line in control:
        match = re.match(r"(?i)\s*foreach\s+code\s+(.+)", line)
        if match:
            found = {int(word) for word in match[1].split()}
    if not found:
        raise MeasureError("the deck sets no gain code")
    if not found <= set(range(16)):
        raise MeasureError(f"gain codes {sorted(found)} outside 0 to 15")
    return sorted(found)


def powerup_control(settle_us, step_cap):
    """Ramp from zero and record the state at the end."""
    return [".control", f"tran 20n {settle_us}u 0 {step_cap} uic", f"wrnodev {POWERED}", ".endc"]


def code_pins(code):
    """alter lines that tie the testbed's code pins to code, which need no reset."""
    lines = []
    for bit in range(4):
        high = code >> bit & 1
        lines.append(f"alter @r.xbench.xcode.rh{bit}[resistance] = {'1e4' if high else '1e13'}")
        lines.append(f"alter @r.xbench.xcode.rl{bit}[resistance] = {'1e13' if high else '1e4'}")
    return lines


def settle_control(codes, settle_ms, step_cap):
    """Hold each code for settle_ms from the recorded state and record the end."""
    # Each tran starts again from the .ic state, so a code needs its pins and no reset, which would
    # parse the circuit again (about 3 s). Stepping the pins of one held run from code to code stopped
    # the solver at some of the steps, whatever the step size.
    lines = [".control"]
    for code in codes:
        lines += [*code_pins(code), f"tran 10u {settle_ms}m 0 {step_cap}", f"wrnodev settled_{code:02d}.ic", "destroy all"]
    return lines + [".endc"]


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    check_log(log.name, text, done.returncode)
    return text


def check_log(name, text, returncode):
    """Refuse an ngspice run by its first failing line, or by its exit code."""
    found = FAILURES.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].splitlines()[0]
        raise MeasureError(f"{name}: {line.strip()}")
    if returncode != 0:
        raise MeasureError(f"{name}: ngspice exit code {returncode}")


def timed(name, action, *arguments):
    """action(*arguments), with its wall time printed into the run's log."""
    started = time.monotonic()
    try:
        return action(*arguments)
    finally:
        print(f"twopass: {name} pass {time.monotonic() - started:.1f} s", flush=True)


def window_lines(stops):
    """A dummy source with a corner every 40 ns from LEAD before each stop to WINDOW after it. ngspice
    steps onto every corner and starts again from a tenth of the gap, so the steps there stay near 20 ns
    or under."""
    grid = 40e-9
    corners = sorted({round(stop / grid) + k for stop in stops for k in range(-round(LEAD / grid), round(WINDOW / grid) + 1)})
    corners = [k for k in corners if k > 0]
    if not corners:
        return []
    points = [f"{k * grid:.9g} 0" for k in corners]
    lines = ["* step windows of the power-up, no part of the circuit", f"VSTEPS {STEPS_NODE} 0 pwl(0 0"]
    lines += [f"+ {' '.join(points[start:start + 8])}" for start in range(0, len(points), 8)]
    return lines + ["+ )", f"RSTEPS {STEPS_NODE} 0 1meg"]


def stepped_down(folder, name, deck, caps=(STEP_CAP, FINE_CAP)):
    """Run deck(step_cap, stops) until ngspice gets through: at the first cap, with a window of short
    steps around each stop seen, and last at the second cap throughout."""
    stops = []
    while len(stops) <= STOP_WINDOWS:
        try:
            return timed(name, run_ngspice, folder, name, deck(caps[0], stops))
        except MeasureError as error:
            stop = STOP_TIME.search(str(error))
            if not stop:
                raise
            time_s = float(stop[1])
            # The sign-off voids a run whose output quotes an ngspice failure, so the stop is told by its time.
            if any(seen - LEAD <= time_s <= seen + WINDOW for seen in stops):
                print(f"twopass: {name} stopped at {time_s:.6g} s inside a window of short steps")
                break
            stops.append(time_s)
            print(f"twopass: {name} stopped at {time_s:.6g} s, run again with short steps there")
    return timed(name, run_ngspice, folder, name, deck(caps[1], []))


def run_post(post, folder):
    """Run a measurement script on the folder as the sign-off runs a post, and pass on its exit code."""
    done = subprocess.run(post, shell=True, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        sys.exit(done.returncode)


def compose(title, header, netlist, circuit, control, extra=()):
    parts = [title, f'.include "{header}"', f'.include "{netlist}"', *circuit, *extra, *control, ".end", ""]
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser(description="Power-up transient, a hold of each code from its state, then the deck, whose operating points solve from the held states.")
    parser.add_argument("deck", help="bench deck, which includes state.spice")
    parser.add_argument("--ramp-us", type=float, default=20, help="supply ramp from zero")
    parser.add_argument("--settle-us", type=float, default=150, help="power-up time")
    parser.add_argument("--settle-ms", type=float, default=20, help="time that each code is held before its DC solve")
    parser.add_argument("--hold-cap", help="step cap of the hold, in place of a tenth of it, for a start that snaps on its way")
    parser.add_argument("--hold-abstol", default="1e-10", help="current tolerance of the hold")
    parser.add_argument("--nodeset", action="append", default=[], metavar="NODE=VOLTS",
                        help="a start that replaces the recorded state of that node, before the settling run")
    parser.add_argument("--release", action="append", default=[], metavar="PREFIX",
                        help="give no start to the nodes under this instance path, bar those of --nodeset")
    parser.add_argument("--stepping", action="store_true",
                        help="let gmin and source stepping follow a failed Newton, for a start far from the state")
    parser.add_argument("--cell-path", action="append", default=[], metavar="PREFIX=CELL",
                        help="device references under this instance path go to the extracted devices of CELL on the same nets")
    parser.add_argument("--post", help="measurement script run on the folder afterwards")
    arguments = parser.parse_args()

    try:
        folder, header, netlist = environment()
        title, circuit, control = split_deck((ROOT / arguments.deck).read_text())
        for pair in arguments.cell_path:
            prefix, equals, cell = pair.partition("=")
            if not equals or not prefix or not cell:
                raise MeasureError(f"cell path '{pair}' is not PREFIX=CELL")
            schematic = extracted.subckt_devices((ROOT / "build" / "xschem" / f"{cell}.spice").read_text(), cell)
            drawn = extracted.subckt_devices(netlist.read_text(), cell)
            circuit = extracted.map_references(circuit, prefix, schematic, drawn)
            control = extracted.map_references(control, prefix, schematic, drawn)
        included = [line for line in circuit if re.fullmatch(rf"(?i)\s*\.include\s+{re.escape(STATE_FILE)}\s*", line)]
        if len(included) != 1:
            raise MeasureError(f"the deck must include {STATE_FILE} once")
        simulated = codes(circuit, control)

        # POWER-UP PASS
        # Same circuit as the deck, so the mismatch draw and the node names are the same.
        plain = [line for line in circuit if line not in included]
        # With a 1 us ramp or the default reltol, some slow_cold samples stopped with "timestep too small" in
        # the bias core while it started. The startup bench keeps the 1 us ramp.
        start = [".option reltol=1e-4", f".param powerup=1 quiet=1 ramp={arguments.ramp_us}u code={simulated[0]}"]
        print(stepped_down(folder, "powerup", lambda step_cap, stops: compose(
            title, header, netlist, plain, powerup_control(arguments.settle_us, step_cap), start + window_lines(stops))))

        # HOLD OF EACH CODE
        # The gigaohm nodes settle with time constants of about 4 ms (the NMOS pair's gates behind C_c at
        # slow_cold), and from the 150 us state Newton ended in NaN on some mismatch samples. Each code is held
        # for --settle-ms from the power-up state with its own pins, the .ic values held only in the
        # transient's first point, so the switch and plate nodes of the bits that differ from the power-up
        # code find their levels in the first microseconds.
        top = [line for line in plain if not line.lstrip().startswith(".")]
        driven = state.source_nodes(top) | state.source_nodes(state.subckt_lines(TESTBED.read_text(), "testbed"), TESTBED_INSTANCE)
        driven.add(STEPS_NODE)
        powered = state.started(state.settable(state.read(folder / POWERED), driven), arguments.nodeset, arguments.release)
        held = state.nodeset_lines({simulated[0]: powered}, keyword=".ic")
        # At fast_hot each step of the hold took about 30 Newton iterations at the default abstol, on
        # currents of a few pA that no figure reads. The deck's DC solves keep the default.
        settle = [f".option reltol=1e-4 abstol={arguments.hold_abstol}", f".param quiet=1 code={simulated[0]}", *held]
        # Nothing moves fast in the hold once the reset has released and the sources are quiet, so the
        # steps are left to the truncation error, up to a tenth of the hold; a cap of 20 us cost 1000
        # steps a code. A start far from the state can snap on its way (the buffer inputs of buffer_start
        # at slow_cold, within 1 us), where large steps stop the solver as in the power-up.
        hold_caps = (arguments.hold_cap or f"{arguments.settle_ms / 10:g}m", "20u")
        print(stepped_down(folder, "settle", lambda step_cap, stops: compose(
            title, header, netlist, plain, settle_control(simulated, arguments.settle_ms, step_cap), settle + window_lines(stops)), hold_caps))
        states = {code: state.settable(state.read(folder / f"settled_{code:02d}.ic"), driven) for code in simulated}

        # DECK FROM THE HELD STATES
        # The deck's own operating points are the DC solves, by Newton from the held state of their code
        # (a separate DC pass parsed the circuit again for every code, about 3 s, and then the deck did
        # the same). Where Newton had failed from a 10 us state, gmin and source stepping ended in NaN at
        # every code seen and cost minutes per code, so they are off until the deck's first reset, and
        # on throughout with --stepping for a start far from the state. The transient fallback is cut to
        # 1 ns, and a fallback after a reset is refused by its log line here and in the post.
        fallback_off = ["optran 1 1 1 1n 1n 0" if arguments.stepping else "optran 1 0 0 1n 1n 0"]
        (folder / STATE_FILE).write_text("\n".join(state.nodeset_lines(states)) + "\n")
        text = timed("deck", run_ngspice, folder, "run", compose(title, header, netlist, circuit, [".control", *fallback_off, *control, ".endc"]))
        print(text)
        oplog.refuse_fallback(text, "run.log")
    except MeasureError as error:
        print(f"twopass: {error}", file=sys.stderr)
        sys.exit(1)

    if arguments.post:
        run_post(arguments.post, folder)


if __name__ == "__main__":
    main()
