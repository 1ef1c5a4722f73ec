#!/usr/bin/env python3
"""The routed encoder's timing at the datasheet's corners and at lower dvdd, its clk-to-code delay and its
dvdd current in each mode, from build/flow of make encoder-flow."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from encoder_flow import SDC, WORK, FlowFailed, flow_environment, flow_variables, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/encoder/integration.tcl"
LIBS = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib")
RULES = Path("/opt/pdk/sky130A/libs.tech/openlane")

# liberty corner, its supply, and the extraction rules that go with it
CORNERS = {
    "tt_025C_1v80": (1.80, "nom"),
    "ss_n40C_1v60": (1.60, "max"),
    "ss_100C_1v60": (1.60, "max"),
    "ff_n40C_1v95": (1.95, "min"),
    "ff_100C_1v95": (1.95, "min"),
    "ss_100C_1v40": (1.40, "max"),
    "ss_n40C_1v44": (1.44, "max"),
    "ss_n40C_1v40": (1.40, "max"),
    "ss_n40C_1v35": (1.35, "max"),
    "ss_n40C_1v28": (1.28, "max"),
}

# thermometer activity (transitions a clock period) and pd duty of each mode: a full-scale input near
# Nyquist moves every tap's line about once a period, a full-scale 1 MHz sine twice in 40 periods
MODES = "nyquist 0.9 0 sine_1mhz 0.05 0 powerdown 0 1"

LINE = re.compile(r"^(worst (setup|hold) slack|code arrival (max|min|pd)|power (\w+)) (\S+) (\S+)$", re.M)


def main():
    env = flow_environment()
    results = Path(flow_variables(["RESULTS_DIR"], env)["RESULTS_DIR"])
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowFailed(f"{odb} is missing; run make encoder-flow first")
    out = WORK / "integration"
    out.mkdir(parents=True, exist_ok=True)
    for corner, (volts, rules) in CORNERS.items():
        log = out / f"{corner}.log"
        corner_env = dict(env, ENCODER_CORNER=corner, ENCODER_LIB=str(LIBS / f"sky130_fd_sc_hd__{corner}.lib"),
                          ENCODER_ODB=str(odb), ENCODER_SDC=str(SDC), ENCODER_OUT=str(out),
                          ENCODER_RCX=str(RULES / f"rules.openrcx.sky130A.{rules}.calibre"),
                          ENCODER_ACTIVITY=MODES)
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(SCRIPT)], log, corner_env)
        found = {}
        for match in LINE.finditer(log.read_text(errors="replace")):
            if match.group(5) != corner:
                raise FlowFailed(f"{log}: a line of another corner: {match.group(0)}")
            key = match.group(2) or (f"arrival_{match.group(3)}" if match.group(3) else f"power_{match.group(4)}")
            found[key] = float(match.group(6))
        wanted = ["setup", "hold", "arrival_max", "arrival_min", "arrival_pd", "power_nyquist", "power_sine_1mhz",
                  "power_powerdown", "power_leakage"]
        missing = [key for key in wanted if key not in found]
        if missing:
            raise FlowFailed(f"{log} lacks {', '.join(missing)}")
        currents = {key[6:]: found[key] / volts * 1e6 for key in wanted if key.startswith("power_")}
        print(f"{corner}: setup slack {found['setup']:.3f} ns, hold slack {found['hold']:.3f} ns, "
              f"clk to code {found['arrival_min']:.3f} to {found['arrival_max']:.3f} ns, pd to code {found['arrival_pd']:.3f} ns, dvdd current "
              + ", ".join(f"{mode} {value:.2f} uA" for mode, value in currents.items()))


if __name__ == "__main__":
    try:
        main()
    except FlowFailed as error:
        sys.exit(f"encoder_integration: {error}")
