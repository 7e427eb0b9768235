"""First integrator step bench, with its tail devices found in the netlist."""

import os
import sys
from pathlib import Path

from fortrim.netlist import NetlistError, between, cell_devices, current_expression
from fortrim.spice_run import RunError, figures, run_deck, signoff_env, write_deck

TEMPLATE = Path("benches/int1_step.sp")
FIGURES = ("settle_us", "step_mv", "tail_rest_ratio", "tail_boost", "tail_return", "boost_rest_share")


def tail_probes(netlist_text, instance="xdut"):
    # the tail mirror has its gate on pbias, the boost devices on boost
    devices = cell_devices(netlist_text, "int1")
    mirror = between(devices, "sg13_lv_pmos", "xota_pbias", "vdd", "xota_tail")
    boost = between(devices, "sg13_lv_pmos", "xota_boost", "vdd", "xota_tail")
    if not mirror or not boost:
        raise NetlistError(f"int1 has {len(mirror)} tail mirror and {len(boost)} tail boost devices")
    mirror_sum, mirror_saves = current_expression(instance, mirror)
    boost_sum, boost_saves = current_expression(instance, boost)
    return {
        "tail_mirror": f"({mirror_sum})",
        "tail_boost": f"({boost_sum})",
        "tail_probes": " ".join(mirror_saves + boost_saves),
    }


def waves_command(path):
    # one time column, then v1's difference and the two halves of the tail
    if not path:
        return ""
    return f"set wr_singlescale\nset wr_vecnames\nwrdata {Path(path).resolve()} vd mirror boost"


def main():
    env = signoff_env()
    run = Path(env["dir"])
    values = tail_probes(Path(env["netlist"]).read_text())
    waves = os.environ.get("INT1_STEP_WAVES", "")
    values["waves"] = waves_command(waves)
    if waves:
        # drop the last run's file, so that a run which writes none fails
        Path(waves).resolve().parent.mkdir(parents=True, exist_ok=True)
        Path(waves).unlink(missing_ok=True)
        print(f"int1_step: writing waves to {waves}")
    print(f"int1_step: {values['tail_probes'].count('@')} tail devices found")
    deck = write_deck(TEMPLATE, run / "run.sp", env["header"], env["netlist"], values)
    text = run_deck(deck, run / "run.log")
    found = figures(text, FIGURES)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if waves and not Path(waves).is_file():
        raise RunError(f"ngspice wrote no {waves}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, NetlistError, OSError) as error:
        print(f"int1_step: {error}", file=sys.stderr)
        sys.exit(1)
