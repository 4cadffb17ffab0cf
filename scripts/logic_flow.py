# Controller through the stock OpenROAD flow
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
DESIGN = "sky130hd/test_controller/base"


def fail(message):
    print("logic_flow: " + message)
    sys.exit(1)


def read_json(path):
    if not os.path.exists(path):
        fail("missing " + path)
    with open(path) as handle:
        return json.load(handle)


def metric(metrics, key, path):
    if key not in metrics:
        fail("%s has no %s" % (path, key))
    value = float(metrics[key])

    # an unconstrained design reports an infinite slack
    if abs(value) >= 1e29:
        fail("%s gives %s = %g, so nothing was timed" % (path, key, value))
    return value


def last_match(path, pattern):
    if not os.path.exists(path):
        fail("missing " + path)
    found = None
    with open(path) as handle:
        for line in handle:
            match = re.search(pattern, line)
            if match:
                found = float(match.group(1))
    if found is None:
        fail("no line matching '%s' in %s" % (pattern, path))
    return found


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")

    # work under the signoff run's folder, or under build/ by hand
    if os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "flow")
    else:
        work = os.path.join(ROOT, "build", "logic_flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # run the flow on two threads
    print("logic_flow: running the flow in " + work, flush=True)
    command = ["make", "-C", flow_home, "DESIGN_CONFIG=" + CONFIG, "WORK_HOME=" + work,
               "NUM_CORES=2", "finish"]
    with open(os.path.join(work, "make.log"), "w") as log:
        status = subprocess.call(command, stdout=log, stderr=subprocess.STDOUT)
    if status != 0:
        fail("the flow stopped with status %d, see %s/make.log" % (status, work))

    logs = os.path.join(work, "logs", DESIGN)
    reports = os.path.join(work, "reports", DESIGN)
    if not os.path.exists(os.path.join(work, "results", DESIGN, "6_final.odb")):
        fail("the flow wrote no 6_final.odb")

    # router violations, from its metrics and its log
    route_json = os.path.join(logs, "5_2_route.json")
    violations = metric(read_json(route_json), "detailedroute__route__drc_errors", route_json)
    logged = last_match(os.path.join(logs, "5_2_route.log"), r"Number of violations = (\d+)")
    if logged != violations:
        fail("the router logged %d violations and its metrics say %d" % (logged, violations))

    # worst slack over both corners, from the final report and its metrics
    final_json = os.path.join(logs, "6_report.json")
    final = read_json(final_json)
    setup = metric(final, "finish__timing__setup__ws", final_json)
    hold = metric(final, "finish__timing__hold__ws", final_json)
    reported = last_match(os.path.join(reports, "6_finish.rpt"), r"^worst slack max (\S+)")
    if abs(reported - setup) > 0.01:
        fail("6_finish.rpt gives setup slack %.3f and the metrics %.3f" % (reported, setup))

    print("route_violations = %d" % violations)
    print("setup_slack_ns = %.3f" % setup)
    print("hold_slack_ns = %.3f" % hold)


if __name__ == "__main__":
    main()
