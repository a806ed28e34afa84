"""The logic through the kit's stock OpenROAD flow, then timing at the slow and fast corners."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "pam4rx_ctrl"
PLATFORM = "ihp-sg13g2"
CORES = 6
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# One corner loaded at a time, with the design's own constraints, derate included.
TIMING = """\
read_db @odb@
read_liberty @liberty@
read_sdc @sdc@
read_spef @spef@
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "begin check_setup"
check_setup -verbose
puts "end check_setup"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_design_area
set die [[ord::get_db_block] getDieArea]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
puts "figure die_width_um [expr {double([$die dx]) / $micron}]"
puts "figure die_height_um [expr {double([$die dy]) / $micron}]"
"""


class FlowError(Exception):
    pass


def timing_script(**paths):
    text = TIMING
    for name, path in paths.items():
        text = text.replace(f"@{name}@", str(path))
    if "@" in text:
        raise FlowError("the timing script has a path left unset")
    return text


def router_violations(log_text):
    """Violations left by the detailed router's last iteration, from its log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, re.M)
    if not counts:
        raise FlowError("the router's log gives no count of violations")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log_text, re.M):
        raise FlowError("the router's log does not reach the end of detailed routing")
    return int(counts[-1])


def antenna_violations(log_text):
    """Nets that break the antenna rule after the router's last pass, from its log."""
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log_text, re.M)
    if not counts:
        raise FlowError("the router's log gives no antenna check")
    return int(counts[-1])


def timing_figures(text):
    """Figures that the timing script printed, each exactly once."""
    figures = {}
    for kind, name in (("max", "setup_slack_ns"), ("min", "hold_slack_ns")):
        slack = re.findall(rf"^worst slack {kind} (-?\d+\.\d+)\s*$", text, re.M)
        if len(slack) != 1:
            raise FlowError(f"{len(slack)} lines give the worst {kind} slack, not one")
        figures[name] = float(slack[0])
    check = re.search(r"^begin check_setup\n(.*?)^end check_setup$", text, re.M | re.S)
    if not check:
        raise FlowError("no check_setup section")
    figures["setup_check_warnings"] = len(re.findall(r"^Warning", check[1], re.M))
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        match = re.fullmatch(r"figure (\w+) (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)", line.strip())
        if not match:
            raise FlowError(f"unparsed figure line {line!r}")
        if match[1] in figures:
            raise FlowError(f"{match[1]} printed twice")
        figures[match[1]] = float(match[2])
    area = re.search(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.", text, re.M)
    if not area:
        raise FlowError("no design area line")
    figures["cell_area_um2"] = float(area[1])
    figures["utilisation_pct"] = float(area[2])
    wanted = {"die_width_um", "die_height_um"}
    if missing := wanted - figures.keys():
        raise FlowError(f"the timing script printed no {', '.join(sorted(missing))}")
    return figures


def worst(by_corner, name):
    """Smallest value of one figure over the corners."""
    if not by_corner:
        raise FlowError("no corner was timed")
    return min(figures[name] for figures in by_corner.values())


def run(command, log, **options):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if done.returncode:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{command[0]} stopped with exit {done.returncode}; see {log}\n{tail}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PROJECT_ROOT=str(ROOT), TMPDIR="/tmp")

    # The flow takes what the simulations leave, so it runs at a lower priority.
    os.nice(5)

    # stock flow, synthesis to final
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}"], work / "flow.log", cwd=work, env=environment)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for needed in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.log"):
        if not needed.is_file():
            raise FlowError(f"the flow left no {needed.relative_to(work)}")
    route_log = (logs / "5_2_route.log").read_text(errors="replace")
    violations = router_violations(route_log)
    antennas = antenna_violations(route_log)

    # timing, one corner at a time
    by_corner = {}
    for corner, liberty in CORNERS.items():
        script = work / f"timing_{corner}.tcl"
        script.write_text(timing_script(odb=results / "6_final.odb", spef=results / "6_final.spef",
                                        sdc=ROOT / "flow/constraint.sdc",
                                        liberty=f"{flow_home}/platforms/{PLATFORM}/lib/{liberty}"))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, cwd=work, env=environment)
        by_corner[corner] = timing_figures(log.read_text(errors="replace"))

    final = by_corner["slow"]
    print(f"router_violations = {violations}")
    print(f"antenna_violations = {antennas}")
    print(f"setup_slack_ns = {worst(by_corner, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst(by_corner, 'hold_slack_ns'):.4f}")
    for corner, figures in by_corner.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
        print(f"setup_check_warnings_{corner} = {figures['setup_check_warnings']}")
    print(f"cell_area_um2 = {final['cell_area_um2']:.0f}")
    print(f"utilisation_pct = {final['utilisation_pct']:.0f}")
    print(f"die_width_um = {final['die_width_um']:.2f}")
    print(f"die_height_um = {final['die_height_um']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as trouble:
        sys.exit(f"flow: {trouble}")
