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
F0_TARGET = 0.53 * FS
PHASES = 28
BTRIM_BITS = 5
# btrim search: first trial, the ring's expected fall per code as a share of its frequency
# (1.9 to 2.2 % at code 16 over the corners in the last sign-off), and the most trials
BTRIM_START = 16
BTRIM_SLOPE = 0.02
BTRIM_MAX_TRIALS = 10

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
# and the trim runs' held means moved by at most one code in 64, in 20 to 36 % less CPU.
SOLVER_OPTIONS = ("option klu", "option bypass=1", "set xtrtol=7")

# search transients: whole ring periods counted from the first rise of ph0 - ph14
FIRST_RISE = 1
SEARCH_PERIODS = 3
SEARCH_NS = 40
# The offset search runs with btrim found, so both rings lie near 0.53 fs and the fourth rise
# came by 28.2 ns on every run of the last sign-off; its trials stop sooner.
OFFSET_SEARCH_NS = 32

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


def bits(prefix, count, param, resistance="1k"):
    """Return pin drivers for a binary code held in param, each through its driver's resistance.

    The drivers follow the supply node, as the microcontroller's pins do during a ramp.
    """
    lines = []
    for bit in range(count):
        level = f"floor({param}/{2 ** bit})-2*floor({param}/{2 ** (bit + 1)})"
        lines.append(f"e{prefix}{bit} {prefix}{bit}_drv 0 vdd 0 {{{level}}}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_drv {prefix}{bit} {resistance}")
    return "\n".join(lines)


def ring_start(prefix, high, b_lag_deg=90, harmonic=1):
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


def tran(stop_ns, uic=False, max_step=MAX_STEP):
    """Return the transient line of a bench, after the solver options."""
    return "\n".join(SOLVER_OPTIONS) + f"\ntran {PRINT_STEP} {stop_ns}n 0 {max_step}" + (" uic" if uic else "")


def half_frequency_control(node_prefix, stop_ns=SEARCH_NS):
    """Return control lines that measure ring frequency f_ring at zero input from ph0 - ph14."""
    return f"""{tran(stop_ns)}
let dring = v({node_prefix}0) - v({node_prefix}14)
meas tran tfirst when dring=0 rise={FIRST_RISE}
meas tran tlast when dring=0 rise={FIRST_RISE + SEARCH_PERIODS}
let f_ring = {SEARCH_PERIODS}/(tlast - tfirst)"""


def btrim_search_control(measure, settle="option temp=27"):
    """Return control lines for the btrim search: the code whose zero-input ring frequency is nearest 0.53 fs.

    measure must leave f_ring in the current plot. The search runs at 27 C and 1.8 V, as
    production does, and leaves the code in the variable btrim_found and the parameter set to it.
    The ring slows as btrim rises. The search keeps the highest code tried whose ring ran faster
    than the target and the lowest code tried whose ring did not; it ends when they are
    neighbours, or when the faster side is code 31 or the slower side code 0, and picks the
    nearer of the two. Each trial lies strictly between them, at the code that a straight
    line through the last two trials (after the first, the expected slope) puts at the target,
    so a smooth ring needs two to four trials where a binary search needs five. A search that
    has not ended after BTRIM_MAX_TRIALS prints no code, and the bench fails.
    Vectors live in one plot and every tran makes a new one, so the state is kept in variables.
    """
    target = f"{F0_TARGET:.6g}"
    top = 2 ** BTRIM_BITS - 1
    return f"""* btrim search at 27 C and 1.8 V
alterparam vdd=1.8
set fast_code = -1
set slow_code = {top + 1}
set fast_error = 0
set slow_error = 0
set trial = {BTRIM_START}
set trials = 0
set searching = 1
while $searching > 0
  alterparam btrim = $trial
  reset
  {settle}
{indent(measure, 2)}
  echo "{TAG} btrim_trial $trial $&f_ring"
  let error_vector = abs(f_ring - {target})
  if f_ring > {target}
    set fast_code = $trial
    set fast_error = "$&error_vector"
  else
    set slow_code = $trial
    set slow_error = "$&error_vector"
  end
  let trials_vector = $trials + 1
  set trials = "$&trials_vector"

  * slope in Hz per code: through the last two trials, else the expected one
  let slope_vector = -{BTRIM_SLOPE} * f_ring
  if $trials > 1
    let secant_vector = (f_ring - $last_f) / ($trial - $last_code)
    if secant_vector < 0
      let slope_vector = secant_vector
    end
  end
  set last_code = $trial
  set last_f = "$&f_ring"

  * next trial: the line's code at the target, kept strictly between the two sides
  let next_vector = floor($trial + ({target} - f_ring) / slope_vector + 0.5)
  if next_vector <= $fast_code
    let next_vector = $fast_code + 1
  end
  if next_vector >= $slow_code
    let next_vector = $slow_code - 1
  end
  set trial = "$&next_vector"
  let gap_vector = $slow_code - $fast_code
  if gap_vector <= 1
    set searching = 0
  end
  if $trials >= {BTRIM_MAX_TRIALS}
    set searching = 0
  end
end

* nearer of the two sides; no code when they are not neighbours
let gap_vector = $slow_code - $fast_code
if gap_vector <= 1
  set btrim_found = $fast_code
  if $fast_code < 0
    set btrim_found = $slow_code
  end
  if $slow_code <= {top}
    if $fast_code >= 0
      if $slow_error < $fast_error
        set btrim_found = $slow_code
      end
    end
  end
  alterparam btrim = $btrim_found
  echo "{TAG} btrim = $btrim_found"
else
  echo "{TAG} btrim_unfinished = $trials"
end
"""


def pair_difference_control(prefix_n, prefix_p, stop_ns=OFFSET_SEARCH_NS):
    """Return control lines that leave f_difference = f(ring N) - f(ring P) at zero input."""
    last = FIRST_RISE + SEARCH_PERIODS
    return f"""{tran(stop_ns)}
let dring_n = v({prefix_n}0) - v({prefix_n}14)
let dring_p = v({prefix_p}0) - v({prefix_p}14)
meas tran tn_first when dring_n=0 rise={FIRST_RISE}
meas tran tn_last when dring_n=0 rise={last}
meas tran tp_first when dring_p=0 rise={FIRST_RISE}
meas tran tp_last when dring_p=0 rise={last}
let f_difference = {SEARCH_PERIODS}/(tn_last - tn_first) - {SEARCH_PERIODS}/(tp_last - tp_first)"""


def trim_search_control(measure, settle="option temp=27"):
    """Return control lines for the offset trim search, eight bits from the top at 27 C and 1.8 V.

    measure must leave f_difference in the current plot. A high trim bit steers current to
    ring N, so a bit is kept while ring N is still the slower one. The difference at the
    found code is that of the last kept trial.
    """
    return f"""* offset trim search at 27 C and 1.8 V
alterparam vdd=1.8
set trim_code = 0
set weight = 128
set trim_measured = 0
while $weight >= 1
  let trial_vector = $trim_code + $weight
  set trial = "$&trial_vector"
  alterparam trim = $trial
  reset
  {settle}
{indent(measure, 2)}
  echo "{TAG} trim_trial $trial $&f_difference"
  if f_difference < 0
    set trim_code = $trial
    set difference_kept = "$&f_difference"
    set trim_measured = 1
  end
  let weight_vector = $weight / 2
  set weight = "$&weight_vector"
end

* code 0 is never a trial
if $trim_measured < 1
  alterparam trim = $trim_code
  reset
  {settle}
{indent(measure, 2)}
  set difference_kept = "$&f_difference"
end
alterparam trim = $trim_code
echo "{TAG} trim = $trim_code"
echo "{TAG} trim_f_difference = $difference_kept"
"""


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


def indent(text, spaces):
    pad = " " * spaces
    return "\n".join(pad + line for line in text.splitlines())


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
