"""Wiring capacitance of the extracted vi_ring"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bucketphase.measure import net_capacitance  # noqa: E402

# Sum every extracted capacitor on each net, couplings included
count, totals = net_capacitance(Path(sys.argv[1]).read_text())
phases = [totals.get(f"ph{k}", 0.0) for k in range(28)]
print(f"capacitors = {count}")
print(f"phase_min_ff = {min(phases):.2f}")
print(f"phase_max_ff = {max(phases):.2f}")
for net in ("rail", "src", "top"):
    print(f"{net}_ff = {totals.get(net, 0.0):.2f}")
