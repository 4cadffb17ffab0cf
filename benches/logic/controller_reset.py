"""Controller reset test, RTL and gate level"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic" / "controller_reset.sv"
RTL = ROOT / "rtl" / "test_controller.sv"
NETLIST = ROOT / "build" / "logic" / "test_controller.v"
ROUTED = ROOT / "build" / "logic_flow" / "results" / "sky130hd" / "test_controller" / "base" / "6_final.v"
FIGURE = re.compile(r"unknown_bits = (\d+)")


def log(message):
    print(f"logic_reset: {message}", flush=True)


def fail(message):
    log(message)
    sys.exit(1)


def run(command, log_path):
    with open(log_path, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    return result.returncode


def simulate(view, sources, defines, work):
    log(f"compiling the {view}")
    image = work / f"controller_reset_{view}.vvp"
    compile_log = work / f"controller_reset_{view}_compile.log"
    flags = [f"-D{define}" for define in defines]
    command = ["iverilog", "-g2012", *flags, "-o", str(image), *map(str, sources)]
    if run(command, compile_log) != 0:
        sys.stdout.write(compile_log.read_text())
        fail(f"the {view} did not compile")

    log(f"simulating the {view}")
    run_log = work / f"controller_reset_{view}.log"
    status = run(["vvp", "-n", str(image)], run_log)

    # echo the log without its figure line, which main prints under the view's name
    figures = []
    for line in run_log.read_text().splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            figures.append(int(match.group(1)))
        else:
            print(f"  {line}")
    if status != 0:
        fail(f"the {view} simulation stopped with status {status}")
    if len(figures) != 1:
        fail(f"the {view} simulation printed {len(figures)} unknown_bits lines instead of one")
    return figures[0]


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set; run this bench through signoff")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # check the sources
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
    cell_models = kit / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    primitives = cell_models / "primitives.v"
    cells = cell_models / "sky130_fd_sc_hd.v"
    for required in (BENCH, RTL, NETLIST, ROUTED, primitives, cells):
        if not required.is_file():
            fail(f"{required} is missing (the netlists come from make logic)")

    # simulate the RTL, then the netlist
    rtl_bits = simulate("rtl", [BENCH, RTL], [], work)

    # The cell models need FUNCTIONAL for their plain gate bodies and a UNIT_DELAY value, which the
    # kit leaves undefined. The netlist has no timescale and takes the cells' 1 ns.
    defines = ["FUNCTIONAL", "UNIT_DELAY=#1"]
    netlist_bits = simulate("netlist", [primitives, cells, NETLIST, BENCH], defines, work)

    # the routed netlist adds the clock tree and the delay buffers on test_en and test_data
    routed_bits = simulate("routed", [primitives, cells, ROUTED, BENCH], defines, work)

    # report the worse view
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{usage.ru_utime + usage.ru_stime:.2f} s of simulator CPU time")
    print(f"unknown_bits_rtl = {rtl_bits}")
    print(f"unknown_bits_netlist = {netlist_bits}")
    print(f"unknown_bits_routed = {routed_bits}")
    print(f"unknown_bits = {max(rtl_bits, netlist_bits, routed_bits)}")


if __name__ == "__main__":
    main()
