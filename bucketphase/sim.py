"""ngspice runs for the command benches"""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FS = 250e6
PHASES = 28
RING_HIGH_V = 0.7

# fields of the bench decks; ngspice's own $variables have no braces
BENCHES = ROOT / "benches"
FIELD = re.compile(r"\$\{(\w+)\}")

# Transients print at 20 ps but may step up to 100 ps. ngspice's default largest step is the print
# step, which held the quiet stretches between ring edges to 20 ps. The ring bench at tt and 0 C
# moved its frequencies by at most 0.2 % with the larger step and took half the CPU time, but the
# sndr bench lost 4.6 dB of SNDR at 100 ps. With the solver options below it read 47.98 dB at
# 20 ps and 48.35 dB at 40 ps (signoff sim at tt, extracted vi_ring, HD3 -48.1 and -48.7 dBc) in 30 %
# less CPU, so it steps up to 40 ps. Those runs still had trtol at 1 (see below); with xtrtol=7 the
# same run read 48.02 dB (HD3 -49.3 dBc) in 770 CPU seconds instead of 967.
PRINT_STEP = "20p"
MAX_STEP = "100p"
SNDR_MAX_STEP = "40p"

# Every transient uses the KLU solver and lets unchanged devices skip their evaluation. On the
# ring bench at tt and 85 C (signoff sim, extracted vi_ring) the two together took 20 % less CPU than ngspice's defaults, and moved
# the btrim search's trial frequencies by at most 0.07 %, the span by 0.07 % and the sub-ring lag
# by at most 0.12 deg; the search picked the same code.
#
# ngspice lowers trtol from its default of 7 to 1 in any deck that holds an XSPICE instance, and
# says so in the log ("Reducing trtol to 1 for xspice 'A' devices"); the variable xtrtol sets the
# value it takes instead. Here the XSPICE instances are the logic's bridges and its co-simulation,
# which hold no analog state of their own, so the whole-circuit sessions keep the default of 7 that
# every analog-only bench uses. On a 120 ns whole-circuit deck (extracted vi_ring, signoff's
# .spiceinit, by hand) trtol=1 took 3209 accepted and 751 rejected timepoints, against 2063 and
# 265 with xtrtol=7 or with no XSPICE instance at all. At tt (signoff sim, extracted vi_ring) the
# step, overload and power runs then gave the last sign-off's figures within 0.25 MHz and 0.002 mW,
# and the trim runs' held means moved by at most one code in 64, in 20 to 36 % less CPU. Only the
# trim bench's held zero-input sessions take a looser trtol (whole.HELD_TRTOL).
SOLVER_OPTIONS = ("option klu", "option bypass=1")
TRTOL = 7

# lines the deck echoes for Python, kept apart from ngspice's own output
TAG = "bp:"
ERROR = re.compile(r"(^\s*error\b|\berror:|\bfatal\b|\baborted\b|timestep too small|singular matrix"
                   r"|not available|no such variable|\bfailed!|out of interval)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    seed: int | None = None

    @property
    def is_draw(self):
        """True on a mismatch draw, where signoff gives the run its seed."""
        return self.seed is not None

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(
            name=os.environ["SIGNOFF_CORNER"],
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            seed=seed_from(os.environ.get("SIGNOFF_SEED")),
        )


def seed_from(text):
    """Return signoff's mismatch seed as an integer, or None on a nominal run."""
    if not text:
        return None
    if not text.strip().isdigit():
        raise SimulationError(f"garbled SIGNOFF_SEED {text!r}")
    return int(text)


def ring_start(prefix, high=RING_HIGH_V, b_lag_deg=90, harmonic=1):
    """Return .ic lines for a ring caught at one instant, with sub-ring B lagging A by b_lag_deg.

    Node ph[j] sits 360/28 degrees behind ph[j-1]; A holds the even nodes and B the odd ones,
    so a B node's own place in the wanted order is moved by the lag error.
    """
    values = []
    for j in range(PHASES):
        lag = j if j % 2 == 0 else j + (b_lag_deg - 90) / (360 / PHASES)
        high_now = (harmonic * (PHASES // 2 - 1 - lag)) % PHASES < PHASES // 2
        values.append(f"v({prefix}{j})={high if high_now else 0}")
    return ".ic " + " ".join(values)


def tran(stop_ns, uic=False, max_step=MAX_STEP, trtol=TRTOL):
    """Return the transient line of a bench, after the solver options."""
    return ("\n".join(SOLVER_OPTIONS) + f"\nset xtrtol={trtol}\ntran {PRINT_STEP} {stop_ns}n 0 {max_step}"
            + (" uic" if uic else ""))


def block_device(netlist, cell, pins, model):
    """Return the lower-case name of the first device in cell's subcircuit with these pins and model.

    The extracted netlist renames and splits devices, so probes find them by connection.
    """
    text = Path(netlist).read_text(errors="replace").replace("\n+", " ")
    inside = False
    for line in text.lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].startswith("x") and words[1:len(pins) + 2] == [*pins, model]:
            return words[0]
    raise SimulationError(f"no {model} on {' '.join(pins)} in {cell} of {netlist}")


def fill(deck, **fields):
    """Return the text of benches/<deck>.sp with every ${name} field filled in from fields.

    A field left without a value, or a value for no field, fails.
    """
    path = BENCHES / f"{deck}.sp"
    text = path.read_text()
    named = set(FIELD.findall(text))
    problems = []
    if named - fields.keys():
        problems.append("no value for " + ", ".join(sorted(named - fields.keys())))
    if fields.keys() - named:
        problems.append("no field " + ", ".join(sorted(fields.keys() - named)))
    if problems:
        raise SimulationError(f"{path.name}: {'; '.join(problems)}")
    return FIELD.sub(lambda match: str(fields[match.group(1)]), text)


def run(deck_text, folder, name):
    """Write and run a deck in folder; return the tagged lines as a list of word lists."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"running {deck.name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:5]) or f"exit {result.returncode}"
        raise SimulationError(f"{deck.name} failed: {detail} (see {log})")
    tagged = [line.split()[1:] for line in text.splitlines() if line.startswith(TAG)]
    if not tagged:
        raise SimulationError(f"{deck.name} printed no results (see {log})")
    return tagged


def tagged_value(tagged, name):
    """Return the float after 'name =' in the tagged lines; raise if it is missing or garbled."""
    for words in tagged:
        if len(words) == 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise SimulationError(f"no number printed for {name}")


def report(figures):
    """Print the figures, then the CPU seconds that this bench and its simulations took."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures = dict(figures, cpu_s=sum(item.ru_utime + item.ru_stime for item in usage))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def bench_main(benches, argv, module):
    """Run the bench named in argv at signoff's corner and print its figures, or fail with the reason."""
    if len(argv) != 1 or argv[0] not in benches:
        fail(f"usage: python3 -m {module} {'|'.join(benches)}")
    try:
        corner = Corner.from_environment()
        report(benches[argv[0]](corner))
    except (SimulationError, ValueError) as error:
        fail(str(error))


def fail(message):
    print(f"error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)
