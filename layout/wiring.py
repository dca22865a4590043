"""Wiring capacitance of the extracted vi_ring"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bucketphase.measure import net_capacitance  # noqa: E402

NETS = [f"ph{k}" for k in range(28)] + ["rail", "src", "foot"]

# Sum every extracted capacitor on each net, couplings included
count, totals = net_capacitance(Path(sys.argv[1]).read_text())
missing = [net for net in NETS if net not in totals]
if missing:
    sys.exit(f"no capacitance on {', '.join(missing)} in {sys.argv[1]}")
phases = [totals[f"ph{k}"] for k in range(28)]
print(f"capacitors = {count}")
print(f"phase_min_ff = {min(phases):.2f}")
print(f"phase_max_ff = {max(phases):.2f}")
for net in ("rail", "src", "foot"):
    print(f"{net}_ff = {totals[net]:.2f}")
