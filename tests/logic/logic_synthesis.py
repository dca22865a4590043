# Logic synthesis for timing and power

import json
import os
import re
import subprocess
import sys

TOP = "bucketphase_logic"
DONT_USE = ["*lpflow*", "*probe*"]
FLOP = re.compile(r"__(e?s?df|dlx|dlrt)")


def run(tag, command, log, environment=None):
    print(f"{tag}: running {command[0]}, log in {log}", file=sys.stderr, flush=True)
    with open(log, "w") as log_file:
        status = subprocess.call(command, stdout=log_file, stderr=subprocess.STDOUT, env=environment)
    if status != 0:
        sys.exit(f"{tag}: {command[0]} exited with status {status}, see {log}")


def synthesise(tag, sources, liberty, abc_delay_ps, folder):
    netlist = folder / f"{TOP}.v"
    statistics = folder / "stat.json"
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)

    # Delay-driven mapping, then buffering and sizing against the same target
    abc_script = folder / "delay.abc"
    abc_script.write_text(
        "strash\n"
        "dch\n"
        f"map -D {abc_delay_ps}\n"
        "buffer -p\n"
        f"upsize -D {abc_delay_ps}\n"
        f"dnsize -D {abc_delay_ps}\n"
        "stime -p\n"
    )
    constraints = folder / "abc.constr"
    constraints.write_text("set_driving_cell sky130_fd_sc_hd__buf_1\nset_load 0.01\n")

    source_list = " ".join(str(source) for source in sources)
    script = "; ".join([
        f"read_slang {source_list}",
        f"synth -flatten -top {TOP}",
        f"dfflibmap {dont_use} -liberty {liberty}",
        f"abc -script {abc_script} -constr {constraints} {dont_use} -liberty {liberty}",
        "opt_clean -purge",
        "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        f"tee -q -o {statistics} stat -json -liberty {liberty}",
        f"write_verilog -noattr {netlist}",
    ])
    environment = dict(os.environ, TMPDIR="/tmp")
    run(tag, ["yosys", "-q", "-p", script], folder / "yosys.log", environment)

    report = json.loads(statistics.read_text())
    module = report["modules"].get(TOP) or report["modules"][f"\\{TOP}"]
    by_type = module["num_cells_by_type"]
    cells = sum(by_type.values())
    flops = sum(count for name, count in by_type.items() if FLOP.search(name))
    return netlist, cells, flops, float(module.get("area", 0.0))
