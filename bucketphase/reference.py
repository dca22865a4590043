"""Reference run for the cost table"""

import os
import resource

from . import sim

FOLDER = sim.ROOT / "build" / "reference"
# ngspice settings of signoff's own runs, so the kit reads the same
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sim.fail("PDK_ROOT is unset")
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text(SPICE_INIT)
    os.environ["SPICE_USERINIT_DIR"] = str(FOLDER)

    # run the committed deck with the kit's path filled in
    try:
        tagged = sim.run(sim.fill("reference", pdk_root=pdk), FOLDER, "reference")
        frequency = sim.tagged_value(tagged, "f_ring")
    except (OSError, sim.SimulationError) as error:
        sim.fail(str(error))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = usage.ru_utime + usage.ru_stime

    # record what the cost table divides by
    text = f"reference_cpu_s = {cpu_s:.2f}\nreference_f_ring_mhz = {frequency / 1e6:.3f}\n"
    (FOLDER / "reference.txt").write_text(text)
    print(text, end="", flush=True)


if __name__ == "__main__":
    main()
