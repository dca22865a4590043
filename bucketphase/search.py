"""Production trim searches"""

from . import sim

F0_TARGET = 0.53 * sim.FS
BTRIM_BITS = 5
# btrim search: first trial, the ring's expected fall per code as a share of its frequency
# (1.9 to 2.2 % at code 16 over the corners in the last sign-off), and the most trials
BTRIM_START = 16
BTRIM_SLOPE = 0.02
BTRIM_MAX_TRIALS = 10

# search transients: whole ring periods counted from the first rise of ph0 - ph14
FIRST_RISE = 1
SEARCH_PERIODS = 3
SEARCH_NS = 40
# The offset search runs with btrim found, so both rings lie near 0.53 fs, and only the sign of
# their difference steers it. Both rings start alike in every trial, so the clock's pull on their
# phases cancels in the difference, and one ring period gives the same sign as three (at tt the
# trials at codes 120, 127 and 128 read -0.999, -0.056 and +0.061 MHz over one period, -1.122,
# -0.059 and +0.064 MHz over three). The second rise came at 12.1 ns there.
OFFSET_SEARCH_PERIODS = 1
OFFSET_SEARCH_NS = 16


def btrim_search(corner):
    """Return the production btrim code of this process corner, from a one-half run at 27 C and 1.8 V."""
    code = sim.tagged_value(sim.run(btrim_search_deck(corner), corner.folder, "btrim_search"), "btrim")
    print(f"btrim search: code {code:.0f}", flush=True)
    return int(code)


def btrim_search_deck(corner):
    return sim.fill("half", session="btrim search", header=corner.header, netlist=corner.netlist, supply="{vdd}",
                    source="vsig inn drv 0", clock_start=0.5, start=sim.ring_start("ph"),
                    control=btrim_search_control(half_frequency_control("ph")))


def half_frequency_control(node_prefix, stop_ns=SEARCH_NS):
    """Return control lines that measure ring frequency f_ring at zero input from ph0 - ph14."""
    return f"""{sim.tran(stop_ns)}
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
  echo "{sim.TAG} btrim_trial $trial $&f_ring"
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
  echo "{sim.TAG} btrim = $btrim_found"
else
  echo "{sim.TAG} btrim_unfinished = $trials"
end
"""


def pair_difference_control(prefix_n, prefix_p, stop_ns=OFFSET_SEARCH_NS):
    """Return control lines that leave f_difference = f(ring N) - f(ring P) at zero input."""
    last = FIRST_RISE + OFFSET_SEARCH_PERIODS
    return f"""{sim.tran(stop_ns)}
let dring_n = v({prefix_n}0) - v({prefix_n}14)
let dring_p = v({prefix_p}0) - v({prefix_p}14)
meas tran tn_first when dring_n=0 rise={FIRST_RISE}
meas tran tn_last when dring_n=0 rise={last}
meas tran tp_first when dring_p=0 rise={FIRST_RISE}
meas tran tp_last when dring_p=0 rise={last}
let f_difference = {OFFSET_SEARCH_PERIODS}/(tn_last - tn_first) - {OFFSET_SEARCH_PERIODS}/(tp_last - tp_first)"""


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
  echo "{sim.TAG} trim_trial $trial $&f_difference"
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
echo "{sim.TAG} trim = $trim_code"
echo "{sim.TAG} trim_f_difference = $difference_kept"
"""


def indent(text, spaces):
    pad = " " * spaces
    return "\n".join(pad + line for line in text.splitlines())
