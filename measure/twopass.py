import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# run by path from the project root, so the package is found through the parent folder
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, extracted, oplog, state  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STATE_FILE = "state.spice"
TESTBED = ROOT / "benches" / "testbed.spice"
TESTBED_INSTANCE = "xbench."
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


def powerup_control(codes, settle_us, step_us):
    """Ramp from zero at the first code, then step the code pins and record the state at the end of each code."""
    lines = [".control"]
    ends = [settle_us + step_us * index for index in range(len(codes))]
    for end in ends[:-1]:
        lines.append(f"stop when time = {end}u")
    # Steps of 20 ns at most: with 50 ns the solver stepped into the falling edge of por and stopped.
    lines.append(f"tran 20n {ends[-1]}u 0 20n uic")
    for index, code in enumerate(codes):
        lines.append(f"wrnodev state_{code:02d}.ic")
        if index + 1 < len(codes):
            following = codes[index + 1]
            for bit in range(4):
                high = following >> bit & 1
                lines.append(f"alter @r.xbench.xcode.rh{bit}[resistance] = {'1e4' if high else '1e13'}")
                lines.append(f"alter @r.xbench.xcode.rl{bit}[resistance] = {'1e13' if high else '1e4'}")
            lines.append("resume")
    lines.append(".endc")
    return lines


def settle_control(codes, settle_ms):
    """Hold each code for settle_ms from its recorded state, with steps of up to 20 us, and record the end."""
    lines = [".control"]
    for code in codes:
        lines += [f"alterparam code={code}", "reset", f"tran 1u {settle_ms}m 0 20u", f"wrnodev settled_{code:02d}.ic", "destroy all"]
    return lines + [".endc"]


def dc_control(codes, preamble):
    # reset restores the deck's own options, so the solver settings follow each reset
    lines = [".control"]
    for code in codes:
        lines += [f"alterparam code={code}", "reset", *preamble, "op", f"wrnodev dc_{code:02d}.ic"]
    return lines + [".endc"]


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failures = [match.group(0).strip() for match in FAILURES.finditer(text)]
    if done.returncode != 0 or failures:
        raise MeasureError(f"{log.name}: ngspice {'exit code %d' % done.returncode if done.returncode else failures[0]}")
    return text


def compose(title, header, netlist, circuit, control, extra=()):
    parts = [title, f'.include "{header}"', f'.include "{netlist}"', *circuit, *extra, *control, ".end", ""]
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser(description="Power-up transient to the state of each code, its DC point from there, then the deck from that point.")
    parser.add_argument("deck", help="bench deck, which includes state.spice")
    parser.add_argument("--ramp-us", type=float, default=20, help="supply ramp from zero")
    parser.add_argument("--settle-us", type=float, default=150, help="power-up time at the first code")
    parser.add_argument("--step-us", type=float, default=10, help="time at each further code")
    parser.add_argument("--settle-ms", type=float, default=20, help="time that each code is held before its DC solve; 0 solves from the power-up state")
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
        # With a 1 us ramp, the default reltol or a 200 ns step limit, some slow_cold samples stopped with
        # "timestep too small" in the bias core while it started. The startup bench keeps the 1 us ramp.
        start = [".option reltol=1e-4", f".param powerup=1 quiet=1 ramp={arguments.ramp_us}u code={simulated[0]}"]
        powerup = compose(title, header, netlist, plain, powerup_control(simulated, arguments.settle_us, arguments.step_us), start)
        print(run_ngspice(folder, "powerup", powerup))

        # SETTLING OF EACH CODE
        # The gigaohm nodes settle with time constants of about 4 ms (the NMOS pair's gates behind C_c at
        # slow_cold), and from the 10 us state Newton ended in NaN on some mismatch samples. Each code is held
        # for --settle-ms from its recorded state, the .ic values held only in the transient's first point.
        top = [line for line in plain if not line.lstrip().startswith(".")]
        driven = state.source_nodes(top) | state.source_nodes(state.subckt_lines(TESTBED.read_text(), "testbed"), TESTBED_INSTANCE)
        states = {code: state.settable(state.read(folder / f"state_{code:02d}.ic"), driven) for code in simulated}
        states = {code: state.started(nodes, arguments.nodeset, arguments.release) for code, nodes in states.items()}
        if arguments.settle_ms > 0:
            held = state.nodeset_lines(states, keyword=".ic")
            settle = [".option reltol=1e-4", ".param quiet=1", *held]
            print(run_ngspice(folder, "settle", compose(title, header, netlist, plain, settle_control(simulated, arguments.settle_ms), settle)))
            states = {code: state.settable(state.read(folder / f"settled_{code:02d}.ic"), driven) for code in simulated}

        # DC POINT OF EACH CODE FROM ITS SETTLED STATE
        # Newton alone, from the settled state. Where Newton had failed, gmin and source stepping ended in
        # NaN at every code seen and cost minutes per code, so only a start far from the state (--stepping)
        # keeps them. The transient fallback is cut to 1 ns, so a failed DC solve is refused by its log line.
        fallback_off = ["optran 1 1 1 1n 1n 0" if arguments.stepping else "optran 1 0 0 1n 1n 0"]
        (folder / STATE_FILE).write_text("\n".join(state.nodeset_lines(states)) + "\n")
        text = run_ngspice(folder, "dc", compose(title, header, netlist, circuit, dc_control(simulated, fallback_off)))
        print(text)
        oplog.refuse_fallback(text, "dc.log")

        # DECK FROM THE DC POINTS
        # The deck solves each DC point again, now from its converged value, so Newton needs no stepping.
        states = {code: state.settable(state.read(folder / f"dc_{code:02d}.ic"), driven) for code in simulated}
        (folder / STATE_FILE).write_text("\n".join(state.nodeset_lines(states)) + "\n")
        print(run_ngspice(folder, "run", compose(title, header, netlist, circuit, [".control", *fallback_off, *control, ".endc"])))
    except MeasureError as error:
        print(f"twopass: {error}", file=sys.stderr)
        sys.exit(1)

    if arguments.post:
        done = subprocess.run(arguments.post, shell=True, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                              capture_output=True, text=True)
        sys.stdout.write(done.stdout)
        sys.stderr.write(done.stderr)
        if done.returncode != 0:
            sys.exit(done.returncode)


if __name__ == "__main__":
    main()
